import sys
import time
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import spice

DEVICES = {"nmos": ("sg13_hv_nmos", 1), "pmos": ("sg13_hv_pmos", -1)}  # subcircuit, polarity
WIDTH_UM = 10.0
LENGTHS_UM = (0.45, 0.9, 1.8)
VDS = 1.0
VDS_STEP = 0.02  # drain offsets for gds by central difference
VGS_MAX = 3.3
VGS_STEP = 0.005
GM_ID_GRID = np.arange(4.0, 25.0)
AC_FREQUENCY = 1e6
TABLES = Path(__file__).resolve().parent / "tables"
COLUMNS = ("l_um", "vgs_v", "gm_id", "id_w_ua_um", "ft_ghz", "gm_gds")
FORMATS = (".2f", ".4f", ".2f", ".5g", ".4g", ".4g")


# MEASUREMENT

def gm_over_id(vgs, current):
    """gm/ID in 1/V from a drain current sampled along Vgs (magnitudes)."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    if vgs.size < 3 or vgs.shape != current.shape:
        raise ValueError("need matching Vgs and current arrays of three points or more")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("Vgs must rise along the sweep")
    if np.any(current <= 0):
        raise ValueError("drain current must be positive along the sweep; check the polarity")
    return np.gradient(current, vgs, edge_order=2) / current


def transit_frequency_ghz(gm, cgg):
    gm, cgg = np.asarray(gm, float), np.asarray(cgg, float)
    if np.any(cgg <= 0):
        raise ValueError("Cgg must be positive; check the sign of the gate current")
    return gm / (2 * np.pi * cgg) / 1e9


def drain_conductance(current_low, current_high, step):
    """gds by central difference between drain voltages step apart (magnitudes)."""
    return (np.asarray(current_high, float) - np.asarray(current_low, float)) / step


def intrinsic_gain(gm, gds):
    gm, gds = np.asarray(gm, float), np.asarray(gds, float)
    if np.any(gds <= 0):
        raise ValueError("gds must be positive in the region tabled")
    return gm / gds


def strong_to_weak(gm_id):
    """Index slice of the monotonic stretch, from the gm/ID peak (weak inversion) up the Vgs sweep."""
    gm_id = np.asarray(gm_id, float)
    peak = int(np.argmax(gm_id))
    rising = np.nonzero(np.diff(gm_id[peak:]) >= 0)[0]
    end = peak + (int(rising[0]) + 1 if rising.size else gm_id.size - peak)
    return slice(peak, end)


def grid_points(vgs, gm_id, grid):
    """Vgs at each grid value of gm/ID inside the monotonic stretch; values outside it are left out."""
    vgs, gm_id = np.asarray(vgs, float), np.asarray(gm_id, float)
    region = strong_to_weak(gm_id)
    stretch_vgs, stretch = vgs[region][::-1], gm_id[region][::-1]
    if stretch.size < 2:
        raise ValueError("gm/ID has no monotonic stretch")
    grid = np.asarray(grid, float)
    inside = grid[(grid >= stretch[0]) & (grid <= stretch[-1])]
    return inside, np.interp(inside, stretch, stretch_vgs)


# DECKS

def sweep_deck(device, corner):
    name, polarity = DEVICES[device]
    lines = [f"gm/ID sweep {name} {corner}", spice.header(corner).rstrip(),
             ".options reltol=1e-6 abstol=1e-15", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        for offset, vds in enumerate((VDS - VDS_STEP, VDS, VDS + VDS_STEP)):
            tag = f"{index}{offset}"
            lines.append(f"vd{tag} d{tag} 0 {polarity * vds:g}")
            lines.append(f"XM{tag} d{tag} g 0 0 {name} w={WIDTH_UM:g}u l={length:g}u ng=1 m=1")
            saves.append(f"i(vd{tag})")
        saves += [f"@n.xm{index}1.n{name}[gm]", f"@n.xm{index}1.n{name}[gds]"]
    lines += [".control", "save " + " ".join(saves),
              f"dc vg 0 {polarity * VGS_MAX:g} {polarity * VGS_STEP:g}",
              "set filetype=ascii", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(device, corner, points):
    """One device for each (length, Vgs) point, every gate driven at once since the devices share no node."""
    # Cgg comes from the gate current, not the model's cgg, because PSP's cgg leaves out the gate overlaps
    # (11.8 fF against 20.0 fF for the 0.45 um NMOS at Vgs = 1 V).
    name, polarity = DEVICES[device]
    lines = [f"gate capacitance {name} {corner}", spice.header(corner).rstrip()]
    saves = []
    for index, (length, vgs) in enumerate(points):
        lines.append(f"vg{index} g{index} 0 dc {polarity * vgs:.6f} ac 1")
        lines.append(f"vd{index} d{index} 0 {polarity * VDS:g}")
        lines.append(f"XM{index} d{index} g{index} 0 0 {name} w={WIDTH_UM:g}u l={length:g}u ng=1 m=1")
        saves += [f"i(vg{index})", f"i(vd{index})"]
    lines += [".control", "save " + " ".join(saves), f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "set filetype=ascii", "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ANALYSIS

def sweep_curves(device, raw_text):
    """Per length: Vgs, gm/ID, ID/W, gm, gds and the model's own gm and gds, all as magnitudes."""
    name, polarity = DEVICES[device]
    vectors = spice.read_raw(raw_text)
    points = int(round(VGS_MAX / VGS_STEP)) + 1
    if "v(v-sweep)" not in vectors or vectors["v(v-sweep)"].size != points:
        raise spice.SpiceError(f"sweep should hold {points} points of v(v-sweep)")
    vgs = polarity * vectors["v(v-sweep)"]
    curves = {}
    for index, length in enumerate(LENGTHS_UM):
        try:
            low, mid, high = (-polarity * vectors[f"i(vd{index}{offset})"] for offset in range(3))
            model_gm = np.abs(vectors[f"@n.xm{index}1.n{name}[gm]"])
            model_gds = np.abs(vectors[f"@n.xm{index}1.n{name}[gds]"])
        except KeyError as missing:
            raise spice.SpiceError(f"sweep output lacks {missing}") from None
        on = vgs > 0.02 * VGS_MAX  # below this the drain current is leakage and may change sign
        gm_id = gm_over_id(vgs[on], mid[on])
        curves[length] = {"vgs": vgs[on], "gm_id": gm_id, "current": mid[on], "gm": gm_id * mid[on],
                          "gds": drain_conductance(low[on], high[on], 2 * VDS_STEP),
                          "model_gm": model_gm[on], "model_gds": model_gds[on]}
    return curves


