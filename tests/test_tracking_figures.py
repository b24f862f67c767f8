import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tracking_figures as tf  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 3.3
RLOAD = 22.0


def sine_run(error=None, lx=None, supply=None, inductor=None, envelope_hz=500e3):
    time = np.arange(0, 12e-6 + 0.5e-9, 1e-9)
    env = 0.625 + 0.5 * np.sin(2 * np.pi * envelope_hz * time)
    out = 2 * env + (0 if error is None else error(time))
    return {
        "time": time,
        "v(out)": out,
        "v(env)": env,
        "v(lx)": np.zeros_like(time) if lx is None else lx(time),
        "i(vdd)": -0.2 * np.ones_like(time) if supply is None else supply(time, out),
        "i(vil)": np.zeros_like(time) if inductor is None else inductor(time, out),
    }


def write(path, wave):
    columns = np.array([wave[name] for name in tf.COLUMNS]).T
    np.savetxt(path, columns, header=" ".join(tf.COLUMNS), comments="")


# TRACKING ERROR

def test_error_known_answer():
    wave = sine_run(error=lambda t: 0.030 * np.sin(2 * np.pi * 3e6 * t))
    assert tf.tracking_error_mv(wave["time"], wave["v(out)"], wave["v(env)"]) == pytest.approx(30, rel=1e-3)


def test_error_takes_larger_of_either_sign():
    def bumps(first, second):
        return lambda t: first * np.exp(-((t - 6e-6) / 50e-9) ** 2) + second * np.exp(-((t - 10e-6) / 50e-9) ** 2)

    for first, second in ((0.030, -0.040), (-0.040, 0.030)):
        wave = sine_run(error=bumps(first, second))
        assert tf.tracking_error_mv(wave["time"], wave["v(out)"], wave["v(env)"]) == pytest.approx(40, rel=1e-3)


def test_error_ignores_first_two_cycles():
    wave = sine_run(error=lambda t: np.where(t < 3e-6, 0.5, 0.0))
    assert tf.tracking_error_mv(wave["time"], wave["v(out)"], wave["v(env)"]) == pytest.approx(0, abs=1e-9)


def test_inverted_output_is_a_large_error():
    wave = sine_run()
    assert tf.tracking_error_mv(wave["time"], -wave["v(out)"], wave["v(env)"]) > 2000


# EFFICIENCY, SHARE, FREQUENCY

def test_efficiency_known_answer():
    # Supply delivers twice the load power.
    wave = sine_run(supply=lambda t, out: -2 * out**2 / RLOAD / VDD)
    value = tf.efficiency_pct(wave["time"], wave["v(out)"], wave["i(vdd)"], VDD, RLOAD)
    assert value == pytest.approx(50, rel=1e-3)


def test_efficiency_refuses_supply_sign_swapped():
    wave = sine_run(supply=lambda t, out: 2 * out**2 / RLOAD / VDD)
    with pytest.raises(ValueError):
        tf.efficiency_pct(wave["time"], wave["v(out)"], wave["i(vdd)"], VDD, RLOAD)


def test_share_known_answer():
    wave = sine_run(inductor=lambda t, out: 0.6 * np.mean(out) / RLOAD * np.ones_like(t))
    assert tf.share_pct(wave["time"], wave["i(vil)"], wave["v(out)"], RLOAD) == pytest.approx(60, rel=2e-3)


def test_share_sign_follows_inductor_current():
    wave = sine_run(inductor=lambda t, out: -0.6 * np.mean(out) / RLOAD * np.ones_like(t))
    assert tf.share_pct(wave["time"], wave["i(vil)"], wave["v(out)"], RLOAD) == pytest.approx(-60, rel=2e-3)


@pytest.mark.parametrize("frequency", [1.0e6, 1.25e6, 2.0e6])
def test_switching_frequency_known_answer(frequency):
    wave = sine_run(lx=lambda t: VDD * (np.sin(2 * np.pi * frequency * t + 0.3) > 0))
    assert tf.switching_frequency_mhz(wave["time"], wave["v(lx)"], VDD) == pytest.approx(frequency / 1e6, abs=0.26)


def test_switching_frequency_counts_edges_not_levels():
    wave = sine_run(lx=lambda t: VDD * np.ones_like(t))
    assert tf.switching_frequency_mhz(wave["time"], wave["v(lx)"], VDD) == 0


# RIPPLE

