.subckt bias active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd vss

* ENABLE
XMIA sleep active vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIB sleep active vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* BETA MULTIPLIER
XMP1 ngate pgate vdd vdd sg13_hv_pmos w=12u l=3u ng=2             ; gm/ID 6, L 3 for output resistance
XMP2 pgate pgate vdd vdd sg13_hv_pmos w=12u l=3u ng=2
XMN1 ngate ngate vss vss sg13_hv_nmos w=20u l=2u ng=2             ; gm/ID 13 at 6 uA
XMN2 pgate ngate degen vss sg13_hv_nmos w=20u l=2u ng=2 m=8       ; ratio 8, gm/ID 23
XR1 degen vss vss rppd w=1e-6 l=59e-6 b=0                         ; 15 kohm, 6 uA PTAT

* START-UP
XMSP pull sleep vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XRS pull kick vss rppd w=0.5e-6 l=1000e-6 b=0                     ; 520 kohm, about 6 uA
XMSK kick ngate vss vss sg13_hv_nmos w=40u l=1u ng=4              ; clamps kick once the core runs
XMSI ngate kick pgate vss sg13_hv_nmos w=2u l=1u ng=1             ; injects from pgate into ngate
XMSS kick sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* GATE-SOURCE LEG
XMP3 follow pgate vdd vdd sg13_hv_pmos w=12u l=3u ng=2
XMN3 follow ctat vss vss sg13_hv_nmos w=40u l=2u ng=4             ; gm/ID 17, weak inversion for a steeper Vgs
XMN4 psum follow ctat vss sg13_hv_nmos w=10u l=1u ng=1            ; follower, holds Vgs across R2
XR2 ctat vss vss rppd w=1e-6 l=188e-6 b=0                         ; 49 kohm, 13 uA CTAT
XCF follow vss cap_cmim w=6e-6 l=6e-6                             ; loop compensation

* SUM
* The PTAT and CTAT shares are near 1:2, which holds the sum within 2 % from -40 to 85 C at typ.
XMN5 psum ngate vss vss sg13_hv_nmos w=20u l=2u ng=2              ; PTAT share, copy of XMN1
XMPS psum psum vdd vdd sg13_hv_pmos w=24u l=3u ng=2               ; 20 uA, gm/ID 5
XMPM mirror psum vdd vdd sg13_hv_pmos w=24u l=3u ng=2
XMPB casbias psum vdd vdd sg13_hv_pmos w=6u l=3u ng=1             ; 5 uA to the cascode bias
XMPR ramp psum vdd vdd sg13_hv_pmos w=1.2u l=3u ng=1              ; 1 uA into the ready timer

* OUTPUT MIRROR
XMNM tail mirror vss vss sg13_hv_nmos w=20u l=2u ng=2             ; gm/ID 9, L 2 for matching
XMNMC mirror casbias tail vss sg13_hv_nmos w=10u l=1u ng=1
XMNB casbias casbias vss vss sg13_hv_nmos w=1u l=4u ng=1          ; cascode Vgs plus 0.34 V
XMNO1 ota_low mirror vss vss sg13_hv_nmos w=20u l=2u ng=2
XMNC1 ib_ota casbias ota_low vss sg13_hv_nmos w=10u l=1u ng=1
XMNO2 out_low mirror vss vss sg13_hv_nmos w=20u l=2u ng=2
XMNC2 ib_out casbias out_low vss sg13_hv_nmos w=10u l=1u ng=1
XMNO3 rep_low mirror vss vss sg13_hv_nmos w=20u l=2u ng=2
XMNC3 ib_rep casbias rep_low vss sg13_hv_nmos w=10u l=1u ng=1
XMNO4 cmp_low mirror vss vss sg13_hv_nmos w=19.3u l=2u ng=2         ; centres the band between slow_hot and fast_cold
XMNC4 ib_cmp casbias cmp_low vss sg13_hv_nmos w=10u l=1u ng=1
XMNO5 drv_low mirror vss vss sg13_hv_nmos w=20u l=2u ng=2
XMNC5 ib_drv casbias drv_low vss sg13_hv_nmos w=10u l=1u ng=1

* POWER-DOWN SWITCHES
XMKP pgate active vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMKS psum active vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMKN ngate sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMKF follow sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMKM mirror sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMKC casbias sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* READY TIMER
XCR ramp vss cap_cmim w=32e-6 l=32e-6                             ; 1.5 pF, about 2.5 us at 1 uA
XMKR ramp sleep vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMRN trip ramp vss vss sg13_hv_nmos w=1u l=2u ng=1                ; long L limits crossover current
XMRP trip ramp vdd vdd sg13_hv_pmos w=2u l=2u ng=1
XMDN ready trip vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMDP ready trip vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1

* WIRE LOADS
XCW1 pgate vss cparasitic c=12f
XCW2 ngate vss cparasitic c=12f
XCW3 follow vss cparasitic c=12f
XCW4 psum vss cparasitic c=12f
XCW5 mirror vss cparasitic c=12f
XCW6 casbias vss cparasitic c=12f
XCW7 kick vss cparasitic c=12f
.ends bias
