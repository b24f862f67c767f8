# Latch-up distance of the NMOS diffusions of the drawn cells, each part on its own.
#
# The kit's rule LU.b bounds the distance from any portion of N+Activ outside the n-wells to
# a substrate tie (LU_b in the kit's DRC rule values, 20 um). The kit's main deck, which
# signoff runs, flags a diffusion shape only when the whole shape lies beyond that distance,
# and the kit's maximal deck has no LU.b (its LU.a judges each part of P+Activ in an n-well).
# This reads LU.b as written: each substrate tie is grown by the distance with round
# corners, and what is left of the diffusion outside the grown ties is reported.
#
#   python3 layout/latchup.py CELL ...     reads build/layout/CELL.gds; exit 1 on any far part
import json
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import LAYER  # noqa: E402

ACTIV, PSD, NWELL = LAYER["activ"], LAYER["psd"], LAYER["nwell"]
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
POINTS = 256          # vertices of the round corners; the chord falls 1.5 nm short at 20 um
SLIVER = 1e-3         # um^2: smaller leftovers are the grown polygon's own rounding


class LatchupError(Exception):
    pass


def distance():
    """LU_b in um, from the kit's DRC rule values under PDK_ROOT."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES)
    if not os.path.isfile(path):
        raise LatchupError(f"no rule values at {path} (PDK_ROOT)")
    with open(path) as handle:
        values = json.load(handle)
    try:
        return float(values["drc_rules"]["LU_b"])
    except (KeyError, TypeError, ValueError) as error:
        raise LatchupError(f"{path}: no LU_b rule value") from error


def layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def check(cell, lu_b):
    """Parts of N+Activ outside the n-wells that lie more than lu_b from every substrate tie,
    as (x, y) at the centre of each part's box."""
    activ, psd, nwell = layer(cell, ACTIV), layer(cell, PSD), layer(cell, NWELL)
    if not activ:
        raise LatchupError(f"{cell.name}: no Activ in the cell")
    n_activ = gdstk.boolean(gdstk.boolean(activ, psd, "not"), nwell, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), nwell, "not")
    if not n_activ:
        return []
    reach = gdstk.offset(ties, lu_b, join="round", tolerance=POINTS, use_union=True) if ties else []
    left = gdstk.boolean(n_activ, reach, "not") if reach else n_activ
    found = []
    for part in left:
        if part.area() > SLIVER:
            (x0, y0), (x1, y1) = part.bounding_box()
            found.append((round((x0 + x1) / 2, 2), round((y0 + y1) / 2, 2)))
    return sorted(found)


def read(path):
    if not os.path.isfile(path):
        raise LatchupError(f"no layout at {path}")
    try:
        library = gdstk.read_gds(path)
    except Exception as error:  # gdstk raises RuntimeError or its own errors on a bad file
        raise LatchupError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LatchupError(f"{path}: {len(tops)} top cells, wants one")
    return tops[0]


def main(names, folder=os.path.join("build", "layout")):
    if not names:
        print("latchup: no cell named")
        return 2
    try:
        lu_b = distance()
        results = {name: check(read(os.path.join(folder, f"{name}.gds")), lu_b) for name in names}
    except LatchupError as error:
        print(f"latchup: {error}")
        return 2
    for name, found in results.items():
        print(f"latchup {name}: {len(found)} part(s) of N+Activ beyond {lu_b} um of a substrate tie (LU.b)")
        for x, y in found:
            print(f"  LU.b at ({x}, {y})")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
