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


def strip(table, order, dummies=1):
    """One diffusion strip of fingers, in `order` (device names, one per finger).
    Each finger is turned so that neighbours share their source or drain, with
    sources at the ends where the order allows it. A dummy finger closes each end
    with its gate and both sides on the end net, so that LVS drops it."""
    first = table[order[0]]
    kind = first["kind"]
    w = first["w"] / first["ng"]
    l = first["l"]
    for name in order:
        device = table[name]
        assert device["kind"] == kind and abs(device["w"] / device["ng"] - w) < 1e-6 and device["l"] == l, name
    for name in set(order):
        assert order.count(name) == table[name]["ng"], name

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
    return Mos(kind, w, l, gates, regions)


def single(table, name, dummies=1):
    return strip(table, [name] * table[name]["ng"], dummies)


def resistor(table, name, flip=False):
    device = table[name]
    a, b = device["d"], device["s"]
    return Rppd(device["w"], device["l"], *((b, a) if flip else (a, b)))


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
    return Plan("replica_sense", groups, "dp dn out sense sref en ibias vdd vss".split())


CELLS = {
    "replica_sense": replica_sense,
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
