import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import lte_envelope as lte  # noqa: E402

MS = 1e-3
NS = 1e-9


@pytest.fixture(scope="module")
def record():
    return lte.envelope(1 * MS)


@pytest.fixture(scope="module")
def fine_record():
    return lte.envelope(1 * MS, 1 * NS)


def power_fraction(signal, low_hz, high_hz):
    power = np.abs(np.fft.fft(signal)) ** 2
    frequency = np.abs(np.fft.fftfreq(signal.size, 1 / lte.SAMPLE_RATE_HZ))
    return power[(frequency >= low_hz) & (frequency <= high_hz)].sum() / power.sum()


# PEAK-TO-AVERAGE RATIO

def test_par_of_a_sine_is_3_db():
    wave = np.sin(2 * np.pi * np.arange(1000) / 100)
    assert lte.par_db(wave) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_clip_level_known_answer():
    # 99 samples at 1 and one at 10: the level L must give L^2 / ((99 + L^2) / 100) = r.
    magnitude = np.array([1.0] * 99 + [10.0])
    ratio = 10 ** 0.3
    level, clipped = lte.clip(magnitude, 3.0)
    assert level == pytest.approx(math.sqrt(99 * ratio / (100 - ratio)), rel=2e-3)
    assert clipped.max() == level
    assert lte.par_db(clipped) == pytest.approx(3.0, abs=lte.PAR_TOLERANCE_DB)


@pytest.mark.parametrize("name", ["record", "fine_record"])
def test_record_par_is_7_db(name, request):
    time, env = request.getfixturevalue(name)
    assert lte.par_db(env - lte.ENV_ZERO_V) == pytest.approx(7.0, abs=0.05)


def test_clipping_is_needed():
    # An unclipped OFDM record of 1 ms peaks near 10 dB, so the 7 dB record is clipped.
    assert lte.par_db(np.abs(lte.baseband(7680))) > 9


# SPECTRUM

def test_occupied_bandwidth():
    signal = lte.baseband(7680)
    assert power_fraction(signal, 0, 2.25e6) >= 0.99
    assert power_fraction(signal, 2.5e6, np.inf) < 0.003


def test_dc_subcarrier_is_empty():
    signal = lte.baseband(76800)
    density_at_dc = power_fraction(signal, 0, 3e3) / 3e3
    density_in_band = power_fraction(signal, 0, 2.2e6) / 2.2e6
    assert density_at_dc < 0.3 * density_in_band


def test_both_sides_carry_power():
    power = np.abs(np.fft.fft(lte.baseband(7680))) ** 2
    frequency = np.fft.fftfreq(power.size, 1 / lte.SAMPLE_RATE_HZ)
    assert power[frequency > 0].sum() / power.sum() == pytest.approx(0.5, abs=0.03)


def test_unit_mean_power():
    assert np.mean(np.abs(lte.baseband(7680)) ** 2) == pytest.approx(1.0, rel=0.03)


# SYMBOLS

def test_cyclic_prefix_lengths():
    signal = lte.baseband(lte.SLOT_SAMPLES)
    assert np.allclose(signal[0:40], signal[512:552])
    assert np.allclose(signal[552:588], signal[552 + 512:552 + 548])
    assert not np.allclose(signal[552:592], signal[552 + 512:552 + 552])
    assert lte.SLOT_SAMPLES / lte.SAMPLE_RATE_HZ == pytest.approx(0.5 * MS)


def test_slots_carry_fresh_data():
    signal = lte.baseband(4 * lte.SLOT_SAMPLES)
    slots = signal.reshape(4, lte.SLOT_SAMPLES)
    for first in range(4):
        for second in range(first + 1, 4):
            likeness = abs(np.vdot(slots[first], slots[second])) / np.vdot(slots[first], slots[first]).real
            assert likeness < 0.1


# ENVELOPE VOLTAGE

def test_range_at_1_ns(fine_record):
    time, env = fine_record
    assert env.max() == pytest.approx(1.125, abs=1e-3)
    assert env.min() == pytest.approx(0.125, abs=1e-3)


def test_range_at_the_sample_rate(record):
    # The samples at 7.68 MHz step over the deepest notches, so only the peak is exact here.
    time, env = record
    assert env.max() == pytest.approx(1.125, abs=1e-3)
    assert 0.125 <= env.min() < 0.135


def test_envelope_follows_the_magnitude(record):
    time, env = record
    magnitude = np.abs(lte.baseband(time.size + 1))[:time.size]
    assert np.corrcoef(env, magnitude)[0, 1] > 0.99


def test_same_seed_same_record(record):
    again = lte.envelope(1 * MS)
    assert np.array_equal(again[0], record[0])
    assert np.array_equal(again[1], record[1])


def test_other_seed_other_record(record):
    other = lte.envelope(1 * MS, seed=2)
    assert np.max(np.abs(other[1] - record[1])) > 0.5


