import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stand_in  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "hysteresis.sp"
VDD = 3.3
FIGURES = {"iup", "idown", "band_ma", "band_ok", "band_up_ma", "band_down_ma",
           "trip_up_shift_pct", "trip_down_shift_pct", "also_up_ma", "also_down_ma"}


def control_section():
    return stand_in.control_section(DECK)


def deck_lines(prefixes):
    return stand_in.deck_lines(DECK, prefixes)


# TIMES ON THE DECK'S OWN RAMP
# Brace expressions in the deck's parameters, so that the stand-in follows any change of window.

def rising(current_ma):
    """Time at which the rising ramp passes current_ma, in its fast or its slow part."""
    amps = f"(({current_ma})*1e-3)"
    return f"(({amps} < up_from) ? ({amps} - i_start)/fast : t_up_from + ({amps} - up_from)/slow)"


def falling(current_ma):
    amps = f"(({current_ma})*1e-3)"
    return f"(({amps} > down_from) ? t_up_to + (up_to - {amps})/fast : t_down_from + (down_from - {amps})/slow)"


def edges(start, times):
    """cmp from start, toggling at each time with a 1 ns edge centred on it."""
    level = start
    points = [f"0 {level}"]
    for time in times:
        points.append(f"{{{time} - 0.5n}} {level}")
        level = VDD - level
        points.append(f"{{{time} + 0.5n}} {level}")
    return "pwl(" + " ".join(points) + ")"


def run(tmp_path, cmp_wave, drop_cmp=False, env_dc=None, env_also=None):
    """The deck's measures on its own ramp and load, with a stand-in for cmp and for the
    linear stage, which holds out at 2 env_dc."""
    cmp = "" if drop_cmp else f"Vcmp cmp 0 {cmp_wave}"
    parameters = deck_lines((".param", ".csparam"))
    if env_dc is not None:
        assert ".param env_dc=0.625" in parameters
        parameters = parameters.replace(".param env_dc=0.625", f".param env_dc={env_dc}")
    if env_also is not None:
        assert ".param env_also=0" in parameters
        parameters = parameters.replace(".param env_also=0", f".param env_also={env_also}")
    deck = f"""hysteresis measures on stand-in waveforms
.param vdd={VDD}
{parameters}
Vdd vdd 0 {VDD}
Vout out 0 {{2*env_dc}}
{deck_lines(("Vpin", "Rl ", "Vret", "Vramp", "Iramp"))}
{cmp}
{control_section()}
.end
"""
    return stand_in.run(tmp_path, deck, FIGURES)


# KNOWN ANSWERS

def test_band_from_both_trip_points(tmp_path):
    figures, log = run(tmp_path, edges(0, [rising(5.3), falling(-6.1)]))
    assert "error" not in log.lower(), log
    assert figures["band_up_ma"] == pytest.approx(5.3, abs=2e-3)
    assert figures["band_down_ma"] == pytest.approx(-6.1, abs=2e-3)
    assert figures["band_ma"] == pytest.approx(11.4, abs=4e-3)
    assert figures["band_ok"] == 1


@pytest.mark.parametrize("up_ma, down_ma, ok", [
    (7.2, -7.6, 0),
    (4.2, -4.0, 0),
    (4.5, -4.0, 1),
])
def test_band_ok_against_its_window(tmp_path, up_ma, down_ma, ok):
    figures, log = run(tmp_path, edges(0, [rising(up_ma), falling(down_ma)]))
    assert "error" not in log.lower(), log
    assert figures["band_ma"] == pytest.approx(up_ma - down_ma, abs=4e-3)
    assert figures["band_ok"] == ok


# MISSING OR SWAPPED EDGES

def test_swapped_edges_print_no_figure(tmp_path):
    figures, log = run(tmp_path, edges(VDD, [rising(5.3), falling(-6.1)]))
    assert "error: " in log
    assert not figures


def test_missing_rise_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, edges(0, []))
    assert "error: cmp did not rise" in log
    assert not figures


def test_missing_fall_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, edges(0, [rising(5.3)]))
    assert "error: cmp did not fall after it rose" in log
    assert not figures


def test_missing_cmp_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, "", drop_cmp=True)
    assert "error" in log.lower()
    assert not figures


def test_extra_edges_inside_a_window_print_no_figure(tmp_path):
    figures, log = run(tmp_path, edges(0, [rising(5.3), rising(5.5), rising(5.7), falling(-6.1)]))
    assert "error: " in log
    assert not figures


