.subckt ota inp inn gp gn en ibias vdd vss

* REFERENCE MIRROR
XMREF ibias ibias vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2          ; 20 uA in, gm/ID 5.6 (gmid_pmos)
XMTAIL tail ibias vdd vdd sg13_hv_pmos w=330u l=0.9u ng=33        ; 650 uA tail, sets loop bandwidth
XMPB1 nbias ibias vdd vdd sg13_hv_pmos w=20u l=0.9u ng=4          ; 40 uA into the sink reference
XMPB2 ncasc ibias vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
XMPB3 nstack ibias vdd vdd sg13_hv_pmos w=10u l=0.9u ng=2
XMNB1 nbias nbias vss vss sg13_hv_nmos w=16u l=1.8u ng=2          ; sink reference, 40 uA, L 1.8 as in the sinks
XMNB2 ncasc ncasc vss vss sg13_hv_nmos w=0.8u l=0.7u ng=1         ; cascode gate, Vgs + 0.35 V, sinks 0.09 V out of triode
XMNB3 pcasc nbias vss vss sg13_hv_nmos w=8u l=1.8u ng=1           ; 20 uA, half of XMNB1
XMPB4 pcasc pcasc vdd vdd sg13_hv_pmos w=3u l=0.45u ng=1          ; cascode gate, Vsg + 0.27 V
XMNB4 pstack nbias vss vss sg13_hv_nmos w=8u l=1.8u ng=1

* INPUT PAIR
XM1 fold1 inn tail vdd sg13_hv_pmos w=320u l=0.9u ng=32           ; gm/ID 7.3 at 323 uA, 2.4 mS, L 0.9 against length mismatch
XM2 fold2 inp tail vdd sg13_hv_pmos w=320u l=0.9u ng=32

* FOLDING SINKS
XMN1 fold1 nbias vss vss sg13_hv_nmos w=172u l=1.8u ng=16         ; 415 uA, gm/ID 6.3, Vdsat 0.26 V, four times the old area
XMN2 fold2 nbias vss vss sg13_hv_nmos w=172u l=1.8u ng=16
XMNC1 left_n ncasc fold1 vss sg13_hv_nmos w=60u l=0.45u ng=6      ; 92 uA branch, gm/ID 15
XMNC2 gn ncasc fold2 vss sg13_hv_nmos w=60u l=0.45u ng=6

* SUMMING MIRROR
XMP1 top1 left_p vdd vdd sg13_hv_pmos w=64u l=0.9u ng=8            ; gm/ID 5.8, 0.22 V across it
XMP2 top2 left_p vdd vdd sg13_hv_pmos w=64u l=0.9u ng=8
XMPC1 left_p pcasc top1 vdd sg13_hv_pmos w=120u l=0.45u ng=12     ; gm/ID 11, Vdsat 0.15 V
XMPC2 gp pcasc top2 vdd sg13_hv_pmos w=120u l=0.45u ng=12

* LEFT FLOATING PAIR
* Copies the class-AB pair of the output branch, so both branches carry the same drop.
XMFPL left_n pstack left_p vdd sg13_hv_pmos w=40u l=0.45u ng=4
XMFNL left_p nstack left_n vss sg13_hv_nmos w=16u l=0.45u ng=2
XMSA nmid nmid vss vss sg13_hv_nmos w=4.8u l=0.45u ng=1
XMSB nstack nstack nmid vss sg13_hv_nmos w=8u l=0.45u ng=1
XMSC pmid pmid vdd vdd sg13_hv_pmos w=19.2u l=0.45u ng=2         ; wider than the output stage's copy, keeps XMFNL on at slow_cold
XMSD pstack pstack pmid vdd sg13_hv_pmos w=20u l=0.45u ng=2

* DISABLE
XMEN1 ibias en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1             ; en low cuts the mirrors
.ends ota
