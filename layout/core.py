import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Canvas, Cmim, Group, Mos, OwnWell, Plan, PowerArray, Row, Rppd, Spacer, Tap, snap  # noqa: E402

OUT = os.path.join("build", "layout")


def devices(text):
    """Device table: name kind drain gate source bulk w l ng, one line each."""
    table = {}
    for line in text.strip().splitlines():
        name, kind, d, g, s, b, w, l, ng = line.split()
        table[name] = dict(kind=kind, d=d, g=g, s=s, b=b, w=float(w), l=float(l), ng=int(ng))
    return table


def strip(table, order, dummies=1, unit=None):
    """One diffusion strip of fingers, in `order` (device names, one per finger).
    Each finger is turned so that neighbours share their source or drain, with
    sources at the ends where the order allows it. A dummy finger closes each end
    with its gate and both sides on the end net, so that LVS drops it. `unit` draws
    a device as fingers of that width in place of its schematic ng."""
    first = table[order[0]]
    kind = first["kind"]
    w = unit or first["w"] / first["ng"]
    l = first["l"]
    for name in order:
        device = table[name]
        assert device["kind"] == kind and device["l"] == l, name
        assert unit or abs(device["w"] / device["ng"] - w) < 1e-6, name

    best = None
    for start in ("s", "d"):
        regions = [table[order[0]][start]]
        for name in order:
            device = table[name]
            if regions[-1] == device["s"]:
                regions.append(device["d"])
            elif regions[-1] == device["d"]:
                regions.append(device["s"])
            else:
                break
        else:
            sources = sum(r in ("vdd", "vss") or r == table[n]["s"]
                          for r, n in ((regions[0], order[0]), (regions[-1], order[-1])))
            if best is None or sources > best[0]:
                best = (sources, regions)
    if best is None:
        raise ValueError(f"no sharing order for {order}")
    regions = best[1]
    gates = [table[n]["g"] for n in order]
    regions = [regions[0]] * dummies + regions + [regions[-1]] * dummies
    gates = [regions[0]] * dummies + gates + [regions[-1]] * dummies
    element = Mos(kind, w, l, gates, regions)
    element.names = [None] * dummies + list(order) + [None] * dummies
    return element


def check(table, plan, elsewhere=None):
    """Every device of the table is drawn, with its total width within 1%."""
    drawn = dict(elsewhere or {})
    for group in plan.groups:
        for row in group.rows:
            for element in row.elements:
                inner = getattr(element, "inner", element)
                for name in getattr(inner, "names", []):
                    if name:
                        drawn[name] = drawn.get(name, 0.0) + inner.w
                if isinstance(inner, Rppd):
                    drawn[inner.name] = drawn.get(inner.name, 0.0) + inner.l
                if isinstance(inner, Cmim):
                    drawn[inner.name] = drawn.get(inner.name, 0.0) + inner.w
    for name, device in table.items():
        size = device["l"] if device["kind"] == "r" else device["w"]
        assert name in drawn, f"{plan.name}: {name} is not drawn"
        assert abs(drawn[name] - size) <= 0.01 * size, f"{plan.name}: {name} drawn {drawn[name]}, wants {size}"
    return plan


def single(table, name, dummies=1):
    return strip(table, [name] * table[name]["ng"], dummies)


def ladder(table, names, segments):
    """Resistors of equal width cut into series segments and interleaved, so that
    their ratio holds along any gradient."""
    chains = []
    for name in names:
        device = table[name]
        nodes = [device["d"]] + [f"{name.lower()}_{k}" for k in range(1, segments)] + [device["s"]]
        chain = []
        for k in range(segments):
            a, b = nodes[k], nodes[k + 1]
            element = Rppd(device["w"], device["l"] / segments, *((a, b) if k % 2 == 0 else (b, a)))
            element.name = name
            chain.append(element)
        chains.append(chain)
    return [chain[k] for k in range(segments) for chain in chains]


def capacitor(table, name):
    device = table[name]
    element = Cmim(device["w"], device["l"], device["d"], device["s"])
    element.name = name
    return element


def resistor(table, name, flip=False):
    device = table[name]
    a, b = device["d"], device["s"]
    element = Rppd(device["w"], device["l"], *((b, a) if flip else (a, b)))
    element.name = name
    return element


