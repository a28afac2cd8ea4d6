"""Tests of the desense settling figures and the desense slopes of benches/figures.py."""

import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("figures", ROOT / "benches" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

STEP = 2e-12
LENGTH = 4e-9
# The gain falls to its late value here, between the benches' window and the last 1 ns.
CHANGE = 2e-9
GAIN_DB = 12.0
BLOCKER_DBM = -14.0


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def about_change(time, values):
    """A number, or (early, late) values that switch at CHANGE."""
    early, late = np.broadcast_to(values, 2)
    return np.where(time < CHANGE, early, late)


def write_record(path, start, length, tones, gains_db):
    """Source tones {frequency: EMF}, each passed at its gain in dB. An EMF or gain given as (early, late)
    switches at CHANGE."""
    time = start + np.arange(int(round(length / STEP)) + 1) * STEP
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, (frequency, amplitude) in enumerate(tones.items()):
        wave = about_change(time, amplitude) * np.sin(2 * np.pi * frequency * time + 0.1 * index)
        source += wave
        output += 10 ** (about_change(time, gains_db.get(frequency, GAIN_DB)) / 20) * wave / 2
    lines = [" time rfout source"]
    lines += [f" {t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, output, source)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_settling(folder, name, drops, blocker_dbm=BLOCKER_DBM):
    """Records of one desense figure whose watched tones lose {frequency: (early, late)} dB of gain, with
    the blocker at a level in dBm or (early, late) levels."""
    _, watched, blocker = figures.DESENSE_SEARCHES[name]
    small = {frequency: emf(-40) for frequency in watched}
    write_record(folder / f"{name}_reference.dat", 0.5e-9, 1e-9, {**small, blocker: 0.0}, {})
    gains = {frequency: (GAIN_DB - early, GAIN_DB - late) for frequency, (early, late) in drops.items()}
    blocker_emf = tuple(emf(level) for level in np.broadcast_to(blocker_dbm, 2))
    write_record(folder / f"{name}_settling.dat", 0.0, LENGTH, {**small, blocker: blocker_emf}, gains)


@pytest.mark.parametrize("stronger", [24e9, 61e9])
def test_desense_by_40_reads_each_tone_and_the_larger_drop(tmp_path, stronger):
    weaker = 61e9 if stronger == 24e9 else 24e9
    write_settling(tmp_path, "desense_by_40", {stronger: (1.0, 0.8), weaker: (0.9, 0.3)})
    found = figures.desense_settling_figures(tmp_path)
    strong, weak = f"{stronger / 1e9:g}", f"{weaker / 1e9:g}"
    assert found[f"drop_early_{strong}_db"] == pytest.approx(1.0, abs=1e-3)
    assert found[f"drop_settled_{strong}_db"] == pytest.approx(0.8, abs=1e-3)
    assert found[f"drop_early_{weak}_db"] == pytest.approx(0.9, abs=1e-3)
    assert found[f"drop_settled_{weak}_db"] == pytest.approx(0.3, abs=1e-3)
    assert found["drop_early_db"] == pytest.approx(1.0, abs=1e-3)
    assert found["drop_settled_db"] == pytest.approx(0.8, abs=1e-3)
    assert found["blocker_dbm"] == pytest.approx(BLOCKER_DBM, abs=1e-3)


def test_larger_drop_may_change_tone_as_it_settles(tmp_path):
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.3), 61e9: (0.7, 0.6)})
    found = figures.desense_settling_figures(tmp_path)
    assert found["drop_early_db"] == pytest.approx(1.0, abs=1e-3)
    assert found["drop_settled_db"] == pytest.approx(0.6, abs=1e-3)


def test_a_rise_of_gain_reads_as_a_negative_drop(tmp_path):
    write_settling(tmp_path, "desense_60_by_24", {61e9: (1.0, -0.4)})
    found = figures.desense_settling_figures(tmp_path)
    assert found["drop_settled_61_db"] == pytest.approx(-0.4, abs=1e-3)
    assert not any("_24_db" in name for name in found)


