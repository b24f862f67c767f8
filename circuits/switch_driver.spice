* GATES

.subckt switch_driver_inv a y vdd vss wn=1u wp=2.5u lnmos=0.45u lpmos=0.45u ngn=1 ngp=1
XMN y a vss vss sg13_hv_nmos w={wn} l={lnmos} ng={ngn} m=1
XMP y a vdd vdd sg13_hv_pmos w={wp} l={lpmos} ng={ngp} m=1
.ends switch_driver_inv

.subckt switch_driver_nand2 a b y vdd vss wn=2u wp=2.5u
XMN1 y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_nand2

.subckt switch_driver_nand3 a b c y vdd vss wn=3u wp=2.5u
XMN1 y a mid1 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 mid1 b mid2 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN3 mid2 c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 y a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 y b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP3 y c vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_nand3

.subckt switch_driver_nor2 a b y vdd vss wn=1u wp=5u
XMN1 y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 mid a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 y b mid vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_nor2

.subckt switch_driver_nor3 a b c y vdd vss wn=1u wp=7.5u
XMN1 y a vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 y b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN3 y c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 mid1 a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 mid2 b mid1 vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP3 y c mid2 vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_nor3

* y = not(a b + c)
.subckt switch_driver_aoi21 a b c y vdd vss wn=2u wp=5u
XMN1 y a mid vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 mid b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN3 y c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 top a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 top b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP3 y c top vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_aoi21

* y = not(a b c + d)
.subckt switch_driver_aoi31 a b c d y vdd vss wn=3u wp=5u
XMN1 y a mid1 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 mid1 b mid2 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN3 mid2 c vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN4 y d vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 top a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 top b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP3 top c vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP4 y d top vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_aoi31

* y = not(a b + c d)
.subckt switch_driver_aoi22 a b c d y vdd vss wn=2u wp=5u
XMN1 y a mid1 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN2 mid1 b vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN3 y c mid2 vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMN4 mid2 d vss vss sg13_hv_nmos w={wn} l=0.45u ng=1 m=1
XMP1 top a vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP2 top b vdd vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP3 y c top vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
XMP4 y d top vdd sg13_hv_pmos w={wp} l=0.45u ng=1 m=1
.ends switch_driver_aoi22

* Non-inverting RC delay. The second inverter has a long channel to limit
* crowbar current on the slow edge.
.subckt switch_driver_delay a y vdd vss rl=20u cw=8u
Xin a a_b vdd vss switch_driver_inv
XR a_b rc vss rppd w=0.5e-6 l={rl} b=0
XC rc vss cap_cmim w={cw} l={cw}
Xout rc y vdd vss switch_driver_inv wn=1u wp=2.5u lnmos=0.6u lpmos=0.6u
.ends switch_driver_delay

* Set-reset latch, reset wins
.subckt switch_driver_latch set reset q q_b vdd vss
Xq reset q_b q vdd vss switch_driver_nor2
Xqb set q q_b vdd vss switch_driver_nor2
.ends switch_driver_latch

* Set-reset latch, reset wins, set by a and b and c
.subckt switch_driver_latch_and a b c reset q q_b vdd vss
Xq reset q_b q vdd vss switch_driver_nor2
Xqb a b c q q_b vdd vss switch_driver_aoi31
.ends switch_driver_latch_and

* DRIVER

.subckt switch_driver cmp en ready lx active ibias vdd vss

* BIAS MIRRORS
XMref ibias ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=4       $ 20 uA reference, 5 uA unit
XMoff ibias active_int vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ mirrors off while inactive
XMnset nbias ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=2
XMndio nbias nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=2      $ 10 uA, 5 uA unit
XMnoff nbias active_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* INPUTS
Xcmp1 cmp cmp_b vdd vss switch_driver_inv
Xcmp2 cmp_b cmp_buf vdd vss switch_driver_inv wn=2u wp=5u
Xen1 en en_b vdd vss switch_driver_inv
Xrun1 en ready run_b vdd vss switch_driver_nand2
Xrun2 run_b run vdd vss switch_driver_inv wn=2u wp=5u

