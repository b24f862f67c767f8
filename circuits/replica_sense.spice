.subckt replica_sense dp dn out sense sref en ibias vdd vss

* REPLICA DRAINS HELD AT OUT
* Each replica drain is held at out by an amplifier around a pass device. A cascode cannot
* cover out from 0.25 to 2.25 V at 3.0 V, because its gate would sit a Vgs beyond a rail at
* one end. The pass devices are not cascodes, so the sense current follows the replica
* current within the loop's bandwidth, which the Miller capacitor from the pass gate to the
* drain sets (crossover 3 to 165 MHz with 70 degrees or more over the corners, levels and
* load currents of -30 to +30 mA, schematic). The pass gm falls to 0.2 mS at the class-AB
* minimum, which would put the Miller zero near crossover, so each capacitor has a
* zero-nulling resistor.
XMNP dp gdp sense vss sg13_hv_nmos w=20u l=0.45u ng=4               ; 0.5 mA in triode with dp 20 mV above sense
XCCP gdpz dp cap_cmim w=26e-6 l=26e-6                               ; 1 pF
XRZP gdp gdpz vss rppd w=1e-6 l=38e-6 b=0                           ; 10 kohm, zero in the left half plane above 0.1 mS
XMPP dn gdn x vdd sg13_hv_pmos w=40u l=0.45u ng=8                   ; 0.25 mA with 0.5 V across at out 2.25 V
XCCN gdnz dn cap_cmim w=26e-6 l=26e-6
XRZN gdn gdnz vss rppd w=1e-6 l=38e-6 b=0

* DRAIN AMPLIFIER, PMOS REPLICA
* Rail-to-rail input: the PMOS pair works up to about 2.0 V and the NMOS pair from about
* 1.1 V at slow_cold and 3.0 V. The PMOS pair's currents are copied into the NMOS pair's
* loads, so both pairs drive one output. The output mirror whose drain sits far from its
* diode's is cascoded, because its Vds mismatch alone gave 10 to 15 mV of offset.
XAP_MTP ap_tp ibias vdd vdd sg13_hv_pmos w=5u l=0.9u ng=1           ; 10 uA
XAP_MPA ap_pa dp ap_tp vdd sg13_hv_pmos w=24u l=0.9u ng=4           ; gm/ID 16 at slow_cold
XAP_MPB ap_pb out ap_tp vdd sg13_hv_pmos w=24u l=0.9u ng=4
XAP_NDA ap_pa ap_pa vss vss sg13_hv_nmos w=8u l=0.9u ng=2           ; low Vgs leaves the PMOS pair 0.2 V at out 0.25 V
XAP_NDB ap_pb ap_pb vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAP_NCA ap_ub ap_pa vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAP_NCB ap_ua ap_pb vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAP_MTN ap_tn bn vss vss sg13_hv_nmos w=2u l=0.9u ng=1              ; 10 uA
XAP_MNA ap_ua dp ap_tn vss sg13_hv_nmos w=12u l=0.9u ng=2
XAP_MNB ap_ub out ap_tn vss sg13_hv_nmos w=12u l=0.9u ng=2
XAP_PDA ap_ua ap_ua vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAP_PDB ap_ub ap_ub vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAP_POA ap_q ap_ua vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAP_PMC gdp vcp ap_q vdd sg13_hv_pmos w=16u l=0.9u ng=2            ; holds POA at its diode's Vsd: 10 mV less offset
XAP_POB ap_m ap_ub vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAP_NMD ap_m ap_m vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAP_NMO gdp ap_m vss vss sg13_hv_nmos w=8u l=0.9u ng=2

