"""Least vds - vdsat over the macro's MOS devices meant to be saturated, at one operating point."""

import fnmatch
import math
import os
import re
import sys
from dataclasses import dataclass

from doric_ref.measure import MeasureError, check_first_analysis_at
from doric_ref.ngspice import BenchError, macro_deck, run_folder, simulate

# TRIODE OR OFF BY DESIGN
# Matched on the block's instance, then the drain, gate and source nets, so
# that a rule holds on an extracted block, whose devices are renumbered but
# whose nets keep the schematic's names. Extraction does not keep drain and
# source apart, so either order matches. A net on a port of the block takes
# the name of the net outside it.
EXEMPT = (
    ("xtrim", "*", "*", "*", "selector switches carry no current, and the code inverters are logic"),
    ("xgain", "*", "*", "*", "gain selector switches carry no current, and the gain inverters are logic"),
    ("xbuffer", "ncasc_low", "ncasc", "*", "MB5 biases the NMOS cascodes as a resistor, in triode"),
    ("xbuffer", "pcasc_high", "pcasc", "*", "MB8 biases the PMOS cascodes as a resistor, in triode"),
    ("xbuffer", "hold", "*", "*", "MEP and MEN form the hold inverter, logic"),
    ("xbuffer", "stage1", "*", "vdd", "MH1 holds the output stage off, off once released"),
    ("xbuffer", "*", "hold", "*", "MH2 holds vref at 0 V, off once released"),
    ("xstartup", "kick", "sense", "*", "MN2 holds kick low while the core runs, in triode"),
    ("xstartup", "pullup", "0", "*", "MU is the weak pull-up of kick, in triode"),
    ("xstartup", "vpg", "kick", "*", "MK is off once the core runs"),
    ("xstartup", "rs", "*", "*", "MRT feeds the ready replica, in triode while ready"),
    ("xstartup", "hold", "rd", "*", "MRM pulls hold low, in triode while ready"),
    ("xstartup", "hh*", "*", "*", "MH0 and MH1 are the core-free pull-up of hold, in triode while ready"),
    ("xstartup", "ready", "hold", "*", "MIP and MIN form the ready inverter, logic"),
    ("xstartup", "enable_b", "enable", "*", "MEP and MEN form the enable inverter, logic"),
    ("xstartup", "vpg", "enable", "*", "MPG holds vpg at vdd in power-down, off while enabled"),
    ("xstartup", "hold", "enable", "*", "MHE lifts hold in power-down, off while enabled"),
    ("xstartup", "vdrv", "enable_b", "*", "MDD empties the driver's gate in power-down, off while enabled"),
    ("xstartup", "kick", "enable_b", "*", "MUE passes the kick pull-up, in triode, and MKD holds kick low in power-down"),
)

# n.xdut.xopen.xcore.xmpa.nsg13_hv_pmos d g s b model ...
LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(n\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
VALUE_LINE = re.compile(r"^@(n\.\S+)\[vsat\]\s*=\s*(\S+)\s*$")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str

    @property
    def block(self):
        parts = self.name.split(".")
        return parts[3] if len(parts) > 4 else ""


def local_net(node):
    return node.split(".")[-1]


def read_listing(text):
    """PSP devices of an expanded ngspice listing, with their drain and gate nets."""
    devices = []
    for line in text.splitlines():
        match = LISTING_LINE.match(line)
        if match and "psp" in match.group(6):
            devices.append(Device(*match.group(1, 2, 3, 4)))
    if not devices:
        raise MeasureError("the listing holds no PSP device")
    return devices


def exempt_reason(device, rules=EXEMPT):
    if device.drain == device.gate == device.source:
        return "dummies, with every terminal on one net"
    nets = [local_net(device.drain), local_net(device.gate), local_net(device.source)]
    for block, *patterns, reason in rules:
        if device.block != block:
            continue
        if all(map(fnmatch.fnmatchcase, nets, patterns)) or all(map(fnmatch.fnmatchcase, nets[::-1], patterns)):
            return reason
    return None


def read_values(text):
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = VALUE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable value line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"unreadable value line {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)}: vsat is not finite")
        values[match.group(1)] = value
    return values


def least_headroom(devices, values, rules=EXEMPT):
    """(least vsat, its device, count of devices judged) over the devices meant to be saturated."""
    judged = [device for device in devices if exempt_reason(device, rules) is None]
    if not judged:
        raise MeasureError("no device is meant to be saturated")
    missing = [device.name for device in judged if device.name not in values]
    if missing:
        raise MeasureError(f"no vsat for {len(missing)} devices, first {missing[0]}")
    worst = min(judged, key=lambda device: values[device.name])
    return values[worst.name], worst, len(judged)


# BENCH

def main():
    folder = run_folder()

    # DEVICES
    # batch ngspice stops a deck that runs no analysis
    simulate(folder, "listing", macro_deck("operating point, device listing", "op\nlisting e > listing.txt"))
    devices = read_listing((folder / "listing.txt").read_text())

    # OPERATING POINT
    # Only the judged devices are printed: ngspice reads the brackets of a
    # vector instance's name (doric_gain's tree) as an index and stops.
    judged = [device for device in devices if exempt_reason(device) is None]
    prints = "\n".join(f"print @{device.name}[vsat] >> vsat.txt" for device in judged)
    log = simulate(folder, "operating_point", macro_deck("operating point, vds less vdsat", "op\n" + prints))
    if "SIGNOFF_TEMP" not in os.environ:
        raise BenchError("SIGNOFF_TEMP not set: run under signoff")
    check_first_analysis_at(log, float(os.environ["SIGNOFF_TEMP"]), "operating_point.log")
    values = read_values((folder / "vsat.txt").read_text())

    headroom, worst, judged = least_headroom(devices, values)
    reasons = [exempt_reason(device) for device in devices]
    for reason in dict.fromkeys(reason for reason in reasons if reason):
        print(f"not judged, {reasons.count(reason)} devices: {reason}")
    ranked = sorted((values[device.name], device.name) for device, reason in zip(devices, reasons) if not reason)
    for value, name in ranked[:5]:
        print(f"lowest: {name} at {value:.4f} V")
    print(f"saturated_devices = {judged}")
    print(f"vsat_min_v = {headroom:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