# REPLICA_SENSE

REPLICA_SENSE = devices("""
XMNP     n dp     gdp    sense  vss  20   0.45 4
XCCP     c gdpz   -      dp     -    26   26   1
XRZP     r gdp    vss    gdpz   vss  1    38   1
XMPP     p dn     gdn    x      vdd  40   0.45 8
XCCN     c gdnz   -      dn     -    26   26   1
XRZN     r gdn    vss    gdnz   vss  1    38   1
XAP_MTP  p ap_tp  ibias  vdd    vdd  5    0.9  1
XAP_MPA  p ap_pa  dp     ap_tp  vdd  24   0.9  4
XAP_MPB  p ap_pb  out    ap_tp  vdd  24   0.9  4
XAP_NDA  n ap_pa  ap_pa  vss    vss  8    0.9  2
XAP_NDB  n ap_pb  ap_pb  vss    vss  8    0.9  2
XAP_NCA  n ap_ub  ap_pa  vss    vss  8    0.9  2
XAP_NCB  n ap_ua  ap_pb  vss    vss  8    0.9  2
XAP_MTN  n ap_tn  bn     vss    vss  2    0.9  1
XAP_MNA  n ap_ua  dp     ap_tn  vss  12   0.9  2
XAP_MNB  n ap_ub  out    ap_tn  vss  12   0.9  2
XAP_PDA  p ap_ua  ap_ua  vdd    vdd  16   0.9  2
XAP_PDB  p ap_ub  ap_ub  vdd    vdd  16   0.9  2
XAP_POA  p ap_q   ap_ua  vdd    vdd  16   0.9  2
XAP_PMC  p gdp    vcp    ap_q   vdd  16   0.9  2
XAP_POB  p ap_m   ap_ub  vdd    vdd  16   0.9  2
XAP_NMD  n ap_m   ap_m   vss    vss  8    0.9  2
XAP_NMO  n gdp    ap_m   vss    vss  8    0.9  2
XAN_MTP  p an_tp  ibias  vdd    vdd  5    0.9  1
XAN_MPA  p an_pa  dn     an_tp  vdd  24   0.9  4
XAN_MPB  p an_pb  out    an_tp  vdd  24   0.9  4
XAN_NDA  n an_pa  an_pa  vss    vss  8    0.9  2
XAN_NDB  n an_pb  an_pb  vss    vss  8    0.9  2
XAN_NCA  n an_ub  an_pa  vss    vss  8    0.9  2
XAN_NCB  n an_ua  an_pb  vss    vss  8    0.9  2
XAN_MTN  n an_tn  bn     vss    vss  2    0.9  1
XAN_MNA  n an_ua  dn     an_tn  vss  12   0.9  2
XAN_MNB  n an_ub  out    an_tn  vss  12   0.9  2
XAN_PDA  p an_ua  an_ua  vdd    vdd  16   0.9  2
XAN_PDB  p an_ub  an_ub  vdd    vdd  16   0.9  2
XAN_POA  p gdn    an_ua  vdd    vdd  16   0.9  2
XAN_POB  p an_m   an_ub  vdd    vdd  16   0.9  2
XAN_NMD  n an_m   an_m   vss    vss  8    0.9  2
XAN_NMO  n an_q   an_m   vss    vss  8    0.9  2
XAN_NMC  n gdn    vcn    an_q   vss  8    0.9  2
XR1      r vdd    vss    x      vss  2    14.4 1
XR2      r vdd    vss    z      vss  2    14.4 1
XMG2     p vbg    vbg    z      vdd  8    3.6  2
XMG1     p gv     vbg    x      vdd  8    3.6  2
XMGS2    n vbg    bn     vss    vss  8    3.6  2
XMGS1    n gv     bn     vss    vss  8    3.6  2
XM2      p sref   gv     z      vdd  40   0.45 8
XCG      c gv     -      vdd    -    6    6    1
XRA      r sense  vss    vss    vss  2    7.2  1
XRB      r sref   vss    vss    vss  2    7.2  1
XMREF    p ibias  ibias  vdd    vdd  10   0.9  2
XMBP     p bn     ibias  vdd    vdd  5    0.9  1
XMBN     n bn     bn     vss    vss  2    0.9  1
XMCP     p vcn    ibias  vdd    vdd  2.5  0.9  1
XMCN1    n vcn    vcn    vc1    vss  8    0.9  2
XMCN2    n vc1    vc1    vss    vss  8    0.9  2
XMCS     n vcp    bn     vss    vss  1    0.9  1
XMCP1    p vcp    vcp    vc3    vdd  16   0.9  2
XMCP2    p vc3    vc3    vdd    vdd  16   0.9  2
XMEN     p ibias  en     vdd    vdd  2    0.45 1
XMENP    p enb    en     vdd    vdd  2    0.45 1
XMENN    n enb    en     vss    vss  1    0.45 1
XMOFFP   n gdp    enb    vss    vss  1    0.45 1
XMOFFN   p gdn    en     vdd    vdd  2    0.45 1
XMOFFG   p gv     en     vdd    vdd  2    0.45 1
XMOFFB   n bn     enb    vss    vss  1    0.45 1
""")


