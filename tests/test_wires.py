"""Route resistance and current use of layout/wires.py against hand-worked cases."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
from wires import Route, WireError  # noqa: E402


def route(current=4.5):
    return Route("le1", "route", 0.5, current, 20.0)


def test_strap_is_squares_times_sheet_resistance():
    wire = route()
    wire.strap(("Metal2",), 10.0, 1.0)
    assert wire.ohms == pytest.approx(0.88)
    assert wire.steps[0].capacity_ma == pytest.approx(2.0)


def test_metals_of_a_strap_share_the_current_by_conductance():
    wire = route()
    wire.strap(("Metal2", "Metal3"), 10.0, 1.0)
    assert wire.ohms == pytest.approx(0.44)
    assert wire.steps[0].capacity_ma == pytest.approx(4.0)
    # Metal1 takes 4 parts in 9 of the current at half the rating of Metal2, so it limits.
    wire = route()
    wire.strap(("Metal1", "Metal2"), 10.0, 1.0)
    assert wire.ohms == pytest.approx(1 / (1 / 1.1 + 1 / 0.88))
    assert wire.steps[0].capacity_ma == pytest.approx(1.0 * 9 / 4)


def test_cuts_are_in_parallel_and_levels_in_series():
    wire = route()
    wire.cuts({"Via1": 9, "TopVia2": 2})
    assert wire.ohms == pytest.approx(1.0 + 0.55)
    assert [step.capacity_ma for step in wire.steps] == pytest.approx([3.6, 20.0])


def test_use_is_the_worst_step_in_either_order():
    first = route()
    first.cuts({"Via1": 9})
    first.strap(("Metal2",), 10.0, 1.0)
    second = route()
    second.strap(("Metal2",), 10.0, 1.0)
    second.cuts({"Via1": 9})
    assert first.use == pytest.approx(4.5 / 2.0)
    assert second.use == pytest.approx(4.5 / 2.0)


def test_resistor_body_limits_at_its_width():
    wire = route()
    wire.resistor(5.0)
    assert wire.ohms == 0.0
    assert wire.use == pytest.approx(4.5 / 6.0)


def test_printed_line_names_the_figures():
    wire = route()
    wire.cuts({"Via2": 20})
    wire.strap(("TopMetal2",), 11.0, 2.2)
    assert wire.line(0.5) == ("route le1 20.0 um 10.0 pH 0.505 ohm of 0.5 at 4.5 mA "
                              "narrowest 2.20 um fewest 20 cuts use 56%")


def test_unrated_or_empty_steps_fail():
    with pytest.raises(WireError):
        route().cuts({"Via1": 0})
    with pytest.raises(WireError):
        route().cuts({"Contact": 4})
    with pytest.raises(WireError):
        route().strap(("Metal1",), 10.0, 0.3)
    with pytest.raises(WireError):
        route().strap(("Metal9",), 10.0, 1.0)
    with pytest.raises(WireError):
        route().strap(("Metal2",), 0.0, 1.0)
    with pytest.raises(WireError):
        route().line(0.5)
