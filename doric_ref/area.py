"""Areas of the drawn cells from their signoff reports, and estimates of the others from their devices."""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORTS = ROOT / "build" / "signoff"
DRAWN = ("doric_buffer", "doric_core", "doric_ota")
REFERENCE = "doric_buffer"

# DEVICE FOOTPRINTS
# Each finger of an sg13_hv MOS gets a contacted diffusion strip of 0.6 um on
# either side and 0.25 um of enclosure on each end of its width. rppd gets
# its two heads and cap_cmim its plate margin. npn13G2 with Nx=1 is the
# kit's reference cell (sg13g2_pr.gds, cell npn13G2: 6.7 x 7.11 um).
DIFFUSION_UM = 0.6
ENCLOSURE_UM = 0.25
RPPD_WIDTH_UM = 0.4
RPPD_HEADS_UM = 1.2
CMIM_MARGIN_UM = 0.6
NPN_CELL_UM2 = 6.7 * 7.11

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3, "": 1e6}
VALUE = re.compile(r"^([+-]?\d+\.?\d*(?:[eE][+-]?\d+)?)([fpnum]?)$")


class AreaError(ValueError):
    pass


def micrometres(text, where):
    match = VALUE.match(text.strip())
    if not match:
        raise AreaError(f"{where}: unreadable length {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            found[name.lower()] = value
    return found


def length(values, name, where):
    if name not in values:
        raise AreaError(f"{where}: no {name}")
    return micrometres(values[name], where)


def footprint_um2(line, where):
    """Footprint of one device line of an xschem netlist, in um2."""
    words = line.split()
    model = next((word for word in words[1:] if "=" not in word and word in MODELS), None)
    if model is None:
        other = [word for word in words[1:] if "=" not in word]
        raise AreaError(f"{where}: no known device model in {line.strip()!r} (last net or model {other[-1:]})")
    values = parameters(words)
    multiplier = int(values.get("m", "1"))
    return MODELS[model](values, where) * multiplier


def mos(values, where):
    width, gate = length(values, "w", where), length(values, "l", where)
    fingers = int(values.get("ng", "1"))
    if fingers < 1:
        raise AreaError(f"{where}: ng={fingers}")
    finger_width = width / fingers + 2 * ENCLOSURE_UM
    run = fingers * gate + (fingers + 1) * DIFFUSION_UM
    return finger_width * run


def rppd(values, where):
    return (length(values, "w", where) + RPPD_WIDTH_UM) * (length(values, "l", where) + RPPD_HEADS_UM)


def cmim(values, where):
    return (length(values, "w", where) + CMIM_MARGIN_UM) * (length(values, "l", where) + CMIM_MARGIN_UM)


def npn(values, where):
    emitters = int(values.get("nx", "1"))
    return NPN_CELL_UM2 * emitters


def ignored(values, where):
    return 0.0


MODELS = {"sg13_hv_nmos": mos, "sg13_hv_pmos": mos, "rppd": rppd, "cap_cmim": cmim, "npn13G2": npn,
          "cparasitic": ignored}


def device_area_um2(netlist):
    """Sum of device footprints of the first .subckt in an xschem netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise AreaError(f"{path}: no such netlist")
    total, count, inside = 0.0, 0, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.lower().startswith(".subckt"):
            inside = True
            continue
        if text.lower().startswith(".ends"):
            break
        if not inside or not text or text.startswith("*"):
            continue
        if text[0] in "xX":
            total += footprint_um2(text, f"{path}:{number}")
            count += 1
        elif not text.startswith("."):
            raise AreaError(f"{path}:{number}: not a subcircuit instance: {text!r}")
    if count == 0:
        raise AreaError(f"{path}: no devices")
    return total


def drawn_area_um2(report, cell=REFERENCE):
    path = Path(report)
    if not path.is_file():
        raise AreaError(f"{path}: no signoff report of {cell}; run signoff on signoff/{cell}.toml")
    try:
        figures = json.loads(path.read_text())["figures"]
        return float(figures[f"{cell}.area_um2"])
    except (KeyError, TypeError, ValueError, json.JSONDecodeError) as error:
        raise AreaError(f"{path}: no {cell}.area_um2 figure ({error})") from None


def estimate(cells, folder, drawn):
    """Each cell's device area, and its drawn area or that area scaled by the reference cell's ratio.

    drawn maps each drawn cell to its area from signoff; the reference cell
    must be among them.
    """
    if REFERENCE not in drawn:
        raise AreaError(f"no drawn area of {REFERENCE}, whose ratio scales the estimates")
    ratio = drawn[REFERENCE] / device_area_um2(Path(folder) / f"{REFERENCE}.spice")
    rows = []
    for cell in cells:
        devices = device_area_um2(Path(folder) / f"{cell}.spice")
        rows.append((cell, devices, drawn.get(cell, devices * ratio)))
    return ratio, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doric_ref.area")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "xschem"))
    parser.add_argument("--reports", default=str(REPORTS), help="folder of the signoff runs")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        drawn = {cell: drawn_area_um2(Path(arguments.reports) / cell / "report.json", cell)
                 for cell in DRAWN if cell in arguments.cells}
        ratio, rows = estimate(arguments.cells, arguments.netlists, drawn)
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"drawn {REFERENCE} over its device footprints: {ratio:.2f}")
    print(f"{'cell':16s} {'devices um2':>12s} {'area um2':>10s}  source")
    total = 0.0
    for cell, devices, area in rows:
        source = "drawn, signoff" if cell in DRAWN else "estimate"
        print(f"{cell:16s} {devices:12.0f} {area:10.0f}  {source}")
        total += area
    print(f"{'total':16s} {'':12s} {total:10.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