def amplifier_loads(t, side):
    """Mirror diodes beside their copies, drain-sharing pairs."""
    a = f"X{side}_"
    return [a + n for n in ("NDA", "NDA", "NCA", "NCA", "NCB", "NCB", "NDB", "NDB")]


def replica_sense():
    t = REPLICA_SENSE
    groups = [
        Group("n", "vss", [
            Row([resistor(t, "XRA", flip=True), resistor(t, "XRB", flip=True)] + ladder(t, ["XR1", "XR2"], 2)
                + ladder(t, ["XRZP", "XRZN"], 4)),
            Row([single(t, "XMNP"), Tap("n", "vss", 4.0), strip(t, ["XMCN2", "XMCN1", "XMCN1", "XMCN2"])]),
            Row([strip(t, amplifier_loads(t, "AP")), Tap("n", "vss", 4.0),
                 strip(t, ["XAP_NMD", "XAP_NMD", "XAP_NMO", "XAP_NMO"])]),
            Row([strip(t, amplifier_loads(t, "AN")), Tap("n", "vss", 4.0),
                 strip(t, ["XAN_NMD", "XAN_NMD", "XAN_NMO", "XAN_NMC", "XAN_NMC", "XAN_NMO"])]),
            Row([strip(t, ["XAP_MNA", "XAP_MNB", "XAP_MNB", "XAP_MNA"]), Tap("n", "vss", 4.0),
                 strip(t, ["XAN_MNA", "XAN_MNB", "XAN_MNB", "XAN_MNA"])]),
            Row([strip(t, ["XMGS1", "XMGS2", "XMGS2", "XMGS1"]), single(t, "XMBN"), Tap("n", "vss", 2.0),
                 strip(t, ["XAP_MTN", "XAN_MTN"]), single(t, "XMCS"), strip(t, ["XMOFFP", "XMOFFB"]),
                 single(t, "XMENN")]),
        ]),
        Group("p", "vdd", [
            Row([strip(t, ["XAP_MPA", "XAP_MPB", "XAP_MPB", "XAP_MPA"] * 2),
                 strip(t, ["XAN_MPA", "XAN_MPB", "XAN_MPB", "XAN_MPA"] * 2)]),
            Row([strip(t, ["XAP_PDA", "XAP_PDA", "XAP_POA", "XAP_PMC", "XAP_PMC", "XAP_POA",
                           "XAP_PDB", "XAP_PDB", "XAP_POB", "XAP_POB"])]),
            Row([strip(t, ["XAN_PDA", "XAN_PDA", "XAN_POA", "XAN_POA", "XAN_PDB", "XAN_PDB", "XAN_POB", "XAN_POB"]),
                 strip(t, ["XMCP2", "XMCP1", "XMCP1", "XMCP2"])]),
            Row([strip(t, ["XAP_MTP", "XMREF", "XMREF", "XAN_MTP"]), single(t, "XMBP"), single(t, "XMCP"),
                 strip(t, ["XMG1", "XMG1"]), strip(t, ["XMG2", "XMG2"])]),
            Row([single(t, "XM2"), single(t, "XMPP")]),
            Row([strip(t, ["XMEN", "XMENP"]), strip(t, ["XMOFFN", "XMOFFG"])]),
        ]),
        Group("n", "vss", [
            Row([capacitor(t, "XCCP"), capacitor(t, "XCCN"), capacitor(t, "XCG")]),
        ]),
    ]
    return check(t, Plan("replica_sense", groups, "dp dn out sense sref en ibias vdd vss".split()))


