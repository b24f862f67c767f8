import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Group, Mos, OwnWell, Plan, Row, Rppd, Spacer  # noqa: E402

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


def check(table, plan):
    """Every device of the table is drawn, with its total width within 1%."""
    drawn = {}
    for group in plan.groups:
        for row in group.rows:
            for element in row.elements:
                inner = getattr(element, "inner", element)
                for name in getattr(inner, "names", []):
                    if name:
                        drawn[name] = drawn.get(name, 0.0) + inner.w
                if isinstance(inner, Rppd):
                    drawn[inner.name] = drawn.get(inner.name, 0.0) + inner.l
    for name, device in table.items():
        size = device["l"] if device["kind"] == "r" else device["w"]
        assert name in drawn, f"{plan.name}: {name} is not drawn"
        assert abs(drawn[name] - size) <= 0.01 * size, f"{plan.name}: {name} drawn {drawn[name]}, wants {size}"
    return plan


def single(table, name, dummies=1):
    return strip(table, [name] * table[name]["ng"], dummies)


def resistor(table, name, flip=False):
    device = table[name]
    a, b = device["d"], device["s"]
    element = Rppd(device["w"], device["l"], *((b, a) if flip else (a, b)))
    element.name = name
    return element


# REPLICA_SENSE

REPLICA_SENSE = devices("""
XMPD  p pcg   pcg    out  out  3    0.45 1
XMPC  p sense pcg    dp   dp   12   0.45 1
XMND  n ncg   ncg    out  vss  1.5  0.45 1
XMNC  n nret  ncg    dn   vss  6    0.45 1
XMM1  p nret  nret   vdd  vdd  24   0.9  2
XMM2  p sref  nret   vdd  vdd  24   0.9  2
XRA   r sense vss    vss  vss  2    7.2  1
XRB   r sref  vss    vss  vss  2    7.2  1
XMREF p ibias ibias  vdd  vdd  10   0.9  2
XMBP  p ncg   ibias  vdd  vdd  5    0.9  1
XMBP2 p bn    ibias  vdd  vdd  5    0.9  1
XMBN1 n bn    bn     vss  vss  2    0.9  1
XMBN2 n pcg   bn     vss  vss  2    0.9  1
XMEN  p ibias en     vdd  vdd  2    0.45 1
""")


def replica_sense():
    t = REPLICA_SENSE
    groups = [
        Group("n", "vss", [
            Row([resistor(t, "XRA", flip=True), resistor(t, "XRB", flip=True),
                 single(t, "XMND"), single(t, "XMNC"), strip(t, ["XMBN1", "XMBN2"])]),
            Row([OwnWell(single(t, "XMPD"), "out"), Spacer(0.6), OwnWell(single(t, "XMPC"), "dp")]),
        ]),
        Group("p", "vdd", [
            Row([strip(t, ["XMM1", "XMM2", "XMM2", "XMM1"]),
                 strip(t, ["XMBP", "XMREF", "XMREF", "XMBP2"]), single(t, "XMEN")]),
        ]),
    ]
    return check(t, Plan("replica_sense", groups, "dp dn out sense sref en ibias vdd vss".split()))


# COMPARATOR

COMPARATOR = devices("""
XMREF  p ibias ibias  vdd  vdd  10   2    2
XMTAIL p tail  ibias  vdd  vdd  20   2    4
XM1    p a     inp    tail vdd  80   0.9  8
XM2    p b     inn    tail vdd  80   0.9  8
XM3    n a     a      vss  vss  4    3.6  1
XM4    n b     b      vss  vss  4    3.6  1
XM5    n a     b      vss  vss  4    3.6  1
XM6    n b     a      vss  vss  4    3.6  1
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
XMH0   p h0    ibias  vdd  vdd  8.06 2    1
XMH1   p h1    ibias  vdd  vdd  1.34 2    1
XMH2   p h2    ibias  vdd  vdd  2.69 2    1
XMH4   p h4    ibias  vdd  vdd  5.38 2    1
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
UNIT = 1.345            # I_h unit finger, 2.7 uA


def comparator():
    t = COMPARATOR
    pair_a = ["XM1", "XM1", "XM2", "XM2", "XM2", "XM2", "XM1", "XM1"]
    pair_b = ["XM2", "XM2", "XM1", "XM1", "XM1", "XM1", "XM2", "XM2"]
    groups = [
        Group("n", "vss", [
            Row([strip(t, ["XM3", "XM5"]), strip(t, ["XM6", "XM4"])]),
            Row([strip(t, ["XM7", "XM8"]), single(t, "XI1N"), single(t, "XI2N"), single(t, "XI3N"),
                 strip(t, ["XT0N", "XT1N"]), single(t, "XT2N")]),
        ]),
        Group("p", "vdd", [
            Row([strip(t, ["XM9", "XM9", "XM10", "XM10"]), single(t, "XMOFF"), single(t, "XI1P"),
                 single(t, "XI2P"), single(t, "XI3P"), single(t, "XMEN")]),
            Row([strip(t, pair_a)]),
            Row([strip(t, pair_b)]),
            Row([strip(t, ["XMH0", "XMH0", "XMH4", "XMH4", "XMH2", "XMH2", "XMH1"], unit=UNIT)]),
            Row([strip(t, ["XMTAIL", "XMTAIL", "XMREF", "XMREF", "XMTAIL", "XMTAIL"])]),
            Row([strip(t, ["XMH0", "XMH0", "XMH4", "XMH4", "XMH0", "XMH0"], unit=UNIT)]),
            Row([strip(t, ["XMS0", "XMS1"]), strip(t, ["XMS2", "XMS4"]), strip(t, ["XMSP", "XMSN"]),
                 strip(t, ["XT0P", "XT1P"]), single(t, "XT2P")]),
        ]),
    ]
    ports = "inp inn trim2 trim1 trim0 cmp en ibias vdd vss".split()
    return check(t, Plan("comparator", groups, ports))


CELLS = {
    "replica_sense": replica_sense,
    "comparator": comparator,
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
