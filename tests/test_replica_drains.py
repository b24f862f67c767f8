import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "replica_drains.sp"
FIGURES = {"dp_follows_ma", "dn_follows_ma", "dp_trip_error_mv", "dn_trip_error_mv"}


def run(tmp_path, dp, dn, parameters=()):
    """The deck's measures on its own sweep, with out held at 2 env_dc and stand-in drains
    given as functions of the swept current."""
    lines = stand_in.deck_lines(DECK, (".param", ".csparam"))
    for old, new in parameters:
        assert old in lines
        lines = lines.replace(old, new)
    deck = f"""replica drain measures on stand-in drains
.param vdd=3.3
{lines}
Vout out 0 {{2*env_dc}}
{stand_in.deck_lines(DECK, ("Vload", "Iload"))}
{f"Bdp dp 0 V = {dp}" if dp else ""}
{f"Bdn dn 0 V = {dn}" if dn else ""}
{stand_in.control_section(DECK)}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# KNOWN ANSWERS
# dp leaves out by 1 V/A above 40.5 mA of source current, so its last point within 10 mV
# is 48 mA; dn leaves by 1 V/A beyond 30.5 mA of sink current, so its last is 37 mA.
DP = "v(out) + 0.002 + max(i(vload) - 0.0405, 0)"
DN = "v(out) - 0.003 - max(-i(vload) - 0.0305, 0)"


@pytest.mark.parametrize("dp, dn, expected", [
    (DP, DN, dict(dp_follows_ma=48, dn_follows_ma=37, dp_trip_error_mv=2, dn_trip_error_mv=3)),
    ("v(out) - 0.004", "v(out) + 0.001", dict(dp_follows_ma=100, dn_follows_ma=50, dp_trip_error_mv=4, dn_trip_error_mv=1)),
])
def test_following_range_and_trip_errors(tmp_path, dp, dn, expected):
    figures, log = run(tmp_path, dp, dn)
    assert "error:" not in log.lower(), log
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


def test_error_at_zero_current_gives_no_range(tmp_path):
    figures, log = run(tmp_path, "v(out) + 0.02", "v(out) - 0.03")
    assert figures["dp_follows_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["dn_follows_ma"] == pytest.approx(0, abs=1e-6)
    assert figures["dp_trip_error_mv"] == pytest.approx(20, abs=1e-3)
    assert figures["dn_trip_error_mv"] == pytest.approx(30, abs=1e-3)


# MISSING OR GARBLED INPUT

def test_missing_drain_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, DP, "")
    assert "error" in log.lower().replace("_error_", "")
    assert not figures


def test_sweep_outside_the_trip_region_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, DP, DN, ((".param sink=-50m", ".param sink=20m"),))
    assert "error: the sweep did not run through the trip region" in log
    assert not figures
