import argparse
import csv
import dataclasses
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tracking_figures  # noqa: E402

CONFIG = ROOT / "signoff" / "hilotrack.toml"
RUN = ROOT / "build" / "signoff" / "hilotrack"

# FIGURE FORMAT
SIZE_IN = (5, 3)
DPI = 100
CAPTION_POINTS = 6.5
CAPTION_CHARACTERS = 94

# DATA
TRACKING_CORNER = "typ"
TRACKING_WINDOW_S = tracking_figures.WINDOW
EFFICIENCY = "tracking.efficiency_pct"
SWITCHING_FREQUENCY = "tracking.fsw_mhz"
LTE_EFFICIENCY = "lte.efficiency_pct"
CLOSED_LOOP_COLUMNS = ("frequency", "gain")
CLOSED_LOOP_LOADS = (("22 ohm", ""), ("220 ohm", "_rload_220"))
WIDE = "_wide_1"


@dataclasses.dataclass
class Run:
    folder: Path
    blocks: list
    corners: list
    rows: list
    made: str = ""

    @property
    def name(self):
        try:
            folder = str(self.folder.resolve().relative_to(ROOT))
        except ValueError:
            folder = str(self.folder)
        return f"{folder} ({self.made})" if self.made else folder

    @property
    def spec(self):
        return self.folder / "spec"


def load_run(folder, config=CONFIG, made=""):
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise FileNotFoundError(f"{folder / 'spec'}: no such folder, so {folder} is not a signoff run folder")
    settings = tomllib.loads(Path(config).read_text())
    limits = tomllib.loads((ROOT / settings["include"]).read_text())
    return Run(folder, settings["library"]["cells"], [corner["name"] for corner in limits["corner"]], limits["spec"], made)


# VALUES.CSV

def row_of(run, figure):
    """The row that judges a figure at every corner, with no conditions or samples of its own."""
    rows = [row for row in run.rows if row["figure"] == figure and not {"at", "corners", "samples"} & row.keys()]
    if len(rows) != 1:
        raise LookupError(f"{len(rows)} plain rows judge figure {figure}, expected 1")
    return rows[0]