def table_rows(curves, cgg_by_point, gm_ac_by_point):
    rows = []
    for length, curve in curves.items():
        grid, vgs = grid_points(curve["vgs"], curve["gm_id"], GM_ID_GRID)
        gm = np.interp(vgs, curve["vgs"], curve["gm"])
        gds = np.interp(vgs, curve["vgs"], curve["gds"])
        current = np.exp(np.interp(vgs, curve["vgs"], np.log(curve["current"])))
        check_against(length, vgs, gm, np.interp(vgs, curve["vgs"], curve["model_gm"]), "gm", "model gm", 0.02)
        check_against(length, vgs, gds, np.interp(vgs, curve["vgs"], curve["model_gds"]), "gds", "model gds", 0.05)
        check_against(length, vgs, gm, np.array([gm_ac_by_point[(length, round(v, 6))] for v in vgs]), "gm", "AC drain current", 0.02)
        cgg = np.array([cgg_by_point[(length, round(v, 6))] for v in vgs])
        ft = transit_frequency_ghz(gm, cgg)
        gain = intrinsic_gain(gm, gds)
        for row in zip(grid, vgs, current / WIDTH_UM * 1e6, ft, gain):
            rows.append((length, row[1], row[0], row[2], row[3], row[4]))
    return rows


def check_against(length, vgs, ours, reference, what, source, tolerance):
    error = np.abs(ours / reference - 1)
    if np.any(error > tolerance):
        worst = int(np.argmax(error))
        raise spice.SpiceError(f"L={length} um, Vgs={vgs[worst]:.3f} V: {what} from the sweep is "
                               f"{ours[worst]:.4g}, {source} gives {reference[worst]:.4g}")


def gate_capacitance(raw_text, count):
    """Cgg and gm of each AC point: the gate draws -jwC from its source, the drain -gm."""
    vectors = spice.read_raw(raw_text)
    try:
        frequency = vectors["frequency"].real[0]
        gate = np.array([vectors[f"i(vg{index})"][0] for index in range(count)])
        drain = np.array([vectors[f"i(vd{index})"][0] for index in range(count)])
    except KeyError as missing:
        raise spice.SpiceError(f"AC output lacks {missing}") from None
    cgg = -gate.imag / (2 * np.pi * frequency)
    if np.any(cgg <= 0):
        raise spice.SpiceError("Cgg came out negative, so the gate current has the wrong sign")
    return cgg, -drain.real


def main():
    start = time.monotonic()
    jobs = [(device, corner) for device in DEVICES for corner in spice.CORNERS]

    sweeps = spice.run_all([sweep_deck(device, corner) for device, corner in jobs])
    curves = [sweep_curves(device, raw) for (device, _), (_, raw) in zip(jobs, sweeps)]

    points = []
    for curve_set in curves:
        points.append([(length, round(float(v), 6)) for length, curve in curve_set.items()
                       for v in grid_points(curve["vgs"], curve["gm_id"], GM_ID_GRID)[1]])
    ac_runs = spice.run_all([ac_deck(device, corner, chosen) for (device, corner), chosen in zip(jobs, points)])

    for (device, corner), curve_set, chosen, (_, raw) in zip(jobs, curves, points, ac_runs):
        cgg, gm_ac = gate_capacitance(raw, len(chosen))
        rows = table_rows(curve_set, dict(zip(chosen, cgg)), dict(zip(chosen, gm_ac)))
        path = TABLES / f"gmid_{device}_{corner}.csv"
        spice.write_csv(path, "sizing/gmid.py", COLUMNS, rows, FORMATS)
        print(f"{path.relative_to(TABLES.parent.parent)}: {len(rows)} rows")

    print(f"gmid: {len(jobs) * 2} ngspice runs in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