# TRIP POINTS OUTSIDE THE SLOW WINDOWS

@pytest.mark.parametrize("wave, words", [
    (lambda: edges(0, [rising(-1.0), falling(-6.1)]), "upper trip point outside its slow window"),
    (lambda: edges(0, ["t_up_from + guard/2", falling(-6.1)]), "upper trip point outside its slow window"),
    (lambda: edges(0, ["t_up_to + 50n", falling(-6.1)]), "upper trip point outside its slow window"),
    (lambda: edges(0, [rising(5.3), falling(0.5)]), "lower trip point outside its slow window"),
    (lambda: edges(0, [rising(5.3), "t_down_from + guard/2"]), "lower trip point outside its slow window"),
])
def test_trip_point_outside_its_window_prints_no_figure(tmp_path, wave, words):
    figures, log = run(tmp_path, wave())
    assert f"error: {words}" in log
    assert not figures


def test_fall_after_the_run_prints_no_figure(tmp_path):
    figures, log = run(tmp_path, edges(0, [rising(5.3), "t_down_to + 50n"]))
    assert "error: " in log
    assert not figures


# TRIP POINTS AWAY FROM MID-RANGE
# The stand-in's trip points move with env_dc, the upper one up and the lower one in, by
# unequal amounts, so that a swapped sign or trip point shows.

def moving_edges(fall_in_reference=True):
    up = "5.3 - 2*(env_dc - 0.625)"
    down = "-6.1 - (env_dc - 0.625)"
    fall = falling(down)
    if not fall_in_reference:
        fall = f"((env_dc < 0.6) ? {fall} : t_down_to + 50n)"
    return edges(0, [rising(up), fall])


def test_shift_of_each_trip_point(tmp_path):
    figures, log = run(tmp_path, moving_edges(), env_dc=0.125)
    assert "error" not in log.lower(), log
    assert figures["band_up_ma"] == pytest.approx(6.3, abs=2e-3)
    assert figures["band_down_ma"] == pytest.approx(-5.6, abs=2e-3)
    assert figures["trip_up_shift_pct"] == pytest.approx(100*(6.3/5.3 - 1), abs=0.05)
    assert figures["trip_down_shift_pct"] == pytest.approx(100*(5.6/6.1 - 1), abs=0.05)


def test_shift_of_each_trip_point_above_mid_range(tmp_path):
    figures, log = run(tmp_path, moving_edges(), env_dc=1.125)
    assert "error" not in log.lower(), log
    assert figures["trip_up_shift_pct"] == pytest.approx(100*(4.3/5.3 - 1), abs=0.05)
    assert figures["trip_down_shift_pct"] == pytest.approx(100*(6.6/6.1 - 1), abs=0.05)


def test_no_shift_at_mid_range(tmp_path):
    figures, log = run(tmp_path, moving_edges())
    assert "error" not in log.lower(), log
    assert "trip_up_shift_pct" not in figures and "trip_down_shift_pct" not in figures
    assert figures["band_ma"] == pytest.approx(11.4, abs=4e-3)


def test_missing_reference_edge_prints_no_shift(tmp_path):
    figures, log = run(tmp_path, moving_edges(fall_in_reference=False), env_dc=0.125)
    assert "error: no trip point shift without both runs" in log
    assert "trip_up_shift_pct" not in figures and "trip_down_shift_pct" not in figures


def test_three_levels_in_one_run(tmp_path):
    figures, log = run(tmp_path, moving_edges(), env_dc=0.125, env_also=1.125)
    assert "error" not in log.lower(), log
    assert figures["band_up_ma"] == pytest.approx(6.3, abs=2e-3)
    assert figures["band_down_ma"] == pytest.approx(-5.6, abs=2e-3)
    assert figures["also_up_ma"] == pytest.approx(4.3, abs=2e-3)
    assert figures["also_down_ma"] == pytest.approx(-6.6, abs=2e-3)
    assert figures["trip_up_shift_pct"] == pytest.approx(100*(6.3/5.3 - 1), abs=0.05)
    assert figures["trip_down_shift_pct"] == pytest.approx(100*(5.6/6.1 - 1), abs=0.05)


def test_second_level_alone_at_mid_range_is_not_run(tmp_path):
    figures, log = run(tmp_path, moving_edges(), env_also=1.125)
    assert "error" not in log.lower(), log
    assert not {"also_up_ma", "also_down_ma", "trip_up_shift_pct"} & set(figures)
    assert figures["band_ma"] == pytest.approx(11.4, abs=4e-3)
