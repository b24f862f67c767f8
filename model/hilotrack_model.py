import math
from dataclasses import dataclass

import numpy as np

INDUCTANCE = 56e-6              # H, off chip
INDUCTOR_RESISTANCE = 17.6      # ohm, Q of 20 at 1 MHz, all in series
RLOAD = 22.0                    # ohm, PA
CLOAD = 20e-12                  # F, pad, bond and PA supply pin
TIME_STEP = 1e-9                # s


@dataclass(frozen=True)
class Parameters:
    vdd: float                  # V
    band_up_ma: float           # linear-stage current at which cmp rises
    band_down_ma: float         # and falls
    thold_ns: float
    pulse_ns: float             # forced pulse, measured at lx
    delay_ns: float             # cmp to lx
    ron_p_ohm: float
    ron_n_ohm: float
    qcycle_pc: float            # supply charge of one switching cycle
    quiescent_ma: float         # every block at rest, class-AB idle included
    idle_ma: float              # class-AB idle of each output device
    gain: float                 # env to out
    lag_ns: float               # env to out at 500 kHz
    impedance_current_ma: tuple  # output impedance table against linear-stage current
    static_error_mv: tuple
    inductance_nh: tuple
    noise_uv: float = float("nan")  # output noise, 1 kHz to 20 MHz, estimate from .noise
    trip_out_v: tuple = ()      # trip points against out, in place of the band edges where given
    trip_up_ma: tuple = ()
    trip_down_ma: tuple = ()

    def __post_init__(self):
        numbers = [value for value in vars(self).values() if not isinstance(value, tuple)]
        if not all(isinstance(value, (int, float)) for value in numbers):
            raise ValueError(f"parameters must be numbers: {self}")
        finite = [self.vdd, self.band_up_ma, self.band_down_ma, self.thold_ns, self.pulse_ns, self.delay_ns,
                  self.ron_p_ohm, self.ron_n_ohm, self.qcycle_pc, self.quiescent_ma, self.idle_ma, self.gain, self.lag_ns]
        if not all(math.isfinite(value) for value in finite):
            raise ValueError(f"parameters must be finite: {self}")
        trips = (self.trip_out_v, self.trip_up_ma, self.trip_down_ma)
        if len({len(column) for column in trips}) != 1 or len(self.trip_out_v) == 1:
            raise ValueError("the trip point table needs equal columns of two rows or more, or none")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for column in trips for value in column):
            raise ValueError("the trip point table must be finite numbers")
        if any(b <= a for a, b in zip(self.trip_out_v, self.trip_out_v[1:])):
            raise ValueError("the trip point table must rise in out")
        if any(up <= down for up, down in zip(self.trip_up_ma, self.trip_down_ma)):
            raise ValueError("each row of the trip point table must be a band")
        if self.band_up_ma <= self.band_down_ma:
            raise ValueError(f"band edges {self.band_down_ma} to {self.band_up_ma} mA are not a band")
        if min(self.thold_ns, self.pulse_ns, self.ron_p_ohm, self.ron_n_ohm, self.vdd, self.gain) <= 0 or self.delay_ns < 0:
            raise ValueError(f"times, resistances, supply and gain must be positive: {self}")
        if self.pulse_ns >= self.thold_ns:
            raise ValueError(f"forced pulse {self.pulse_ns} ns is not shorter than t_hold {self.thold_ns} ns")
        table = (self.impedance_current_ma, self.static_error_mv, self.inductance_nh)
        if len({len(column) for column in table}) != 1 or len(self.impedance_current_ma) < 2:
            raise ValueError("the output impedance table needs equal columns of two rows or more")
        if any(b <= a for a, b in zip(self.impedance_current_ma, self.impedance_current_ma[1:])):
            raise ValueError("the output impedance table must rise in current")
        if not all(math.isfinite(value) for column in table for value in column):
            raise ValueError("the output impedance table must be finite")


# LINEAR STAGE

def lagged(signal, time_step, lag):
    """First-order lag with time constant lag, started at the first sample."""
    if lag <= 0:
        return signal.copy()
    decay = math.exp(-time_step / lag)
    result = np.empty_like(signal)
    state = signal[0]
    for index, value in enumerate(signal):
        state = value + (state - value) * decay
        result[index] = state
    return result


def pmos_current(linear_current, idle):
    """Class-AB output PMOS current, with the product of the two device currents held at idle squared."""
    return 0.5 * (linear_current + math.sqrt(linear_current * linear_current + 4 * idle * idle))


# SWITCHING

