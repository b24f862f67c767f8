import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import bench  # noqa: E402
import hilotrack_model as model  # noqa: E402
import tracking_figures  # noqa: E402

LOAD_CURRENT = 1.25 / model.RLOAD


def parameters(**changes):
    base = dict(vdd=3.3, band_up_ma=5.6, band_down_ma=-5.6, thold_ns=1e6, pulse_ns=50, delay_ns=0,
                ron_p_ohm=1e-6, ron_n_ohm=1e-6, qcycle_pc=0, quiescent_ma=3, idle_ma=2.5, gain=2, lag_ns=0,
                impedance_current_ma=(-100, 100), static_error_mv=(0, 0), inductance_nh=(0, 0))
    base.update(changes)
    return model.Parameters(**base)


def constant_envelope(stop=60e-6, level=0.625):
    time = np.arange(0.0, stop + 0.5e-9, 1e-9)
    return time, np.full_like(time, level)


def fsw_mhz(params, time, wave, start=10e-6):
    return tracking_figures.switching_frequency_mhz(time, wave["v(lx)"], params.vdd, start, time[-1])


# SWITCHING

def test_band_alone_sets_the_triangle_frequency():
    params = parameters()
    time, env = constant_envelope()
    wave = model.simulate(params, time, env, inductor_current=LOAD_CURRENT)
    rise = (params.vdd - 1.25 - LOAD_CURRENT * model.INDUCTOR_RESISTANCE) / model.INDUCTANCE
    fall = (1.25 + LOAD_CURRENT * model.INDUCTOR_RESISTANCE) / model.INDUCTANCE
    band = 11.2e-3
    expected = 1 / (band / rise + band / fall) / 1e6
    assert fsw_mhz(params, time, wave) == pytest.approx(expected, rel=0.05)


def test_wider_band_switches_slower():
    time, env = constant_envelope()
    narrow = parameters()
    wide = parameters(band_up_ma=11.2, band_down_ma=-11.2)
    ratio = fsw_mhz(narrow, time, model.simulate(narrow, time, env, inductor_current=LOAD_CURRENT)) / \
        fsw_mhz(wide, time, model.simulate(wide, time, env, inductor_current=LOAD_CURRENT))
    assert ratio == pytest.approx(2, rel=0.05)


def triangle_mhz(params, level, band_ma):
    out = params.gain * level
    load = out / model.RLOAD
    rise = (params.vdd - out - load * model.INDUCTOR_RESISTANCE) / model.INDUCTANCE
    fall = (out + load * model.INDUCTOR_RESISTANCE) / model.INDUCTANCE
    return 1 / (band_ma * 1e-3 / rise + band_ma * 1e-3 / fall) / 1e6


@pytest.mark.parametrize("level, band_ma", [(0.125, 5.6), (0.625, 11.2), (1.125, 22.4), (0.375, 8.4)])
def test_trip_points_taken_at_the_output_level(level, band_ma):
    # The table's band doubles from each row to the next, so a row taken at the wrong
    # level, or the table read upside down, moves f_sw by a factor of 2 or more.
    # 5 V, because at 2.25 V and 3.3 V the inductor's own drop leaves it no rising slope.
    params = parameters(vdd=5.0, trip_out_v=(0.25, 1.25, 2.25), trip_up_ma=(3.0, 5.6, 11.0),
                        trip_down_ma=(-2.6, -5.6, -11.4))
    time, env = constant_envelope(level=level)
    wave = model.simulate(params, time, env, inductor_current=params.gain * level / model.RLOAD)
    assert fsw_mhz(params, time, wave) == pytest.approx(triangle_mhz(params, level, band_ma), rel=0.05)


def test_hold_limit_forces_a_pulse_after_each_hold_time():
    params = parameters(band_up_ma=1000, band_down_ma=-1000, thold_ns=800, pulse_ns=50)
    time, env = constant_envelope()
    wave = model.simulate(params, time, env, inductor_current=LOAD_CURRENT)
    assert fsw_mhz(params, time, wave) == pytest.approx(1 / 850e-9 / 1e6, rel=0.02)


def test_loop_delay_moves_lx():
    params = parameters(band_up_ma=1000, band_down_ma=-1000, thold_ns=800, pulse_ns=50, delay_ns=20)
    time, env = constant_envelope(stop=2e-6)
    wave = model.simulate(params, time, env, inductor_current=LOAD_CURRENT)
    low = wave["v(lx)"] < params.vdd / 2
    first_rise = np.argmax(~low[1:] & low[:-1]) + 1
    assert time[first_rise] == pytest.approx(820e-9, abs=2e-9)


