"""ngspice runs of command benches, in signoff's run folder."""

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small|no convergence", re.IGNORECASE)
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


class BenchError(RuntimeError):
    pass


def run_folder():
    missing = [name for name in ENVIRONMENT if name not in os.environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run under signoff")
    return Path(os.environ["SIGNOFF_DIR"])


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
