"""Tests of the pure parts of benches/study.py, without signoff."""

import importlib.util
from pathlib import Path

import pytest

STUDY = Path(__file__).resolve().parents[1] / "benches" / "study.py"

spec = importlib.util.spec_from_file_location("study", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

ROUTE_LINE = "lb1 b1_edge b1 10p\n"


def test_substitute_doubles_route_inductor():
    assert study.substitute(ROUTE_LINE, study.ROUTE, 2) == "lb1 b1_edge b1 20p\n"


def test_substitute_halves_route_inductor():
    assert study.substitute(ROUTE_LINE, study.ROUTE, 0.5) == "lb1 b1_edge b1 5p\n"


def test_substitute_raises_when_pattern_is_absent():
    with pytest.raises(study.StudyError):
        study.substitute("cwire_b1 b1 vss 5f\n", study.ROUTE, 2)


def test_notch_pattern_leaves_load_capacitances():
    text = ("xnotch1 x1_edge vss lna_notch inductance=221p capacitance=70f\n"
            "xload1 c1_edge vr1 lna_load parallel=119p parallel_capacitance=15f\n")
    assert study.substitute(text, study.NOTCH_CAPACITANCE, 1.1) == text.replace("70f", "77f")


def test_read_figures_parses_figures_line():
    output = "sparam tt: ic1_ma=3.5, rejection_db=41.2\nrow s21_min, met on the schematic\n"
    assert study.read_figures(output, "sparam", "tt") == {"ic1_ma": 3.5, "rejection_db": 41.2}


def test_read_figures_fails_on_line_without_figures():
    output = "sparam tt: ngspice: Error: unknown parameter (zz), see run.log\n"
    with pytest.raises(study.StudyError):
        study.read_figures(output, "sparam", "tt")


def test_read_figures_fails_without_figures_line():
    with pytest.raises(study.StudyError):
        study.read_figures("sparam ff_cold: mu_min=1.17\n", "sparam", "tt")
