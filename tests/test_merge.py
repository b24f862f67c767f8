import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged(case):
    text, before, after = merge.merge((CASES / case).read_text(), "test")
    _, header, elements, _ = merge.read(text)
    devices = [element for element in elements if isinstance(element, merge.Mos)]
    others = [element for element in elements if not isinstance(element, merge.Mos)]
    return header, devices, others, before, after


def find(devices, d, g, s, b, l=0.45e-6, w=2e-6, ng=1):
    found = [device for device in devices
             if {device.d, device.s} == {d, s} and (device.g, device.b) == (g, b) and device.ng == ng
             and device.values["l"] == pytest.approx(l) and device.w == pytest.approx(w)]
    assert len(found) == 1, (d, g, s, b, l, w, ng)
    return found[0]


def junction(device, node, key):
    """Area or perimeter (key "a" or "p") at node, each copy."""
    return device.values[key + ("d" if device.d == node else "s")]


# KNOWN ANSWERS

def test_fingers_become_copies():
    _, devices, _, before, after = merged("merge_fingers.spice")
    assert (before, after) == (14, 9)
    device = find(devices, "a", "g", "vss", "vss")
    assert (device.w, device.ng, device.m) == (pytest.approx(2e-6), 1, 3)
    assert junction(device, "a", "a") == pytest.approx(0.38e-12)
    assert junction(device, "vss", "a") == pytest.approx(1.36e-12 / 3)
    assert junction(device, "a", "p") == pytest.approx(2.38e-6)
    assert junction(device, "vss", "p") == pytest.approx((4.68e-6 + 4.68e-6 + 2e-6) / 3)


def test_fingered_devices_keep_their_ng():
    _, devices, _, _, _ = merged("merge_fingers.spice")
    device = find(devices, "a", "g", "b", "vss", w=4e-6, ng=2)
    assert (device.ng, device.m) == (2, 2)
    assert junction(device, "a", "a") == pytest.approx(0.76e-12)
    assert junction(device, "b", "a") == pytest.approx(1.36e-12)
    assert find(devices, "a", "g", "b", "vss", w=4e-6, ng=1).m == 1


def test_dummies_merge_and_keep_their_area():
    _, devices, _, _, _ = merged("merge_fingers.spice")
    device = find(devices, "vss", "vss", "vss", "vss")
    assert device.m == 2
    assert device.m * (device.values["as"] + device.values["ad"]) == pytest.approx(12.5e-12 + 1.36e-12)


def test_zero_area_is_not_left_to_the_kit():
    _, devices, _, _, _ = merged("merge_fingers.spice")
    device = find(devices, "b", "b", "b", "vss")
    assert device.m == 2
    assert 0 < device.values["as"] < 1e-20
    assert device.values["ad"] == 0


def test_one_sided_area_sits_on_the_source():
    """The kit ignores ad when as = 0, so the junction with area must be the source."""
    _, devices, _, _, _ = merged("merge_fingers.spice")
    for device in devices:
        assert device.values["as"] > 0


# DEVICES THAT MUST STAY APART

@pytest.mark.parametrize("d, g, s, b, l, w", [
    ("a", "g", "vss", "vss", 0.9e-6, 2e-6),     # other l
    ("b", "g", "vss", "vss", 0.45e-6, 2e-6),    # other drain
    ("a", "g", "vss", "vdd", 0.45e-6, 2e-6),    # other model and bulk
    ("a", "g", "vss", "vss", 0.45e-6, 4e-6),    # other width
])
def test_unlike_devices_are_not_merged(d, g, s, b, l, w):
    _, devices, _, _, _ = merged("merge_fingers.spice")
    assert find(devices, d, g, s, b, l, w).m == 1


def test_everything_else_is_kept():
    header, _, others, _, _ = merged("merge_fingers.spice")
    assert header == ".subckt pair a b g vdd vss"
    assert others == ["X11 a vss vss rppd l=7.2u w=2u", "Cw0 a b 1.5e-16", "Cw1 a vss 2.25e-15", "Rfloat0 net_1 0 1e15"]


def test_merging_twice_changes_nothing():
    once, _, _ = merge.merge((CASES / "merge_fingers.spice").read_text(), "test")
    twice, _, _ = merge.merge(once, "test")
    assert twice == once


# BAD INPUT

@pytest.mark.parametrize("case, says", [
    ("merge_three_nodes.spice", "four nodes"),
    ("merge_bad_width.spice", "cannot read the number"),
    ("merge_truncated.spice", "no .ends"),
])
def test_garbled_netlist_fails(case, says):
    with pytest.raises(merge.MergeError, match=says):
        merge.merge((CASES / case).read_text(), "test")


def test_missing_netlist_fails(tmp_path, capsys):
    assert merge.main(["nocell", "--source", str(tmp_path), "--to", str(tmp_path / "out")]) != 0
    assert "nocell" in capsys.readouterr().err
    assert not (tmp_path / "out" / "nocell.spice").exists()


def test_garbled_cell_writes_nothing(tmp_path):
    (tmp_path / "pair.spice").write_text((CASES / "merge_truncated.spice").read_text())
    assert merge.main(["pair", "--source", str(tmp_path), "--to", str(tmp_path / "out")]) != 0
    assert not (tmp_path / "out" / "pair.spice").exists()
