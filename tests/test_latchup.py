import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


def cell_of(*boxes):
    """A cell of (layer pair, x0, y0, x1, y1) rectangles."""
    cell = gdstk.Cell("case")
    for (number, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return cell


def p_plus(x0, y0, x1, y1):
    """P+ Activ: a substrate tie outside the n-wells, a PMOS diffusion inside one."""
    return [(latchup.ACTIV, x0, y0, x1, y1), (latchup.PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]


def nwell(x0, y0, x1, y1):
    return [(latchup.NWELL, x0, y0, x1, y1)]


def n_plus(x0, y0, x1, y1):
    """N+ Activ: an NMOS diffusion outside the n-wells, an n-well tie inside one."""
    return [(latchup.ACTIV, x0, y0, x1, y1)]


# KNOWN ANSWERS
# A 30 um strip whose tie ends 1.5 um before it: the part beyond 20 um runs from 18.5 to
# 30 um, centred at 24.25. At 10 um it would be centred at 19.25; at 40 um there is none.

def test_n_strip_beyond_a_substrate_tie():
    cell = cell_of(*p_plus(-2, 0, -1.5, 4), *n_plus(0, 0, 30, 4))
    assert latchup.check(cell, 20) == [(24.25, 2.0)]


def test_the_distance_is_the_one_given():
    cell = cell_of(*p_plus(-2, 0, -1.5, 4), *n_plus(0, 0, 30, 4))
    assert latchup.check(cell, 10) == [(19.25, 2.0)]
    assert latchup.check(cell, 40) == []


def test_strip_within_reach_passes():
    assert latchup.check(cell_of(*p_plus(-2, 0, -1.5, 4), *n_plus(0, 0, 18, 4)), 20) == []


def test_reach_is_round_at_corners():
    # 14.3 um away on both axes is 20.2 um away: a square grown tie would cover it
    assert latchup.check(cell_of(*p_plus(0, 0, 1, 1), *n_plus(15.3, 15.3, 16, 16)), 20) == [(15.65, 15.65)]
    assert latchup.check(cell_of(*p_plus(0, 0, 1, 1), *n_plus(14, 14, 14.5, 14.5)), 20) == []


def test_only_part_of_a_strip_is_reported():
    # the kit's main deck passes this strip, because part of it lies within reach
    cell = cell_of(*p_plus(-2, 0, -1.5, 40), *n_plus(0, 0, 30, 40))
    assert latchup.check(cell, 20) == [(24.25, 20.0)]


def test_well_ties_do_not_count_for_the_substrate():
    cell = cell_of(*nwell(-3, -1, -1, 5), *n_plus(-2.5, 0, -2, 4), *n_plus(0, 0, 30, 4))
    assert latchup.check(cell, 20) == [(15.0, 2.0)]


def test_diffusion_in_an_nwell_is_not_judged():
    # a PMOS strip and an n-well tie far from any substrate tie: LU.a's business, not LU.b's
    cell = cell_of(*p_plus(-2, 0, -1.5, 4), *nwell(40, -1, 80, 5), *p_plus(42, 0, 78, 4), *n_plus(79, 0, 79.5, 4))
    assert latchup.check(cell, 20) == []


# MISSING OR GARBLED INPUT

def test_missing_layout_fails(tmp_path):
    assert latchup.main(["ota"], folder=tmp_path) == 2


def test_garbled_layout_fails(tmp_path):
    shutil.copy(CASES / "latchup_garbled.txt", tmp_path / "garbled.gds")
    assert latchup.main(["garbled"], folder=tmp_path) == 2


def test_cell_without_diffusion_fails():
    with pytest.raises(latchup.LatchupError, match="no Activ"):
        latchup.check(cell_of(*nwell(0, 0, 10, 10)), 20)


def test_no_cell_named_fails():
    assert latchup.main([]) == 2


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(latchup.LatchupError, match="PDK_ROOT"):
        latchup.distance()


# THE DRAWN OTA, AND THE SAME WITH ITS CASCODE ROW'S TIES REMOVED

def drawn_ota(tmp_path, patch=None):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/core.py", "ota"], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "build" / "layout"


def test_drawn_ota_passes(tmp_path):
    assert latchup.main(["ota"], folder=drawn_ota(tmp_path)) == 0


def test_ota_without_cascode_row_ties_fails(tmp_path, capsys):
    folder = drawn_ota(tmp_path, FAULTS / "ota_cascode_row_ties.patch")
    assert latchup.main(["ota"], folder=folder) == 1
    out = capsys.readouterr().out
    assert "LU.b at (34.76, 23.18)" in out and "LU.b at (42.9, 23.18)" in out
