import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tests" / "cases")]

import hilotrack_model as model  # noqa: E402
import tracking_figures  # noqa: E402

LEAF_INCLUDE = re.compile(r"(?im)^\.include\s+\"?(circuits/\S+?\.spice)\"?\s*$")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|failed!")
IMPEDANCE = re.compile(r"^output_impedance\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
IMPEDANCE_CURRENTS_MA = (-40, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 40, 60, 80)
TRIP_LEVELS = (0.125, 1.125)    # env_dc of the hysteresis run's levels beside its 0.625 V
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
LTE_SETTLE = 20e-6              # s, the inductor current's L/R is 3.2 us
LTE_RECORD = 1e-3               # s
PIECE_FROM = 100e-6             # s into the LTE record
PIECE_LENGTH = 20e-6            # s
PIECE_START = 4e-6              # s into the run, once the whole circuit is switching


class BenchError(RuntimeError):
    pass


# DECKS

def circuit_text(path, leaves, seen=()):
    """A level above the leaf cells, with its own includes expanded and the leaves' dropped."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+\"?(\S+?)\"?\s*$", line)
        if match:
            included = (path.parent / match[1]).resolve()
            if included.stem in leaves:
                continue
            lines.append(circuit_text(included, leaves, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_text(bench, header, netlist, leaves, replace=()):
    """The bench's deck behind the corner's header and the cells' netlist."""
    title, *body = (ROOT / bench).read_text().splitlines()
    body = "\n".join(body)
    for old, new in replace:
        if old not in body:
            raise BenchError(f"{bench} has no line {old!r} to replace")
        body = body.replace(old, new)

    def expand(match):
        path = ROOT / match[1]
        if path.stem in leaves:
            return ""
        return circuit_text(path, leaves)

    body = LEAF_INCLUDE.sub(expand, body)
    return f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n"


def simulate(name, bench, settings, replace=()):
    """Runs one deck in its own folder and returns its log."""
    folder = settings["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text(bench, settings["header"], settings["netlist"], settings["leaves"], replace))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=errors, env=environment)
    text = (folder / "run.log").read_text()
    failures = [line for line in (text + (folder / "run.err").read_text()).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures or "Total analysis time" not in text:
        reason = failures[0].strip() if failures else f"exit status {done.returncode}, or no analysis"
        raise BenchError(f"{name}: {reason} (see {folder}/run.log)")
    return text


def values(text, names, where):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{where} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{where} printed {', '.join(bad)} as not finite")
    return {name: found[name] for name in names}


def spice_number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BenchError(f"{word!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def impedance_table(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("output_impedance"):
            match = IMPEDANCE.match(line)
            if not match:
                raise BenchError(f"linear_response: garbled line {line!r}")
            rows.append([spice_number(match[1]) * 1e3, spice_number(match[2]), spice_number(match[3])])
    if [round(row[0], 6) for row in rows] != list(IMPEDANCE_CURRENTS_MA):
        raise BenchError(f"linear_response: output impedance at {[row[0] for row in rows]} mA, expected {list(IMPEDANCE_CURRENTS_MA)}")
    current, static, inductance = zip(*rows)
    return current, static, inductance


def trip_table(figures, low=TRIP_LEVELS[0], high=TRIP_LEVELS[1]):
    """Trip points at out = 2 low, 1.25 V and 2 high, in that order, from one hysteresis run at env_dc = low
    with env_also = high, which gives the trip points at both levels and the shift of those
    at low from those at 0.625 V."""
    if not 0 < low < 0.625 < high:
        raise BenchError(f"hysteresis: levels {low} and {high} V do not lie either side of 0.625 V")
    middle = (figures["band_up_ma"] / (1 + figures["trip_up_shift_pct"] / 100),
              figures["band_down_ma"] / (1 + figures["trip_down_shift_pct"] / 100))
    rows = ((figures["band_up_ma"], figures["band_down_ma"]), middle, (figures["also_up_ma"], figures["also_down_ma"]))
    return (2 * low, 1.25, 2 * high), tuple(row[0] for row in rows), tuple(row[1] for row in rows)


# BLOCK BENCHES

def parameters(settings):
    """The model's parameters from the block benches at this corner."""
    hold = values(simulate("hold", "benches/hold.sp", settings), ("thold_ns", "pulse_ns", "delay_ns", "ron_p_ohm",
                  "ron_n_ohm", "qcycle_pc", "idd_ma"), "hold")
    low, high = TRIP_LEVELS
    text = simulate("hysteresis", "benches/hysteresis.sp", settings,
                    ((".param env_dc=0.625", f".param env_dc={low}"), (".param env_also=0", f".param env_also={high}")))
    trips = values(text, ("band_up_ma", "band_down_ma", "also_up_ma", "also_down_ma", "trip_up_shift_pct",
                          "trip_down_shift_pct"), "hysteresis")
    trip_out, trip_up, trip_down = trip_table(trips)
    linear = values(simulate("linear_dc", "benches/linear_dc.sp", settings), ("idle_ma",), "linear_dc")
    text = simulate("linear_response", "benches/linear_response.sp", settings)
    response = values(text, ("static_ma", "gain", "lag_ns", "noise_uv", "noise_nv_1meg"), "linear_response")
    current, static, inductance = impedance_table(text)
    # The bias block is counted in both static_ma and the driver's idd_ma, about 0.2 mA.
    return model.Parameters(
        vdd=settings["vdd"], band_up_ma=trip_up[1], band_down_ma=trip_down[1],
        thold_ns=hold["thold_ns"], pulse_ns=hold["pulse_ns"], delay_ns=hold["delay_ns"],
        ron_p_ohm=hold["ron_p_ohm"], ron_n_ohm=hold["ron_n_ohm"], qcycle_pc=hold["qcycle_pc"],
        quiescent_ma=response["static_ma"] + hold["idd_ma"], idle_ma=linear["idle_ma"],
        gain=response["gain"], lag_ns=response["lag_ns"],
        impedance_current_ma=current, static_error_mv=static, inductance_nh=inductance,
        noise_uv=response["noise_uv"], trip_out_v=trip_out, trip_up_ma=trip_up, trip_down_ma=trip_down), \
        response["noise_nv_1meg"]


# FIGURES

def model_figures(params, time, env, start, stop, error_from, envelope_hz=None, inductor_current=0.0):
    wave = model.simulate(params, time, env, inductor_current=inductor_current)
    figures = {
        "error_mv": tracking_figures.tracking_error_mv(time, wave["v(out)"], env, error_from),
        "efficiency_pct": tracking_figures.efficiency_pct(time, wave["v(out)"], wave["i(vdd)"], params.vdd, model.RLOAD, start, stop),
        "fsw_mhz": tracking_figures.switching_frequency_mhz(time, wave["v(lx)"], params.vdd, start, stop),
        "share_pct": tracking_figures.share_pct(time, wave["i(vil)"], wave["v(out)"], model.RLOAD, start, stop),
    }
    if envelope_hz:
        figures["ripple_mv"] = tracking_figures.ripple_mv(time, wave["v(out)"], env, start, stop, envelope_hz=envelope_hz)
    figures.update({f"{name}_mw": 1e3 * value for name, value in model.losses(params, wave, start, stop).items()})
    return figures


def fsw_error_pct(model_mhz, transistor_mhz):
    if not transistor_mhz > 0 or not model_mhz >= 0:
        raise BenchError(f"f_sw of {model_mhz} MHz against {transistor_mhz} MHz can't be compared")
    return 100 * abs(model_mhz - transistor_mhz) / transistor_mhz


def show(figures, suffix=""):
    for name, value in figures.items():
        print(f"{name}{suffix} = {value:.6g}")


# MODES

def inductor_start(deck="benches/tracking.sp"):
    """The inductor current that the tracking deck starts from, A."""
    found = re.findall(r"(?im)^\.param\b.*\bil_start\s*=\s*(\S+)", (ROOT / deck).read_text())
    if len(found) != 1:
        raise BenchError(f"{deck} sets il_start {len(found)} times, not once")
    return spice_number(found[0])


def tracking(settings):
    params, noise_density = parameters(settings)
    time, env = model.test_waveform(stop=tracking_figures.WINDOW[1])
    predicted = model_figures(params, time, env, *tracking_figures.WINDOW, tracking_figures.ERROR_FROM, tracking_figures.ENVELOPE_HZ,
                              inductor_current=inductor_start())

    simulate("tracking", "benches/tracking.sp", settings)
    measured = tracking_figures.figures(settings["folder"] / "tracking" / "tracking.dat", settings["vdd"], model.RLOAD)

    print(f"fsw_error_pct = {fsw_error_pct(predicted['fsw_mhz'], measured['fsw_mhz']):.6g}")
    show(predicted)
    show(measured, "_transistor")
    show(vars_of(params))
    show(trip_figures(params))
    print(f"noise_nv_1meg = {noise_density:.6g}")


def sweep(settings):
    """f_sw of the model with t_hold moved 10% each way, and the edges of the plateau that holds it."""
    params, _ = parameters(settings)
    time, env = model.test_waveform(stop=tracking_figures.WINDOW[1])
    start = inductor_start()
    nominal = params.thold_ns
    low, high = plateau(params, time, env, start)
    for factor in (0.9, 1.0, 1.1):
        print(f"fsw_{round(factor * 100)}_mhz = {fsw_at(params, time, env, start, nominal * factor):.6g}")
    print(f"thold_ns = {nominal:.6g}")
    print(f"plateau_low_ns = {low:.6g}")
    print(f"plateau_high_ns = {high:.6g}")
    print(f"margin_low_pct = {100 * (1 - low / nominal):.6g}")
    print(f"margin_high_pct = {100 * (high / nominal - 1):.6g}")


def fsw_at(params, time, env, inductor_current, thold_ns):
    changed = dataclasses.replace(params, thold_ns=thold_ns)
    wave = model.simulate(changed, time, env, inductor_current=inductor_current)
    return tracking_figures.switching_frequency_mhz(time, wave["v(lx)"], params.vdd)


def plateau(params, time, env, inductor_current, widest=0.5, step=0.02, resolution=0.002):
    """t_hold at each end of the run of values around the nominal one that give its f_sw, ns."""
    nominal = params.thold_ns
    level = fsw_at(params, time, env, inductor_current, nominal)
    edges = []
    for direction in (-1, 1):
        inside, factor = 1.0, 1.0
        while True:
            factor = inside + direction * step
            if abs(factor - 1) > widest:
                raise BenchError(f"f_sw stays at {level} MHz from t_hold {nominal:.0f} ns to {factor:.2f} times that")
            if fsw_at(params, time, env, inductor_current, nominal * factor) != level:
                break
            inside = factor
        outside = factor
        while abs(outside - inside) > resolution:
            middle = (inside + outside) / 2
            if fsw_at(params, time, env, inductor_current, nominal * middle) == level:
                inside = middle
            else:
                outside = middle
        edges.append(nominal * inside)
    return edges[0], edges[1]


def lte(settings):
    """The model on a long LTE record."""
    import lte_envelope
    params, _ = parameters(settings)
    time, env = lte_envelope.envelope(LTE_SETTLE + LTE_RECORD, model.TIME_STEP)
    figures = model_figures(params, time, env, LTE_SETTLE, time[-1], LTE_SETTLE)
    show(figures)
    print(f"record_us = {1e6 * (time[-1] - LTE_SETTLE):.6g}")


def piece_envelope():
    """A piece of the LTE record on the model's grid, held at its first value until PIECE_START."""
    import lte_envelope
    piece_time, piece_env = lte_envelope.piece(PIECE_FROM, PIECE_LENGTH, PIECE_START, model.TIME_STEP)
    time = np.arange(0.0, PIECE_START + PIECE_LENGTH + model.TIME_STEP / 2, model.TIME_STEP)
    return time, np.interp(time, piece_time, piece_env), piece_time, piece_env


def lte_piece(settings):
    """The model and the whole circuit on the same 20 us piece of the LTE record."""
    params, _ = parameters(settings)
    time, env, piece_time, piece_env = piece_envelope()
    stop = PIECE_START + PIECE_LENGTH
    predicted = model_figures(params, time, env, PIECE_START, stop, PIECE_START, inductor_current=inductor_start())

    folder = settings["folder"] / "lte_piece"
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "lte_piece.pwl", np.column_stack([np.concatenate([[0.0], piece_time]), np.concatenate([[piece_env[0]], piece_env])]),
               fmt=["%.12e", "%.9f"])
    # The envelope is read by an XSPICE file source, because a V source takes no PWL file.
    source = ("Aenv %vd([envs 0]) envfile\n"
              ".model envfile filesource (file=\"lte_piece.pwl\" amploffset=[0] amplscale=[1] timeoffset=0 "
              "timescale=1 timerelative=false amplstep=false)")
    simulate("lte_piece", "benches/tracking.sp", settings, replace=[
        ("Venv envs 0 sin(0.625 0.5 {fenv})", source),
        ("tran 1n 8u 0 $&tmax uic", f"tran 1n {stop * 1e6:g}u 0 $&tmax uic")])
    wave = tracking_figures.read(folder / "tracking.dat")
    measured = {
        "error_mv": tracking_figures.tracking_error_mv(wave["time"], wave["v(out)"], wave["v(env)"], PIECE_START),
        "efficiency_pct": tracking_figures.efficiency_pct(wave["time"], wave["v(out)"], wave["i(vdd)"], params.vdd, model.RLOAD, PIECE_START, stop),
        "fsw_mhz": tracking_figures.switching_frequency_mhz(wave["time"], wave["v(lx)"], params.vdd, PIECE_START, stop),
        "share_pct": tracking_figures.share_pct(wave["time"], wave["i(vil)"], wave["v(out)"], model.RLOAD, PIECE_START, stop),
    }
    show(predicted)
    show(measured, "_transistor")


def trip_figures(params):
    """The trip point table, one figure a row, named by out in units of 10 mV."""
    figures = {}
    for out, up, down in zip(params.trip_out_v, params.trip_up_ma, params.trip_down_ma):
        figures[f"trip_up_ma_{round(out * 100)}"] = up
        figures[f"trip_down_ma_{round(out * 100)}"] = down
    return figures


def vars_of(params):
    return {name: value for name, value in vars(params).items() if not isinstance(value, tuple)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["tracking", "sweep", "lte", "lte_piece"])
    arguments = parser.parse_args()
    try:
        settings = {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        sys.exit(f"model bench: {missing} is not set; run it through signoff")
    settings["leaves"] = set(re.findall(r"(?im)^\.subckt\s+(\S+)", settings["netlist"].read_text()))
    try:
        {"tracking": tracking, "sweep": sweep, "lte": lte, "lte_piece": lte_piece}[arguments.mode](settings)
    except (BenchError, ValueError) as error:
        sys.exit(f"model bench: {error}")


if __name__ == "__main__":
    main()
