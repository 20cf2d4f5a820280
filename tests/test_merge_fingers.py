from pathlib import Path

import pytest

from doric_ref import merge_fingers
from doric_ref.merge_fingers import MergeError

CASES = Path(__file__).resolve().parent / "cases" / "merge"


def merged_lines():
    return merge_fingers.merge((CASES / "extracted.spice").read_text().splitlines())


def instances(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines) if fields and fields[0][0] in "xX"}


def sizes(fields):
    return {name: float(value.rstrip("u")) for name, _, value in (word.partition("=") for word in fields[6:])
            if name in ("w", "l", "ng")}


def test_fingers_in_both_orientations_become_one_device():
    devices = instances(merged_lines())
    inn = [fields for fields in devices.values() if fields[2] == "inn" and sizes(fields)["l"] == 2]
    assert len(inn) == 1
    fields = inn[0]
    assert fields[1:5] == ["out", "inn", "tail", "tail"]
    assert sizes(fields) == {"w": 20.0, "l": 2.0, "ng": 2.0}
    # the flipped finger's source area joins the first finger's drain side
    words = dict(word.split("=") for word in fields[6:])
    assert float(words["ad"]) == pytest.approx(6.8e-12)
    assert float(words["as"]) == pytest.approx(3.8e-12)
    assert float(words["pd"]) == pytest.approx(41.36e-6)


def test_another_length_or_net_stays_apart():
    devices = instances(merged_lines())
    assert sum(1 for fields in devices.values() if fields[2] == "inn") == 2
    assert sum(1 for fields in devices.values() if fields[2] == "inp") == 1


def test_shorted_dummy_dropped_and_other_lines_kept():
    lines = merged_lines()
    devices = instances(lines)
    assert not [fields for fields in devices.values() if fields[1:5] == ["tail"] * 4]
    assert "X8 top a vss rppd l=26.2u w=1u" in lines
    assert not [line for line in lines if line.startswith(("X6 ", "X7 "))]
    assert "C0 tail vdd 7.2743e-16" in lines
    assert lines[1].startswith(".subckt pair") and lines[-1] == ".ends pair"


def test_garbled_size_fails():
    with pytest.raises(MergeError, match="unreadable"):
        merge_fingers.merge((CASES / "garbled.spice").read_text().splitlines())


def test_netlist_without_mos_fails():
    with pytest.raises(MergeError, match="no MOS"):
        merge_fingers.merge([".subckt r a b", "R0 a b 1k", ".ends r"])


def test_missing_netlist_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_npn_gets_the_schematic_selft():
    lines = merged_lines()
    assert "X5 q q vss vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0" in lines
    again = merge_fingers.merge(lines)
    assert [line for line in again if line.startswith("X5 ")] == ["X5 q q vss vss npn13G2 Nx=1 le=0.9u we=0.07u selft=0"]