* OUTPUT STATE
* A forced state overrides cmp. force_low clears it and force_high sets it.
Xstate cmp_buf force_low_b force_high state_b vdd vss switch_driver_aoi21 wn=2.8u wp=7u $ state_b also drives the restart gate
Xstate2 state_b state vdd vss switch_driver_inv wn=3u wp=7.5u

* HOLD TIMER RESTART
* Every edge of state, forced ones included, gives a short reset pulse.
Xedge_delay state state_late vdd vss switch_driver_delay rl=120u cw=8u
Xlate state_late state_late_b vdd vss switch_driver_inv
Xedge state state_late_b state_b state_late restart_b vdd vss switch_driver_aoi22 $ XNOR, low in the pulse
Xedge2 restart_b restart vdd vss switch_driver_inv wn=4u wp=10u

* HOLD TIMER RAMP
* The threshold is half of the supply that charges the ramp, so only RC sets t_hold.
XRramp vdd ramp vss rppd w=0.5e-6 l=561e-6 b=0                   $ t_hold about 820 ns
XCramp ramp vss cap_cmim w=51.6e-6 l=51.6e-6                     $ 4 pF
XMreset ramp restart vss vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1 $ empties 4 pF in 5 ns
XRtop vdd threshold vss rppd w=0.5e-6 l=390e-6 b=0               $ 8 uA divider
XRbot threshold divider_foot vss rppd w=0.5e-6 l=390e-6 b=0
XMdivoff divider_foot active vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1 $ 0.5% of the divider
XCthr threshold vss cap_cmim w=10e-6 l=10e-6                     $ kickback filter

* HOLD TIMER COMPARATOR
XMtail tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=2        $ 10 uA
XMin1 load ramp tail vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMin2 expired_raw threshold tail vss sg13_hv_nmos w=4u l=1u ng=1 m=1
XMload1 load load load_top vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMload2 expired_raw load load_top vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMexpoff expired_raw active_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ low while inactive

* The loads are cut while inactive. Otherwise the pull-down on expired_raw draws 0.23 mA
* from the loads through both input devices, whose gates sit at vdd once the divider is off.
XMloadoff load_top active_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1 $ 13 mV at 10 uA
Xexp1 expired_raw expired_b vdd vss switch_driver_inv
Xexp2 expired_b expired vdd vss switch_driver_inv

* FORCED PULSE
* The forced state is the opposite of the held one. Each latch locks out the other,
* so the edge caused by a forced pulse cannot set its twin.
Xlatchl expired state force_high_b pulse_done force_low force_low_b vdd vss switch_driver_latch_and
Xlatchh expired state_b force_low_b pulse_done force_high force_high_b vdd vss switch_driver_latch_and
Xforce force_low force_high forced_b vdd vss switch_driver_nor2

* PULSE WIDTH
* The ramp charges from vdd through rppd and is compared with vdd/2 from a divider of the
* same rppd, so neither the supply nor ibias sets the width.
XMpon pulse_top forced_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRpulse pulse_top pulse_ramp vss rppd w=0.5e-6 l=202e-6 b=0        $ 104 kohm
XMpclr pulse_ramp forced_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XCpulse pulse_ramp vss cap_cmim w=18.3e-6 l=18.3e-6                $ 0.5 pF

* PULSE THRESHOLD
* Its own divider, because the hold timer's threshold dips by 60 mV when its ramp is reset
* at the start of every forced pulse.
XRptop vdd pulse_threshold vss rppd w=0.5e-6 l=390e-6 b=0         $ 8 uA divider
XRpbot pulse_threshold pulse_foot vss rppd w=0.5e-6 l=390e-6 b=0
XMpdivoff pulse_foot active vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XCpthr pulse_threshold vss cap_cmim w=10e-6 l=10e-6                 $ kickback filter

