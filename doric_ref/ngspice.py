"""ngspice runs of command benches, in signoff's run folder."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|no convergence", re.IGNORECASE)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
ROOT = Path(__file__).resolve().parent.parent

# The macro at the trim code, loaded and driven as in the plain decks
MACRO_DECK = """doric-ref {title}
.include {header}
.include {netlist}
.include {root}/spice/doric_ref.spice
.include {root}/benches/fixture.spice
{settings}

vsupply supply 0 {supply}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code={code} gain={gain}

.control
{control}
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def run_folder():
    missing = [name for name in ENVIRONMENT if name not in os.environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


def macro_deck(title, control, settings=".options method=gear reltol=1e-4", supply="{vdd}", code="16", gain="16"):
    """A deck of the whole macro through signoff's header and netlists."""
    return MACRO_DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=ROOT, settings=settings, supply=supply, code=code, gain=gain, control=control)


def simulate(folder, name, text):
    """Runs one deck and returns its log; any error line fails the run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck.name} ({failed[0] if failed else result.returncode}), see {name}.log")
    return log
