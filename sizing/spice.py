import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

CORNERS = {  # process, temperature (C), supply (V)
    "typ": ("tt", 27, 3.3),
    "slow_cold": ("ss", -40, 3.0),
    "slow_hot": ("ss", 85, 3.0),
    "fast_cold": ("ff", -40, 3.6),
    "fast_hot": ("ff", 85, 3.6),
}

PARALLEL_RUNS = 2

_ERROR = re.compile(r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|^Too (few|many) parameters for subcircuit", re.M)
_MEASURE = re.compile(r"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)", re.M)
_FAILED = re.compile(r"^[ \t]*(?:error: measure[ \t]+(\S+)|\.?meas(?:ure)?[ \t]+\w+[ \t]+(\S+).*failed!)", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError("PDK_ROOT must point at the folder that holds ihp-sg13g2")
    return Path(root)


def header(corner):
    process, temp, _ = CORNERS[corner]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib"
    return f".lib {models} mos_{process}\n.temp {temp}\n"


def spiceinit(folder):
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if len(osdi) != 4:
        raise SpiceError(f"expected four .osdi files in the kit, found {len(osdi)}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# RUNNING

def run(deck):
    """Run one deck in batch in its own folder and return its log and the text of out.raw, if written."""
    with tempfile.TemporaryDirectory(prefix="sizing_") as folder:
        spiceinit(folder)
        Path(folder, "deck.cir").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder, OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        log = result.stdout + result.stderr
        raw = Path(folder, "out.raw")
        raw_text = raw.read_text() if raw.exists() else None
    check_log(log, result.returncode)
    return log, raw_text


def run_all(decks):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return list(pool.map(run, decks))


def check_log(log, returncode=0):
    if returncode != 0:
        raise SpiceError(f"ngspice exited with {returncode}:\n{log[-2000:]}")
    found = _ERROR.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0]
        raise SpiceError(f"ngspice reported: {line.strip()}")


# READING OUTPUT

def read_raw(text):
    """Vectors of an ASCII raw file by lower-case name. Complex vectors come back as complex arrays."""
    if not text:
        raise SpiceError("no raw output")
    lines = text.splitlines()
    fields, index = {}, 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        complex_data = "complex" in fields["Flags"]
    except (KeyError, ValueError) as problem:
        raise SpiceError(f"raw header is incomplete: {problem}") from None
    if index + count + 1 >= len(lines) or count < 1:
        raise SpiceError("raw file ends inside its variable list")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise SpiceError(f"raw variable line not understood: {line!r}")
        names.append(words[1].lower())
    if lines[index + 1 + count].strip() != "Values:":
        raise SpiceError("raw file has no Values section where expected")

    words = " ".join(lines[index + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise SpiceError(f"raw file holds {len(words)} words, expected {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(int(number) != row for row, number in enumerate(table[:, 0])):
        raise SpiceError("raw point numbers are out of order")
    try:
        if complex_data:
            values = np.array([[complex(*map(float, word.split(","))) for word in row] for row in table[:, 1:]])
        else:
            values = table[:, 1:].astype(float)
    except (TypeError, ValueError) as problem:
        raise SpiceError(f"raw value not a number: {problem}") from None
    if not np.all(np.isfinite(values)):
        raise SpiceError("raw file holds a value that is not finite")
    return {name: values[:, column] for column, name in enumerate(names)}


def read_measures(log, names):
    """The named .meas results of a log. Every name must be there with a number, and none may have failed."""
    failed = [next(name for name in match if name) for match in _FAILED.findall(log)]
    if failed:
        raise SpiceError(f"measurements failed: {', '.join(sorted(set(failed)))}")
    found = {}
    for name, value in _MEASURE.findall(log):
        found.setdefault(name.lower(), value)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise SpiceError(f"measurement {name} missing from the log")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise SpiceError(f"measurement {name} is not a number: {found[name.lower()]!r}") from None
        if not np.isfinite(values[name]):
            raise SpiceError(f"measurement {name} is not finite")
    return values


def write_csv(path, generator, columns, rows, formats):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by {generator}, do not edit", ",".join(columns)]
    lines += [",".join(format(value, form) for value, form in zip(row, formats)) for row in rows]
    path.write_text("\n".join(lines) + "\n")
