# ----------------------------------------------------------------------------
# test_loop_top.py   Checks of the generated open-loop top level
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
GENERATOR = Path("benches") / "loop_top.tcl"
TOP = Path("circuit") / "cirque_excite.sp"
COMMITTED = REPOSITORY / "benches" / "loop_top.sp"
CORE_LINE = "xcore   AVDD AVSS VIN SENSE X ZOUT VREF VBP VCP VCN VBN         excite_core\n"
INSTANCE = re.compile(r"^\s*x\w+\s", re.IGNORECASE)
TIMEOUT = 30


def generate(root: Path, target: Path):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    return subprocess.run(
        [tclsh, str(root / GENERATOR), str(target)],
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )


def copy_tree(folder: Path):
    root = folder / "tree"
    for part in ("circuit", "benches"):
        shutil.copytree(REPOSITORY / part, root / part)
    return root


def top_level_lines(text: str):
    body = text.split("\n.ends", 1)[0].split("\n")
    start = next(index for index, line in enumerate(body) if line.lower().startswith(".subckt cirque_excite "))
    return body[start + 1:]


# ----------------------------------------------------------------------------
# Committed file
# ----------------------------------------------------------------------------

def test_committed_file_is_current(tmp_path):
    target = tmp_path / "loop_top.sp"
    result = generate(REPOSITORY, target)

    assert result.returncode == 0, result.stderr
    assert target.read_bytes() == COMMITTED.read_bytes()


def test_only_sense_is_replaced(tmp_path):
    target = tmp_path / "loop_top.sp"
    assert generate(REPOSITORY, target).returncode == 0

    source_lines = top_level_lines((REPOSITORY / TOP).read_text())
    generated = target.read_text()
    generated_instances = [line for line in generated.split("\n") if INSTANCE.match(line)]
    source_instances = [line for line in source_lines if INSTANCE.match(line)]

    assert generated.count("tian_x") == 1
    assert not re.search(r"^\s*\.(subckt|ends)", generated, re.IGNORECASE | re.MULTILINE)
    assert len(generated_instances) == len(source_instances)

    for before, after in zip(source_instances, generated_instances):
        if before.lower().startswith("xcore "):
            words_before = before.split()
            words_after = after.split()
            assert words_before[4] == "SENSE"
            assert words_after[4] == "tian_x"
            assert words_after[:4] + words_after[5:] == words_before[:4] + words_before[5:]
        else:
            assert after == before

    # SENSE stays on the ladder tap and its wiring capacitance
    def sense_pins(lines):
        return sum(line.split(";")[0].split().count("SENSE") for line in lines)

    assert sense_pins(generated_instances) == sense_pins(source_instances) - 1


# ----------------------------------------------------------------------------
# Faulty top levels
# ----------------------------------------------------------------------------

def test_copied_tree_generates(tmp_path):
    root = copy_tree(tmp_path)
    target = tmp_path / "loop_top.sp"
    result = generate(root, target)

    assert result.returncode == 0, result.stderr
    assert target.read_bytes() == COMMITTED.read_bytes()


@pytest.mark.parametrize(
    "replacement",
    [
        CORE_LINE.replace("VIN SENSE X", "VIN X X"),
        CORE_LINE.replace("VIN SENSE X", "SENSE VIN X"),
        CORE_LINE + CORE_LINE,
        "",
    ],
    ids=["inn_on_x", "inputs_swapped", "two_cores", "no_core"],
)
def test_faulty_top_level_fails(tmp_path, replacement):
    root = copy_tree(tmp_path)
    top = root / TOP
    text = top.read_text()
    assert text.count(CORE_LINE) == 1
    top.write_text(text.replace(CORE_LINE, replacement))

    target = tmp_path / "loop_top.sp"
    result = generate(root, target)

    assert result.returncode != 0
    assert result.stderr.startswith("loop_top: "), result.stderr
    assert not target.exists()