def test_test_waveform_switches_with_the_hold_limit():
    params = parameters(thold_ns=820, pulse_ns=50, delay_ns=6)
    time, env = model.test_waveform()
    wave = model.simulate(params, time, env)
    assert fsw_mhz(params, time, wave, start=8e-6) == pytest.approx(1.0)


# OUTPUT ERROR

def test_static_error_adds_with_its_sign():
    params = parameters(static_error_mv=(10, 10))
    time, env = constant_envelope(stop=20e-6)
    wave = model.simulate(params, time, env, inductor_current=LOAD_CURRENT)
    assert np.mean(wave["v(out)"] - 2 * env) == pytest.approx(10e-3, rel=1e-6)


def test_inductance_drops_out_while_the_linear_current_rises():
    params = parameters(inductance_nh=(100, 100), band_up_ma=1000, band_down_ma=-1000)
    time = np.arange(0.0, 2e-6, 1e-9)
    env = 0.625 + 0.1 * time / 2e-6
    wave = model.simulate(params, time, env, inductor_current=0.0)
    middle = len(time) // 2
    slope = np.gradient(wave["linear"], time)[middle]
    assert slope > 0
    assert wave["v(out)"][middle] - 2 * env[middle] == pytest.approx(-100e-9 * slope, rel=0.02)


def test_lag_of_one_time_constant():
    step = np.concatenate([np.zeros(10), np.ones(2000)])
    result = model.lagged(step, 1e-9, 100e-9)
    assert result[10 + 100] == pytest.approx(1 - math.exp(-1), rel=0.02)


def test_class_ab_product_law():
    idle = 2.5e-3
    assert model.pmos_current(0.0, idle) == pytest.approx(idle)
    assert model.pmos_current(50e-3, idle) == pytest.approx(50e-3, rel=0.01)
    assert model.pmos_current(-50e-3, idle) == pytest.approx(idle**2 / 50e-3, rel=0.01)
    current = model.pmos_current(10e-3, idle)
    assert current * (current - 10e-3) == pytest.approx(idle**2)


# POWER

def test_losses_and_load_add_up_to_the_supply_power():
    params = parameters(thold_ns=820, pulse_ns=50, delay_ns=6, ron_p_ohm=0.7, ron_n_ohm=0.5, qcycle_pc=200,
                        quiescent_ma=4.5, inductance_nh=(50, 50))
    time, env = model.test_waveform()
    wave = model.simulate(params, time, env)
    keep = (time >= 8e-6) & (time <= 12e-6)
    load = np.mean(wave["v(out)"][keep]**2 / model.RLOAD)
    supply = -params.vdd * np.mean(wave["i(vdd)"][keep])
    assert supply > load > 0
    assert sum(model.losses(params, wave, 8e-6, 12e-6).values()) + load == pytest.approx(supply, rel=0.002)


def test_gate_charge_costs_its_power():
    time, env = constant_envelope(stop=30e-6)
    without = parameters()
    with_charge = parameters(qcycle_pc=1000)
    frequency = fsw_mhz(without, time, model.simulate(without, time, env, inductor_current=LOAD_CURRENT)) * 1e6
    supply = [-np.mean(model.simulate(params, time, env, inductor_current=LOAD_CURRENT)["i(vdd)"][time > 10e-6])
              for params in (without, with_charge)]
    assert supply[1] - supply[0] == pytest.approx(1000e-12 * frequency, rel=0.1)


# GARBLED INPUT

@pytest.mark.parametrize("changes", [
    dict(band_up_ma=-5.6, band_down_ma=5.6),
    dict(thold_ns=float("nan")),
    dict(pulse_ns=900, thold_ns=800),
    dict(ron_p_ohm=0),
    dict(impedance_current_ma=(100, -100)),
    dict(impedance_current_ma=(-100, 0, 100)),
    dict(static_error_mv=(0, float("inf"))),
    dict(vdd="3.3"),
    dict(trip_out_v=(0.25, 2.25), trip_up_ma=(5.6,), trip_down_ma=(-5.6, -5.6)),
    dict(trip_out_v=(2.25, 0.25), trip_up_ma=(5.6, 5.6), trip_down_ma=(-5.6, -5.6)),
    dict(trip_out_v=(0.25, 2.25), trip_up_ma=(5.6, -6.0), trip_down_ma=(-5.6, -5.6)),
    dict(trip_out_v=(0.25, 2.25), trip_up_ma=(5.6, float("nan")), trip_down_ma=(-5.6, -5.6)),
    dict(trip_out_v=(1.25,), trip_up_ma=(5.6,), trip_down_ma=(-5.6,)),
])
def test_bad_parameters_fail(changes):
    with pytest.raises(ValueError):
        parameters(**changes)


def test_uneven_time_fails():
    time = np.array([0.0, 1e-9, 3e-9, 4e-9])
    with pytest.raises(ValueError):
        model.simulate(parameters(), time, np.full_like(time, 0.625))


