"""Tests of the standby bench's figures in benches/figures.py against known answers."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("figures", ROOT / "benches" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

STEP = 0.1e-9
FALL = 10e-9
RISE = 110e-9
END = 410e-9


def wakeup_table(time_constants, on=(3.6e-3, 3.6e-3), delay=0.0):
    """en low from FALL to RISE, stage currents off in standby and back as 1 - exp(-t / tau) after RISE + delay."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    en = np.where((time > FALL) & (time < RISE), 0.0, 1.2)
    table = {"time": time, "en": en}
    for name, tau, current in zip(("ic1", "ic2"), time_constants, on):
        since = np.clip(time - RISE - delay, 0.0, None)
        values = np.where(time < FALL, current, current * (1 - np.exp(-since / tau)))
        values[(time >= FALL) & (time <= RISE)] = 1e-12
        table[name] = values
    return table


def write_record(path, table):
    lines = ["time en ic1 ic2"] + [" ".join(f"{table[name][k]:.8e}" for name in ("time", "en", "ic1", "ic2"))
                                   for k in range(table["time"].size)]
    path.write_text("\n".join(lines) + "\n")


def write_folder(folder, stages, supply, table, iref_off=None):
    """The bench's files, with the record from iref off the same as the one from iref on unless given."""
    (folder / "standby_stages.txt").write_text("".join(f"{name} = {value:.5e}\n" for name, value in stages.items()))
    (folder / "standby_supply.txt").write_text("".join(f"{name} = {value:.5e}\n" for name, value in supply.items()))
    write_record(folder / "wakeup.dat", table)
    write_record(folder / "wakeup_iref_off.dat", table if iref_off is None else iref_off)


STAGES = {"ic1_na": 2.0, "ic2_na": -5.0, "iref_ua": 370.0, "iref_v": 0.46}
SUPPLY = {"vcc_full_power_na": 0.01, "vcc_low_power_na": 86.0}


def test_wakeup_of_one_time_constant():
    # 10% band: exp(-t / tau) = 0.1, so t = tau ln 10
    table = wakeup_table((20e-9, 20e-9))
    assert figures.wakeup_ns(table) == pytest.approx(20 * math.log(10), abs=0.1)


