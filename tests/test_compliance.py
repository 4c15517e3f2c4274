# ----------------------------------------------------------------------------
# test_compliance.py   Known-answer checks of the compliance measurement
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
FIGURE = re.compile(r"^\s*zmin_ohm\s*=\s*(\S+)\s*$")


def run_deck(folder: Path, k: str, g0: str = "5u"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    text = (CASES / "compliance_known.sp").read_text()
    for old, new in ((".param k = 0.5", f".param k = {k}"), (".param g0 = 5u", f".param g0 = {g0}")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / "deck.sp").write_text(text)

    # The deck is copied out of the repository, so only sourcepath can find the script
    (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{REPOSITORY}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(
        [ngspice, "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True
    )
    values = [float(match.group(1)) for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    return result, values


# the least impedance at either end of the window, none past it, and a
# conductance half as large reads twice the impedance
@pytest.mark.parametrize(
    "k, g0, zmin_ohm",
    [("0.5", "5u", 133.3e3), ("-0.5", "5u", 133.3e3), ("0", "5u", 200e3), ("0.5", "2.5u", 266.7e3)],
)
def test_least_impedance_known_answer(tmp_path, k, g0, zmin_ohm):
    result, values = run_deck(tmp_path, k, g0)

    assert result.returncode == 0, result.stdout + result.stderr
    assert len(values) == 1
    assert values[0] == pytest.approx(zmin_ohm, rel=0.02)