# COMPARATOR

COMPARATOR = devices("""
XMREF  p ibias ibias  vdd  vdd  9.8  2    7
XMTAIL p tail  ibias  vdd  vdd  20   2    4
XM1    p a     inp    tail vdd  80   0.9  8
XM2    p b     inn    tail vdd  80   0.9  8
XM3    n a     a      vss  vss  4    3.6  1
XM4    n b     b      vss  vss  4    3.6  1
XM5    n a     b      vss  vss  3.2  3.6  1
XM6    n b     a      vss  vss  3.2  3.6  1
XM7    n c     a      vss  vss  8    0.9  1
XM8    n o1    b      vss  vss  8    0.9  1
XM9    p c     c      vdd  vdd  16   0.9  2
XM10   p o1    c      vdd  vdd  16   0.9  2
XMOFF  p o1    en     vdd  vdd  2    0.45 1
XI1P   p hi    o1     vdd  vdd  4    0.45 1
XI1N   n hi    o1     vss  vss  2    0.45 1
XI2P   p lo    hi     vdd  vdd  4    0.45 1
XI2N   n lo    hi     vss  vss  2    0.45 1
XI3P   p cmp   lo     vdd  vdd  12   0.45 2
XI3N   n cmp   lo     vss  vss  6    0.45 1
XMH0   p h0    ibias  vdd  vdd  8.4  2    6
XMH1   p h1    ibias  vdd  vdd  1.4  2    1
XMH2   p h2    ibias  vdd  vdd  2.8  2    2
XMH4   p h4    ibias  vdd  vdd  5.6  2    4
XMS0   p ih    vss    h0   vdd  2    0.45 1
XMS1   p ih    t0b    h1   vdd  2    0.45 1
XMS2   p ih    t1b    h2   vdd  2    0.45 1
XMS4   p ih    t2b    h4   vdd  2    0.45 1
XT0P   p t0b   trim0  vdd  vdd  2    0.45 1
XT0N   n t0b   trim0  vss  vss  1    0.45 1
XT1P   p t1b   trim1  vdd  vdd  2    0.45 1
XT1N   n t1b   trim1  vss  vss  1    0.45 1
XT2P   p t2b   trim2  vdd  vdd  2    0.45 1
XT2N   n t2b   trim2  vss  vss  1    0.45 1
XMSP   p inp   lo     ih   vdd  4    0.45 1
XMSN   p inn   hi     ih   vdd  4    0.45 1
XMEN   p ibias en     vdd  vdd  2    0.45 1
""")
LOAD = 0.8              # load finger: 5 for each diode, 4 for each cross-coupled device


def comparator():
    t = COMPARATOR
    groups = [
        Group("n", "vss", [
            Row([strip(t, ["XM7", "XM8"]), single(t, "XI1N"), single(t, "XI2N"), single(t, "XI3N"),
                 strip(t, ["XT0N", "XT1N"]), single(t, "XT2N")]),
            Row([strip(t, ["XM3", "XM5", "XM4", "XM6", "XM3", "XM5", "XM4", "XM6", "XM3"], unit=LOAD)]),
            Row([strip(t, ["XM4", "XM6", "XM3", "XM5", "XM4", "XM6", "XM3", "XM5", "XM4"], unit=LOAD)]),
        ]),
        Group("p", "vdd", [
            Row([strip(t, interleave(t, "XM1", "XM2", rows=2, row=0))]),
            Row([strip(t, interleave(t, "XM1", "XM2", rows=2, row=1))]),
            Row([strip(t, ["XMREF", "XMH0", "XMH0", "XMREF", "XMREF", "XMH4", "XMH4", "XMREF", "XMREF",
                           "XMH2", "XMH2"])]),
            Row([strip(t, ["XMTAIL"] * 4)]),
            Row([strip(t, ["XMH1", "XMH0", "XMH0", "XMREF", "XMREF", "XMH4", "XMH4", "XMH0", "XMH0"])]),
            Row([strip(t, ["XMS0", "XMS1"]), strip(t, ["XMS2", "XMS4"]), strip(t, ["XMSP", "XMSN"]),
                 strip(t, ["XT0P", "XT1P"]), single(t, "XT2P")]),
            Row([strip(t, ["XM9", "XM9", "XM10", "XM10"]), single(t, "XMOFF"), single(t, "XI1P"),
                 single(t, "XI2P"), single(t, "XI3P"), single(t, "XMEN")]),
        ]),
    ]
    ports = "inp inn trim2 trim1 trim0 cmp en ibias vdd vss".split()
    return check(t, Plan("comparator", groups, ports))