def test_the_figure_is_named_by_its_records(tmp_path):
    write_settling(tmp_path, "desense_24_by_60", {24e9: (1.0, 0.5)})
    found = figures.desense_settling_figures(tmp_path)
    assert set(found) == {"blocker_dbm", "drop_early_24_db", "drop_settled_24_db", "drop_early_db", "drop_settled_db"}


def test_records_of_two_figures_fail(tmp_path):
    write_settling(tmp_path, "desense_24_by_60", {24e9: (1.0, 0.5)})
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.5), 61e9: (1.0, 0.5)})
    with pytest.raises(figures.FigureError, match="records of 2 desense figures"):
        figures.desense_settling_figures(tmp_path)


def test_no_records_fail(tmp_path):
    with pytest.raises(figures.FigureError, match="records of 0 desense figures"):
        figures.desense_settling_figures(tmp_path)


def test_missing_run_fails(tmp_path):
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.5), 61e9: (1.0, 0.5)})
    (tmp_path / "desense_by_40_settling.dat").unlink()
    with pytest.raises(figures.FigureError, match="desense_by_40_settling.dat: file is missing"):
        figures.desense_settling_figures(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.5), 61e9: (1.0, 0.5)})
    path = tmp_path / "desense_by_40_settling.dat"
    path.write_text(path.read_text().replace("e-", "e#", 3))
    with pytest.raises(figures.FigureError, match="not a finite number"):
        figures.desense_settling_figures(tmp_path)


def test_run_shorter_than_the_benches_window_fails(tmp_path):
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.5), 61e9: (1.0, 0.5)})
    path = tmp_path / "desense_by_40_settling.dat"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:500]) + "\n")
    with pytest.raises(figures.FigureError, match="does not hold 5e-10 to 1.5e-09 s"):
        figures.desense_settling_figures(tmp_path)


def test_blocker_on_in_the_reference_fails(tmp_path):
    write_settling(tmp_path, "desense_by_40", {24e9: (1.0, 0.5), 61e9: (1.0, 0.5)})
    write_record(tmp_path / "desense_by_40_reference.dat", 0.5e-9, 1e-9,
                 {24e9: emf(-40), 61e9: emf(-40), 41e9: emf(-30)}, {})
    with pytest.raises(figures.FigureError, match="blocker is on in the reference"):
        figures.desense_settling_figures(tmp_path)


def test_blocker_that_moves_during_the_run_fails(tmp_path):
    write_settling(tmp_path, "desense_60_by_24", {61e9: (1.0, 0.8)}, blocker_dbm=(BLOCKER_DBM, BLOCKER_DBM + 0.5))
    with pytest.raises(figures.FigureError, match="blocker at -14.00 dBm early and -13.50 dBm at the end"):
        figures.desense_settling_figures(tmp_path)


def test_deck_names_its_records_as_the_figures_read_them():
    text = (ROOT / "benches" / "desense_settling.sp").read_text()
    records = re.findall(r"(?m)^wrdata \{\$figure\}_(\w+)\.dat rfout source$", text)
    assert tuple(records) == figures.DESENSE_SETTLING_RECORDS
    assert re.search(r"(?m)^tran 0\.25p 1\.5n 0\.5n 0\.25p$", text)
    assert figures.BENCH_WINDOW == (0.5e-9, 1.5e-9)


# Slope of the drop at the desense level

@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 2, 0, 3, 1]])
def test_fall_slope_over_the_crossing_bracket(order):
    levels = [-30.0, -20.0, -15.0, -14.8, -14.6]
    drops = [0.1, 0.5, 0.9, 0.95, 1.05]
    assert figures.fall_slope([levels[i] for i in order], [drops[i] for i in order]) == pytest.approx(0.5, abs=1e-9)


def test_fall_slope_takes_the_lowest_crossing():
    levels = [-30.0, -29.8, -29.6, -10.0, -9.9]
    drops = [0.5, 1.1, 0.7, 0.9, 1.5]
    assert figures.fall_slope(levels, drops) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("levels, drops, message", [
    ([-40.0, -20.0, -19.0], [0.0, 0.5, 0.9], "no level up to -19.00 dBm"),
    ([-40.0, -25.0, -20.0], [0.0, 0.9, 1.1], "wider than 0.5 dB"),
])
def test_fall_slope_refuses(levels, drops, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.fall_slope(levels, drops)
