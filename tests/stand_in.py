"""A deck's own .control measures run by ngspice on stand-in waveforms."""
import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def control_section(deck):
    text = deck.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def deck_lines(deck, prefixes):
    """The deck's own lines that start with one of prefixes, with their continuations."""
    kept, keep = [], False
    for line in deck.read_text().splitlines():
        if line.startswith(prefixes):
            keep = True
        elif not line.startswith("+"):
            keep = False
        if keep:
            kept.append(line)
    return "\n".join(kept)


def pwl(points):
    return "pwl(" + " ".join(f"{time:g} {value:g}" for time, value in points) + ")"


def run(tmp_path, text, names):
    """Runs the deck text and returns the figures among names that it printed, and its log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "run.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            figures[match[1]] = float(match[2])
    return figures, log
