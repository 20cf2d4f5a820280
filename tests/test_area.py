import json
from pathlib import Path

import pytest

from doric_ref import area
from doric_ref.area import AreaError

CASES = Path(__file__).resolve().parent / "cases" / "area"

# one of each: MOS 1.5 x 3.8, rppd 1.4 x 11.2, cmim 10.6 x 10.6, npn 6.7 x 7.11
BUFFER_UM2 = 5.7 + 15.68 + 112.36 + 47.637
# two copies of one finger 4.5 wide, 2 + 1.2 long
CORE_UM2 = 2 * 4.5 * 3.2


def test_device_footprints_by_hand():
    assert area.device_area_um2(CASES / "doric_buffer.spice") == pytest.approx(BUFFER_UM2, rel=1e-9)
    assert area.device_area_um2(CASES / "doric_core.spice") == pytest.approx(CORE_UM2, rel=1e-9)


def test_estimate_scales_by_drawn_buffer():
    ratio, rows = area.estimate(["doric_core", "doric_buffer"], CASES, {"doric_buffer": 2 * BUFFER_UM2})
    assert ratio == pytest.approx(2.0)
    assert rows[0] == ("doric_core", pytest.approx(CORE_UM2), pytest.approx(2 * CORE_UM2))
    assert rows[1][2] == pytest.approx(2 * BUFFER_UM2)


def test_a_drawn_cell_takes_its_own_area():
    drawn = {"doric_buffer": 2 * BUFFER_UM2, "doric_core": 7 * CORE_UM2}
    _, rows = area.estimate(["doric_core", "doric_buffer"], CASES, drawn)
    assert rows[0][2] == pytest.approx(7 * CORE_UM2)


def test_estimate_without_the_buffer_fails():
    with pytest.raises(AreaError, match="doric_buffer"):
        area.estimate(["doric_core"], CASES, {"doric_core": 100.0})


@pytest.mark.parametrize("name, words", [("garbled", "unreadable length"), ("nokit", "no known device model"),
                                         ("missing", "no such netlist")])
def test_bad_netlists_fail(name, words):
    with pytest.raises(AreaError, match=words):
        area.device_area_um2(CASES / f"{name}.spice")


def test_report_without_area_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"doric_buffer.wiring_fF": 1.0}}))
    with pytest.raises(AreaError, match="area_um2"):
        area.drawn_area_um2(report)
    with pytest.raises(AreaError, match="no signoff report"):
        area.drawn_area_um2(tmp_path / "absent.json")
    report.write_text(json.dumps({"figures": {"doric_buffer.area_um2": 123.5, "doric_core.area_um2": 99.0}}))
    assert area.drawn_area_um2(report) == 123.5
    assert area.drawn_area_um2(report, "doric_core") == 99.0
    with pytest.raises(AreaError, match="doric_ota.area_um2"):
        area.drawn_area_um2(report, "doric_ota")
