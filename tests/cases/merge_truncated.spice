* pair, extracted by Magic
.subckt pair a b g vdd vss
X0 a g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
Cw0 a b 1.5e-16
