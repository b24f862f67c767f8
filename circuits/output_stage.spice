.subckt output_stage gp gn out fb dp dn en ibias vdd vss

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
XCCP out cp cap_cmim w=24e-6 l=24e-6                              ; 0.86 pF, 60 deg at 220 ohm at fast_hot
XRZP cp gp vss rppd w=1e-6 l=8e-6 b=0                             ; 2.1 kohm
XCCN out cn cap_cmim w=24e-6 l=24e-6
XRZN cn gn vss rppd w=1e-6 l=8e-6 b=0

* FEEDBACK DIVIDER
XRF1 out fb vss rppd w=3e-6 l=90e-6 b=0                           ; 8 kohm, gain of 2, 3 um wide for matching
XRF2 fb vss vss rppd w=3e-6 l=90e-6 b=0
XCFF out fb cap_cmim w=16e-6 l=16e-6                              ; 0.38 pF, 0.73 pF cut the slow_hot bandwidth by a third

* DISABLE
XMENB enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMENB2 enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMOFFP gp en vdd vdd sg13_hv_pmos w=10u l=0.45u ng=1              ; en low: output PMOS off
XMOFFN gn enb vss vss sg13_hv_nmos w=5u l=0.45u ng=1              ; en low: output NMOS off
XMOFFVN vbn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1            ; en low: class-AB pair off, no current from gp to gn
XMOFFVP vbp en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
.ends output_stage
