import argparse
import math

import numpy as np

# LTE 5 MHZ DOWNLINK NUMEROLOGY
SUBCARRIER_SPACING_HZ = 15e3
FFT_SIZE = 512
SAMPLE_RATE_HZ = FFT_SIZE * SUBCARRIER_SPACING_HZ  # 7.68 MHz
OCCUPIED_SUBCARRIERS = 300  # 150 each side of the empty DC subcarrier
CYCLIC_PREFIX = (40, 36, 36, 36, 36, 36, 36)  # normal prefix, one 0.5 ms slot
SLOT_SAMPLES = len(CYCLIC_PREFIX) * FFT_SIZE + sum(CYCLIC_PREFIX)  # 3840
QAM_LEVELS = np.array([-3.0, -1.0, 1.0, 3.0]) / math.sqrt(10)  # 16QAM, unit mean power

# CLIPPING
PAR_DB = 7.0
PAR_TOLERANCE_DB = 0.01
MAX_CLIP_ITERATIONS = 100

# INPUT RANGE OF THE TEST WAVEFORM
ENV_ZERO_V = 0.125
ENV_PEAK_V = 1.125

SEED = 1


def subcarrier_bins():
    offsets = np.concatenate([np.arange(-OCCUPIED_SUBCARRIERS // 2, 0), np.arange(1, OCCUPIED_SUBCARRIERS // 2 + 1)])
    return offsets % FFT_SIZE


def baseband(samples, seed=SEED):
    """Complex baseband at SAMPLE_RATE_HZ, unit mean power, fresh 16QAM data on every symbol."""
    rng = np.random.default_rng(seed)
    bins = subcarrier_bins()
    symbols = []
    for _ in range(math.ceil(samples / SLOT_SAMPLES)):
        for prefix in CYCLIC_PREFIX:
            # 16QAM on the occupied subcarriers
            spectrum = np.zeros(FFT_SIZE, complex)
            spectrum[bins] = QAM_LEVELS[rng.integers(0, 4, bins.size)] + 1j * QAM_LEVELS[rng.integers(0, 4, bins.size)]
            body = np.fft.ifft(spectrum) * FFT_SIZE / math.sqrt(OCCUPIED_SUBCARRIERS)

            # cyclic prefix
            symbols += [body[-prefix:], body]
    return np.concatenate(symbols)[:samples]


def par_db(magnitude):
    power = np.abs(magnitude) ** 2
    return 10 * math.log10(power.max() / power.mean())


def clip(magnitude, target_db=PAR_DB):
    """Clip level and clipped magnitude whose PAR is target_db."""
    if not math.isfinite(target_db) or target_db <= 0:
        raise ValueError(f"PAR of {target_db} dB cannot be reached, it must be above 0 dB")
    natural_db = par_db(magnitude)
    if target_db >= natural_db:
        raise ValueError(f"PAR of {target_db} dB cannot be reached by clipping a record that peaks at {natural_db:.2f} dB")

    # Every clip lowers the mean power, so the level is set again from the clipped record.
    ratio = 10 ** (target_db / 10)
    level = math.sqrt(ratio * np.mean(magnitude**2))
    for _ in range(MAX_CLIP_ITERATIONS):
        clipped = np.minimum(magnitude, level)
        if abs(par_db(clipped) - target_db) < PAR_TOLERANCE_DB:
            return level, clipped
        level = math.sqrt(ratio * np.mean(clipped**2))
    raise ValueError(f"clip level for a PAR of {target_db} dB did not settle in {MAX_CLIP_ITERATIONS} iterations")


def time_grid(duration_s, time_step_s=None):
    if not math.isfinite(duration_s) or duration_s <= 0:
        raise ValueError(f"duration must be positive, not {duration_s} s")
    step = 1 / SAMPLE_RATE_HZ if time_step_s is None else time_step_s
    if not math.isfinite(step) or step <= 0:
        raise ValueError(f"time step must be positive, not {step} s")
    if step > duration_s:
        raise ValueError(f"time step of {step} s is longer than the record of {duration_s} s")
    return np.arange(math.floor(duration_s / step * (1 + 1e-12)) + 1) * step


def envelope(duration_s, time_step_s=None, seed=SEED, target_db=PAR_DB):
    """Times and envelope voltage of a record from 0 to duration_s, clipped to target_db."""
    time = time_grid(duration_s, time_step_s)

    # The complex baseband is interpolated before its magnitude is taken, because a notch
    # of the envelope near zero is narrower than a sample and would be lifted otherwise.
    signal = baseband(math.floor(duration_s * SAMPLE_RATE_HZ) + 2, seed)  # one sample past the end
    native = np.arange(signal.size) / SAMPLE_RATE_HZ
    magnitude = np.abs(np.interp(time, native, signal.real) + 1j * np.interp(time, native, signal.imag))

    level, clipped = clip(magnitude, target_db)
    return time, ENV_ZERO_V + (ENV_PEAK_V - ENV_ZERO_V) * clipped / level


def piece(t0_s, duration_s, start_s=0.0, time_step_s=None, seed=SEED, target_db=PAR_DB):
    """The part of a record from t0_s to t0_s + duration_s, moved to begin at start_s."""
    if not math.isfinite(t0_s) or t0_s < 0:
        raise ValueError(f"piece must begin at 0 s or later, not {t0_s} s")
    time_grid(duration_s, time_step_s)  # length and step of the piece itself
    time, env = envelope(t0_s + duration_s, time_step_s, seed, target_db)

    # ends of the piece
    margin = 1e-6 * (time[1] - time[0])
    inside = (time > t0_s + margin) & (time < t0_s + duration_s - margin)
    cut = np.concatenate([[t0_s], time[inside], [t0_s + duration_s]])
    return cut - t0_s + start_s, np.interp(cut, time, env)


def write_pwl(path, t0_s, duration_s, start_s=0.0, time_step_s=None, seed=SEED, target_db=PAR_DB):
    # ngspice 45 takes no "pwl file=" on a V source. The file is read by the XSPICE filesource:
    #   A1 %vd([env 0]) envsrc
    #   .model envsrc filesource (file="lte.pwl" amploffset=[0] amplscale=[1] timeoffset=0
    #   + timescale=1 timerelative=false amplstep=false)
    # and ngspice lowers the case of the file name, so it must be lower case.
    time, env = piece(t0_s, duration_s, start_s, time_step_s, seed, target_db)
    np.savetxt(path, np.column_stack([time, env]), fmt=["%.12e", "%.9f"])
    return time, env


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Writes a piece of the LTE 16QAM 5 MHz envelope as a two-column PWL file.")
    parser.add_argument("output", help="PWL file to write (lower case, for ngspice)")
    parser.add_argument("--duration", type=float, default=1e-3, help="length of the piece (s)")
    parser.add_argument("--from", dest="t0", type=float, default=0.0, help="where the piece begins in the record (s)")
    parser.add_argument("--start", type=float, default=0.0, help="time of its first point in the file (s)")
    parser.add_argument("--step", type=float, default=None, help="time step (s), 1/7.68 MHz unless given")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--par", type=float, default=PAR_DB, help="peak-to-average power ratio (dB)")
    options = parser.parse_args(arguments)

    try:
        time, env = write_pwl(options.output, options.t0, options.duration, options.start, options.step, options.seed, options.par)
    except ValueError as error:
        parser.error(str(error))
    print(f"{options.output}: {time.size} points from {time[0]:.6g} to {time[-1]:.6g} s, env {env.min():.4f} to {env.max():.4f} V")


if __name__ == "__main__":
    main()