def simulate(params, time, env, rload=RLOAD, cload=CLOAD, inductor_current=0.0):
    """Waveforms on the uniform grid time, named as the tracking deck writes them."""
    time = np.asarray(time, dtype=float)
    env = np.asarray(env, dtype=float)
    if time.ndim != 1 or time.shape != env.shape or len(time) < 3:
        raise ValueError("time and env must be equal one-dimensional arrays of three samples or more")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("time must rise in equal steps")
    if not np.all(np.isfinite(env)):
        raise ValueError("env must be finite")

    target = params.gain * lagged(env, step, params.lag_ns * 1e-9)
    load = target / rload + cload * np.gradient(target, step)
    load_slope = np.gradient(load, step)

    table_current = [value * 1e-3 for value in params.impedance_current_ma]
    table_error = [value * 1e-3 for value in params.static_error_mv]
    table_inductance = [value * 1e-9 for value in params.inductance_nh]
    # trip points at the output level, where the hysteresis bench gave them against out
    if params.trip_out_v:
        ups = 1e-3 * np.interp(target, params.trip_out_v, params.trip_up_ma)
        downs = 1e-3 * np.interp(target, params.trip_out_v, params.trip_down_ma)
    else:
        ups = np.full(len(time), params.band_up_ma * 1e-3)
        downs = np.full(len(time), params.band_down_ma * 1e-3)
    hold, pulse = params.thold_ns * 1e-9, params.pulse_ns * 1e-9
    delay = int(round(params.delay_ns * 1e-9 / step))
    idle = params.idle_ma * 1e-3
    rest = params.quiescent_ma * 1e-3 - idle
    charge = params.qcycle_pc * 1e-12

    count = len(time)
    out = np.empty(count)
    lx = np.empty(count)
    supply = np.empty(count)
    inductor = np.empty(count)
    switch = np.empty(count)
    states = [0] * (count + delay + 1)
    comparator = 0
    state = 0
    held = 0.0
    forced_left = 0.0
    current = inductor_current
    previous_lx_state = 0

    for index in range(count):

        # comparator on the sensed linear-stage current
        linear = load[index] - current
        if linear > ups[index]:
            comparator = 1
        elif linear < downs[index]:
            comparator = 0

        # hold-time limit and forced pulse; every edge of state restarts the timer
        if forced_left > 0:
            forced_left -= step
            wanted = state if forced_left > 0 else comparator
        else:
            wanted = comparator
        if wanted != state:
            state = wanted
            held = 0.0
        elif held >= hold and forced_left <= 0:
            state = 1 - state
            held = 0.0
            forced_left = pulse
        held += step
        states[index + delay] = state

        # power switches and inductor
        lx_state = states[index]
        if lx_state:
            node = params.vdd - current * params.ron_p_ohm
        else:
            node = -current * params.ron_n_ohm
        slope = (node - current * INDUCTOR_RESISTANCE - target[index]) / INDUCTANCE

        # output error from the class-AB stage's output impedance
        linear_slope = load_slope[index] - slope
        error = np.interp(linear, table_current, table_error) - np.interp(linear, table_current, table_inductance) * linear_slope
        out[index] = target[index] + error

        # supply: class-AB PMOS, the rest of the quiescent current, the PMOS switch, and the
        # gate and lx charge at each turn-on of the PMOS switch
        drawn = rest + pmos_current(linear, idle) + (current if lx_state else 0.0)
        if lx_state and not previous_lx_state:
            drawn += charge / step
        supply[index] = drawn
        lx[index] = node
        inductor[index] = current
        switch[index] = lx_state
        previous_lx_state = lx_state
        current += slope * step

    return {"time": time, "v(out)": out, "v(env)": env, "v(lx)": lx, "i(vdd)": -supply, "i(vil)": inductor,
            "linear": load - inductor, "switch": switch}


# LOSSES

def losses(params, wave, start, stop):
    """Mean power lost in each part between start and stop, W, from the waveforms of simulate."""
    time = wave["time"]
    keep = (time >= start) & (time <= stop)
    if time[0] > start or time[-1] < stop * (1 - 1e-9) or np.count_nonzero(keep) < 2:
        raise ValueError(f"waveforms cover {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")

    def mean(values):
        return float(np.mean(values[keep]))

    out, inductor, linear, switch = wave["v(out)"], wave["i(vil)"], wave["linear"], wave["switch"]
    edges = np.count_nonzero(np.diff(switch[keep]) > 0)
    duration = time[keep][-1] - time[keep][0]
    idle = params.idle_ma * 1e-3
    class_ab = 0.5 * (linear[keep] + np.sqrt(linear[keep]**2 + 4 * idle**2))
    return {
        "inductor_loss": mean(inductor**2) * INDUCTOR_RESISTANCE,
        "switch_loss": float(np.mean(inductor[keep]**2 * np.where(switch[keep] > 0, params.ron_p_ohm, params.ron_n_ohm))),
        "gate_loss": params.qcycle_pc * 1e-12 * params.vdd * edges / duration,
        "linear_loss": params.vdd * float(np.mean(class_ab)) - mean(out * linear),
        "quiescent_loss": params.vdd * (params.quiescent_ma - params.idle_ma) * 1e-3,
    }


def test_waveform(stop=12e-6, step=TIME_STEP, frequency=500e3):
    time = np.arange(0.0, stop + step / 2, step)
    return time, 0.625 + 0.5 * np.sin(2 * np.pi * frequency * time)