# OUTPUT_STAGE

OUTPUT_STAGE = devices("""
XMPO   p out   gp     vdd  vdd  1200 0.45 200
XMNO   n out   gn     vss  vss  600  0.45 200
XMRP   p dp    gp     vdd  vdd  6    0.45 1
XMRN   n dn    gn     vss  vss  3    0.45 1
XMFP   p gn    vbp    gp   vdd  40   0.45 4
XMFN   n gp    vbn    gn   vss  16   0.45 2
XMREF  p ibias ibias  vdd  vdd  20   1.8  4
XMPS   p vbn   ibias  vdd  vdd  20   1.8  4
XMSA   n nmid  nmid   vss  vss  3.3  0.45 1
XMSB   n vbn   vbn    nmid vss  8    0.45 1
XMNS1  n nref  nref   vss  vss  8    1.8  1
XMPS2  p nref  ibias  vdd  vdd  20   1.8  4
XMNS2  n vbp   nref   vss  vss  8    1.8  1
XMSC   p pmid  pmid   vdd  vdd  6.6  0.45 1
XMSD   p vbp   vbp    pmid vdd  20   0.45 2
XCCP   c out   -      cp   -    20.5 20.5 1
XRZP   r cp    vss    gp   vss  1    8    1
XCCN   c out   -      cn   -    20.5 20.5 1
XRZN   r cn    vss    gn   vss  1    8    1
XRF1   r out   vss    fb   vss  3    90   1
XRF2   r fb    vss    vss  vss  3    90   1
XCFF   c out   -      fb   -    16   16   1
XMENB  n enb   en     vss  vss  1    0.45 1
XMENB2 p enb   en     vdd  vdd  2    0.45 1
XMOFFP p gp    en     vdd  vdd  10   0.45 1
XMOFFN n gn    enb    vss  vss  5    0.45 1
XMOFFVN n vbn  enb    vss  vss  1    0.45 1
XMOFFVP p vbp  en     vdd  vdd  2    0.45 1
XCSP   c csp   -      cp   -    12.5 12.5 1
XCSN   c csn   -      cn   -    12.5 12.5 1
XSWP1  p out   widei  csp  vdd  20   0.45 2
XSWP2  n out   wideb  csp  vss  10   0.45 1
XSWN1  p out   widei  csn  vdd  20   0.45 2
XSWN2  n out   wideb  csn  vss  10   0.45 1
XHP1   p csp   vss    out  vdd  0.5  20   1
XHP2   n csp   vdd    out  vss  0.5  20   1
XHN1   p csn   vss    out  vdd  0.5  20   1
XHN2   n csn   vdd    out  vss  0.5  20   1
XMPSW  p fp    ibias  vdd  vdd  20   1.8  4
XSWFP  p vbn   wideb  fp   vdd  4    0.45 1
XMNSW  n fn    nref   vss  vss  8    1.8  1
XSWFN  n vbp   widei  fn   vss  2    0.45 1
XMWB1  n wideb wide   vss  vss  1    0.45 1
XMWB2  p wideb wide   vdd  vdd  2    0.45 1
XMWI1  n widei wideb  vss  vss  1    0.45 1
XMWI2  p widei wideb  vdd  vdd  2    0.45 1
""")


