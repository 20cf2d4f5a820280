import subprocess
import sys
from pathlib import Path

XSCHEM = Path(__file__).resolve().parent.parent / "xschem"


def test_trim_schematic_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(XSCHEM / "gen" / "doric_trim_gen.py"), str(tmp_path)], check=True)
    assert (tmp_path / "doric_trim.sch").read_text() == (XSCHEM / "doric_trim.sch").read_text()