@pytest.mark.parametrize("step", [None, 10 * NS, 1 * NS])
def test_time_step(step):
    time, env = lte.envelope(0.1 * MS, step)
    expected = 1 / lte.SAMPLE_RATE_HZ if step is None else step
    assert time[0] == 0
    assert np.allclose(np.diff(time), expected, rtol=1e-9, atol=0)
    assert time[-1] == pytest.approx(0.1 * MS, abs=expected)
    assert time[-1] <= 0.1 * MS * (1 + 1e-12)


def test_long_record():
    time, env = lte.envelope(3 * MS, 100 * NS)
    assert time[-1] == pytest.approx(3 * MS)
    assert lte.par_db(env - lte.ENV_ZERO_V) == pytest.approx(7.0, abs=0.05)


# PWL FILE

def test_pwl_round_trip(tmp_path):
    path = tmp_path / "lte.pwl"
    lte.write_pwl(path, 0.1 * MS, 0.2 * MS, start_s=5e-6, time_step_s=10 * NS)
    read = np.loadtxt(path)
    assert read.shape[1] == 2
    assert read[0, 0] == pytest.approx(5e-6, abs=1e-15)
    assert read[-1, 0] == pytest.approx(5e-6 + 0.2 * MS, abs=1e-15)
    assert np.all(np.diff(read[:, 0]) > 0)

    time, env = lte.envelope(0.3 * MS, 10 * NS)
    expected = np.interp(read[:, 0] - 5e-6 + 0.1 * MS, time, env)
    assert np.max(np.abs(read[:, 1] - expected)) < 1e-8


def test_pwl_piece_off_the_grid(tmp_path):
    path = tmp_path / "lte.pwl"
    t0 = 0.1 * MS + 3 * NS
    lte.write_pwl(path, t0, 1e-6, time_step_s=10 * NS)
    read = np.loadtxt(path)
    time, env = lte.envelope(t0 + 1e-6, 10 * NS)
    assert read[0, 0] == 0
    assert read[0, 1] == pytest.approx(np.interp(t0, time, env), abs=1e-8)
    assert read[1, 0] == pytest.approx(7 * NS, abs=1e-15)
    assert read[-1, 0] == pytest.approx(1e-6, abs=1e-15)


def test_ngspice_reads_the_file(tmp_path):
    lte.write_pwl(tmp_path / "lte.pwl", 0.0, 20e-6, time_step_s=10 * NS)
    deck = tmp_path / "read.sp"
    deck.write_text("\n".join([
        "filesource reading the LTE envelope",
        "A1 %vd([env 0]) envsrc",
        '.model envsrc filesource (file="lte.pwl" amploffset=[0] amplscale=[1] timeoffset=0',
        "+ timescale=1 timerelative=false amplstep=false)",
        "R1 env 0 1k",
        ".control",
        "tran 10n 20u",
        "meas tran at7 find v(env) at=7.005u",
        "meas tran at13 find v(env) at=13.005u",
        ".endc",
        ".end",
        ""]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    printed = dict(re.findall(r"(?m)^(at\d+)\s+=\s+(\S+)", result.stdout))
    time, env = lte.envelope(20e-6, 10 * NS)
    for name, at in (("at7", 7.005e-6), ("at13", 13.005e-6)):
        assert float(printed[name]) == pytest.approx(np.interp(at, time, env), abs=1e-4)


def test_command_writes_a_piece(tmp_path):
    path = tmp_path / "lte.pwl"
    lte.main([str(path), "--duration", "2e-5", "--step", "1e-9", "--from", "5e-4"])
    read = np.loadtxt(path)
    assert read.shape == (20001, 2)
    assert read[-1, 0] == pytest.approx(2e-5, abs=1e-15)


# GARBLED INPUTS

@pytest.mark.parametrize("duration", [-1 * MS, 0.0, math.nan, math.inf])
def test_bad_duration_fails(duration):
    with pytest.raises(ValueError):
        lte.envelope(duration)


@pytest.mark.parametrize("step", [2 * MS, 0.0, -1 * NS, math.nan])
def test_bad_time_step_fails(step):
    with pytest.raises(ValueError):
        lte.envelope(1 * MS, step)


@pytest.mark.parametrize("target", [0.0, -3.0, 20.0, math.nan])
def test_unreachable_par_fails(target):
    with pytest.raises(ValueError):
        lte.envelope(1 * MS, target_db=target)


def test_bad_piece_fails(tmp_path):
    with pytest.raises(ValueError):
        lte.write_pwl(tmp_path / "lte.pwl", -1e-6, 1e-6)
    with pytest.raises(ValueError):
        lte.write_pwl(tmp_path / "lte.pwl", 0.0, -1e-6)
    assert not (tmp_path / "lte.pwl").exists()


def test_command_refuses_a_negative_duration(tmp_path):
    with pytest.raises(SystemExit) as stop:
        lte.main([str(tmp_path / "lte.pwl"), "--duration", "-1e-3"])
    assert stop.value.code != 0
    assert not (tmp_path / "lte.pwl").exists()
