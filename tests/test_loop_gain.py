import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "loop_gain.sp"

# A loop of known gain with the bench's break, source and load names. The divider's 4 kohm
# and the 1 pF input meet near 40 MHz, where one voltage injection alone reads far off.
GM, R1, C1 = 10e-3, 10e3, 15.9155e-12
RO, CL, RF, CIN = 100.0, 20e-12, 8e3, 1e-12

LOOP = f"""known loop
.param rload=22
Cin inn 0 {CIN}
G1 x 0 inn 0 {GM}
R1 x 0 {R1}
C1 x 0 {C1}
E1 drive 0 x 0 1
Ro drive out {RO}
Rf1 out fb {RF}
Rf2 fb 0 {RF}
Vinj inn fb dc 0 ac 1
Iinj 0 inn dc 0 ac 0
Rl out 0 {{rload}}
Cl out 0 {CL}
"""


def expected(rload):
    """Phase margin and crossover of the loop above, from its elements."""
    frequency = np.logspace(6, 9, 300001)
    s = 2j * np.pi * frequency
    lower = RF / (1 + s * RF * CIN)
    divider = lower / (RF + lower)
    load = 1 / (1 / rload + s * CL + 1 / (RF + lower))
    loop = GM * R1 / (1 + s * R1 * C1) * load / (RO + load) * divider
    index = np.argmin(np.abs(np.abs(loop) - 1))
    return 180 + np.degrees(np.angle(loop[index])), frequency[index] / 1e6


def run_bench(tmp_path, netlist):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = BENCH.read_text()
    deck = tmp_path / "loop.sp"
    deck.write_text(netlist + text[text.index(".control"):])
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M)}
    return values, output


def test_known_loop(tmp_path):
    values, _ = run_bench(tmp_path, LOOP)
    margin, crossover = expected(22)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert values["ugf_mhz"] == pytest.approx(crossover, rel=0.01)


def test_single_injection_reads_high_here(tmp_path):
    values, _ = run_bench(tmp_path, LOOP)
    assert values["pm_single_deg"] > values["pm_deg"] + 10


def test_no_load_follows_the_load(tmp_path):
    values, _ = run_bench(tmp_path, LOOP)
    unloaded, _ = expected(1e12)
    loaded, _ = expected(22)
    assert abs(unloaded - loaded) > 5
    assert values["pm_noload_deg"] == pytest.approx(unloaded, abs=0.5)


def test_heavier_load_in_both_orders(tmp_path):
    light, _ = run_bench(tmp_path, LOOP.replace(".param rload=22", ".param rload=220"))
    heavy, _ = run_bench(tmp_path, LOOP)
    assert light["pm_deg"] == pytest.approx(expected(220)[0], abs=0.5)
    assert light["ugf_mhz"] > heavy["ugf_mhz"]


def test_missing_current_source_gives_no_margin(tmp_path):
    values, output = run_bench(tmp_path, LOOP.replace("Iinj 0 inn dc 0 ac 0\n", ""))
    assert "pm_deg" not in values and "pm_noload_deg" not in values
    assert "no such device" in output