* PULSE COMPARATOR
* The 32:1 pair trips early by its V_GS difference, which grows at the slow corner and with
* temperature, where the gates and dead time that follow are slowest. The gate of XMpinr is
* about a fifth of the ramp capacitance and follows the oxide (4%) rather than the MIM
* corner (10%), which narrows the spread of the RC product.
XMptail pulse_tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=4   $ 20 uA
XMpinr pulse_end pulse_ramp pulse_tail vss sg13_hv_nmos w=64u l=1u ng=8 m=1
XMpint pulse_mirror pulse_threshold pulse_tail vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMpload1 pulse_mirror pulse_mirror vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMpload2 pulse_end pulse_mirror vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1
XMpendoff pulse_end active_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ force latches reset while inactive
Xpd pulse_end pulse_done vdd vss switch_driver_inv

* SWITCH REQUESTS
* Normal operation follows state. During power-down each switch acts as a rectifier.
Xpreq run state rectify rect_p p_req_b vdd vss switch_driver_aoi22
Xnreq run state_b rectify rect_n n_req_b vdd vss switch_driver_aoi22

* DEAD TIME
* A switch may turn on only after the other gate is seen off, plus a short delay.
Xpsense gp p_seen_not_off vdd vss switch_driver_inv wn=2u wp=0.5u lpmos=1u       $ trips near vdd
Xpdelay p_seen_not_off p_not_off vdd vss switch_driver_delay rl=78u cw=8u
Xnsense gn n_seen_off vdd vss switch_driver_inv wn=0.5u wp=5u lnmos=1u      $ trips near vss
Xndelay n_seen_off n_off_late vdd vss switch_driver_delay rl=62u cw=8u
Xnsense2 n_off_late n_not_off vdd vss switch_driver_inv

* PMOS GATE CHAIN
* Stages grow by about 4 from an estimated gate load.
Xpgo p_req_b n_not_off p_go vdd vss switch_driver_nor2
Xpc1 p_go pc1 vdd vss switch_driver_inv wn=2.4u wp=6u
Xpc2 pc1 pc2 vdd vss switch_driver_inv wn=9.6u wp=24u ngp=2
Xpc3 pc2 pc3 vdd vss switch_driver_inv wn=38u wp=96u ngn=4 ngp=10
Xpc4 pc3 pc4 vdd vss switch_driver_inv wn=150u wp=384u ngn=15 ngp=38
Xpc5 pc4 gp vdd vss switch_driver_inv wn=600u wp=1536u ngn=60 ngp=150  $ 22 pF gate

* NMOS GATE CHAIN
Xngo n_req_b p_not_off n_go vdd vss switch_driver_nor2
Xnc1 n_go nc1 vdd vss switch_driver_inv wn=2.4u wp=6u
Xnc2 nc1 nc2 vdd vss switch_driver_inv wn=9.6u wp=24u ngp=2
Xnc3 nc2 nc3 vdd vss switch_driver_inv wn=38u wp=94u ngn=4 ngp=10
Xnc4 nc3 gn vdd vss switch_driver_inv wn=150u wp=375u ngn=15 ngp=38     $ 5.5 pF gate

* POWER SWITCHES
XMpsw lx gp vdd vdd sg13_hv_pmos w=8400u l=0.45u ng=480 m=1      $ 1 ohm at slow_hot
XMnsw lx gn vss vss sg13_hv_nmos w=2000u l=0.45u ng=200 m=1      $ 1 ohm at slow_hot

* ENABLE AND ACTIVE
* active stays high after en falls until the power-down latch is set.
Xpdone en done_set_b powerdown_done vdd vss switch_driver_nor2
Xpdset timer_expired zero_current powerdown_done done_set_b vdd vss switch_driver_nor3
Xact en_b powerdown_done active_int vdd vss switch_driver_nand2
Xact2 active_int active_b vdd vss switch_driver_inv
Xact3 active_b active vdd vss switch_driver_inv wn=4u wp=10u
Xpdn en powerdown_done powerdown vdd vss switch_driver_nor2
Xpdn2 powerdown powerdown_b vdd vss switch_driver_inv

* POWER-DOWN TIMER
* Runs from vdd alone because ibias may already be gone.
XMtsw tsw en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XRtimer tsw timer vss rppd w=0.5e-6 l=1355e-6 b=0                $ 8 us at slow_hot
XCtimer timer vss cap_cmim w=100e-6 l=100e-6                     $ 15 pF
XMtclr timer en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
Xtim1 timer timer_b vdd vss switch_driver_inv wn=0.5u wp=1.2u lnmos=2u lpmos=2u $ slow edge
Xtim2 timer_b timer_expired vdd vss switch_driver_inv

