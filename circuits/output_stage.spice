.subckt output_stage gp gn out fb dp dn en wide ibias vdd vss

* OUTPUT DEVICES
* Into 22 ohm the stage gain is near 1, so the PMOS gate capacitance sets the loop bandwidth.
* The PMOS runs at gm/ID 7 on half the width of gm/ID 9, with half the gate capacitance at the same idle current.
XMPO out gp vdd vdd sg13_hv_pmos w=1200u l=0.45u ng=200           ; 4.1 mA idle at typ, fT 1.7 GHz, 6 um fingers
XMNO out gn vss vss sg13_hv_nmos w=600u l=0.45u ng=200            ; 4.1 mA idle at typ, 3 um fingers

* REPLICAS, 1:200
* One finger of each output device, drawn inside its array, so the ratio holds finger for finger.
XMRP dp gp vdd vdd sg13_hv_pmos w=6u l=0.45u ng=1
XMRN dn gn vss vss sg13_hv_nmos w=3u l=0.45u ng=1

* CLASS-AB CONTROL
XMFP gn vbp gp vdd sg13_hv_pmos w=40u l=0.45u ng=4                ; 28 uA of the 92 uA branch
XMFN gp vbn gn vss sg13_hv_nmos w=16u l=0.45u ng=2                ; 63 uA, twice its stack copy

* TRANSLINEAR STACKS
* Each stack holds a 1/182 copy of its output device, and the idle current comes out at
* about 205 times the stack current (4.1 mA at typ). The idle current sets the output
* pole, on which the margins at 220 ohm and with no load rest.
XMREF ibias ibias vdd vdd sg13_hv_pmos w=20u l=1.8u ng=4          ; L 1.8 for matching of the stack feeds
XMPS vbn ibias vdd vdd sg13_hv_pmos w=20u l=1.8u ng=4          ; 20 uA into NMOS stack
XMSA nmid nmid vss vss sg13_hv_nmos w=3.3u l=0.45u ng=1           ; output NMOS / 182
XMSB vbn vbn nmid vss sg13_hv_nmos w=8u l=0.45u ng=1              ; half of MFN
XMNS1 nref nref vss vss sg13_hv_nmos w=8u l=1.8u ng=1             ; 8/1.8, at 2/0.9 each spread the idle current by 1.6%
XMPS2 nref ibias vdd vdd sg13_hv_pmos w=20u l=1.8u ng=4
XMNS2 vbp nref vss vss sg13_hv_nmos w=8u l=1.8u ng=1              ; 20 uA out of PMOS stack
XMSC pmid pmid vdd vdd sg13_hv_pmos w=6.6u l=0.45u ng=1           ; output PMOS / 182
XMSD vbp vbp pmid vdd sg13_hv_pmos w=20u l=0.45u ng=2             ; half of MFP

* MILLER COMPENSATION
* Set on the extracted core from two-injection loop gain. Above about 2 kohm the zero
* resistor's pole with the gate capacitance falls near crossover, so Rz has an optimum.
* Each Miller capacitor is split: 0.63 pF always in, 0.23 pF switched out by wide high. Both
* share the zero resistor, so wide low gives the first range's 0.86 pF with 2.1 kohm. Rz swept
* again with wide high and the switches drawn (1.7, 2.1, 2.6 kohm): 1.7 kohm gives 55.2 degrees
* at fast_hot and 220 ohm, 2.6 kohm 41 degrees with the 20 pF alone at slow_cold.
XCCP out cp cap_cmim w=20.5e-6 l=20.5e-6                          ; 0.63 pF: 22.6 MHz at slow_hot, 0.66 pF gave 21.6
XRZP cp gp vss rppd w=1e-6 l=8e-6 b=0                             ; 2.1 kohm
XCCN out cn cap_cmim w=20.5e-6 l=20.5e-6
XRZN cn gn vss rppd w=1e-6 l=8e-6 b=0
XCSP csp cp cap_cmim w=12.5e-6 l=12.5e-6                          ; 0.23 pF, with XCCP the first range's 0.86 pF
XCSN csn cn cap_cmim w=12.5e-6 l=12.5e-6

* MILLER SWITCHES
* The switch sits between out and the switched plate, so its channel capacitance loads out
* and not the gate: a 30 um switch on the gate side cost 5 degrees at slow_cold. A
* transmission gate, because out spans 0.25 to 2.75 V.
XSWP1 out widei csp vdd sg13_hv_pmos w=20u l=0.45u ng=2            ; on with wide low
XSWP2 out wideb csp vss sg13_hv_nmos w=10u l=0.45u ng=1
XSWN1 out widei csn vdd sg13_hv_pmos w=20u l=0.45u ng=2
XSWN2 out wideb csn vss sg13_hv_nmos w=10u l=0.45u ng=1

* PLATE HOLD
* With wide high the switched plate follows out through a weak pair of long devices, so the
* capacitor keeps about the charge it has when it rejoins. At 20 MHz the 0.23 pF is 35 kohm,
* well under the hold. The 0.5/20 pairs cost 0.3 MHz at slow_hot.
XHP1 csp vss out vdd sg13_hv_pmos w=0.5u l=20u ng=1               ; always on, weak
XHP2 csp vdd out vss sg13_hv_nmos w=0.5u l=20u ng=1
XHN1 csn vss out vdd sg13_hv_pmos w=0.5u l=20u ng=1
XHN2 csn vdd out vss sg13_hv_nmos w=0.5u l=20u ng=1

* FEEDBACK DIVIDER
XRF1 out fb vss rppd w=3e-6 l=90e-6 b=0                           ; 8 kohm, gain of 2, 3 um wide for matching
XRF2 fb vss vss rppd w=3e-6 l=90e-6 b=0
XCFF out fb cap_cmim w=16e-6 l=16e-6                              ; 0.38 pF, 0.73 pF cut the slow_hot bandwidth by a third

* WIDE RANGE FEEDS
* wide high doubles both stack feeds, which raises the class-AB idle current 2.5 times (10.3 mA
* at typ) and the output pole with it. The copies match XMPS and XMNS2; a switch in the drain.
XMPSW fp ibias vdd vdd sg13_hv_pmos w=20u l=1.8u ng=4             ; second 20 uA into the NMOS stack
XSWFP vbn wideb fp vdd sg13_hv_pmos w=4u l=0.45u ng=1             ; on with wide high
XMNSW fn nref vss vss sg13_hv_nmos w=8u l=1.8u ng=1               ; second 20 uA out of the PMOS stack
XSWFN vbp widei fn vss sg13_hv_nmos w=2u l=0.45u ng=1

* WIDE INPUT
* Two inverters, so the pin drives one small gate and each switch gets its own phase.
XMWB1 wideb wide vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMWB2 wideb wide vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMWI1 widei wideb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMWI2 widei wideb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* DISABLE
XMENB enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMENB2 enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMOFFP gp en vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1              ; en low: output PMOS off
XMOFFN gn enb vss vss sg13_hv_nmos w=5u l=0.45u ng=1              ; en low: output NMOS off
XMOFFVN vbn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1            ; en low: class-AB pair off, no current from gp to gn
XMOFFVP vbp en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends output_stage
