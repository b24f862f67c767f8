import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sizing import delay, gmid, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def raw_text(columns, complex_data=False, sweep="v(v-sweep)"):
    """A small ASCII raw file in ngspice's layout, from a dict of equal-length arrays."""
    names = [sweep] + [name for name in columns if name != sweep]
    points = len(columns[sweep])
    lines = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = columns[name][point]
            word = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
            lines.append(f" {point}\t{word}" if index == 0 else f"\t{word}")
        lines.append("")
    return "\n".join(lines) + "\n"


# GM/ID, FT AND GAIN

def test_gm_id_of_exponential_law():
    slope = 1.3
    vgs = np.linspace(0.2, 0.5, 61)
    current = 1e-9 * np.exp(vgs / (slope * THERMAL_VOLTAGE))
    expected = 1 / (slope * THERMAL_VOLTAGE)
    assert gmid.gm_over_id(vgs, current) == pytest.approx(np.full(vgs.size, expected), rel=1e-2)


def test_gm_id_of_square_law():
    vgs = np.linspace(0.9, 2.0, 221)
    threshold = 0.7
    current = 50e-6 * (vgs - threshold) ** 2
    result = gmid.gm_over_id(vgs, current)
    assert result == pytest.approx(2 / (vgs - threshold), rel=1e-3)
    assert np.interp(1.0, vgs, result) == pytest.approx(2 / 0.3, rel=1e-3)


def test_gm_id_rejects_reversed_current():
    vgs = np.linspace(0.9, 2.0, 12)
    with pytest.raises(ValueError, match="polarity"):
        gmid.gm_over_id(vgs, -50e-6 * (vgs - 0.7) ** 2)


def test_gm_id_rejects_falling_sweep():
    vgs = np.linspace(2.0, 0.9, 12)
    with pytest.raises(ValueError, match="rise"):
        gmid.gm_over_id(vgs, 50e-6 * (vgs - 0.7) ** 2)


def test_transit_frequency():
    assert gmid.transit_frequency_ghz(1e-3, 10e-15) == pytest.approx(15.9155, rel=1e-4)
    with pytest.raises(ValueError, match="sign"):
        gmid.transit_frequency_ghz(1e-3, -10e-15)


def test_drain_conductance_and_gain():
    current, early = 100e-6, 0.05  # 1/V
    low = current * (1 + early * 0.98)
    high = current * (1 + early * 1.02)
    gds = gmid.drain_conductance(low, high, 0.04)
    assert gds == pytest.approx(current * early, rel=1e-9)
    assert gmid.intrinsic_gain(1e-3, gds) == pytest.approx(200, rel=1e-9)
    with pytest.raises(ValueError):
        gmid.intrinsic_gain(1e-3, gmid.drain_conductance(high, low, 0.04))


# GRID

def test_grid_follows_monotonic_stretch_only():
    vgs = np.linspace(0, 3, 301)
    gm_id = np.where(vgs < 0.3, 90 * vgs, 30 - 10 * vgs)
    gm_id = np.where(vgs > 2.0, 10 + (vgs - 2.0), gm_id)  # turns up again past 2 V
    grid, at = gmid.grid_points(vgs, gm_id, np.arange(4.0, 25.0))
    assert list(grid) == list(np.arange(10.0, 25.0))
    assert at == pytest.approx((30 - grid) / 10, abs=1e-9)


def test_grid_skips_values_above_peak():
    vgs = np.linspace(0, 2, 201)
    gm_id = np.where(vgs < 0.5, 40 * vgs, 20 - 8 * (vgs - 0.5))
    grid, at = gmid.grid_points(vgs, gm_id, [4, 12, 20, 24])
    assert list(grid) == [12, 20]
    assert at == pytest.approx([1.5, 0.5], abs=1e-9)


def test_grid_without_stretch_raises():
    with pytest.raises(ValueError):
        gmid.grid_points([0, 1, 2], [1, 2, 3], [2])


# NGSPICE OUTPUT

