import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402
from stand_in import pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "power_down.sp"
VDD = 3.3
FIGURES = {"out_min_v", "out_max_v", "out_to_vdd_v", "il_fall_ma", "il_active_ma", "active_fall_us", "active_lag_ns",
           "residual_ma", "late_drive_v", "ready_us", "start_ns", "early_drive_v"}


def control_section():
    return stand_in.control_section(DECK)


def parameters():
    """The deck's own .param and .csparam lines, with their continuations."""
    return stand_in.deck_lines(DECK, (".param", ".csparam"))


def run(tmp_path, case, waves, drop=()):
    """The deck's measures on stand-in waveforms: a node each for out, en, the enable latch,
    the internal nets of hilotrack, and current sources for the supply and inductor currents."""
    driver = "\n".join(f"V{net} {net} 0 {pwl(waves[net])}" for net in ("gp", "gn", "finished") if net not in drop)
    top = "\n".join(f"V{net} {net} 0 {pwl(waves[net])}" for net in ("active", "ready") if net not in drop)
    deck = f"""power_down measures on stand-in waveforms
.param vdd={VDD}
{parameters()}
.param case={case}
Vdd vdd 0 {VDD}
Isupply vdd 0 {pwl(waves["supply"])}
Ven en 0 {pwl(waves["en"])}
Vfired fired 0 {pwl(waves["fired"])}
Vout out 0 {pwl(waves["out"])}
Iil 0 lsense {pwl(waves["il"])}
Vil lsense 0 0
.subckt stand_in_driver ref
{driver}
.ends
.subckt stand_in_top ref
{top}
XDRV ref stand_in_driver
.ends
XDUT 0 stand_in_top
{control_section()}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# STAND-IN WAVEFORMS

def falling(gp_dip=2.5, gn_bump=0.4):
    """en falls at 0.601 us, the inductor empties from 50 mA at 2.6 us, finished rises at
    2.701 us and active falls at 3.201 us. Before en and before the gate window opens,
    out and the gates do what the figures must not see."""
    return {
        "en": [(0, VDD), (0.6e-6, VDD), (0.602e-6, 0)],
        "fired": [(0, 0), (0.6e-6, 0), (0.602e-6, 1)],
        "out": [(0, 1.5), (0.2e-6, 1.5), (0.3e-6, 4.0), (0.4e-6, 1.5), (2.9e-6, 1.5), (3.0e-6, -0.12),
                (3.1e-6, 1.5), (3.4e-6, 1.5), (3.5e-6, 3.45), (3.6e-6, 0)],
        "il": [(0, 50e-3), (0.6e-6, 50e-3), (2.6e-6, 0)],
        "supply": [(0, 80e-3), (3.3e-6, 80e-3), (3.35e-6, 1e-3), (3.45e-6, 1e-3), (3.5e-6, 25e-6)],
        "active": [(0, VDD), (3.2e-6, VDD), (3.202e-6, 0)],
        "finished": [(0, 0), (2.7e-6, 0), (2.702e-6, VDD)],
        "gp": [(0, VDD), (2.705e-6, VDD), (2.71e-6, 0), (2.715e-6, VDD), (3.8e-6, VDD), (3.81e-6, gp_dip),
               (3.82e-6, VDD)],
        "gn": [(0, 0), (2.65e-6, 0), (2.66e-6, VDD), (2.67e-6, 0), (4.0e-6, 0), (4.01e-6, gn_bump), (4.02e-6, 0)],
        "ready": [(0, VDD)],
    }


def rising():
    """en rises at 0.101 us and ready at 2.401 us. The NMOS gate turns on at 2.45 us and the
    PMOS gate at 2.6 us."""
    return {
        "en": [(0, 0), (0.1e-6, 0), (0.102e-6, VDD)],
        "fired": [(0, 0)],
        "out": [(0, 0), (0.1e-6, 0), (0.3e-6, 1.4), (0.4e-6, 1.25), (0.9e-6, 1.25), (1.0e-6, -0.05), (1.1e-6, 1.25)],
        "il": [(0, 0)],
        "supply": [(0, 5e-3)],
        "active": [(0, 0), (0.1e-6, 0), (0.102e-6, VDD)],
        "finished": [(0, 0)],
        "gp": [(0, VDD), (1.0e-6, VDD), (1.01e-6, 3.0), (1.02e-6, VDD), (2.6e-6, VDD), (2.602e-6, 0)],
        "gn": [(0, 0), (1.5e-6, 0), (1.51e-6, 0.2), (1.52e-6, 0), (2.45e-6, 0), (2.452e-6, VDD)],
        "ready": [(0, 0), (2.4e-6, 0), (2.402e-6, VDD)],
    }


# KNOWN ANSWERS

def test_falling_case_figures(tmp_path):
    figures, log = run(tmp_path, 1, falling())
    assert "error" not in log.lower(), log
    assert figures["out_min_v"] == pytest.approx(-0.12, abs=1e-3)
    assert figures["out_max_v"] == pytest.approx(3.45, abs=1e-3)
    assert figures["out_to_vdd_v"] == pytest.approx(VDD - 3.45, abs=1e-3)
    assert figures["il_fall_ma"] == pytest.approx(50 - 50 * 0.001 / 2.0, abs=0.01)
    assert figures["il_active_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["active_fall_us"] == pytest.approx(2.6, abs=2e-3)
    assert figures["active_lag_ns"] == pytest.approx(3201 - (2600 - 2000 / 50), abs=2)
    assert figures["residual_ma"] == pytest.approx(0.025, rel=1e-3)
    assert figures["late_drive_v"] == pytest.approx(VDD - 2.5, abs=1e-3)


def test_late_drive_takes_the_worse_gate_either_way(tmp_path):
    figures, _ = run(tmp_path, 1, falling(gp_dip=3.0, gn_bump=0.7))
    assert figures["late_drive_v"] == pytest.approx(0.7, abs=1e-3)
    figures, _ = run(tmp_path, 1, falling(gp_dip=2.6, gn_bump=0.5))
    assert figures["late_drive_v"] == pytest.approx(0.7, abs=1e-3)


def test_lag_is_negative_when_active_falls_with_current_flowing(tmp_path):
    waves = falling()
    waves["il"] = [(0, 50e-3), (0.6e-6, 50e-3), (3.6e-6, 0)]
    figures, _ = run(tmp_path, 1, waves)
    assert figures["active_lag_ns"] == pytest.approx(3201 - (3600 - 3000 / 50), abs=2)
    assert figures["il_active_ma"] == pytest.approx(50 * 0.399 / 3.0, abs=0.02)


def test_rising_case_figures(tmp_path):
    figures, log = run(tmp_path, 4, rising())
    assert "error" not in log.lower(), log
    assert figures["out_min_v"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["out_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(2.3, abs=2e-3)
    assert figures["start_ns"] == pytest.approx(2450 + 2 * 0.6 / VDD - 2401, abs=1)
    assert figures["early_drive_v"] == pytest.approx(0.3, abs=1e-3)
    assert "active_fall_us" not in figures and "residual_ma" not in figures


def test_early_drive_takes_the_worse_gate(tmp_path):
    waves = rising()
    waves["gn"] = [(0, 0), (1.5e-6, 0), (1.51e-6, 0.45), (1.52e-6, 0), (2.45e-6, 0), (2.452e-6, VDD)]
    figures, _ = run(tmp_path, 4, waves)
    assert figures["early_drive_v"] == pytest.approx(0.45, abs=1e-3)


# END OF RUN

def test_loaded_case_ends_after_active_falls(tmp_path):
    """active falls at 2.001 us, so the run ends at 3.2 us, ahead of the supply step at
    3.4 us and the gate and out disturbances from 3.5 us that a run to stop would see."""
    waves = falling()
    waves["il"] = [(0, 50e-3), (0.6e-6, 50e-3), (1.5e-6, 0)]
    waves["finished"] = [(0, 0), (1.6e-6, 0), (1.602e-6, VDD)]
    waves["active"] = [(0, VDD), (2.0e-6, VDD), (2.002e-6, 0)]
    waves["supply"] = [(0, 80e-3), (2.0e-6, 80e-3), (2.05e-6, 25e-6), (3.4e-6, 25e-6), (3.45e-6, 1e-3)]
    waves["out"] = [(0, 1.5), (2.0e-6, 1.5), (2.1e-6, -0.12), (2.2e-6, 1.5), (3.4e-6, 1.5), (3.5e-6, 3.45),
                    (3.6e-6, 0)]
    waves["gp"] = [(0, VDD), (1.5e-6, VDD), (1.505e-6, 0), (1.51e-6, VDD), (3.8e-6, VDD), (3.81e-6, 2.5),
                   (3.82e-6, VDD)]
    waves["gn"] = [(0, 0), (1.45e-6, 0), (1.46e-6, VDD), (1.47e-6, 0), (4.0e-6, 0), (4.01e-6, 0.4), (4.02e-6, 0)]
    figures, log = run(tmp_path, 1, waves)
    assert "error" not in log.lower(), log
    assert figures["residual_ma"] == pytest.approx(0.025, rel=1e-3)
    assert figures["out_min_v"] == pytest.approx(-0.12, abs=1e-3)
    assert figures["out_max_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["late_drive_v"] == pytest.approx(0, abs=1e-3)
    assert figures["active_fall_us"] == pytest.approx(1.4, abs=2e-3)


def test_rising_case_ends_after_ready(tmp_path):
    """ready rises at 2.401 us, so the run ends at 2.8 us, ahead of the out spike at 2.9 us."""
    waves = rising()
    waves["out"] = waves["out"] + [(2.85e-6, 1.25), (2.9e-6, 3.0), (2.95e-6, 1.25)]
    figures, log = run(tmp_path, 4, waves)
    assert "error" not in log.lower(), log
    assert figures["out_max_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["ready_us"] == pytest.approx(2.3, abs=2e-3)


def test_unloaded_falling_case_runs_to_stop(tmp_path):
    """Cases 2 and 3 run to stop at 2.2 us whatever active does, so out at 2.15 us is seen."""
    waves = falling()
    waves["il"] = [(0, 50e-3), (0.6e-6, 50e-3), (1.0e-6, 0)]
    waves["finished"] = [(0, 0), (1.1e-6, 0), (1.102e-6, VDD)]
    waves["active"] = [(0, VDD), (1.2e-6, VDD), (1.202e-6, 0)]
    waves["supply"] = [(0, 80e-3), (1.2e-6, 80e-3), (1.25e-6, 25e-6)]
    waves["out"] = [(0, 1.5), (1.2e-6, 1.5), (2.1e-6, 0.2), (2.15e-6, -0.05), (2.2e-6, 0.1)]
    waves["gp"] = [(0, VDD)]
    waves["gn"] = [(0, 0)]
    figures, log = run(tmp_path, 2, waves)
    assert "error" not in log.lower(), log
    assert figures["out_min_v"] == pytest.approx(-0.05, abs=1e-3)


# MISSING EVENTS

@pytest.mark.parametrize("net, words", [
    ("active", "active did not fall"),
    ("finished", "the rectifier phase did not end"),
    ("en", "en edge not found"),
])
def test_falling_case_without_its_event_prints_no_figure(tmp_path, net, words):
    waves = falling()
    waves[net] = [(0, waves[net][0][1])]
    figures, log = run(tmp_path, 1, waves)
    assert f"error: {words}" in log
    assert not figures


def test_rising_case_without_ready_prints_no_figure(tmp_path):
    waves = rising()
    waves["ready"] = [(0, 0)]
    figures, log = run(tmp_path, 4, waves)
    assert "error: ready did not rise" in log
    assert not figures


def test_rising_case_without_a_switch_turning_on_prints_no_figure(tmp_path):
    waves = rising()
    waves["gp"] = [(0, VDD)]
    waves["gn"] = [(0, 0)]
    figures, log = run(tmp_path, 4, waves)
    assert "error: no switch turned on after ready" in log
    assert not figures


def test_run_ending_too_soon_after_active_prints_no_figure(tmp_path):
    waves = falling()
    waves["active"] = [(0, VDD), (4.2e-6, VDD), (4.202e-6, 0)]
    figures, log = run(tmp_path, 1, waves)
    assert "error: the run ends less than 400 ns after active fell" in log
    assert not figures


def test_missing_net_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, 1, falling(), drop=("gn",))
    assert "error" in log.lower()
    assert not figures
