"""Figures of the tracking run, from the waveforms that benches/tracking.sp writes."""
import os
import sys

import numpy as np

ENVELOPE_HZ = 500e3             # test waveform; the deck's fenv can change it
ERROR_FROM = 4e-6               # after two envelope cycles
WINDOW = (4e-6, 8e-6)           # two whole cycles after the start near steady state
HARMONICS = 3                   # envelope terms removed before taking the ripple
COLUMNS = ("time", "v(out)", "v(env)", "v(lx)", "i(vdd)", "i(vil)")


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        if tuple(names) != COLUMNS:
            raise ValueError(f"{path}: columns {names}, expected {list(COLUMNS)}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return dict(zip(COLUMNS, data.T))


def window(time, start, stop):
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ValueError(f"run covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    return (time >= start) & (time <= stop)


def mean(time, values, start, stop):
    keep = window(time, start, stop)
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def tracking_error_mv(time, out, env, start=ERROR_FROM):
    keep = window(time, start, time[-1])
    return 1e3 * np.max(np.abs(out[keep] - 2 * env[keep]))


def efficiency_pct(time, out, supply_current, vdd, rload, start=WINDOW[0], stop=WINDOW[1]):
    # The supply source reports the current into its positive node, so delivered power is -vdd * i.
    load = mean(time, out**2 / rload, start, stop)
    supply = -vdd * mean(time, supply_current, start, stop)
    if supply <= 0 or load <= 0:
        raise ValueError(f"load {load:g} W from supply {supply:g} W")
    return 100 * load / supply


def switching_frequency_mhz(time, lx, vdd, start=WINDOW[0], stop=WINDOW[1]):
    keep = window(time, start, stop)
    high = lx[keep] > vdd / 2
    rises = np.count_nonzero(high[1:] & ~high[:-1])
    return rises / (stop - start) / 1e6


def share_pct(time, inductor_current, out, rload, start=WINDOW[0], stop=WINDOW[1]):
    load = mean(time, out / rload, start, stop)
    if load <= 0:
        raise ValueError(f"mean load current {load:g} A")
    return 100 * mean(time, inductor_current, start, stop) / load


def ripple_mv(time, out, env, start=WINDOW[0], stop=WINDOW[1], harmonics=HARMONICS, envelope_hz=ENVELOPE_HZ):
    keep = window(time, start, stop)
    t = time[keep]
    error = out[keep] - 2 * env[keep]
    basis = [np.ones_like(t)]
    for k in range(1, harmonics + 1):
        phase = 2 * np.pi * k * envelope_hz * t
        basis += [np.sin(phase), np.cos(phase)]
    basis = np.array(basis).T
    fit, *_ = np.linalg.lstsq(basis, error, rcond=None)
    return 1e3 * np.max(np.abs(error - basis @ fit))


def figures(path, vdd, rload, envelope_hz=ENVELOPE_HZ):
    wave = read(path)
    time = wave["time"]
    return {
        "error_mv": tracking_error_mv(time, wave["v(out)"], wave["v(env)"]),
        "efficiency_pct": efficiency_pct(time, wave["v(out)"], wave["i(vdd)"], vdd, rload),
        "fsw_mhz": switching_frequency_mhz(time, wave["v(lx)"], vdd),
        "share_pct": share_pct(time, wave["i(vil)"], wave["v(out)"], rload),
        "ripple_mv": ripple_mv(time, wave["v(out)"], wave["v(env)"], envelope_hz=envelope_hz),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    rload = float(os.environ.get("SIGNOFF_RLOAD", "22"))
    envelope_hz = float(os.environ.get("SIGNOFF_FENV", ENVELOPE_HZ))
    for name, value in figures(os.path.join(folder, "tracking.dat"), vdd, rload, envelope_hz).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