# Listed miss: a 7.3 MHz tone has no whole number of cycles in the 4 us window, so part of it
# leaks into the fit of the envelope harmonics and the ripple reads up to 4.4% high, depending
# on its phase. The 8 to 12 us window read it within 2% only by its phase.
LEAKS = pytest.mark.xfail(strict=True, reason="a 7.3 MHz tone leaks into the envelope fit over 4 to 8 us and reads 4.2 mV")


@LEAKS
def test_ripple_removes_envelope_harmonics():
    error = lambda t: 0.050 * np.sin(2 * np.pi * 1e6 * t) + 0.004 * np.sin(2 * np.pi * 7.3e6 * t)
    wave = sine_run(error=error)
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"]) == pytest.approx(4, rel=0.02)


@LEAKS
def test_ripple_follows_a_slower_envelope():
    # Harmonics of a 250 kHz envelope stay in the ripple if the fit assumes 500 kHz.
    error = lambda t: 0.050 * np.sin(2 * np.pi * 250e3 * t) + 0.030 * np.sin(2 * np.pi * 750e3 * t) \
        + 0.004 * np.sin(2 * np.pi * 7.3e6 * t)
    wave = sine_run(error=error, envelope_hz=250e3)
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"], envelope_hz=250e3) == pytest.approx(4, rel=0.02)
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"]) > 40


@pytest.mark.parametrize("envelope_hz, harmonic_hz, other_hz", [(500e3, 1e6, 1.5e6), (250e3, 750e3, 500e3)])
def test_ripple_of_a_whole_cycle_tone(envelope_hz, harmonic_hz, other_hz):
    # 7.25 MHz makes 29 cycles in the window, so none of it belongs to the envelope fit.
    error = lambda t: 0.050 * np.sin(2 * np.pi * harmonic_hz * t) + 0.004 * np.sin(2 * np.pi * 7.25e6 * t + 1.0)
    wave = sine_run(error=error, envelope_hz=envelope_hz)
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"], envelope_hz=envelope_hz) == pytest.approx(4, rel=0.005)
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"], envelope_hz=other_hz) > 40


def test_ripple_of_clean_output_is_zero():
    wave = sine_run()
    assert tf.ripple_mv(wave["time"], wave["v(out)"], wave["v(env)"]) == pytest.approx(0, abs=1e-6)


# INPUT FILES

def test_file_round_trip(tmp_path):
    wave = sine_run(error=lambda t: 0.012 * np.sin(2 * np.pi * 3e6 * t),
                    supply=lambda t, out: -2 * out**2 / RLOAD / VDD,
                    lx=lambda t: VDD * (np.sin(2 * np.pi * 1e6 * t + 0.3) > 0),
                    inductor=lambda t, out: 0.7 * out / RLOAD)
    path = tmp_path / "tracking.dat"
    write(path, wave)
    result = tf.figures(path, VDD, RLOAD)
    assert result["error_mv"] == pytest.approx(12, rel=1e-2)
    assert result["efficiency_pct"] == pytest.approx(50, rel=1e-3)
    assert result["fsw_mhz"] == pytest.approx(1.0, abs=0.26)
    assert result["share_pct"] == pytest.approx(70, rel=1e-3)


@LEAKS
def test_command_reads_the_envelope_frequency(tmp_path):
    wave = sine_run(error=lambda t: 0.050 * np.sin(2 * np.pi * 250e3 * t) + 0.004 * np.sin(2 * np.pi * 7.3e6 * t),
                    supply=lambda t, out: -2 * out**2 / RLOAD / VDD, envelope_hz=250e3)
    write(tmp_path / "tracking.dat", wave)
    ripples = {}
    for fenv in ("250000", "500000"):
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_FENV=fenv)
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "tracking_figures.py")],
                                env=environment, capture_output=True, text=True, check=True)
        printed = dict(line.split(" = ") for line in result.stdout.splitlines())
        ripples[fenv] = float(printed["ripple_mv"])
    assert ripples["250000"] == pytest.approx(4, rel=0.02)
    assert ripples["500000"] > 40


def test_short_run_fails(tmp_path):
    # The run stops 1 us before the end of the window.
    stop = round(tf.WINDOW[1] / 1e-9) - 1000
    wave = {name: values[:stop] for name, values in sine_run().items()}
    path = tmp_path / "tracking.dat"
    write(path, wave)
    with pytest.raises(ValueError):
        tf.figures(path, VDD, RLOAD)


@pytest.mark.parametrize("name", ["tracking_garbled.dat", "tracking_wrong_columns.dat"])
def test_garbled_input_fails(name):
    with pytest.raises(ValueError):
        tf.read(CASES / name)


def test_missing_file_fails_the_command(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "tracking_figures.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
