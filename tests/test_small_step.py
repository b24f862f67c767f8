import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402
from stand_in import pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "small_step.sp"
FIGURES = {"overshoot_pct", "rise_ns", "settle_ns"}
NS = 1e-9


def run(tmp_path, out, parameters=()):
    """The deck's measures on its own envelope step, with out a stand-in waveform of (ns, V)
    points; out=None leaves no out node."""
    params = stand_in.deck_lines(DECK, (".param", ".csparam"))
    for old, new in parameters:
        assert old in params
        params = params.replace(old, new)
    points = [(time * NS, value) for time, value in out or [(0, 0)]]
    deck = f"""small_step measures on a stand-in output
.param vdd=3.3
{params}
{stand_in.deck_lines(DECK, ("Venv", "Rsrc"))}
Rin env 0 1meg
V{"out out" if out else "other other"} 0 {pwl(points)}
{stand_in.control_section(DECK)}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# KNOWN ANSWERS
# out dips 5 mV below its start, rises through the step to a peak of 1.30 V, 10 mV beyond its
# final 1.29 V, and leaves the 1 % band (0.4 mV) once more with a 0.6 mV bump at 150 ns.
# The dip catches an overshoot read on the wrong side. 10 % (1.254 V) is crossed at
# 103.636 ns and 90 % (1.286 V) at 109.455 ns on the 5.5 mV/ns ramp. The bump falls through
# 0.4 mV at 153.333 ns, 53.333 ns after the middle of the env edge.
RINGING = [(0, 1.25), (100, 1.25), (102, 1.245), (112, 1.30), (130, 1.29), (145, 1.29), (150, 1.2906),
           (160, 1.29)]


def test_overshoot_rise_and_settling(tmp_path):
    figures, log = run(tmp_path, RINGING)
    assert "error" not in log.lower(), log
    assert figures["overshoot_pct"] == pytest.approx(25, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(109.4545 - 103.6364, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(53.333, abs=0.01)


def test_falling_step_reads_overshoot_below_the_final_value(tmp_path):
    """The same waveform mirrored about 1.25 V, for a step of -20 mV."""
    mirrored = [(time, 2.5 - value) for time, value in RINGING]
    figures, log = run(tmp_path, mirrored, ((".param step=20m", ".param step=-20m"),))
    assert "error" not in log.lower(), log
    assert figures["overshoot_pct"] == pytest.approx(25, abs=0.01)
    assert figures["rise_ns"] == pytest.approx(109.4545 - 103.6364, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(53.333, abs=0.01)


def test_no_overshoot_gives_zero(tmp_path):
    """A straight ramp from 100 to 140 ns: 10 to 90 % takes 32 ns, and 1 % of the step from
    its end is reached at 139.6 ns."""
    figures, log = run(tmp_path, [(0, 1.25), (100, 1.25), (140, 1.29)])
    assert "error" not in log.lower(), log
    assert figures["overshoot_pct"] == 0
    assert figures["rise_ns"] == pytest.approx(32, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(39.6, abs=0.01)


# MISSING OR GARBLED INPUT

def test_output_that_does_not_follow_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, [(0, 1.25), (100, 1.25), (101, 1.255)])
    assert "error: out did not follow the step" in log
    assert not figures


def test_output_still_moving_at_the_end_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, [(0, 1.25), (100, 1.25), (110, 1.28), (1100, 1.29)])
    assert "error: out not within 1 % of the step before the final window" in log
    assert not figures


def test_missing_output_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, None)
    assert "error: out not measured" in log
    assert not figures


def test_run_short_of_the_final_window_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, RINGING, ((".param t_stop=1.1u", ".param t_stop=0.15u"),))
    assert "error: the run ends before the final window" in log
    assert not figures
