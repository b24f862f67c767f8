import re
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
MIXED_CELLS = """* The cells of bench fake
* ota, extracted by the project
* ota
.subckt ota inp inn gp gn en ibias vdd vss
.ends ota
.subckt bias active ready ib_ota ib_out ib_rep ib_cmp ib_drv vdd vss
.ends bias
"""
SCHEMATIC_CELLS = """* The cells of bench fake
.subckt ota inp inn gp gn en ibias vdd vss
.ends ota
"""


def write_values(spec, entries):
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},%,schematic" for row, where, value in entries]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def fake_run(folder, lte=False, cells=MIXED_CELLS):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    entries = [(row, corner, base + index) for row, base in (("efficiency", 50), ("switching_frequency", 1))
               for index, corner in enumerate(CORNERS)]
    if lte:
        entries += [("lte_efficiency", corner, 52 + index) for index, corner in enumerate(CORNERS)]
    write_values(spec, entries)

    # tracking waveform, 0 to 12 us
    time = np.linspace(0, 12e-6, 1201)
    env = 0.625 + 0.5 * np.sin(2 * np.pi * 500e3 * time)
    wave = np.column_stack([time, 2 * env, env, 3.3 * (np.sin(2 * np.pi * 1e6 * time) > 0), -0.2 + 0 * time, 2 * env / 22])
    for corner in CORNERS:
        (spec / "tracking" / corner).mkdir(parents=True)
        (spec / "tracking" / corner / "cells.spice").write_text(cells)
    np.savetxt(spec / "tracking" / "typ" / "tracking.dat", wave, header="time v(out) v(env) v(lx) i(vdd) i(vil)", comments="")

    # closed-loop response, one pole
    frequency = np.logspace(4, 9, 26)
    for index, corner in enumerate(CORNERS):
        for suffix, pole_hz in (("", 20e6 + 5e6 * index), ("_rload_220", 60e6 + 5e6 * index),
                                ("_wide_1", 35e6 + 5e6 * index), ("_rload_220_wide_1", 90e6 + 5e6 * index)):
            gain = 20 * np.log10(2 / np.abs(1 + 1j * frequency / pole_hz))
            (spec / "closed_loop" / f"{corner}{suffix}").mkdir(parents=True)
            (spec / "closed_loop" / f"{corner}{suffix}" / "cells.spice").write_text(cells)
            np.savetxt(spec / "closed_loop" / f"{corner}{suffix}" / "closed_loop.dat", np.column_stack([frequency, gain]),
                       header="frequency gain", comments="")
    return plots.load_run(folder)


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def caption_of(figure):
    return " ".join(text.get_text() for text in figure.texts).replace("\n", " ")


# WHOLE COMMAND

def test_every_plot_but_lte_is_drawn(tmp_path, capsys):
    fake_run(tmp_path / "run")
    status = plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "png")])
    assert status == 1
    for name in ("tracking", "efficiency_fsw", "closed_loop", "closed_loop_wide"):
        path = tmp_path / "png" / f"{name}.png"
        assert png_size(path) == (500, 300)
        assert path.stat().st_size < 100_000
    assert not (tmp_path / "png" / "lte_efficiency.png").exists()
    error = capsys.readouterr().err
    assert "lte_efficiency: FAILED" in error
    assert str(tmp_path / "run" / "spec" / "values.csv") in error


def test_lte_plot_is_drawn_when_its_row_is_there(tmp_path):
    fake_run(tmp_path / "run", lte=True)
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "png")]) == 0
    assert png_size(tmp_path / "png" / "lte_efficiency.png") == (500, 300)


def test_failed_plot_leaves_no_old_picture(tmp_path):
    run = fake_run(tmp_path / "run")
    (tmp_path / "png").mkdir()
    (tmp_path / "png" / "lte_efficiency.png").write_bytes(b"old")
    assert plots.main([str(run.folder), "--out", str(tmp_path / "png"), "--only", "lte_efficiency"]) == 1
    assert not (tmp_path / "png" / "lte_efficiency.png").exists()


def test_folder_that_is_no_run_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(tmp_path), "--out", str(tmp_path / "png")])
    assert stop.value.code != 0


# CONTENTS

def test_corner_values_follow_the_limits_file(tmp_path):
    run = fake_run(tmp_path / "run")
    for order in (CORNERS, CORNERS[::-1]):
        write_values(run.spec, [("efficiency", corner, 40 + CORNERS.index(corner)) for corner in order])
        corners, values, row = plots.corner_values(run, "tracking.efficiency_pct")
        assert corners == list(CORNERS)
        assert values == [40, 41, 42, 43, 44]
        assert row["name"] == "efficiency"


def test_tracking_plot_window_and_caption(tmp_path):
    run = fake_run(tmp_path / "run")
    figure = plots.tracking(run)
    time = figure.axes[0].lines[0].get_xdata()
    assert time[0] == pytest.approx(4) and time[-1] == pytest.approx(8)
    text = caption_of(figure)
    assert run.name in text
    assert "ota from the extracted layout" in text
    assert "bias from the schematic" in text