def test_losses_outside_the_run_fail():
    time, env = constant_envelope(stop=5e-6)
    wave = model.simulate(parameters(), time, env)
    with pytest.raises(ValueError):
        model.losses(parameters(), wave, 8e-6, 12e-6)


# BENCH READING

def test_fsw_error_is_taken_against_the_transistors():
    assert bench.fsw_error_pct(1.25, 1.0) == pytest.approx(25)
    assert bench.fsw_error_pct(1.0, 1.25) == pytest.approx(20)
    with pytest.raises(bench.BenchError):
        bench.fsw_error_pct(1.0, 0.0)


def hysteresis_run(low, high, up_shift, down_shift):
    return dict(band_up_ma=low[0], band_down_ma=low[1], also_up_ma=high[0], also_down_ma=high[1],
                trip_up_shift_pct=up_shift, trip_down_shift_pct=down_shift)


def test_trip_table_from_one_run_at_three_levels():
    # At 1.25 V the trip points are 5.5 and -5.2 mA.
    out, up, down = bench.trip_table(hysteresis_run((5.555, -4.992), (5.39, -5.356), 1.0, -4.0))
    assert out == (0.25, 1.25, 2.25)
    assert up == pytest.approx((5.555, 5.5, 5.39))
    assert down == pytest.approx((-4.992, -5.2, -5.356))


def test_trip_table_levels_on_one_side_fail():
    with pytest.raises(bench.BenchError):
        bench.trip_table(hysteresis_run((5.555, -4.992), (5.39, -5.356), 1.0, -4.0), low=0.125, high=0.5)


def test_trip_table_missing_level_fails():
    figures = hysteresis_run((5.555, -4.992), (5.39, -5.356), 1.0, -4.0)
    del figures["also_up_ma"]
    with pytest.raises(KeyError):
        bench.trip_table(figures)


def test_spice_numbers():
    assert bench.spice_number("-40m") == pytest.approx(-0.04)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    with pytest.raises(bench.BenchError):
        bench.spice_number("forty")


def test_inductor_start_read_from_the_tracking_deck(tmp_path):
    assert bench.inductor_start() == pytest.approx(0.035)
    deck = tmp_path / "tracking.sp"
    deck.write_text("title\n.param rload=22 il_start=-12m\n")
    assert bench.inductor_start(deck) == pytest.approx(-0.012)
    for text in ("title\n.param rload=22\n", "title\n.param il_start=1m\n.param il_start=2m\n", "title\n.param il_start=lots\n"):
        deck.write_text(text)
        with pytest.raises(bench.BenchError):
            bench.inductor_start(deck)
    with pytest.raises(OSError):
        bench.inductor_start(tmp_path / "missing.sp")


def test_values_found_and_missing():
    text = "thold_ns = 8.2e+02\nother line\npulse_ns = 4.9e+01\n"
    assert bench.values(text, ("thold_ns", "pulse_ns"), "hold") == {"thold_ns": 820, "pulse_ns": 49}
    with pytest.raises(bench.BenchError):
        bench.values(text, ("thold_ns", "delay_ns"), "hold")
    with pytest.raises(bench.BenchError):
        bench.values("thold_ns = nan\n", ("thold_ns",), "hold")


def impedance_lines(currents=bench.IMPEDANCE_CURRENTS_MA):
    return "\n".join(f"output_impedance {current}m 0.1 {90 - abs(current)}" for current in currents)


def test_impedance_table_read():
    current, static, inductance = bench.impedance_table("noise\n" + impedance_lines() + "\n")
    assert current == bench.IMPEDANCE_CURRENTS_MA
    assert static[0] == pytest.approx(0.1)
    assert inductance[bench.IMPEDANCE_CURRENTS_MA.index(0)] == pytest.approx(90)


def test_impedance_table_garbled_or_short_fails():
    with pytest.raises(bench.BenchError):
        bench.impedance_table(impedance_lines(bench.IMPEDANCE_CURRENTS_MA[:-1]))
    with pytest.raises(bench.BenchError):
        bench.impedance_table(impedance_lines() + "\noutput_impedance 0 Note:\n")


def test_deck_keeps_levels_and_drops_leaves():
    text = bench.deck_text("benches/tracking.sp", Path("header.spice"), Path("cells.spice"),
                           {"ota", "output_stage", "replica_sense", "comparator", "switch_driver", "bias"})
    assert text.splitlines()[0].startswith("tracking")
    assert ".subckt hilotrack " in text and ".subckt linear_stage " in text
    assert ".subckt ota " not in text and "circuits/" not in text
    with pytest.raises(bench.BenchError):
        bench.deck_text("benches/tracking.sp", Path("h"), Path("c"), set(), replace=[("no such line", "")])
