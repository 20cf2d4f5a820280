"""Magic's extracted netlist made ready for simulation.

Each device's parallel MOS fingers become one instance, dummies with every
terminal on one net are dropped, as LVS drops them, and every npn13G2 gets
the schematic's selft=0.
"""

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


def other_device(fields, where):
    """A kit device other than MOS: None for a shorted dummy, else its line, npn13G2 without self-heating."""
    names = [word for word in fields[1:] if "=" not in word]
    if len(names) < 2:
        raise MergeError(f"{where}: no nets and model in {' '.join(fields)!r}")
    nets, model = names[:-1], names[-1]
    if len(set(nets)) == 1:
        return None
    # The schematic's units run at 0.25 to 2 uA and heat nothing, and the
    # thermal node stalls the solver cold and at zero current.
    if model.lower() == "npn13g2" and not any(word.lower().startswith("selft=") for word in fields):
        fields = fields + ["selft=0"]
    return " ".join(fields)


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
        if fields and fields[0].startswith("+"):
            raise MergeError(f"line {number_}: continuation lines are not read")
        if not fields or fields[0][0] not in "xX":
            merged.append(line)
            continue
        if len(fields) < 6 or fields[5] not in MOS_MODELS:
            other = other_device(fields, f"line {number_}")
            if other:
                merged.append(other)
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
