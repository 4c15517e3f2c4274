# ----------------------------------------------------------------------------
# test_model.py   Real-number model and its testbench, known answers
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "model"
MODEL = REPOSITORY / "model" / "cirque_excite.sv"
TESTBENCH = REPOSITORY / "model" / "tb_cirque_excite.sv"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def build(folder: Path, case: str | None, sources=(MODEL, TESTBENCH)):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    if case is not None:
        shutil.copy(CASES / case, folder / "cirque_excite_params.svh")
    simulation = folder / "simulation.vvp"
    result = subprocess.run(
        [iverilog, "-g2012", "-I", str(folder), "-o", str(simulation), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    return result, simulation


def run(simulation: Path, *plusargs: str):
    vvp = shutil.which("vvp")
    assert vvp, "vvp is not on PATH"
    result = subprocess.run([vvp, "-n", str(simulation), *plusargs], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def run_case(folder: Path, case: str, *plusargs: str):
    built, simulation = build(folder, case)
    assert built.returncode == 0, built.stdout + built.stderr
    result, figures = run(simulation, *plusargs)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-2:][0] == "tb_cirque_excite: PASS"
    return figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# R_SEL = 10 kOhm x (1 + (code - 16) / 80), 200 mV peak
@pytest.mark.parametrize("code, amplitude_ua", [(16, 20.0), (0, 25.0), (31, 16.842)])
def test_amplitude_follows_code(tmp_path, code, amplitude_ua):
    figures = run_case(tmp_path, "flat.svh", f"+code={code}", "+rload_ohm=0")

    assert figures["amplitude_ua"] == pytest.approx(amplitude_ua, abs=0.002)
    assert figures["phase_deg"] == pytest.approx(0.0, abs=0.05)
    assert figures["offset_ua"] == pytest.approx(0.0, abs=1e-9)


def test_double_pole_at_its_frequency(tmp_path):
    figures = run_case(tmp_path, "double_pole.svh", "+freq_hz=1e6", "+rload_ohm=0")

    assert figures["amplitude_ua"] == pytest.approx(10.0, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(-90.0, abs=0.05)


# the zero's sign shows in the phase alone
@pytest.mark.parametrize("case, phase_deg", [("zero_lead.svh", -45.0), ("zero_lag.svh", -135.0)])
def test_zero_on_either_side(tmp_path, case, phase_deg):
    figures = run_case(tmp_path, case, "+freq_hz=1e6", "+rload_ohm=0")

    assert figures["amplitude_ua"] == pytest.approx(14.142, abs=0.01)
    assert figures["phase_deg"] == pytest.approx(phase_deg, abs=0.05)


def test_output_impedance_offset_and_load(tmp_path):
    figures = run_case(tmp_path, "double_pole.svh", "+rload_ohm=1e3")

    continuous_kohm = 300.0 / math.sqrt(1 + (2 * math.pi * 1e6 * 300e3 * 100e-15) ** 2)
    assert continuous_kohm == pytest.approx(294.81, abs=0.01)
    assert figures["zout_1meg_kohm"] == pytest.approx(294.64, abs=0.02)
    assert figures["zout_1meg_phase_deg"] == pytest.approx(-10.67, abs=0.02)
    assert figures["offset_ua"] == pytest.approx(0.5, abs=1e-4)
    assert figures["amplitude_ua"] == pytest.approx(19.736, abs=0.005)


# VIN at a rail into 1 kOhm, and IOUT open at either peak
def test_bound_and_open_load(tmp_path):
    figures = run_case(tmp_path, "bound.svh", "+rload_ohm=1e3")

    assert figures["clip_source_ua"] == pytest.approx(40.0 / (1 + 1 / 300), abs=1e-4)
    assert figures["clip_source_ua"] == pytest.approx(39.8671, abs=1e-4)
    assert figures["clip_sink_ua"] == pytest.approx(-41.8605, abs=1e-4)
    assert figures["open_high_v"] == pytest.approx(1.28571, abs=1e-4)
    assert figures["open_low_v"] == pytest.approx(-1.41667, abs=1e-4)
    assert figures["amplitude_ua"] == pytest.approx(20.0 / (1 + 1 / 300), abs=0.005)


# the bound and the window leave a sine inside them untouched
def test_bound_leaves_the_sine(tmp_path):
    figures = run_case(tmp_path, "flat.svh", "+code=0", "+rload_ohm=0")

    assert figures["amplitude_ua"] == pytest.approx(25.0, abs=0.002)
    assert figures["clip_source_ua"] == pytest.approx(40.0, abs=1e-4)
    assert figures["open_high_v"] == pytest.approx(1.5, abs=1e-3)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_parameter_file_fails(tmp_path):
    built, _ = build(tmp_path, None)
    assert built.returncode != 0
    assert "cirque_excite_params.svh" in built.stdout + built.stderr


def test_missing_parameter_fails(tmp_path):
    built, _ = build(tmp_path, "no_gain.svh")
    assert built.returncode != 0


def test_parameter_that_is_not_finite_fails(tmp_path):
    built, simulation = build(tmp_path, "not_finite.svh")
    assert built.returncode == 0, built.stdout + built.stderr

    result, figures = run(simulation)
    assert result.returncode != 0
    assert "amplitude_ua" not in figures
    assert "PASS" not in result.stdout


# 10 kOhm on 100 fF would ring at a 1 ns step
@pytest.mark.parametrize(
    "case, plusarg",
    [
        ("flat.svh", "+code=32"),
        ("flat.svh", "+freq_hz=0"),
        ("flat.svh", "+freq_hz=20e6"),
        ("flat.svh", "+rload_ohm=-5"),
        ("double_pole.svh", "+rload_ohm=10e3"),
        ("flat.svh", "+rload_ohm=30e3"),
    ],
)
def test_settings_out_of_range_fail(tmp_path, case, plusarg):
    built, simulation = build(tmp_path, case)
    assert built.returncode == 0, built.stdout + built.stderr

    result, figures = run(simulation, plusarg)
    assert result.returncode != 0
    assert "amplitude_ua" not in figures


# an unknown trim bit, a low supply or no bias current reads NaN
def test_output_is_nan_outside_its_conditions(tmp_path):
    built, simulation = build(tmp_path, None, (MODEL, CASES / "unknown_trim.sv"))
    assert built.returncode == 0, built.stdout + built.stderr

    result, figures = run(simulation)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures == {
        "unknown_trim_nan": 1,
        "known_trim_nan": 0,
        "low_supply_nan": 1,
        "no_bias_nan": 1,
    }