def test_schematic_run_says_so(tmp_path):
    run = fake_run(tmp_path / "run", cells=SCHEMATIC_CELLS)
    text = caption_of(plots.closed_loop(run))
    assert "ota from the schematic" in text
    assert "extracted" not in text


def test_closed_loop_panels_follow_the_load(tmp_path):
    run = fake_run(tmp_path / "run")
    figure = plots.closed_loop(run)
    light, heavy = figure.axes[1].lines[0], figure.axes[0].lines[0]
    assert "220" in figure.axes[1].get_title() and "22 ohm" in figure.axes[0].get_title()
    frequency = light.get_xdata()
    at_40mhz = np.argmin(np.abs(frequency - 40))
    assert light.get_ydata()[at_40mhz] > heavy.get_ydata()[at_40mhz] + 3


def test_wide_plot_reads_the_wide_folders(tmp_path):
    run = fake_run(tmp_path / "run")
    first, wide = plots.closed_loop(run), plots.closed_loop_wide(run)
    # one-pole stand-ins: typ at 20 MHz in the first range and 35 MHz with wide high, 22 ohm
    frequency = first.axes[0].lines[0].get_xdata()
    at_20mhz = np.argmin(np.abs(frequency - 20))
    for figure, pole_mhz in ((first, 20), (wide, 35)):
        assert figure.axes[0].lines[0].get_ydata()[at_20mhz] == pytest.approx(
            20 * np.log10(2 / abs(1 + 1j * frequency[at_20mhz] / pole_mhz)), abs=0.01)
    assert "wide high" in caption_of(wide) and "wide high" not in caption_of(first)
    assert "CORNER_wide_1" in caption_of(wide) and "_wide_1" not in caption_of(first)


def test_missing_wide_response_names_its_path(tmp_path):
    run = fake_run(tmp_path / "run")
    path = run.spec / "closed_loop" / "slow_hot_rload_220_wide_1" / "closed_loop.dat"
    path.unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(path))):
        plots.closed_loop_wide(run)
    plots.closed_loop(run)


def test_caption_names_how_the_run_was_made(tmp_path):
    folder = tmp_path / "run"
    fake_run(folder)
    run = plots.load_run(folder, made="clean clone of commit 0123abc, 2026-12-21")
    text = caption_of(plots.closed_loop(run)).replace("\n", " ")
    assert "commit 0123abc, 2026-12-21" in text


def test_lte_caption_says_model(tmp_path):
    run = fake_run(tmp_path / "run", lte=True)
    assert "model" in caption_of(plots.lte_efficiency(run))


# MISSING AND GARBLED INPUTS

def test_missing_waveform_names_its_path(tmp_path):
    run = fake_run(tmp_path / "run")
    path = run.spec / "tracking" / "typ" / "tracking.dat"
    path.unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(path))):
        plots.tracking(run)


@pytest.mark.parametrize("folder", ["slow_hot", "fast_cold_rload_220"])
def test_missing_response_names_its_path(tmp_path, folder):
    run = fake_run(tmp_path / "run")
    path = run.spec / "closed_loop" / folder / "closed_loop.dat"
    path.unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(path))):
        plots.closed_loop(run)


def test_missing_netlist_names_its_path(tmp_path):
    run = fake_run(tmp_path / "run")
    path = run.spec / "tracking" / "fast_cold" / "cells.spice"
    path.unlink()
    with pytest.raises(FileNotFoundError, match=re.escape(str(path))):
        plots.efficiency_and_frequency(run)


def test_garbled_response_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    path = run.spec / "closed_loop" / "typ" / "closed_loop.dat"
    shutil.copy(CASES / "closed_loop_garbled.dat", path)
    with pytest.raises(ValueError, match=re.escape(str(path))):
        plots.closed_loop(run)


def test_response_with_wrong_columns_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    path = run.spec / "closed_loop" / "typ" / "closed_loop.dat"
    path.write_text(path.read_text().replace("frequency gain", "frequency phase"))
    with pytest.raises(ValueError, match=re.escape(str(path))):
        plots.closed_loop(run)


def test_garbled_values_fail(tmp_path):
    run = fake_run(tmp_path / "run")
    shutil.copy(CASES / "values_garbled.csv", run.spec / "values.csv")
    with pytest.raises(ValueError, match="line 3"):
        plots.efficiency_and_frequency(run)


def test_value_twice_at_a_corner_fails(tmp_path):
    run = fake_run(tmp_path / "run")
    write_values(run.spec, [("efficiency", "typ", 55), ("efficiency", "typ", 56)])
    with pytest.raises(ValueError, match="twice"):
        plots.corner_values(run, "tracking.efficiency_pct")


def test_netlist_without_blocks_fails(tmp_path):
    run = fake_run(tmp_path / "run", cells="* nothing here\n.subckt other a b\n.ends other\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        plots.closed_loop(run)


def test_corners_on_different_netlists_fail(tmp_path):
    run = fake_run(tmp_path / "run")
    (run.spec / "closed_loop" / "fast_hot" / "cells.spice").write_text(SCHEMATIC_CELLS)
    with pytest.raises(ValueError, match="different netlists"):
        plots.closed_loop(run)