def array_rows(fingers, rows=3):
    """Unit codes for an output device of `fingers` fingers and its one replica
    finger. The replica's unit sits at the middle of the middle row; when the
    count of real fingers is odd, one unit at a row end holds a dummy finger."""
    units = (fingers + 2) // 2
    middle = units // rows
    middle += 1 - middle % 2
    rest = units - middle
    counts = [rest - rest // 2, middle, rest // 2]
    layout = []
    for r, count in enumerate(counts):
        if r == 1:
            codes = ["OO"] * (count // 2) + ["OR"] + ["OO"] * (count // 2)
        elif r == 0 and (fingers + 1) % 2:
            codes = ["DO"] + ["OO"] * (count - 1)
        else:
            codes = ["OO"] * count
        layout.append(["DD"] + codes + ["DD"])
    return layout


def output_array(table, device, replica, gate, drain, source, replica_drain):
    main, copy = table[device], table[replica]
    w = main["w"] / main["ng"]
    assert abs(copy["w"] / copy["ng"] - w) < 1e-6 and copy["l"] == main["l"], replica
    rows = array_rows(main["ng"])
    array = PowerArray(main["kind"], w, main["l"], rows,
                       dict(gate=gate, drain=drain, source=source, replica=replica_drain))
    outputs = sum(code.count("O") for row in rows for code in row)
    return array, {device: outputs * w, replica: w}


def output_stage():
    t = OUTPUT_STAGE
    canvas = Canvas("output_stage")

    # OUTPUT ARRAYS
    nmos, drawn_n = output_array(t, "XMNO", "XMRN", "gn", "out", "vss", "dn")
    pmos, drawn_p = output_array(t, "XMPO", "XMRP", "gp", "out", "vdd", "dp")
    gap = 3.0
    n_buses, n_replicas, n_feeds = nmos.draw(canvas, 0.0, 0.0)
    p_buses, p_replicas, p_feeds = pmos.draw(canvas, 0.0, nmos.height + gap)
    width = max(nmos.width, pmos.width)
    top = nmos.height + gap + pmos.height

    # Metal4 straps over both arrays: out over both, vdd over the PMOS, vss over the NMOS
    keep_out = [(x - 2.0, x + 2.0) for x, _ in n_replicas + p_replicas]
    x0 = min(nmos.x0, pmos.x0)
    x1 = max(nmos.x1, pmos.x1)
    straps = []
    sx, kind = x0, 0
    while sx + 4.0 <= x1:
        if any(a < sx + 4.0 and sx < b for a, b in keep_out):
            sx = max(b for a, b in keep_out if a < sx + 4.0 and sx < b) + 0.3
            continue
        straps.append((sx, sx + 4.0, "out" if kind % 2 == 0 else "rail"))
        kind += 1
        sx += 5.5
    strap_spans = []
    for a, b, role in straps:
        if role == "out":
            strap_spans.append(("out", a, b, 0.6, top - 0.6))
        else:
            strap_spans.append(("vss", a, b, 0.6, nmos.height - 0.6))
            strap_spans.append(("vdd", a, b, nmos.height + gap + 0.6, top - 0.6))
    for net, a, b, y0, y1 in strap_spans:
        canvas.rect("metal4", a, y0, b, y1)
        for bus_net, bx0, by0, bx1, by1 in n_buses + p_buses:
            if bus_net == net and a < bx1 and bx0 < b and y0 < by1 and by0 < y1:
                canvas.via_fill("metal3", max(a, bx0), max(y0, by0), min(b, bx1), min(y1, by1))
    for net in ("out", "vdd", "vss"):
        _, a, b, y0, y1 = next(span for span in strap_spans if span[0] == net)
        canvas.label("metal4", net, (a + b) / 2, (y0 + y1) / 2)

    # replica drains leave on Metal5
    escapes = []
    for (rx, ry), net in ((n_replicas[0], "dn"), (p_replicas[0], "dp")):
        canvas.rect("metal5", rx - 0.2, ry - 0.3, width + 1.5, ry + 0.3)
        canvas.label("metal5", net, width + 1.2, ry)
        escapes.append(ry)

    # SMALL DEVICES, RESISTORS AND CAPACITORS
    groups = [
        Group("n", "vss", [
            Row([strip(t, ["XMNS1", "XMNS2"]), single(t, "XMNSW"), single(t, "XMSA"), single(t, "XMSB"), single(t, "XMFN"),
                 single(t, "XMOFFN"), single(t, "XMENB"), single(t, "XMOFFVN")]),
            # wide switches; the plate-side devices have no dummies, whose gates would load the plate
            Row([single(t, "XSWP2", 0), single(t, "XSWN2", 0), single(t, "XHP2", 0), single(t, "XHN2", 0),
                 single(t, "XSWFN"), single(t, "XMWB1"), single(t, "XMWI1")]),
            Row([resistor(t, "XRZP"), resistor(t, "XRZN")] + ladder(t, ["XRF1", "XRF2"], 4)),
        ]),
        Group("p", "vdd", [
            Row([strip(t, ["XMPS", "XMPS", "XMREF", "XMREF", "XMPS2", "XMPS2", "XMPSW", "XMPSW"] * 2),
                 single(t, "XMOFFP"), single(t, "XMENB2")]),
            Row([single(t, "XMFP"), single(t, "XMSC"), single(t, "XMSD"), single(t, "XMOFFVP")]),
            Row([single(t, "XSWP1", 0), single(t, "XSWN1", 0), single(t, "XHP1", 0), single(t, "XHN1", 0),
                 single(t, "XSWFP"), single(t, "XMWB2"), single(t, "XMWI2")]),
        ]),
        Group("n", "vss", [
            Row([capacitor(t, "XCCP"), capacitor(t, "XCCN"), capacitor(t, "XCFF")]),
            Row([capacitor(t, "XCSP"), capacitor(t, "XCSN")]),
        ]),
    ]
    plan = Plan("output_stage", groups, "gp gn fb en wide ibias".split())
    check(t, plan, {**drawn_n, **drawn_p})
    px = snap(width + 4.0)
    canvas.origin = (px, 0.0)
    plan.build(canvas)
    canvas.origin = (0.0, 0.0)

    # links from the small devices to the arrays, each at its own height
    used = list(escapes)

    def height_for(net, low, high):
        caps = [(a, b) for a, b, has_cap in plan.bands if has_cap]
        for y in sorted(plan.track_y[net]):
            if low < y < high and all(abs(y - u) >= 1.2 for u in used) \
                    and all(not (a - 1.0 < y < b + 1.0) for a, b in caps):
                used.append(y)
                return y
        raise RuntimeError(f"output_stage: no height for the {net} link")

    for net, feeds in (("gp", p_feeds), ("gn", n_feeds)):
        fx, fy0, fy1 = feeds[1]
        y = height_for(net, fy0 + 0.5, fy1 - 0.5)
        cx = px + plan.column_x[net]
        canvas.via("metal3", cx, y)
        canvas.rect("metal4", fx - 0.3, y - 0.2, cx + 0.15, y + 0.2)
    for net in ("out", "vdd", "vss"):
        _, a, b, y0, y1 = max((span for span in strap_spans if span[0] == net), key=lambda span: span[1])
        y = height_for(net, y0 + 0.6, y1 - 0.6)
        cx = px + plan.column_x[net]
        canvas.via("metal3", cx, y)
        canvas.via("metal4", cx, y)
        canvas.rect("metal5", a, y - 0.5, cx + 0.15, y + 0.5)
        canvas.via_fill("metal4", a, y - 0.5, b, y + 0.5)

    right = px + plan.width
    canvas.rect("thickgateox", -1.0, -1.0, right + 0.6, max(top, plan.height) + 1.0)
    return Built("output_stage", canvas, right, max(top, plan.height))


class Built:
    def __init__(self, name, canvas, width, height):
        self.name = name
        self.canvas = canvas
        self.width = width
        self.height = height

    def build(self):
        return self.canvas


# OTA

OTA = devices("""
XMREF  p ibias  ibias  vdd    vdd  10   0.9  2
XMTAIL p tail   ibias  vdd    vdd  330  0.9  33
XMPB1  p nbias  ibias  vdd    vdd  20   0.9  4
XMPB2  p ncasc  ibias  vdd    vdd  10   0.9  2
XMPB3  p nstack ibias  vdd    vdd  10   0.9  2
XMNB1  n nbias  nbias  vss    vss  16   1.8  2
XMNB2  n ncasc  ncasc  vss    vss  0.8  0.7  1
XMNB3  n pcasc  nbias  vss    vss  8    1.8  1
XMPB4  p pcasc  pcasc  vdd    vdd  3    0.45 1
XMNB4  n pstack nbias  vss    vss  8    1.8  1
XM1    p fold1  inn    tail   vdd  320  0.9  32
XM2    p fold2  inp    tail   vdd  320  0.9  32
XMN1   n fold1  nbias  vss    vss  172  1.8  16
XMN2   n fold2  nbias  vss    vss  172  1.8  16
XMNC1  n left_n ncasc  fold1  vss  60   0.45 6
XMNC2  n gn     ncasc  fold2  vss  60   0.45 6
XMP1   p top1   left_p vdd    vdd  64   0.9  8
XMP2   p top2   left_p vdd    vdd  64   0.9  8
XMPC1  p left_p pcasc  top1   vdd  120  0.45 12
XMPC2  p gp     pcasc  top2   vdd  120  0.45 12
XMFPL  p left_n pstack left_p vdd  40   0.45 4
XMFNL  n left_p nstack left_n vss  16   0.45 2
XMSA   n nmid   nmid   vss    vss  4.8  0.45 1
XMSB   n nstack nstack nmid   vss  8    0.45 1
XMSC   p pmid   pmid   vdd    vdd  19.2 0.45 2
XMSD   p pstack pstack pmid   vdd  20   0.45 2
XMEN1  p ibias  en     vdd    vdd  2    0.45 1
""")


def interleave(table, a, b, rows=1, row=0):
    """Fingers of two devices in drain-sharing pairs, ABBA ABBA..., for one of
    `rows` rows; odd rows start with B, so that the rows together share a centroid."""
    count = table[a]["ng"] // (2 * rows)
    assert count * 2 * rows == table[a]["ng"] == table[b]["ng"], (a, b)
    if row % 2:
        a, b = b, a
    letters = []
    for k in range(count):
        letters += [a, b] if k % 2 == 0 else [b, a]
    return [name for name in letters for _ in range(2)]


def split_row(table, order):
    """A strip cut in two with an n-well tie between the halves, to keep the middle
    of a long PMOS row within the latch-up distance of a tie."""
    half = len(order) // 2
    return Row([strip(table, order[:half]), Tap("p", "vdd", 4.0), strip(table, order[half:])])


def ota():
    t = OTA
    groups = [
        Group("n", "vss", [
            Row([strip(t, ["XMNB3", "XMNB1", "XMNB1", "XMNB4"]), single(t, "XMNB2"),
                 single(t, "XMSA"), single(t, "XMSB"), single(t, "XMFNL")]),
            # substrate ties at both ends: the row sits mid-group, over 20 um from the ring
            Row([Tap("n", "vss", 4.0), single(t, "XMNC1"), single(t, "XMNC2"), Tap("n", "vss", 4.0)]),
            Row([strip(t, interleave(t, "XMN1", "XMN2"))]),
        ]),
        Group("p", "vdd", [
            split_row(t, interleave(t, "XM1", "XM2", rows=2, row=0)),
            split_row(t, interleave(t, "XM1", "XM2", rows=2, row=1)),
            Row([single(t, "XMTAIL")]),
            Row([strip(t, ["XMPB1", "XMPB1", "XMREF", "XMREF", "XMPB1", "XMPB1", "XMPB2", "XMPB2", "XMPB3", "XMPB3"]),
                 single(t, "XMPB4"), single(t, "XMEN1")]),
            Row([strip(t, interleave(t, "XMP1", "XMP2")), single(t, "XMFPL"),
                 single(t, "XMSC"), single(t, "XMSD")]),
            Row([single(t, "XMPC1"), single(t, "XMPC2")]),
        ]),
    ]
    return check(t, Plan("ota", groups, "inp inn gp gn en ibias vdd vss".split()))


CELLS = {
    "replica_sense": replica_sense,
    "comparator": comparator,
    "output_stage": output_stage,
    "ota": ota,
}


def main(names):
    os.makedirs(OUT, exist_ok=True)
    for name in names or CELLS:
        plan = CELLS[name]()
        canvas = plan.build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(canvas.cell)
        library.write_gds(os.path.join(OUT, f"{name}.gds"))
        print(f"{name}: {plan.width:.1f} x {plan.height:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1:])