def read_values(run):
    path = run.spec / "values.csv"
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header {reader.fieldnames}, expected row, where, value")
        entries = []
        for line, entry in enumerate(reader, start=2):
            try:
                entries.append((entry["row"], entry["where"], float(entry["value"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path}: line {line} is not a row, a place and a number") from None
    return entries


def corner_values(run, figure):
    """Corners and values of a figure, in the order of the corners in the limits file."""
    row = row_of(run, figure)
    path = run.spec / "values.csv"
    found = {}
    for name, where, value in read_values(run):
        if name != row["name"]:
            continue
        if where not in run.corners:
            raise ValueError(f"{path}: row {name} at {where!r}, which is no corner")
        if where in found:
            raise ValueError(f"{path}: row {name} twice at {where}")
        found[where] = value
    if not found:
        raise LookupError(f"{path}: no values of row {row['name']} (figure {figure})")
    corners = [corner for corner in run.corners if corner in found]
    return corners, [found[corner] for corner in corners], row


# NETLISTS OF A RUN

def netlists(path, blocks):
    """Which blocks a run simulated from the extracted layout and which from the schematic."""
    text = Path(path).read_text()
    extracted = set(re.findall(r"(?m)^\* (\w+), extracted by", text))
    used = [block for block in blocks if re.search(rf"(?im)^\.subckt\s+{re.escape(block)}\s", text)]
    if not used:
        raise ValueError(f"{path}: no subcircuit of {', '.join(blocks)}")
    parts = []
    for source, members in (("the extracted layout", [block for block in used if block in extracted]),
                            ("the schematic", [block for block in used if block not in extracted])):
        if members:
            parts.append(f"with {listing(members)} from {source}")
    return "Simulated " + " and ".join(parts)


def listing(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def same_netlists(paths, blocks):
    found = {netlists(path, blocks) for path in paths}
    if len(found) != 1:
        raise ValueError(f"the corners ran on different netlists: {' / '.join(sorted(found))}")
    return found.pop()


# FIGURES

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_IN, dpi=DPI, **options)
    figure.subplots_adjust(left=0.13, right=0.97, top=0.9, bottom=0.3, hspace=0.15, wspace=0.35)
    return figure, axes


def caption(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(text, CAPTION_CHARACTERS), fontsize=CAPTION_POINTS, va="bottom")


def limit_lines(axis, row):
    for key in ("min", "max"):
        if key in row:
            axis.axhline(row[key], color="grey", linestyle="--", linewidth=0.8)


def corner_axis(axis, corners, values, row, label):
    axis.plot(range(len(corners)), values, "o", color="tab:blue")
    limit_lines(axis, row)
    axis.set_xticks(range(len(corners)), corners, rotation=30, fontsize=7)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylabel(label, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)


def tracking(run):
    folder = run.spec / "tracking" / TRACKING_CORNER
    wave = tracking_figures.read(folder / "tracking.dat")
    keep = tracking_figures.window(wave["time"], *TRACKING_WINDOW_S)
    time_us = 1e6 * wave["time"][keep]

    figure, (voltage, current) = new_figure(2, 1, sharex=True)
    voltage.plot(time_us, wave["v(out)"][keep], label="out", linewidth=0.9)
    voltage.plot(time_us, 2 * wave["v(env)"][keep], label="2 env", linewidth=0.9, linestyle="--")
    voltage.set_ylabel("V", fontsize=8)
    voltage.legend(fontsize=7, loc="upper right")
    current.plot(time_us, 1e3 * wave["i(vil)"][keep], color="tab:green", linewidth=0.9)
    current.set_ylabel("inductor (mA)", fontsize=8)
    current.set_xlabel("time (us)", fontsize=8)
    for axis in (voltage, current):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    voltage.set_title(f"Tracking of the test waveform at {TRACKING_CORNER}", fontsize=9)
    caption(figure, f"Run {run.name}, spec/tracking/{TRACKING_CORNER}/tracking.dat. "
                    f"{same_netlists([folder / 'cells.spice'], run.blocks)}.")
    return figure


def efficiency_and_frequency(run):
    figure, (left, right) = new_figure(1, 2)
    used = []
    for axis, figure_name, label in ((left, EFFICIENCY, "efficiency (%)"), (right, SWITCHING_FREQUENCY, "average f_sw (MHz)")):
        corners, values, row = corner_values(run, figure_name)
        corner_axis(axis, corners, values, row, label)
        used += corners
    figure.suptitle("Efficiency and switching frequency, test waveform", fontsize=9)
    paths = [run.spec / "tracking" / corner / "cells.spice" for corner in dict.fromkeys(used)]
    caption(figure, f"Run {run.name}, rows {row_of(run, EFFICIENCY)['name']} and {row_of(run, SWITCHING_FREQUENCY)['name']} "
                    f"of spec/values.csv. {same_netlists(paths, run.blocks)}. Dashed: limits.")
    return figure


def read_closed_loop(path):
    with open(path) as handle:
        names = handle.readline().split()
        if tuple(names) != CLOSED_LOOP_COLUMNS:
            raise ValueError(f"{path}: columns {names}, expected {list(CLOSED_LOOP_COLUMNS)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} finite columns")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: frequency does not rise from above 0 Hz")
    return data[:, 0], data[:, 1]


def closed_loop(run, wide=False):
    folder = run.spec / "closed_loop"
    tail = WIDE if wide else ""
    corners = [corner for corner in run.corners if (folder / corner).is_dir()]
    if not corners:
        raise FileNotFoundError(f"{folder}: no folder of any corner {', '.join(run.corners)}")

    figure, axes = new_figure(1, 2, sharey=True)
    figure.subplots_adjust(top=0.82)
    paths = []
    for axis, (load, suffix) in zip(axes, CLOSED_LOOP_LOADS):
        for corner in corners:
            frequency, gain = read_closed_loop(folder / f"{corner}{suffix}{tail}" / "closed_loop.dat")
            axis.semilogx(frequency / 1e6, gain, label=corner, linewidth=0.9)
            paths.append(folder / f"{corner}{suffix}{tail}" / "cells.spice")
        axis.set_xlabel("frequency (MHz)", fontsize=8)
        axis.set_title(f"into {load}", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("out / source (dB)", fontsize=8)
    axes[0].legend(fontsize=6, loc="lower left")
    figure.suptitle("Closed-loop response of the linear stage" + (", wide high" if wide else ""), fontsize=9)
    caption(figure, f"Run {run.name}, spec/closed_loop/CORNER{tail} and CORNER_rload_220{tail}, closed_loop.dat. "
                    f"{same_netlists(paths, run.blocks)}.")
    return figure


def closed_loop_wide(run):
    return closed_loop(run, wide=True)


def lte_efficiency(run):
    corners, values, row = corner_values(run, LTE_EFFICIENCY)
    figure, axis = new_figure()
    corner_axis(axis, corners, values, row, "efficiency (%)")
    axis.set_title("Efficiency on the LTE 16QAM 5 MHz envelope, 7 dB PAR", fontsize=9)
    caption(figure, f"Run {run.name}, row {row['name']} of spec/values.csv. From the model. Dashed: limit.")
    return figure


PLOTS = {
    "tracking": tracking,
    "efficiency_fsw": efficiency_and_frequency,
    "closed_loop": closed_loop,
    "closed_loop_wide": closed_loop_wide,
    "lte_efficiency": lte_efficiency,
}


def draw(run, name, output):
    """Writes one PNG. A plot that fails removes its old PNG, so no stale picture is left."""
    path = Path(output) / f"{name}.png"
    try:
        figure = PLOTS[name](run)
    except Exception:
        plt.close("all")
        path.unlink(missing_ok=True)
        raise
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's plots from one signoff run folder.")
    parser.add_argument("run", nargs="?", default=str(RUN), help="run folder (default build/signoff/hilotrack)")
    parser.add_argument("--out", help="folder for the PNGs (default RUN/plots)")
    parser.add_argument("--config", default=str(CONFIG), help="configuration the run was made with")
    parser.add_argument("--only", action="append", choices=list(PLOTS), help="draw this plot alone (may repeat)")
    parser.add_argument("--made", default="", help="how the run was made, for the captions (commit and date)")
    options = parser.parse_args(arguments)

    try:
        run = load_run(options.run, options.config, options.made)
    except (OSError, ValueError, LookupError) as error:
        parser.error(str(error))
    output = Path(options.out) if options.out else run.folder / "plots"
    failed = 0
    for name in options.only or PLOTS:
        try:
            print(f"{name}: wrote {draw(run, name, output)}")
        except (OSError, ValueError, LookupError) as error:
            print(f"{name}: FAILED, {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"{failed} of {len(options.only or PLOTS)} plots failed", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
