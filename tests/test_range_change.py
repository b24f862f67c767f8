import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402
from stand_in import pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "range_change.sp"
FIGURES = {"range_rise_peak_mv", "range_rise_settled_mv", "range_fall_peak_mv", "range_fall_settled_mv",
           "range_peak_mv", "range_settled_mv", "range_steady_mv"}


def bump(at, height, half_width=20e-9):
    """A triangle of the given height in volts, centred at the given time."""
    return [(at - half_width, 0), (at, height), (at + half_width, 0)]


def run(tmp_path, error, parameters=(), lines=(), out=True):
    """The deck's measures on its own envelope and range pin, with out given as twice env plus
    a stand-in error. 1 mA drawn from env leaves it 50 mV under the source, so a measure
    against the source and not the pin is off by 100 mV."""
    params = stand_in.deck_lines(DECK, (".param", ".csparam"))
    sources = stand_in.deck_lines(DECK, ("Venv", "Rsrc", "Vwide", "Rwide"))
    for old, new in parameters:
        assert old in params
        params = params.replace(old, new)
    for old, new in lines:
        assert old in sources
        sources = sources.replace(old, new)
    points = sorted(point for at, height in error for point in bump(at, height))
    deck = f"""range_change measures on stand-in waveforms
.param vdd=3.3
{params}
{sources}
Ienv env 0 1m
Rwl wide 0 1g
Verr err 0 {pwl([(0, 0)] + points)}
B{"out out" if out else "other other"} 0 V = 2*v(env) + v(err)
{stand_in.control_section(DECK)}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# KNOWN ANSWERS
# wide crosses half the supply 0.5 ns after each source edge, at 1.5005 and 4.0005 us.
# Bumps before the reference window, between the windows and after the last one lie outside
# every window and must not count.
OUTSIDE = [(0.3e-6, 0.2), (3.8e-6, 0.5), (6.06e-6, 0.3)]


def case(rise_peak, rise_settled, fall_peak, fall_settled, steady=-0.012):
    return OUTSIDE + [(1.0e-6, steady), (1.6e-6, rise_peak), (3.0e-6, rise_settled), (4.2e-6, fall_peak),
                      (5.5e-6, fall_settled)]


@pytest.mark.parametrize("error, expected", [
    # rise worse in the peak window, fall worse in the settled window
    (case(0.09, -0.025, -0.06, 0.04),
     dict(range_rise_peak_mv=90, range_rise_settled_mv=25, range_fall_peak_mv=60, range_fall_settled_mv=40,
          range_peak_mv=90, range_settled_mv=40, range_steady_mv=12)),
    # fall worse in the peak window, rise worse in the settled window
    (case(-0.06, 0.04, 0.09, -0.025),
     dict(range_rise_peak_mv=60, range_rise_settled_mv=40, range_fall_peak_mv=90, range_fall_settled_mv=25,
          range_peak_mv=90, range_settled_mv=40, range_steady_mv=12)),
])
def test_window_peaks_and_worst_of_each_kind(tmp_path, error, expected):
    figures, log = run(tmp_path, error)
    assert "error" not in log.lower(), log
    assert set(figures) == FIGURES, log
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("change, message", [
    (dict(lines=((" {t_fall} {vdd} {t_fall + 1n} 0)", ")"),)), "error: wide did not rise and fall"),
    (dict(parameters=(("t_rise=1.5u", "t_rise=1.2u"),)), "error: wide rose inside the reference window"),
    (dict(parameters=(("t_fall=4u", "t_fall=3u"),)), "error: wide fell before the end of the settled window after it rose"),
    (dict(parameters=((".param t_stop=6.1u", ".param t_stop=5.5u"),)), "error: the run ends before the last settled window"),
])
def test_bad_timing_prints_no_figure(tmp_path, change, message):
    figures, log = run(tmp_path, case(0.09, 0.025, 0.06, 0.04), **change)
    assert message in log
    assert not figures


def test_missing_out_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, case(0.09, 0.025, 0.06, 0.04), out=False)
    assert "error: out or env missing" in log
    assert not figures
