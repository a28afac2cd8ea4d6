"""Tests of benches/views.py, the Touchstone views of lna2460."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KNOWN = CASES / "view_three_points.s2p"

sys.path.insert(0, str(ROOT / "benches"))
import views  # noqa: E402
from figures import sparam_figures  # noqa: E402

# the bench's own printout, with 4 decimals
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
COMPARED = ("s21_min_db", "rejection_db", "s11_max_db", "mu_min")


def known_table():
    """Three frequencies with no two S-parameters alike, and real and imaginary parts apart."""
    frequency = np.array([1e9, 24e9, 60.5e9])
    values = {
        "s11": [0.95 - 0.08j, -0.21 + 0.25j, 0.3 + 0.12j],
        "s21": [0.002 + 0.0023j, 3.5 - 6.1j, -2.25 + 7.0j],
        "s12": [-9.5e-8 + 1e-7j, 0.004 - 0.005j, -0.0061 + 0.0017j],
        "s22": [-0.925 + 0.06j, 0.15 - 0.11j, -0.08 + 0.33j],
    }
    table = {"frequency": frequency}
    for name, column in values.items():
        table[f"{name}_re"] = np.real(column)
        table[f"{name}_im"] = np.imag(column)
    return table


# writing and reading

def test_written_view_reads_back_exactly(tmp_path):
    path = tmp_path / "known.s2p"
    table = known_table()
    views.write_touchstone(path, table, views.header("tt"))
    found = views.read_touchstone(path)
    assert found.keys() == table.keys()
    for name, column in table.items():
        assert np.array_equal(found[name], column), name


def test_written_view_is_in_touchstone_order(tmp_path):
    path = tmp_path / "known.s2p"
    views.write_touchstone(path, known_table(), views.header("ss_hot"))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("! lna2460 at ss_hot, written by benches/views.py from the sparam bench")
    assert lines[1] == "# GHz S RI R 50"
    # frequency in GHz, then S11, S21, S12 and S22, each real before imaginary
    assert [float(field) for field in lines[3].split()] == [24.0, -0.21, 0.25, 3.5, -6.1, 0.004, -0.005,
                                                            0.15, -0.11]
    assert len(lines) == 5
    assert not list(tmp_path.glob("*.partial"))


def test_hand_written_view_reads_in_touchstone_order():
    table = views.read_touchstone(KNOWN)
    assert list(table["frequency"]) == [1e9, 24e9, 60e9]
    assert (table["s21_re"][1], table["s21_im"][1]) == (3.5, -6.1)
    assert (table["s12_re"][1], table["s12_im"][1]) == (0.004, -0.005)
    assert (table["s11_re"][2], table["s22_im"][2]) == (0.3, 0.33)


# refused files

def drop_value(text):
    return text.replace("3.5 -6.1", "3.5")


def word_for_number(text):
    return text.replace("-6.1", "-6.l")


def falling_frequency(text):
    return text.replace("\n60.0 ", "\n20.0 ")


def no_option_line(text):
    return text.replace("# GHz S RI R 50\n", "")


def other_options(text):
    return text.replace("# GHz S RI R 50", "# GHz S MA R 50")


def truncated(text):
    return text.rstrip("\n")[:-3]


@pytest.mark.parametrize("garble, message", [
    (drop_value, "line 5 has 8 values, expected 9"),
    (word_for_number, r"line 5, s21_im: '-6.l' is not a finite number"),
    (falling_frequency, "line 6: frequency 20 GHz does not rise above 24 GHz"),
    (no_option_line, "line 3: data before the option line"),
    (other_options, "option line '# GHz S MA R 50', expected"),
    (truncated, "unterminated"),
])
def test_garbled_view_fails(tmp_path, garble, message):
    path = tmp_path / "garbled.s2p"
    text = KNOWN.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    with pytest.raises(views.ViewError, match=message):
        views.read_touchstone(path)


def test_missing_view_fails(tmp_path):
    with pytest.raises(views.ViewError, match="file is missing"):
        views.read_touchstone(tmp_path / "lna2460_tt.s2p")


def test_view_names_every_locked_corner():
    assert views.corners() == ["tt", "ss_cold", "ss_hot", "ff_cold"]
    assert views.view_path("ss_cold") == Path("build/views/lna2460_ss_cold.s2p")


# a real run

def test_view_at_tt_gives_the_bench_figures():
    assert (ROOT / "build" / "gds" / "lna_core.gds").exists(), "no build/gds/lna_core.gds, run make layout"
    folder = "build/test_views"
    path, figures = views.make_view("tt", folder=folder)
    table = views.read_touchstone(path)
    assert len(table["frequency"]) == 991
    assert table["frequency"][0] == pytest.approx(1e9) and table["frequency"][-1] == pytest.approx(100e9)
    found = sparam_figures(table)
    log = ROOT / folder / "runs" / "tt" / "spec" / "sparam" / "tt" / "post.log"
    printed = {name: float(value) for name, value in PRINTED.findall(log.read_text())}
    for name in COMPARED:
        assert found[name] == pytest.approx(printed[name], abs=0.5e-4 + 1e-9), name
        # signoff repeats the figures with 5 significant digits
        assert found[name] == pytest.approx(figures[name], rel=0.5e-4), name
