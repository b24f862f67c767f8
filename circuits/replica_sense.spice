.subckt replica_sense dp dn out sense sref en ibias vdd vss

* REPLICA DRAINS HELD AT OUT
* The replicas are fingers of the output arrays in output_stage. Each cascode copies a
* diode whose source sits on out, so the replica drain follows out.
* The diodes draw and return equal currents at out, so the load path carries no sense current.
XMPD pcg pcg out out sg13_hv_pmos w=3u l=0.45u ng=1               ; 10 uA, own well: no body effect
XMPC sense pcg dp dp sg13_hv_pmos w=12u l=0.45u ng=1               ; own well, same density as XMPD at 40 uA
XMND ncg ncg out vss sg13_hv_nmos w=1.5u l=0.45u ng=1
XMNC nret ncg dn vss sg13_hv_nmos w=6u l=0.45u ng=1

* NMOS REPLICA CURRENT TO SREF
XMM1 nret nret vdd vdd sg13_hv_pmos w=24u l=0.9u ng=2
XMM2 sref nret vdd vdd sg13_hv_pmos w=24u l=0.9u ng=2

* SENSE RESISTORS
* R_sense 1 kohm to vss on each side, so sense - sref = R (Ip - In) / 200.
XRA sense vss vss rppd w=2e-6 l=7.2e-6 b=0
XRB sref vss vss rppd w=2e-6 l=7.2e-6 b=0

* DIODE BIAS
XMREF ibias ibias vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2          ; 20 uA reference
XMBP ncg ibias vdd vdd sg13_hv_pmos w=5u l=0.9u ng=1              ; 10 uA into the NMOS diode
XMBP2 bn ibias vdd vdd sg13_hv_pmos w=5u l=0.9u ng=1
XMBN1 bn bn vss vss sg13_hv_nmos w=2u l=0.9u ng=1
XMBN2 pcg bn vss vss sg13_hv_nmos w=2u l=0.9u ng=1                ; 10 uA out of the PMOS diode

* DISABLE
XMEN ibias en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends replica_sense