* NMOS RECTIFIER SENSE
* Common-gate pair against vss, low while lx is below vss.
XMrns1 rns1 ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1        $ 5 uA
XMrne1 ngate powerdown_b rns1 vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMrns2 rns2 ibias vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1
XMrne2 rect_n_b powerdown_b rns2 vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMrna ngate ngate vss vss sg13_hv_nmos w=5u l=1u ng=1 m=1        $ lx side 10% narrower
XMrnb rect_n_b ngate lx vss sg13_hv_nmos w=4.5u l=1u ng=1 m=1
XMrnoff rect_n_b powerdown vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1 $ high while unused
Xrn rect_n_b rect_n vdd vss switch_driver_inv

* PMOS RECTIFIER SENSE
* Common-gate pair against vdd, high while lx is above vdd.
XMrps1 rps1 nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1        $ 5 uA
XMrpe1 pgate powerdown rps1 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMrps2 rps2 nbias vss vss sg13_hv_nmos w=2u l=2u ng=1 m=1
XMrpe2 rect_p_raw powerdown rps2 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMrpa pgate pgate vdd vdd sg13_hv_pmos w=10u l=1u ng=1 m=1       $ lx side 10% narrower
XMrpb rect_p_raw pgate lx vdd sg13_hv_pmos w=9u l=1u ng=1 m=1
XMrpoff rect_p_raw powerdown_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1 $ low while unused
Xrp1 rect_p_raw rect_p_b vdd vss switch_driver_inv
Xrp2 rect_p_b rect_p vdd vss switch_driver_inv

* RECTIFIER END
* The rectifiers act once. After the first conduction ends they stay off, because a
* rectifier that opens late leaves a reverse current that throws lx to the other rail,
* and the two then take turns without end.
Xoutside rect_n_b rect_p_b outside vdd vss switch_driver_nand2
Xarmed outside en armed armed_b vdd vss switch_driver_latch
Xfinset armed_b outside finish_set vdd vss switch_driver_nor2
Xfinished finish_set en finished finished_b vdd vss switch_driver_latch
Xrectify powerdown_b finished rectify vdd vss switch_driver_nor2

* ZERO CURRENT
* lx inside the rails for about 200 ns after en fell means the inductor is empty.
Xinside rect_n_b rect_p_b en_b inside_b vdd vss switch_driver_nand3
Xsettle inside_b settle vdd vss switch_driver_inv wn=0.5u wp=0.5u lnmos=10u lpmos=10u $ clears faster than it rises
XCsettle settle vss cap_cmim w=15e-6 l=15e-6
Xset1 settle settle_b vdd vss switch_driver_inv
Xset2 settle_b zero_current vdd vss switch_driver_inv

* WIRE LOADS
XCW1 cmp_buf vss cparasitic c=12f
XCW2 state vss cparasitic c=12f
XCW3 state_b vss cparasitic c=12f
XCW4 restart vss cparasitic c=12f
XCW5 ramp vss cparasitic c=12f
XCW6 threshold vss cparasitic c=12f
XCW7 expired vss cparasitic c=12f
XCW8 pulse_done vss cparasitic c=12f
XCW22 pulse_ramp vss cparasitic c=12f
XCW23 pulse_end vss cparasitic c=12f
XCW24 pulse_threshold vss cparasitic c=12f
XCW9 p_req_b vss cparasitic c=12f
XCW10 n_req_b vss cparasitic c=12f
XCW11 p_not_off vss cparasitic c=12f
XCW12 n_not_off vss cparasitic c=12f
XCW13 gp vss cparasitic c=12f
XCW14 gn vss cparasitic c=12f
XCW15 run vss cparasitic c=12f
XCW16 powerdown vss cparasitic c=12f
XCW21 rectify vss cparasitic c=12f
XCW17 active vss cparasitic c=12f
XCW18 ibias vss cparasitic c=12f
XCW19 nbias vss cparasitic c=12f
XCW20 lx vss cparasitic c=12f

.ends switch_driver
