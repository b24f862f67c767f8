import math
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import spice

LENGTH_UM = 0.45
P_TO_N = 2.5
FINGER_UM = 10.0  # widest finger; wider devices are split
FIRST_WN_UM = 2.0
TAPERS = (3, 4, 5, 6)
SWITCHES = {"pmos_switch": ("sg13_hv_pmos", 8400.0), "nmos_switch": ("sg13_hv_nmos", 2000.0)}  # gate load, W in um
INPUT_EDGE_NS = 0.1
HALF_PERIOD_NS = 20.0
TABLES = Path(__file__).resolve().parent / "tables"
COLUMNS = ("load", "taper", "stages", "first_wn_um", "last_wn_um", "tp_rise_ps", "tp_fall_ps", "edge_rise_ps", "edge_fall_ps")
FORMATS = ("s", "d", "d", ".1f", ".1f", ".1f", ".1f", ".1f", ".1f")


def stage_count(switch_width, taper, first_wn=FIRST_WN_UM):
    """Fewest stages whose tapered fanout covers the switch gate, counted in gate width."""
    fanout = switch_width / (first_wn * (1 + P_TO_N))
    if fanout <= 1:
        return 1
    return max(1, math.ceil(math.log(fanout) / math.log(taper) - 1e-9))


def edge_order(stages):
    """Which delay each of the two input edges produces at the output: the chain input falls first."""
    return ("rise", "fall") if stages % 2 else ("fall", "rise")


# DECK

def device(name, drain, gate, source, model, width):
    fingers = max(1, math.ceil(width / FINGER_UM - 1e-9))
    return f"XM{name} {drain} {gate} {source} {source} {model} w={width:.4g}u l={LENGTH_UM:g}u ng={fingers} m=1"


def inverter(name, node_in, node_out, wn):
    return [device(f"p{name}", node_out, node_in, "vdd", "sg13_hv_pmos", P_TO_N * wn),
            device(f"n{name}", node_out, node_in, "0", "sg13_hv_nmos", wn)]


def measures(name, node_in, node_out, vdd):
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    return [f".meas tran {name}_a trig v({node_in}) val={half:g} cross=1 targ v({node_out}) val={half:g} cross=1",
            f".meas tran {name}_b trig v({node_in}) val={half:g} cross=2 targ v({node_out}) val={half:g} cross=2",
            f".meas tran {name}_r trig v({node_out}) val={low:g} rise=1 targ v({node_out}) val={high:g} rise=1",
            f".meas tran {name}_f trig v({node_out}) val={high:g} fall=1 targ v({node_out}) val={low:g} fall=1"]


def chains():
    """(name, load, taper, stages) of every chain in the deck; the FO4 cell is one stage at taper 4."""
    found = [("fo4", "fo4", 4, 1)]
    for load, (_, width) in SWITCHES.items():
        for taper in TAPERS:
            found.append((f"{load[0]}{taper}", load, taper, stage_count(width, taper)))
    return found


def deck(corner):
    vdd = spice.CORNERS[corner][2]
    rise, fall = 1.0, 1.0 + HALF_PERIOD_NS
    lines = [f"inverter chain delay {corner}", spice.header(corner).rstrip(), f"vdd vdd 0 {vdd:g}",
             f"vin ramp 0 pwl(0 0 {rise}n 0 {rise + INPUT_EDGE_NS:g}n {vdd:g} {fall:g}n {vdd:g} {fall + INPUT_EDGE_NS:g}n 0)"]

    # FO4 CELL
    lines += ["* fo4: 0.5 um shaping stage, 2 um cell, 8 um load with its own 32 um load"]
    lines += inverter("fo4s", "ramp", "fo4_in", FIRST_WN_UM / 4)
    lines += inverter("fo4d", "fo4_in", "fo4_out", FIRST_WN_UM)
    lines += inverter("fo4l", "fo4_out", "fo4_x", FIRST_WN_UM * 4)
    lines += inverter("fo4m", "fo4_x", "fo4_y", FIRST_WN_UM * 16)
    lines += measures("fo4", "fo4_in", "fo4_out", vdd)

    # DRIVER CHAINS
    for name, load, taper, stages in chains()[1:]:
        model, width = SWITCHES[load]
        lines.append(f"* {name}: {stages} stages at taper {taper} into the {load} gate")
        lines += inverter(f"{name}s", "ramp", f"{name}_0", FIRST_WN_UM)
        for stage in range(stages):
            lines += inverter(f"{name}_{stage}", f"{name}_{stage}", f"{name}_{stage + 1}", FIRST_WN_UM * taper ** stage)
        rail = "vdd" if model.endswith("pmos") else "0"
        # Drain is held at the source, so the gate sees the on-state Cgg without the Miller charge of an LX swing.
        lines.append(device(f"{name}_sw", rail, f"{name}_{stages}", rail, model, width))
        lines += measures(name, f"{name}_0", f"{name}_{stages}", vdd)

    lines += [".options reltol=1e-4 method=gear", f".tran 1p {2 * HALF_PERIOD_NS:g}n 0 10p", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS

def measure_names():
    return [f"{name}_{suffix}" for name, *_ in chains() for suffix in "abrf"]


def table_rows(values):
    rows = []
    for name, load, taper, stages in chains():
        first, second = edge_order(stages)
        delay = {first: values[f"{name}_a"], second: values[f"{name}_b"]}
        for key, value in [*delay.items(), ("edge rise", values[f"{name}_r"]), ("edge fall", values[f"{name}_f"])]:
            if value <= 0:
                raise spice.SpiceError(f"{name}: {key} came out as {value:g} s")
        last = FIRST_WN_UM * taper ** (stages - 1)
        rows.append((load, taper, stages, FIRST_WN_UM, last, delay["rise"] * 1e12, delay["fall"] * 1e12,
                     values[f"{name}_r"] * 1e12, values[f"{name}_f"] * 1e12))
    return rows


def main():
    start = time.monotonic()
    corners = list(spice.CORNERS)
    runs = spice.run_all([deck(corner) for corner in corners])
    for corner, (log, _) in zip(corners, runs):
        rows = table_rows(spice.read_measures(log, measure_names()))
        path = TABLES / f"delay_{corner}.csv"
        spice.write_csv(path, "sizing/delay.py", COLUMNS, rows, FORMATS)
        print(f"{path.relative_to(TABLES.parent.parent)}: {len(rows)} rows")
    print(f"delay: {len(corners)} ngspice runs in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    main()
