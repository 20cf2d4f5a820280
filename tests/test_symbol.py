import os
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
CASE = REPOSITORY / "tests" / "cases" / "doric_ref_pins.sch"
TOP_LEVEL = REPOSITORY / "spice" / "doric_ref.spice"

# Net that the test case places on each pin of the symbol
CASE_NETS = {
    "vdd": "supply",
    "vss": "ground",
    "vref": "reference",
    "enable": "power_up",
    "trim0": "ptat_lsb",
    "trim1": "ptat_b1",
    "trim2": "ptat_b2",
    "trim3": "ptat_b3",
    "trim4": "ptat_msb",
    "gain0": "gain_lsb",
    "gain1": "gain_b1",
    "gain2": "gain_b2",
    "gain3": "gain_b3",
    "gain4": "gain_msb",
}


def macro_pins():
    """Pins of the .subckt doric_ref line of the hand-written top level."""
    lines = [line.split() for line in TOP_LEVEL.read_text().splitlines()]
    declarations = [fields[2:] for fields in lines if fields[:2] == [".subckt", "doric_ref"]]
    assert len(declarations) == 1, f"{TOP_LEVEL} declares doric_ref {len(declarations)} times"
    return declarations[0]


def netlist_case(folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = [
        "xschem", "--rcfile", str(REPOSITORY / "xschem" / "xschemrc"), "-n", "-s", "-q", "-x",
        "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(folder), str(CASE),
    ]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = folder / "doric_ref_pins.spice"
    assert netlist.is_file(), "xschem wrote no netlist"
    # xschem continues a long instance line with '+'
    return netlist.read_text().replace("\n+", " ").splitlines()


def test_symbol_nets_follow_the_macro_pin_order(tmp_path):
    lines = netlist_case(tmp_path)
    instances = [line.split() for line in lines if line.startswith("xref ")]
    assert len(instances) == 1, lines
    instance = instances[0]
    assert instance[-1] == "doric_ref"
    expected = [CASE_NETS[pin] for pin in macro_pins()]
    assert instance[1:-1] == expected


def test_symbol_leaves_the_macro_to_the_spice_top_level(tmp_path):
    lines = netlist_case(tmp_path)
    assert not [line for line in lines if line.lower().startswith(".subckt doric_ref ")]


def test_case_names_every_macro_pin_once():
    pins = macro_pins()
    assert sorted(pins) == sorted(CASE_NETS)
    assert len(set(CASE_NETS.values())) == len(CASE_NETS)