* DRAIN AMPLIFIER, NMOS REPLICA
XAN_MTP an_tp ibias vdd vdd sg13_hv_pmos w=5u l=0.9u ng=1
XAN_MPA an_pa dn an_tp vdd sg13_hv_pmos w=24u l=0.9u ng=4
XAN_MPB an_pb out an_tp vdd sg13_hv_pmos w=24u l=0.9u ng=4
XAN_NDA an_pa an_pa vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_NDB an_pb an_pb vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_NCA an_ub an_pa vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_NCB an_ua an_pb vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_MTN an_tn bn vss vss sg13_hv_nmos w=2u l=0.9u ng=1
XAN_MNA an_ua dn an_tn vss sg13_hv_nmos w=12u l=0.9u ng=2
XAN_MNB an_ub out an_tn vss sg13_hv_nmos w=12u l=0.9u ng=2
XAN_PDA an_ua an_ua vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAN_PDB an_ub an_ub vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAN_POA gdn an_ua vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAN_POB an_m an_ub vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2
XAN_NMD an_m an_m vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_NMO an_q an_m vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XAN_NMC gdn vcn an_q vss sg13_hv_nmos w=8u l=0.9u ng=2              ; holds NMO at its diode's Vds: 10 mV less offset

* NMOS REPLICA CURRENT TO SREF
* The NMOS replica current comes from vdd through R1, and M2 copies the drop across R1
* onto R2. A diode mirror would leave its input a Vsg under vdd, below out at 2.25 V.
* The common-gate pair compares x with z at the top rail, where it has headroom, and
* draws the same 10 uA from both. Its offset over R1 moves the band's centre, so its
* devices and their sinks are long.
XR1 vdd x vss rppd w=2e-6 l=14.4e-6 b=0                             ; 2 kohm, 0.5 V at 0.25 mA
XR2 vdd z vss rppd w=2e-6 l=14.4e-6 b=0
XMG2 vbg vbg z vdd sg13_hv_pmos w=8u l=3.6u ng=2                   ; 2 mV sigma, 1 uA on the copy
XMG1 gv vbg x vdd sg13_hv_pmos w=8u l=3.6u ng=2
XMGS2 vbg bn vss vss sg13_hv_nmos w=8u l=3.6u ng=2                 ; 10 uA, 1.5% sigma, which the pair sees as 1 mV
XMGS1 gv bn vss vss sg13_hv_nmos w=8u l=3.6u ng=2
XM2 sref gv z vdd sg13_hv_pmos w=40u l=0.45u ng=8
XCG gv vdd cap_cmim w=6e-6 l=6e-6                                   ; dominant pole of the copy loop, 63 degrees or more

* SENSE RESISTORS
* R_sense 1 kohm to vss on each side, so sense - sref = R (Ip - In) / 200.
XRA sense vss vss rppd w=2e-6 l=7.2e-6 b=0
XRB sref vss vss rppd w=2e-6 l=7.2e-6 b=0

* BIAS
XMREF ibias ibias vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2            ; 20 uA reference
XMBP bn ibias vdd vdd sg13_hv_pmos w=5u l=0.9u ng=1
XMBN bn bn vss vss sg13_hv_nmos w=2u l=0.9u ng=1                    ; 10 uA

* CASCODE BIAS
* Two diodes at the density of the mirror diodes, so that each cascode holds its device
* one Vgs from the rail.
XMCP vcn ibias vdd vdd sg13_hv_pmos w=2.5u l=0.9u ng=1              ; 5 uA
XMCN1 vcn vcn vc1 vss sg13_hv_nmos w=8u l=0.9u ng=2
XMCN2 vc1 vc1 vss vss sg13_hv_nmos w=8u l=0.9u ng=2
XMCS vcp bn vss vss sg13_hv_nmos w=1u l=0.9u ng=1                   ; 5 uA
XMCP1 vcp vcp vc3 vdd sg13_hv_pmos w=16u l=0.9u ng=2
XMCP2 vc3 vc3 vdd vdd sg13_hv_pmos w=16u l=0.9u ng=2

* DISABLE
* en low removes every bias current and parks each pass gate at its off rail.
XMEN ibias en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMENP enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMENN enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMOFFP gdp enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMOFFN gdn en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMOFFG gv en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XMOFFB bn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends replica_sense
