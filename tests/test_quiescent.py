import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402
from stand_in import pwl  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "quiescent.sp"
VDD = 3.3
FIGURES = {"idd_ma", "out_v"}


def control_section():
    return stand_in.control_section(DECK)


def parameters():
    return stand_in.deck_lines(DECK, (".param", ".csparam"))


def run(tmp_path, waves, stop=4.35e-6, settle=1.1e-6, cycles=2, drop=()):
    """The deck's measures on stand-in waveforms for lx, out and the supply current."""
    supply = "Vsupply" if "vdd" in drop else "Vdd"
    lx = "" if "lx" in drop else f"Vlx lx 0 {pwl(waves['lx'])}"
    deck = f"""quiescent measures on stand-in waveforms
.param vdd={VDD}
{parameters()}
.param stop={stop:g} settle={settle:g} cycles={cycles}
{supply} vdd 0 {VDD}
Isupply vdd 0 {pwl(waves["supply"])}
Vout out 0 {pwl(waves["out"])}
{lx}
{control_section()}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# STAND-IN WAVEFORMS

def switching(period=0.8e-6, high=0.24e-6, first=0.2e-6, stop=4.35e-6):
    """lx rises every period from first and stays high for high, measured at half swing.
    The supply draws 10 mA while lx is high and 2 mA while it is low, but 40 mA in the first
    high phase, and out sits at 1.3 V while lx is high and 1.2 V while it is low. The run ends
    with lx high, part way into a cycle."""
    edge = 2e-9
    lx, supply, out = [(0, 0)], [(0, 2e-3)], [(0, 1.2)]
    start = first
    while start < stop:
        peak = 40e-3 if start == first else 10e-3
        for time, level in ((start, 1), (start + high, 0)):
            lx += [(time - edge / 2, VDD * (1 - level)), (time + edge / 2, VDD * level)]
            supply += [(time - edge / 2, 2e-3 + (peak - 2e-3) * (1 - level)), (time + edge / 2, 2e-3 + (peak - 2e-3) * level)]
            out += [(time - edge / 2, 1.2 + 0.1 * (1 - level)), (time + edge / 2, 1.2 + 0.1 * level)]
        start += period
    return {"lx": lx, "supply": supply, "out": out}


# KNOWN ANSWERS

def test_mean_over_whole_cycles(tmp_path):
    figures, log = run(tmp_path, switching())
    assert "error" not in log.lower(), log
    assert figures["idd_ma"] == pytest.approx(2 + 8 * 0.3, rel=2e-3)
    assert figures["out_v"] == pytest.approx(1.2 + 0.1 * 0.3, abs=1e-3)


def test_mean_follows_the_duty_cycle(tmp_path):
    figures, log = run(tmp_path, switching(high=0.56e-6))
    assert "error" not in log.lower(), log
    assert figures["idd_ma"] == pytest.approx(2 + 8 * 0.7, rel=2e-3)
    assert figures["out_v"] == pytest.approx(1.2 + 0.1 * 0.7, abs=1e-3)


def test_first_cycle_is_left_out_after_settle(tmp_path):
    figures, _ = run(tmp_path, switching(), settle=0.3e-6)
    assert figures["idd_ma"] == pytest.approx(2 + 8 * 0.3, rel=2e-3)
    figures, _ = run(tmp_path, switching(), settle=0.1e-6)
    assert figures["idd_ma"] == pytest.approx(2 + (8 + 30 / 5) * 0.3, rel=2e-3)


# TOO FEW CYCLES

def test_too_few_edges_after_settle_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, switching(), settle=3.0e-6)
    assert "error: too few rising edges of lx after settle" in log
    assert not figures


def test_switching_that_stops_prints_no_figure(tmp_path):
    waves = switching(stop=2.0e-6)
    figures, log = run(tmp_path, waves)
    assert "error: too few rising edges of lx after settle" in log
    assert not figures


def test_exactly_enough_cycles_gives_the_figure(tmp_path):
    figures, log = run(tmp_path, switching(), settle=2.0e-6)
    assert "error" not in log.lower(), log
    assert figures["idd_ma"] == pytest.approx(2 + 8 * 0.3, rel=2e-3)


# MISSING VECTORS

@pytest.mark.parametrize("vector", ["lx", "vdd"])
def test_missing_vector_prints_no_figure(tmp_path, vector):
    figures, log = run(tmp_path, switching(), drop=(vector,))
    assert "error" in log.lower()
    assert not figures


def test_lx_that_never_crosses_half_supply_prints_no_figure(tmp_path):
    waves = switching()
    waves["lx"] = [(time, 0.4 * value) for time, value in waves["lx"]]
    figures, log = run(tmp_path, waves)
    assert "error: too few rising edges of lx after settle" in log
    assert not figures