def square_law_sweep(polarity, flip=False):
    vgs = np.arange(0, 661) * 0.005
    columns = {"v(v-sweep)": polarity * vgs}
    name = gmid.DEVICES["nmos" if polarity > 0 else "pmos"][0]
    for index in range(len(gmid.LENGTHS_UM)):
        for offset, vds in enumerate((0.98, 1.0, 1.02)):
            current = 1e-9 + 20e-6 * np.clip(vgs - 0.6, 0, None) ** 2 * (1 + 0.1 * vds)
            columns[f"i(vd{index}{offset})"] = (polarity if flip else -polarity) * current
        columns[f"@n.xm{index}1.n{name}[gm]"] = 40e-6 * np.clip(vgs - 0.6, 0, None) * 1.1
        columns[f"@n.xm{index}1.n{name}[gds]"] = 2e-6 * np.clip(vgs - 0.6, 0, None) ** 2
    return raw_text(columns)


@pytest.mark.parametrize("device, polarity", [("nmos", 1), ("pmos", -1)])
def test_sweep_curves_take_polarity(device, polarity):
    curves = gmid.sweep_curves(device, square_law_sweep(polarity))
    curve = curves[0.45]
    at = np.argmin(np.abs(curve["vgs"] - 1.0))
    assert curve["vgs"][at] == pytest.approx(1.0)
    assert curve["gm_id"][at] == pytest.approx(2 / 0.4, rel=1e-3)
    assert curve["gds"][at] == pytest.approx(20e-6 * 0.16 * 0.1, rel=1e-6)


def test_sweep_curves_reject_wrong_polarity():
    with pytest.raises(ValueError, match="polarity"):
        gmid.sweep_curves("pmos", square_law_sweep(-1, flip=True))


def test_sweep_curves_reject_short_sweep():
    text = raw_text({"v(v-sweep)": np.linspace(0, 3.3, 11), "i(vd00)": np.ones(11)})
    with pytest.raises(spice.SpiceError, match="points"):
        gmid.sweep_curves("nmos", text)


def test_gate_capacitance_from_ngspice_ac():
    cgg, gm = gmid.gate_capacitance((CASES / "sizing_ac_raw.txt").read_text(), 1)
    assert cgg == pytest.approx([10e-15], rel=1e-9)
    assert gm == pytest.approx([1e-3], rel=1e-9)


def test_gate_capacitance_rejects_reversed_sign():
    frequency = np.array([1e6 + 0j])
    text = raw_text({"frequency": frequency, "i(vg0)": np.array([2j * math.pi * 1e6 * 10e-15]),
                     "i(vd0)": np.array([-1e-3 + 0j])}, complex_data=True, sweep="frequency")
    with pytest.raises(spice.SpiceError, match="negative"):
        gmid.gate_capacitance(text, 1)


def test_read_raw_real_values():
    vectors = spice.read_raw(raw_text({"v(v-sweep)": np.array([0.0, 0.5]), "i(vd00)": np.array([-1e-6, -2e-6])}))
    assert vectors["i(vd00)"] == pytest.approx([-1e-6, -2e-6])


@pytest.mark.parametrize("damage", ["empty", "truncated", "no_header", "word", "nan"])
def test_read_raw_rejects_damaged_file(damage):
    text = raw_text({"v(v-sweep)": np.array([0.0, 0.5, 1.0]), "i(vd00)": np.array([-1e-6, -2e-6, -3e-6])})
    damaged = {"empty": "",
               "truncated": text[:text.rindex("\t")],
               "no_header": text.replace("No. Points: 3\n", ""),
               "word": text.replace("-2.000000000000000e-06", "-2.0000x0e-06"),
               "nan": text.replace("-2.000000000000000e-06", "nan")}[damage]
    with pytest.raises(spice.SpiceError):
        spice.read_raw(damaged)


