# ----------------------------------------------------------------------------
# test_gain_margin.py   Known-answer checks of the fragment's gain margin
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from tian_deck import REPOSITORY, run_loop_deck

CASES = REPOSITORY / "tests" / "cases"


def run_deck(folder: Path, deck: str, gain: str | None = None):
    text = (CASES / deck).read_text()
    if gain is not None:
        assert text.count(".param a0 = 2") == 1
        text = text.replace(".param a0 = 2", f".param a0 = {gain}")
    return run_loop_deck(folder, text)


# hand values from the header of gain_known.sp
@pytest.mark.parametrize(
    "gain, gain_margin_db, margin_deg",
    [
        ("2", 12.04, 67.60),
        ("4", 6.02, 27.14),
    ],
)
def test_gain_margin_matches_hand_value(tmp_path, gain, gain_margin_db, margin_deg):
    result, figures = run_deck(tmp_path, "gain_known.sp", gain)

    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["gain_margin_db"] == pytest.approx(gain_margin_db, abs=0.5)
    assert figures["phase_crossover_hz"] == pytest.approx(2.757e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(margin_deg, abs=0.5)


# an unstable loop reads a negative margin, not its magnitude
def test_unstable_loop_reads_negative_margin(tmp_path):
    result, figures = run_deck(tmp_path, "gain_known.sp", "16")

    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["gain_margin_db"] == pytest.approx(-6.02, abs=0.5)


def test_no_phase_crossing_fails(tmp_path):
    result, figures = run_deck(tmp_path, "gain_two_pole.sp")

    assert result.returncode != 0
    assert not figures
    assert "does not fall through -180 deg" in result.stdout
    assert "no single unity crossing" not in result.stdout