@pytest.mark.parametrize("order", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_wakeup_waits_for_the_slower_stage(order):
    assert figures.wakeup_ns(wakeup_table(order)) == pytest.approx(40 * math.log(10), abs=0.1)


def test_wakeup_counts_a_delay_before_the_currents_move():
    table = wakeup_table((20e-9, 20e-9), delay=30e-9)
    assert figures.wakeup_ns(table) == pytest.approx(30 + 20 * math.log(10), abs=0.1)


def test_wakeup_is_timed_from_the_threshold_crossing_of_a_slow_edge():
    table = wakeup_table((20e-9, 20e-9))
    time = table["time"]
    # en ramps from 0 at RISE to 1.2 V at RISE + 10 ns, so it crosses 0.6 V at RISE + 5 ns
    ramp = np.clip((time - RISE) / 10e-9, 0.0, 1.0) * 1.2
    table["en"] = np.where(time < RISE, table["en"], ramp)
    assert figures.wakeup_ns(table) == pytest.approx(20 * math.log(10) - 5, abs=0.1)


def test_an_overshoot_counts_until_it_is_back_in_the_band():
    table = wakeup_table((20e-9, 20e-9))
    time = table["time"]
    bump = (time > RISE + 150e-9) & (time < RISE + 160e-9)
    table["ic2"] = np.where(bump, 1.2 * 3.6e-3, table["ic2"])
    assert figures.wakeup_ns(table) == pytest.approx(160, abs=0.2)


def test_a_stage_that_never_wakes_reads_the_rest_of_the_record():
    table = wakeup_table((20e-9, 20e-9))
    table["ic1"] = np.where(table["time"] > RISE, 0.5 * 3.6e-3, table["ic1"])
    # en crosses 0.6 V halfway between the samples before and at RISE
    assert figures.wakeup_ns(table) == pytest.approx((END - RISE) * 1e9 + 0.05, abs=0.01)


def test_en_that_never_rises_fails():
    table = wakeup_table((20e-9, 20e-9))
    table["en"] = np.where(table["time"] > FALL, 0.0, 1.2)
    with pytest.raises(figures.FigureError, match="never rises"):
        figures.wakeup_ns(table)


def test_a_stage_off_in_the_on_state_fails():
    table = wakeup_table((20e-9, 20e-9), on=(3.6e-3, 0.0))
    with pytest.raises(figures.FigureError, match="not on"):
        figures.wakeup_ns(table)


@pytest.mark.parametrize("first, second", [(2.0, -5.0), (-5.0, 2.0)])
def test_standby_figures_take_the_larger_stage_current_in_both_orders(tmp_path, first, second):
    write_folder(tmp_path, dict(STAGES, ic1_na=first, ic2_na=second), SUPPLY, wakeup_table((20e-9, 20e-9)))
    found = figures.standby_figures(str(tmp_path))
    assert found["stage_na"] == pytest.approx(5.0)
    assert found["iref_sink_ua"] == pytest.approx(370.0)
    assert found["wakeup_ns"] == pytest.approx(20 * math.log(10), abs=0.1)


@pytest.mark.parametrize("on_delay, off_delay", [(0.0, 10e-9), (10e-9, 0.0)])
def test_wakeup_takes_the_slower_state_in_both_orders(tmp_path, on_delay, off_delay):
    write_folder(tmp_path, STAGES, SUPPLY, wakeup_table((20e-9, 20e-9), delay=on_delay),
                 wakeup_table((20e-9, 20e-9), delay=off_delay))
    found = figures.standby_figures(str(tmp_path))
    assert found["wakeup_iref_on_ns"] == pytest.approx(1e9 * on_delay + 20 * math.log(10), abs=0.1)
    assert found["wakeup_iref_off_ns"] == pytest.approx(1e9 * off_delay + 20 * math.log(10), abs=0.1)
    assert found["wakeup_ns"] == pytest.approx(10 + 20 * math.log(10), abs=0.1)


def test_wakeup_from_iref_off_of_known_time_constants(tmp_path):
    # stage 2 slower, at 30 ns, after 15 ns with no current
    write_folder(tmp_path, STAGES, SUPPLY, wakeup_table((20e-9, 20e-9)), wakeup_table((20e-9, 30e-9), delay=15e-9))
    found = figures.standby_figures(str(tmp_path))
    assert found["wakeup_iref_off_ns"] == pytest.approx(15 + 30 * math.log(10), abs=0.1)
    assert found["wakeup_ns"] == found["wakeup_iref_off_ns"]


@pytest.mark.parametrize("full, low", [(0.01, 86.0), (86.0, 0.01)])
def test_standby_figures_take_the_larger_supply_current_in_both_orders(tmp_path, full, low):
    write_folder(tmp_path, STAGES, {"vcc_full_power_na": full, "vcc_low_power_na": low},
                 wakeup_table((20e-9, 20e-9)))
    assert figures.standby_figures(str(tmp_path))["vcc_na"] == pytest.approx(86.0)


@pytest.mark.parametrize("text, message", [
    ("ic1_na = 2.0e+00\nic2_na = 1.0e+00\niref_ua = 3.7e+02\n", "no value for iref_v"),
    ("ic1_na = 2.0e+00\nic1_na = 2.0e+00\nic2_na = 1.0e+00\niref_ua = 3.7e+02\niref_v = 4.6e-01\n", "given twice"),
    ("ic1_na = 2.0e+00\nic2_na = nan\niref_ua = 3.7e+02\niref_v = 4.6e-01\n", "unreadable"),
    ("ic1_na = 2.0e+00\nic2_na = 1.0e+00\niref_ua = 3.7e+02\niref_v = 4.6e-01\nvcc_na = 1.0e+00\n", "unexpected"),
    ("Error: no such vector ic1_na\n", "unreadable"),
])
def test_garbled_printed_values_fail(tmp_path, text, message):
    write_folder(tmp_path, STAGES, SUPPLY, wakeup_table((20e-9, 20e-9)))
    (tmp_path / "standby_stages.txt").write_text(text)
    with pytest.raises(figures.FigureError, match=message):
        figures.standby_figures(str(tmp_path))


@pytest.mark.parametrize("missing", ["standby_stages.txt", "standby_supply.txt", "wakeup.dat", "wakeup_iref_off.dat"])
def test_a_missing_file_fails(tmp_path, missing):
    write_folder(tmp_path, STAGES, SUPPLY, wakeup_table((20e-9, 20e-9)))
    (tmp_path / missing).unlink()
    with pytest.raises(figures.FigureError, match="missing"):
        figures.standby_figures(str(tmp_path))


@pytest.mark.parametrize("record", ["wakeup.dat", "wakeup_iref_off.dat"])
def test_a_garbled_wakeup_record_fails_and_is_named(tmp_path, record):
    write_folder(tmp_path, STAGES, SUPPLY, wakeup_table((20e-9, 20e-9)))
    text = (tmp_path / record).read_text()
    (tmp_path / record).write_text(text[:len(text) // 2])
    with pytest.raises(figures.FigureError, match=f"{record}: last line is unterminated"):
        figures.standby_figures(str(tmp_path))
    lines = text.splitlines()
    lines[100] = lines[100].replace(lines[100].split()[2], "nan")
    (tmp_path / record).write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError, match=f"{record}: line 101, column ic1"):
        figures.standby_figures(str(tmp_path))


@pytest.mark.parametrize("record", ["wakeup.dat", "wakeup_iref_off.dat"])
def test_a_record_whose_en_never_rises_fails_and_is_named(tmp_path, record):
    table = wakeup_table((20e-9, 20e-9))
    stuck = dict(table, en=np.where(table["time"] > FALL, 0.0, 1.2))
    write_folder(tmp_path, STAGES, SUPPLY, stuck if record == "wakeup.dat" else table,
                 stuck if record == "wakeup_iref_off.dat" else table)
    with pytest.raises(figures.FigureError, match=f"{record}: en never rises"):
        figures.standby_figures(str(tmp_path))
