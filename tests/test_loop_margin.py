# ----------------------------------------------------------------------------
# test_loop_margin.py   Known-answer checks of the double-injection fragment
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tian_deck import REPOSITORY, run_loop_deck

DECK = REPOSITORY / "tests" / "cases" / "loop_known.sp"
GAIN_LINE = ".param gm_int = 60u"


def run_deck(folder: Path, gm_int: str, sourcepath: bool = True):
    text = DECK.read_text()
    assert text.count(GAIN_LINE) == 1
    return run_loop_deck(folder, text.replace(GAIN_LINE, f".param gm_int = {gm_int}"), sourcepath)


# hand values from the header of loop_known.sp
@pytest.mark.parametrize(
    "gm_int, margin_deg, crossover_hz, gain_margin_db",
    [
        ("60u", 64.44, 9.054e6, 18.98),
        ("120u", 45.90, 16.26e6, 12.96),
    ],
)
def test_margin_matches_hand_value(tmp_path, gm_int, margin_deg, crossover_hz, gain_margin_db):
    result, figures = run_deck(tmp_path, gm_int)

    assert result.returncode == 0, result.stdout + result.stderr
    assert set(figures) == {"phase_margin_deg", "crossover_hz", "gain_margin_db", "phase_crossover_hz"}
    assert figures["phase_margin_deg"] == pytest.approx(margin_deg, abs=0.5)
    assert figures["crossover_hz"] == pytest.approx(crossover_hz, rel=0.02)
    assert figures["gain_margin_db"] == pytest.approx(gain_margin_db, abs=0.5)
    assert figures["phase_crossover_hz"] == pytest.approx(41.09e6, rel=0.02)


# 1p is below unity at 1 kHz, 10 is still above unity at 1 GHz
@pytest.mark.parametrize("gm_int", ["1p", "10"])
def test_no_unity_crossing_fails(tmp_path, gm_int):
    result, figures = run_deck(tmp_path, gm_int)

    assert result.returncode != 0
    assert "phase_margin_deg" not in figures
    assert "crossover_hz" not in figures
    assert "ERROR" in result.stdout


def test_fragment_off_sourcepath_fails(tmp_path):
    result, figures = run_deck(tmp_path, "60u", sourcepath=False)

    assert result.returncode != 0
    assert not figures
