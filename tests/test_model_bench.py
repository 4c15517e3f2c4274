# ----------------------------------------------------------------------------
# test_model_bench.py   The model bench fails when a run fails
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]


def run_bench(folder: Path, header: str, drop: str | None = None):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=header,
        SIGNOFF_NETLIST="* no cells\n",
        SIGNOFF_DIR=str(folder),
        SIGNOFF_VDD="3.3",
        SIGNOFF_TEMP="27",
        SIGNOFF_CORNER="typical",
    )
    if drop is not None:
        del environment[drop]
    return subprocess.run(
        [tclsh, "benches/model.tcl"], cwd=REPOSITORY, env=environment, capture_output=True, text=True
    )


# no device models and no cells: ngspice cannot build the driver
def test_failed_simulation_exits_nonzero(tmp_path):
    result = run_bench(tmp_path, ".include /nonexistent/models.lib\n.param vdd=3.3\n")

    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "model:" in result.stderr


def test_missing_environment_exits_nonzero(tmp_path):
    result = run_bench(tmp_path, ".param vdd=3.3\n", drop="SIGNOFF_DIR")

    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
