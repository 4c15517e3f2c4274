# ----------------------------------------------------------------------------
# test_model_fit.py   Closed-loop and output impedance fits, known answers
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
FIT = REPOSITORY / "benches" / "model_fit.tcl"


def frequencies():
    return [10 ** (3 + k / 20) for k in range(81)]


def write_response(path: Path, values, garble=None):
    lines = []
    for frequency, value in values:
        lines.append(f"{frequency:.8e} {value.real:.10e} {frequency:.8e} {value.imag:.10e}")
    if garble is not None:
        lines[garble[0]] = garble[1]
    path.write_text("\n".join(lines) + "\n")


def loop_response(gain, a1, a2, b1, bump=None):
    values = []
    for index, frequency in enumerate(frequencies()):
        s = 2j * math.pi * frequency
        value = gain * (1 + b1 * s) / (1 + a1 * s + a2 * s * s)
        if bump is not None and index == bump:
            value *= 1.02
        values.append((frequency, value))
    return values


# a script file, because tclsh reading stdin goes on after an error
def fit(procedure: str, path: Path, *settings: float):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    script = path.parent / "fit.tcl"
    script.write_text(
        f"source {{{FIT}}}\n"
        f"set result [model_fit::{procedure} [model_fit::read_response {{{path}}}] {' '.join(map(str, settings))}]\n"
        "dict for {name value} $result { puts \"$name = $value\" }\n"
    )
    result = subprocess.run([tclsh, str(script)], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result, values


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

# a zero on either side that the response needs, so the fit keeps it
@pytest.mark.parametrize(
    "a1, a2, b1",
    [
        (40e-9, 2e-16, -20e-9),
        (150e-9, 2e-15, 100e-9),
    ],
)
def test_closed_loop_known_answer(tmp_path, a1, a2, b1):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, a1, a2, b1))

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode == 0, result.stderr
    assert values["gain"] == pytest.approx(99.8e-6, rel=1e-4)
    assert values["f_loop_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(a2)), rel=0.03)
    assert values["q_loop"] == pytest.approx(math.sqrt(a2) / a1, rel=0.03)
    assert values["t_zero_s"] == pytest.approx(b1, rel=0.02)
    assert values["error_pct"] <= 0.1


# a zero of 1.6 ns hardly shows below 4.5 MHz, so the simplest fit drops it
def test_weak_zero_is_dropped(tmp_path):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, 25.2e-9, 1.19e-18, -1.6e-9))

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode == 0, result.stderr
    assert values["t_zero_s"] == pytest.approx(0.0, abs=0.11e-9)
    assert values["error_pct"] <= 0.1


# a 2% point in the middle or at the top of the band must show as misfit
@pytest.mark.parametrize("bump", [50, 72])
def test_closed_loop_reports_misfit(tmp_path, bump):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, 27e-9, 3.5e-17, 0.0, bump=bump))

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode == 0, result.stderr
    assert 1.0 < values["error_pct"] < 2.5


# a strong doublet with its zero at 5 us lies past the grid and is missed
# by far more than the bound
def test_response_past_the_grid_fails(tmp_path):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, 7e-6, 2e-13, 5e-6))

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode != 0
    assert "more than 2.5%" in result.stderr
    assert values == {}


def test_unstable_response_fails(tmp_path):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, -27e-9, 3.5e-17, 0.0))

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode != 0
    assert values == {}


# ----------------------------------------------------------------------------
# Output impedance
# ----------------------------------------------------------------------------

def test_output_impedance_known_answer(tmp_path):
    path = tmp_path / "admittance.dat"
    values = [(f, complex(1 / 300e3, 2 * math.pi * f * 90e-15)) for f in frequencies()]
    write_response(path, values)

    result, fitted = fit("output_impedance", path, 1e6)
    assert result.returncode == 0, result.stderr
    assert fitted["r_out_ohm"] == pytest.approx(300e3, rel=1e-6)
    assert fitted["c_out_f"] == pytest.approx(90e-15, rel=1e-4)


def test_negative_conductance_fails(tmp_path):
    path = tmp_path / "admittance.dat"
    values = [(f, complex(-1 / 300e3, 2 * math.pi * f * 90e-15)) for f in frequencies()]
    write_response(path, values)

    result, fitted = fit("output_impedance", path, 1e6)
    assert result.returncode != 0
    assert fitted == {}


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "garble",
    [
        (5, "1e4 0.5 1e4"),
        (5, "1e4 abc 1e4 0.1"),
        (5, "1e4 nan 1e4 0.1"),
        (5, "1e4 0.5 2e4 0.1"),
    ],
)
def test_garbled_response_fails(tmp_path, garble):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, 27e-9, 3.5e-17, 0.0), garble=garble)

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode != 0
    assert values == {}


def test_missing_response_fails(tmp_path):
    result, values = fit("closed_loop", tmp_path / "absent.dat", 4.5e6, 2.5)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_too_few_points_fail(tmp_path):
    path = tmp_path / "gain.dat"
    write_response(path, loop_response(99.8e-6, 27e-9, 3.5e-17, 0.0)[:4])

    result, values = fit("closed_loop", path, 4.5e6, 2.5)
    assert result.returncode != 0
    assert values == {}
