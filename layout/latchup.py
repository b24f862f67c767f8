# Latch-up distances of the drawn cells, each part of a diffusion on its own.
#
# The kit's rules LU.a and LU.b bound the distance from any portion of P+Activ inside an
# n-well to an n-well tie, and from any portion of N+Activ outside the n-wells to a substrate
# tie (LU_a and LU_b in the kit's DRC rule values, 20 um). The kit's deck flags a diffusion
# shape only when the whole shape lies beyond that distance. This reads the rules as written:
# each tie is grown by the distance with round corners, and what is left of the diffusion
# outside the grown ties is reported.
#
#   python3 layout/latchup.py CELL ...     reads build/layout/CELL.gds; exit 1 on any far part
import json
import os
import sys

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
POINTS = 256          # vertices of the round corners; the chord falls 1.5 nm short at 20 um
SLIVER = 1e-3         # um^2: smaller leftovers are the grown polygon's own rounding


class LatchupError(Exception):
    pass


def distances():
    """LU_a and LU_b in um, from the kit's DRC rule values under PDK_ROOT."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES)
    if not os.path.isfile(path):
        raise LatchupError(f"no rule values at {path} (PDK_ROOT)")
    with open(path) as handle:
        values = json.load(handle)
    try:
        return float(values["drc_rules"]["LU_a"]), float(values["drc_rules"]["LU_b"])
    except (KeyError, TypeError, ValueError) as error:
        raise LatchupError(f"{path}: no LU_a and LU_b rule values") from error


def layer(cell, pair):
    return cell.get_polygons(layer=pair[0], datatype=pair[1])


def far_parts(diffusion, ties, distance):
    """The parts of diffusion that lie more than distance from every tie."""
    if not diffusion:
        return []
    reach = gdstk.offset(ties, distance, join="round", tolerance=POINTS, use_union=True) if ties else []
    left = gdstk.boolean(diffusion, reach, "not") if reach else diffusion
    return [polygon for polygon in left if polygon.area() > SLIVER]


def check(cell, lu_a, lu_b):
    """Far parts of one cell: a list of (rule, x, y) at the centre of each part's box."""
    activ, psd, nwell = layer(cell, ACTIV), layer(cell, PSD), layer(cell, NWELL)
    if not activ:
        raise LatchupError(f"{cell.name}: no Activ in the cell")
    p_activ = gdstk.boolean(activ, psd, "and")
    n_activ = gdstk.boolean(activ, psd, "not")
    found = []
    for rule, distance, diffusion, ties in (
            ("LU.a", lu_a, gdstk.boolean(p_activ, nwell, "and"), gdstk.boolean(n_activ, nwell, "and")),
            ("LU.b", lu_b, gdstk.boolean(n_activ, nwell, "not"), gdstk.boolean(p_activ, nwell, "not"))):
        for part in far_parts(diffusion, ties, distance):
            (x0, y0), (x1, y1) = part.bounding_box()
            found.append((rule, round((x0 + x1) / 2, 2), round((y0 + y1) / 2, 2)))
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
        lu_a, lu_b = distances()
        results = {name: check(read(os.path.join(folder, f"{name}.gds")), lu_a, lu_b) for name in names}
    except LatchupError as error:
        print(f"latchup: {error}")
        return 2
    for name, found in results.items():
        print(f"latchup {name}: {len(found)} part(s) beyond {lu_a} um (LU.a) or {lu_b} um (LU.b) of a tie")
        for rule, x, y in found:
            print(f"  {rule} at ({x}, {y})")
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
