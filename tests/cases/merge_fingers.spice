* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 a g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.45u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=12.5p ps=150u w=2u l=0.45u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.45u pre_layout=0
X5 a g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.9u pre_layout=0
X6 b g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X7 a g vss vdd sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X8 a g vss vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X9 b b b vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.45u pre_layout=0
X10 b b b vss sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.45u pre_layout=0
X11 a vss vss rppd l=7.2u w=2u
X12 a g b vss sg13_hv_nmos ad=0.76p pd=4.76u as=1.36p ps=9.36u w=4u l=0.45u ng=2 pre_layout=0
X13 b g a vss sg13_hv_nmos ad=1.36p pd=9.36u as=0.76p ps=4.76u w=4u l=0.45u ng=2 pre_layout=0
X14 a g b vss sg13_hv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
Cw0 a b 1.5e-16
Cw1 a vss 2.25e-15
Rfloat0 net_1 0 1e15
.ends pair
