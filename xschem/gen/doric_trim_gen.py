#!/usr/bin/env python3
import sys
from pathlib import Path

SEGMENTS = 31
LEVELS = 5

RES_W, RES_L = "4u", "3.58u"
SWITCH_W, SWITCH_L = "1u", "0.45u"
INV_NMOS_W, INV_PMOS_W, INV_L = "0.5u", "1u", "0.45u"

RES_REASON = "W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching"
SWITCH_REASON = "W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold"
INV_REASON = "L=0.45u: drives switch gates only, no load current"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label_count = 0

    def text(self, words, x, y):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def label(self, x, y, net, left):
        self.label_count += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} sig_type=std_logic lab={net}}}")

    def device(self, symbol, x, y, attributes):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")

    def nmos(self, name, x, y, drain, gate, source, body, w, l, reason):
        self.device("sg13g2_pr/sg13_hv_nmos.sym", x, y,
                    f"name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_nmos spiceprefix=X")
        self.label(x + 20, y - 30, drain, False)
        self.label(x - 20, y, gate, True)
        self.label(x + 20, y + 30, source, False)
        self.label(x + 20, y, body, False)
        self.text(reason, x + 180, y - 10)

    def pmos(self, name, x, y, drain, gate, source, body, w, l, reason):
        self.device("sg13g2_pr/sg13_hv_pmos.sym", x, y,
                    f"name={name} l={l} w={w} ng=1 m=1 model=sg13_hv_pmos spiceprefix=X")
        self.label(x + 20, y + 30, drain, False)
        self.label(x - 20, y, gate, True)
        self.label(x + 20, y - 30, source, False)
        self.label(x + 20, y, body, False)
        self.text(reason, x + 180, y - 10)

    def rppd(self, name, x, y, plus, minus, reason):
        self.device("sg13g2_pr/rppd.sym", x, y,
                    f"name={name} w={RES_W} l={RES_L} model=rppd body=vss spiceprefix=X b=0 m=1")
        self.label(x, y - 30, plus, False)
        self.label(x, y + 30, minus, False)
        self.text(reason, x + 180, y - 10)

    def wire_load(self, name, x, y, net, value, reason):
        self.device("sg13g2_pr/cap_cpara.sym", x, y, f"name={name} model=cparasitic C={value} spiceprefix=X")
        self.label(x, y - 30, net, False)
        self.label(x, y + 30, "vss", False)
        self.text(reason, x + 180, y - 10)

    def port(self, kind, x, y, number, net):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{number} lab={net}}}")


def tap_net(index):
    if index == 0:
        return "bot"
    if index == SEGMENTS:
        return "top"
    return f"t{index}"


def node_net(level, index):
    if level == LEVELS - 1:
        return "tap"
    return f"sel{level}_{index}"


def main(path):
    sheet = Sheet()

    sheet.text("Written by xschem/gen/doric_trim_gen.py, not by hand", -600, -1100)

    # PORTS
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "top"), ("iopin", "bot"), ("opin", "tap")]
    ports += [("ipin", f"trim{bit}") for bit in range(LEVELS)]
    for number, (kind, net) in enumerate(ports, start=1):
        sheet.port(kind, -600, -1000 + 20 * number, number, net)

    # LADDER
    sheet.text("Ladder of 31 equal rppd segments, tap 0 at bot and tap 31 at top", -60, -180)
    for segment in range(1, SEGMENTS + 1):
        sheet.rppd(f"R{segment}", 0, segment * 100, tap_net(segment), tap_net(segment - 1), RES_REASON)

    # SELECTOR TREE
    sheet.text("Selector tree, level k switched by trimk (odd inputs) and trimk_b (even inputs)", 600, -180)
    letters = "ABCDE"
    for level in range(LEVELS):
        inputs = 2 ** (LEVELS - level)
        for index in range(inputs):
            source = tap_net(index) if level == 0 else node_net(level - 1, index)
            gate = f"trim{level}" if index % 2 else f"trim{level}_b"
            spacing = 100 * 2 ** level
            y = index * spacing + spacing // 2
            sheet.nmos(f"M{letters[level]}{index}", 700 + 700 * level, y, source, gate,
                       node_net(level, index // 2), "vss", SWITCH_W, SWITCH_L, SWITCH_REASON)

    # COMPLEMENTS
    sheet.text("Complements of the trim bits", 4300, -180)
    for bit in range(LEVELS):
        y = 250 * bit + 100
        sheet.pmos(f"MP{bit}", 4300, y - 50, f"trim{bit}_b", f"trim{bit}", "vdd", "vdd",
                   INV_PMOS_W, INV_L, INV_REASON)
        sheet.nmos(f"MN{bit}", 4300, y + 50, f"trim{bit}_b", f"trim{bit}", "vss", "vss",
                   INV_NMOS_W, INV_L, INV_REASON)

    # WIRE LOADS
    sheet.text("Wire loads until the cell is drawn", 4300, 1400)
    sheet.wire_load("C1", 4300, 1500, "top", "20f", "C=20f: route to the core")
    sheet.wire_load("C2", 4300, 1620, "bot", "20f", "C=20f: route to the core")
    sheet.wire_load("C3", 4300, 1740, "tap", "10f", "C=10f: route to the buffer gate")

    with open(path, "w") as handle:
        handle.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
    main(folder / "doric_trim.sch")
