from pathlib import Path

import pytest

from doric_ref import headroom
from doric_ref.measure import MeasureError

CASES = Path(__file__).parent / "cases"
SOURCE = "n.xdut.xopen.xcore.xmpa.nsg13_hv_pmos"
LOAD = "n.xdut.xopen.xbuffer.xml1.nsg13_hv_pmos"
CASCODE_BIAS = "n.xdut.xopen.xbuffer.x17.nsg13_hv_nmos"
SWITCH = "n.xdut.xopen.xtrim.xma0.nsg13_hv_nmos"
HOLD = "n.xdut.xopen.xbuffer.x3.nsg13_hv_pmos"
CASCODE = "n.xdut.xopen.xbuffer.x4.nsg13_hv_pmos"
REVERSED_BIAS = "n.xdut.xopen.xbuffer.x15.nsg13_hv_nmos"
DUMMY = "n.xdut.xopen.xbuffer.x30.nsg13_hv_pmos"
OTHERS = {CASCODE_BIAS: -0.5, SWITCH: -0.9, HOLD: -1.0, REVERSED_BIAS: -0.01, DUMMY: -0.1}


@pytest.fixture
def devices():
    return headroom.read_listing((CASES / "headroom_listing.txt").read_text())


def values_text(values):
    return "\n".join(f"@{name}[vsat] = {value:.10e}" for name, value in values.items()) + "\n"


def test_listing_gives_psp_devices_with_their_nets(devices):
    assert [device.name for device in devices] == [SOURCE, LOAD, CASCODE_BIAS, SWITCH, HOLD, CASCODE, REVERSED_BIAS, DUMMY]
    assert devices[0].drain == "xdut.xopen.xcore.sa"
    assert devices[0].gate == "xdut.xopen.vpg"
    assert devices[1].block == "xbuffer"


def test_renumbered_cascode_bias_device_is_found_by_its_nets(devices):
    assert headroom.exempt_reason(devices[2]).startswith("MB5")
    assert headroom.exempt_reason(devices[3]).startswith("selector")
    assert headroom.exempt_reason(devices[0]) is None


def test_hold_switch_and_cascode_on_one_drain_are_told_apart_by_source(devices):
    assert headroom.exempt_reason(devices[4]).startswith("MH1")
    assert headroom.exempt_reason(devices[5]) is None


def test_extracted_device_with_drain_and_source_swapped_is_found(devices):
    assert headroom.exempt_reason(devices[6]).startswith("MB5")


def test_dummy_with_every_terminal_on_one_net_is_not_judged(devices):
    assert headroom.exempt_reason(devices[7]).startswith("dummies")


@pytest.mark.parametrize("source_v, load_v, expected", [(0.076, 0.25, SOURCE), (0.25, 0.069, LOAD)])
def test_least_headroom_in_either_order(devices, source_v, load_v, expected):
    values = headroom.read_values(values_text({SOURCE: source_v, LOAD: load_v, CASCODE: 0.4, **OTHERS}))
    least, worst, judged = headroom.least_headroom(devices, values)
    assert worst.name == expected
    assert least == pytest.approx(min(source_v, load_v))
    assert judged == 3


def test_device_in_triode_by_mistake_sets_the_figure(devices):
    values = headroom.read_values(values_text({SOURCE: -0.02, LOAD: 0.3, CASCODE: 0.5, **OTHERS}))
    least, worst, _ = headroom.least_headroom(devices, values)
    assert (least, worst.name) == (-0.02, SOURCE)


def test_missing_value_fails(devices):
    values = headroom.read_values(values_text({SOURCE: 0.3, CASCODE_BIAS: -0.5}))
    with pytest.raises(MeasureError, match="no vsat"):
        headroom.least_headroom(devices, values)


@pytest.mark.parametrize("text", ["@n.x.y[vsat] = 0.1v\n", "vsat of n.x.y is 0.1\n", f"@{SOURCE}[vsat] = nan\n"])
def test_garbled_value_fails(text):
    with pytest.raises(MeasureError):
        headroom.read_values(text)


def test_listing_without_devices_fails():
    with pytest.raises(MeasureError, match="no PSP device"):
        headroom.read_listing("   120 : rdrive0 xpins.drive0 trim0 1k\n")


@pytest.mark.parametrize("drain, gate, source, expected", [
    ("xdut.xopen.vpg", "enable", "vdd", "MPG"),
    ("xdut.vdrv", "xdut.xopen.xstartup.enable_b", "0", "MDD"),
    ("xdut.xopen.xstartup.pullup", "0", "vdd", "MU"),
    ("xdut.xopen.xstartup.hold", "0", "xdut.xopen.xstartup.hh0", "MH0 and MH1"),
    ("xdut.xopen.xstartup.hold", "xdut.xopen.vpg", "vdd", None),
])
def test_power_down_switches_are_exempt_and_the_replica_source_is_judged(drain, gate, source, expected):
    device = headroom.Device("n.xdut.xopen.xstartup.x1.nsg13_hv_pmos", drain, gate, source)
    reason = headroom.exempt_reason(device)
    if expected is None:
        assert reason is None
    else:
        assert reason.startswith(expected)
