"""Magic's extracted netlist with the parallel MOS fingers of each device merged into one instance."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)$")


class MergeError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def read_mos(fields, where):
    """Nets, model and sizes of one extracted MOS line: X d g s b model name=value ..."""
    if len(fields) < 6:
        raise MergeError(f"{where}: too few fields for a MOS")
    drain, gate, source, bulk, model = fields[1:6]
    sizes = {}
    for word in fields[6:]:
        name, sign, value = word.partition("=")
        if not sign:
            raise MergeError(f"{where}: {word!r} is not name=value")
        if name != "pre_layout":
            sizes[name.lower()] = number(value, where)
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in sizes:
            raise MergeError(f"{where}: no {name}")
    return drain, gate, source, bulk, model, sizes


def merge(lines):
    """Lines of a flat extracted subcircuit, with each group of parallel MOS fingers as one instance.

    Fingers are parallel when they share gate, bulk, model and length and join
    the same two nets, in either order; each group's drain-side and
    source-side areas follow the group's first finger. A finger with every
    terminal on one net is a shorted dummy and is dropped, as LVS drops it.
    """
    groups = {}
    merged = []
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6 or fields[5] not in MOS_MODELS:
            if fields and fields[0].startswith("+"):
                raise MergeError(f"line {number_}: continuation lines are not read")
            merged.append(line)
            continue
        drain, gate, source, bulk, model, sizes = read_mos(fields, f"line {number_}")
        if drain == gate == source == bulk:
            continue
        key = (frozenset((drain, source)), gate, bulk, model, round(sizes["l"] * 1e9))
        if key not in groups:
            groups[key] = {"drain": drain, "source": source, "fingers": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            merged.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["drain"], group["source"])
        group["fingers"] += 1
        group["w"] += sizes["w"]
        group["ad"] += sizes["as" if flipped else "ad"]
        group["as"] += sizes["ad" if flipped else "as"]
        group["pd"] += sizes["ps" if flipped else "pd"]
        group["ps"] += sizes["pd" if flipped else "ps"]
        group["l"] = sizes["l"]
    if not groups:
        raise MergeError("no MOS device in the netlist")

    out = []
    for index, item in enumerate(merged):
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        _, gate, bulk, model, _ = item
        out.append(f"XM{index} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={group['w'] * 1e6:.6g}u l={group['l'] * 1e6:.6g}u ng={group['fingers']} "
                   f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g} "
                   f"pre_layout=0")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doric_ref.merge_fingers")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args(argv)
    source = Path(arguments.extracted)
    try:
        if not source.is_file():
            raise MergeError(f"{source}: no such netlist")
        lines = merge(source.read_text().splitlines())
    except MergeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.merged).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
