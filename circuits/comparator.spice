.subckt comparator inp inn trim2 trim1 trim0 cmp en ibias vdd vss

* REFERENCE
XMREF ibias ibias vdd vdd sg13_hv_pmos w=9.8u l=2u ng=7           ; seven I_h units, drawn among them
XMTAIL tail ibias vdd vdd sg13_hv_pmos w=20u l=2u ng=4            ; 40 uA tail

* INPUT PAIR
XM1 a inp tail vdd sg13_hv_pmos w=80u l=0.9u ng=8                 ; weak inversion, inputs near vss, 1 mV sigma
XM2 b inn tail vdd sg13_hv_pmos w=80u l=0.9u ng=8

* CROSS-COUPLED LOAD
* Cross-coupled pair at 0.8 of the diodes, so the first stage has a defined gain of about
* five diode loads at its trip point and no hysteresis of its own. A pair equal to the
* diodes leaves the trip point balanced on load matching alone.
* Long L because load mismatch moves one trip point and so the band width.
XM3 a a vss vss sg13_hv_nmos w=4u l=3.6u ng=1
XM4 b b vss vss sg13_hv_nmos w=4u l=3.6u ng=1
XM5 a b vss vss sg13_hv_nmos w=3.2u l=3.6u ng=1
XM6 b a vss vss sg13_hv_nmos w=3.2u l=3.6u ng=1

* SECOND STAGE
XM7 c a vss vss sg13_hv_nmos w=8u l=0.9u ng=1
XM8 o1 b vss vss sg13_hv_nmos w=8u l=0.9u ng=1
XM9 c c vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XM10 o1 c vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMOFF o1 en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1                ; en low holds cmp low

* OUTPUT BUFFER
XI1P hi o1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XI1N hi o1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XI2P lo hi vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XI2N lo hi vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XI3P cmp lo vdd vdd sg13_hv_pmos w=12u l=0.45u ng=2
XI3N cmp lo vss vss sg13_hv_nmos w=6u l=0.45u ng=1

* HYSTERESIS CURRENT
* I_h = (6 + code) units of 1.4 um, and the reference is seven more units, so that
* I_h is 10/7 of ib_cmp at mid-code 100 (28 uA, 2 N I_h = 11.2 mA).
* The resistor corners move ib_cmp by -8 to +10%, and the band with it.
XMH0 h0 ibias vdd vdd sg13_hv_pmos w=8.4u l=2u ng=6               ; 6 units, always on
XMH1 h1 ibias vdd vdd sg13_hv_pmos w=1.4u l=2u ng=1
XMH2 h2 ibias vdd vdd sg13_hv_pmos w=2.8u l=2u ng=2
XMH4 h4 ibias vdd vdd sg13_hv_pmos w=5.6u l=2u ng=4
XMS0 ih vss h0 vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMS1 ih t0b h1 vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMS2 ih t1b h2 vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMS4 ih t2b h4 vdd sg13_hv_pmos w=2u l=0.45u ng=1
XT0P t0b trim0 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XT0N t0b trim0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XT1P t1b trim1 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XT1N t1b trim1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XT2P t2b trim2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XT2N t2b trim2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* STEERING
* cmp high steers I_h into inp, which holds the decision until the current reverses by 2 N I_h.
XMSP inp lo ih vdd sg13_hv_pmos w=4u l=0.45u ng=1
XMSN inn hi ih vdd sg13_hv_pmos w=4u l=0.45u ng=1

XMEN ibias en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends comparator
