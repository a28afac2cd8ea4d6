"""Route resistance and current use of layout/wires.py against hand-worked cases."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
from wires import LARGE_SIGNAL_MA, REFERENCE_MA, STANDBY_MA, Route, WireError  # noqa: E402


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


def test_mode_currents_are_shares_of_iref():
    # 350 uA of iref, split between two references at low power and between two feeds in standby
    assert REFERENCE_MA == pytest.approx(0.35 / 2)
    assert 2 * STANDBY_MA == pytest.approx(0.37)


def test_reference_lead_at_its_current():
    wire = Route("reference2_emitter", "internal", 1.5, REFERENCE_MA, 17.7)
    wire.strap(("Metal2",), 12.5, 2.45)
    wire.cuts({"Via1": 24})
    assert wire.ohms == pytest.approx(0.088 * 12.5 / 2.45 + 9.0 / 24)
    assert wire.use == pytest.approx(0.175 / 4.9)


def test_standby_path_at_its_current():
    # One Via1 cut would carry a feed's half of iref at 46% of its rating, and a 0.4 um Metal1
    # strap at the same use.
    wire = Route("standby1", "internal", 10.0, STANDBY_MA, 16.4)
    wire.cuts({"TopVia1": 9, "Via1": 1})
    wire.strap(("Metal1",), 1.0, 0.4)
    assert wire.ohms == pytest.approx(2.2 / 9 + 9.0 + 0.11 * 1.0 / 0.4)
    assert [step.capacity_ma for step in wire.steps] == pytest.approx([12.6, 0.4, 0.4])
    assert wire.use == pytest.approx(0.185 / 0.4)
    assert wire.line(0.5) == ("internal standby1 16.4 um 8.2 pH 9.519 ohm of 10 at 0.185 mA "
                              "narrowest 0.40 um fewest 1 cuts use 46%")


def test_printed_line_names_the_figures():
    wire = route()
    wire.cuts({"Via2": 20})
    wire.strap(("TopMetal2",), 11.0, 2.2)
    assert wire.line(0.5) == ("route le1 20.0 um 10.0 pH 0.505 ohm of 0.5 at 4.5 mA "
                              "narrowest 2.20 um fewest 20 cuts use 56%")


def test_large_signal_use_scales_the_same_steps():
    wire = Route("lvr1", "route", 2.0, 4.5, 5.9, LARGE_SIGNAL_MA)
    wire.resistor(5.0)
    wire.cuts({"Via1": 18})
    assert wire.use == pytest.approx(4.5 / 6.0)
    assert wire.large_signal_use == pytest.approx(5.0 / 6.0)
    assert wire.line(0.5) == ("route lvr1 5.9 um 3.0 pH 0.500 ohm of 2 at 4.5 mA "
                              "narrowest 5.00 um fewest 18 cuts use 75% and 83% at 5 mA")


def test_large_signal_use_can_pass_100_percent_alone():
    # twelve Via1 cuts carry 4.8 mA
    wire = Route("le1", "route", 0.5, 4.5, 20.0, LARGE_SIGNAL_MA)
    wire.cuts({"Via1": 12})
    wire.strap(("TopMetal2",), 10.0, 2.0)
    assert wire.use == pytest.approx(4.5 / 4.8)
    assert wire.large_signal_use == pytest.approx(5.0 / 4.8)
    assert wire.line(0.5).endswith("use 94% and 104% at 5 mA")


def test_a_route_without_stage_current_has_no_large_signal_figure():
    wire = Route("standby1", "internal", 10.0, STANDBY_MA, 16.4)
    wire.cuts({"Via1": 1})
    wire.strap(("Metal1",), 1.0, 0.4)
    assert wire.large_signal_use is None
    assert wire.line(0.5).endswith("use 46%")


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
