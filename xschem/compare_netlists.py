#!/usr/bin/env python3
import re
import sys
from collections import Counter

VECTOR_NAME = re.compile(r"^(\S+?)\[(\d+)\]$")


def read(path):
    text = open(path).read().replace("\n+", " ")
    header, devices = [], []
    for line in text.splitlines():
        if not line.strip() or line.startswith("**"):
            continue
        if line.startswith((".subckt", "*.PININFO", ".ends")):
            header.append(" ".join(line.split()))
        elif not line.startswith(("*", ".")):
            devices.append(line.split())
    return header, devices


def flatten_vector_names(devices):
    """XQ2[7] becomes XQ207 when the widest index of XQ2 has two digits, as a flat schematic names it."""
    widths = {}
    for fields in devices:
        match = VECTOR_NAME.match(fields[0])
        if match:
            widths[match.group(1)] = max(widths.get(match.group(1), 1), len(match.group(2)))
    renamed = []
    for fields in devices:
        match = VECTOR_NAME.match(fields[0])
        if match:
            base, index = match.groups()
            fields = [base + index.zfill(widths[base])] + fields[1:]
        renamed.append(" ".join(fields))
    return renamed


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: compare_netlists.py OLD.spice NEW.spice")
    old_header, old_devices = read(sys.argv[1])
    new_header, new_devices = read(sys.argv[2])
    old = Counter(" ".join(fields) for fields in old_devices)
    new = Counter(flatten_vector_names(new_devices))
    print(f"{sys.argv[1]}: {sum(old.values())} device lines, {sys.argv[2]}: {sum(new.values())}")

    different = old_header != new_header
    if different:
        print("- " + "\n- ".join(old_header))
        print("+ " + "\n+ ".join(new_header))
    for line in sorted(old - new):
        print("-", line)
    for line in sorted(new - old):
        print("+", line)
    different = different or old != new
    print("different" if different else "identical")
    sys.exit(1 if different else 0)


if __name__ == "__main__":
    main()
