"""Tests of the pure parts of benches/retune.py, without signoff."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import retune  # noqa: E402
from study import StudyError  # noqa: E402


def figures(gains, rejection=40.0, match=-11.0):
    return {corner: {"s21_min_db": gain, "rejection_db": rejection, "s11_max_db": match}
            for corner, gain in zip(retune.CORNERS, gains)}


def test_every_knob_is_one_line_of_the_top_level():
    values = retune.read_values((ROOT / retune.TOP).read_text())
    assert set(values) == set(retune.KNOBS)


def test_score_is_the_least_gain_in_any_order():
    assert retune.score(figures((17.0, 11.5, 18.0))) == 11.5
    assert retune.score(figures((11.5, 18.0, 17.0))) == 11.5
    assert retune.score(figures((18.0, 17.0, 11.5))) == 11.5


def test_a_corner_under_a_floor_disqualifies_the_candidate():
    assert retune.score(figures((17.0, 15.0, 16.0), rejection=retune.REJECTION_FLOOR_DB - 0.1)) is None
    assert retune.score(figures((17.0, 15.0, 16.0), match=retune.S11_CEILING_DB + 0.1)) is None
    assert not retune.better(None, 10.0)
    assert retune.better(10.5, None)
    assert retune.better(10.5, 10.0) and not retune.better(10.0, 10.5)


def test_scaled_keeps_the_unit_suffix():
    assert retune.scaled("119p", 0.96) == "114.2p"
    assert retune.scaled("9.5f", 1.04) == "9.88f"


def test_a_missing_knob_or_a_garbled_value_fails():
    text = (ROOT / retune.TOP).read_text()
    with pytest.raises(StudyError):
        retune.read_values(text.replace("xload2 ", "xload9 "))
    with pytest.raises(StudyError):
        retune.scaled("119 p", 1.02)
