# ----------------------------------------------------------------------------
# tian_deck.py   Runs a loop deck that sources the double-injection fragment
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_loop_deck(folder: Path, text: str, sourcepath: bool = True):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / "loop.sp").write_text(text)

    # The deck is copied out of the repository, so only sourcepath can find the fragment
    if sourcepath:
        (folder / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{REPOSITORY}' )\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))

    result = subprocess.run(
        [ngspice, "-b", "loop.sp"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        timeout=30,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