def test_read_measures_from_log():
    log = "  Measurements for Transient Analysis\n\ntp4_a               =  6.648572e-10 targ=  2.7e-09 trig=  2.0e-09\n"
    assert spice.read_measures(log, ["tp4_a"]) == {"tp4_a": pytest.approx(6.648572e-10)}
    with pytest.raises(spice.SpiceError, match="missing"):
        spice.read_measures(log, ["tp4_a", "tp4_b"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read_measures(log.replace("6.648572e-10", "failed"), ["tp4_a"])


def test_failed_measure_in_ngspice_log_raises():
    log = (CASES / "sizing_failed_measure.log").read_text()
    with pytest.raises(spice.SpiceError, match="never"):
        spice.read_measures(log, ["rise_half"])
    with pytest.raises(spice.SpiceError, match="Error: measure"):
        spice.check_log(log)


def test_check_log():
    spice.check_log("Circuit: ok\nNo. of Data Rows : 4\n")
    with pytest.raises(spice.SpiceError, match="exited"):
        spice.check_log("Circuit: ok\n", returncode=1)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.check_log("\n\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def test_model_lines_name_only_corner_section(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spice.header("slow_hot").splitlines() == [
        f".lib {tmp_path}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss", ".temp 85"]
    with pytest.raises(spice.SpiceError, match="four"):
        spice.spiceinit(tmp_path)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header("typ")


# DELAY TABLE

def test_stage_count():
    assert delay.stage_count(3500, 4) == 5  # fanout 500
    assert delay.stage_count(3500, 5) == 4
    assert delay.stage_count(1500, 3) == 5  # fanout 214
    assert delay.stage_count(1500, 6) == 3


def test_edge_order_follows_inversions():
    assert delay.edge_order(1) == ("rise", "fall")
    assert delay.edge_order(4) == ("fall", "rise")


def test_delay_rows_map_edges_by_parity():
    values = {}
    for name, _, _, stages in delay.chains():
        values.update({f"{name}_a": 100e-12, f"{name}_b": 300e-12, f"{name}_r": 50e-12, f"{name}_f": 70e-12})
    rows = {(row[0], row[1]): row for row in delay.table_rows(values)}
    stages = {(load, taper): count for _, load, taper, count in delay.chains()}
    odd = next(key for key, count in stages.items() if count % 2 == 1 and key[0] != "fo4")
    even = next(key for key, count in stages.items() if count % 2 == 0)

    # odd chain: the first output edge rises; even chain: it falls
    assert (rows[odd][2], rows[odd][5], rows[odd][6]) == (stages[odd], pytest.approx(100), pytest.approx(300))
    assert (rows[even][2], rows[even][5], rows[even][6]) == (stages[even], pytest.approx(300), pytest.approx(100))
    assert (rows[odd][7], rows[odd][8]) == (pytest.approx(50), pytest.approx(70))
    assert rows[odd][4] == pytest.approx(2 * odd[1] ** (stages[odd] - 1))


def test_delay_rows_reject_negative_delay():
    values = {f"{name}_{suffix}": 1e-10 for name, *_ in delay.chains() for suffix in "abrf"}
    values["p3_b"] = -1e-10
    with pytest.raises(spice.SpiceError, match="p3"):
        delay.table_rows(values)


def test_csv_header_names_generator(tmp_path):
    path = tmp_path / "table.csv"
    spice.write_csv(path, "sizing/gmid.py", ("l_um", "gm_id"), [(0.45, 12.0)], (".2f", ".2f"))
    assert path.read_text().splitlines() == ["# generated by sizing/gmid.py, do not edit", "l_um,gm_id", "0.45,12.00"]


def test_check_against_reference():
    vgs = np.array([0.7, 0.8])
    gmid.check_against(0.45, vgs, np.array([1.0, 2.0]), np.array([1.01, 1.98]), "gm", "model gm", 0.02)
    with pytest.raises(spice.SpiceError, match="0.800"):
        gmid.check_against(0.45, vgs, np.array([1.0, 2.0]), np.array([1.0, 1.0]), "gm", "model gm", 0.02)
    with pytest.raises(spice.SpiceError, match="0.700"):
        gmid.check_against(0.45, vgs, np.array([2.0, 1.0]), np.array([1.0, 1.0]), "gm", "model gm", 0.02)
