"""Tests of the large-signal figures of benches/figures.py against known answers."""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ROOT / "benches" / "figures.py"

spec = importlib.util.spec_from_file_location("figures", FIGURES)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

STEP = 0.25e-12
SETTLE = 0.5e-9
# linear and cubic terms of the amplifier of these cases, output over the input port's voltage
LINEAR = 4.0
CUBIC = 100.0


def emf(dbm):
    """EMF amplitude of a 50 ohm source that makes dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * 50) / 1e-3)


def write_record(path, tones, response):
    """A record of source tones {frequency: EMF amplitude} and the output RESPONSE(port voltage)."""
    time = SETTLE + np.arange(int(round(1e-9 / STEP)) + 1) * STEP
    source = sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.1 * index)
                 for index, (frequency, amplitude) in enumerate(tones.items()))
    output = response(source / 2)
    lines = [" time            rfout           source"]
    lines += [f" {t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, output, source)]
    Path(path).write_text("\n".join(lines) + "\n")


def cubic(voltage):
    return LINEAR * voltage - CUBIC * voltage**3


# The port voltage is half the EMF, and the cubic cuts a tone's gain by 1 dB at this port amplitude.
COMPRESSION_PORT = math.sqrt(4 / 3 * LINEAR / CUBIC * (1 - 10 ** (-1 / 20)))
IP1DB_DBM = dbm(2 * COMPRESSION_PORT)
# A small tone loses 1 dB beside a blocker of this port amplitude, 3 dB below IP1DB_DBM.
DESENSE_PORT = math.sqrt(2 / 3 * LINEAR / CUBIC * (1 - 10 ** (-1 / 20)))
IIP3_DBM = dbm(2 * math.sqrt(4 / 3 * LINEAR / CUBIC))


def bisect(drop, low=-40.0, high=0.0, steps=figures.SEARCH_STEPS):
    """Levels in the order that benches/bisection.sp visits them."""
    levels = []
    for _ in range(steps):
        level = (low + high) / 2
        levels.append(level)
        if drop(level) >= 1:
            high = level
        else:
            low = level
    return levels


def tone_drop_db(level, small=None):
    """Gain drop of a tone through the cubic, alone at LEVEL or as a small tone beside a blocker."""
    port = emf(level) / 2
    if small is None:
        return -20 * math.log10(1 - 0.75 * CUBIC * port**2 / LINEAR)
    small_port = emf(small) / 2
    alone = LINEAR - 0.75 * CUBIC * small_port**2
    return -20 * math.log10((alone - 1.5 * CUBIC * port**2) / alone)


def write_compression(folder, record, frequency, response=cubic):
    write_record(folder / f"{record}_0.dat", {frequency: emf(-40)}, response)
    for step, level in enumerate(bisect(tone_drop_db), 1):
        write_record(folder / f"{record}_{step}.dat", {frequency: emf(level)}, response)


def write_desense(folder, record, watched, blocker, response=cubic, drop=None):
    small = {frequency: emf(-40) for frequency in watched}
    write_record(folder / f"{record}_0.dat", small, response)
    for step, level in enumerate(bisect(drop or (lambda level: tone_drop_db(level, small=-40))), 1):
        write_record(folder / f"{record}_{step}.dat", {**small, blocker: emf(level)}, response)


def write_all_desense(folder, **options):
    for record, watched, blocker in figures.DESENSE_SEARCHES.values():
        write_desense(folder, record, watched, blocker, **options)


# Compression

def test_cubic_compression(tmp_path):
    for record, (frequency,), _ in figures.COMPRESSION_SEARCHES.values():
        write_compression(tmp_path, record, frequency)
    found = figures.compression_figures(tmp_path)
    gain = 20 * math.log10(LINEAR)
    for band in ("24", "60"):
        assert found[f"ip1db_{band}"] == pytest.approx(IP1DB_DBM, abs=0.02)
        assert found[f"gain_{band}_db"] == pytest.approx(gain, abs=0.01)
        assert found[f"op1db_{band}"] == pytest.approx(IP1DB_DBM + gain - 1, abs=0.02)


def test_compression_with_a_step_missing_fails(tmp_path):
    for record, (frequency,), _ in figures.COMPRESSION_SEARCHES.values():
        write_compression(tmp_path, record, frequency)
    (tmp_path / "compression_61_8.dat").unlink()
    with pytest.raises(figures.FigureError, match="compression_61_8.dat: file is missing"):
        figures.compression_figures(tmp_path)


def test_compression_of_a_garbled_record_fails(tmp_path):
    for record, (frequency,), _ in figures.COMPRESSION_SEARCHES.values():
        write_compression(tmp_path, record, frequency)
    path = tmp_path / "compression_24_3.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(figures.FigureError, match="not a finite number"):
        figures.compression_figures(tmp_path)


def test_search_steps_match_the_bisection_deck():
    text = (ROOT / "benches" / "bisection.sp").read_text()
    assert re.findall(r"(?m)^\s*repeat\s+(\d+)\s*$", text) == [str(figures.SEARCH_STEPS)]


# Interpolated level

def test_level_for_drop_interpolates_in_the_bracket():
    levels = [-40.0, -30.0, -25.0, -25.2, -24.9]
    drops = [0.0, 0.3, 1.2, 0.8, 1.4]
    assert figures.level_for_drop(levels, drops) == pytest.approx(-25.1, abs=1e-9)
    order = [4, 2, 0, 3, 1]
    assert figures.level_for_drop([levels[i] for i in order], [drops[i] for i in order]) == \
        pytest.approx(-25.1, abs=1e-9)


def test_level_for_drop_takes_the_lowest_crossing():
    levels = [-30.0, -29.8, -29.6, -10.0, -9.9]
    drops = [0.5, 1.1, 0.7, 0.9, 1.5]
    assert figures.level_for_drop(levels, drops) == pytest.approx(-29.8 - 0.2 * 0.1 / 0.6, abs=1e-9)


@pytest.mark.parametrize("levels, drops, message", [
    ([-40.0, -20.0, -19.0], [0.0, 0.5, 0.9], "no level up to -19.00 dBm"),
    ([-40.0, -39.9], [1.2, 1.5], "the lowest level"),
    ([-40.0, -25.0, -20.0], [0.0, 0.9, 1.1], "wider than 0.5 dB"),
])
def test_level_for_drop_refuses(levels, drops, message):
    with pytest.raises(figures.FigureError, match=message):
        figures.level_for_drop(levels, drops)


# Desensitisation

def test_cubic_desense(tmp_path):
    write_all_desense(tmp_path)
    found = figures.desense_figures(tmp_path)
    # The -40 dBm small tones cut the blocker's own drive a little, so the answer is solved, not 3 dB.
    expected = bisect_exact(lambda level: tone_drop_db(level, small=-40))
    assert expected == pytest.approx(IP1DB_DBM - 10 * math.log10(2), abs=0.05)
    for name in ("desense_24_by_60", "desense_60_by_24"):
        assert found[name] == pytest.approx(expected, abs=0.02), name


def test_cubic_desense_slope(tmp_path):
    write_all_desense(tmp_path)
    found = figures.desense_figures(tmp_path)
    level = bisect_exact(lambda level: tone_drop_db(level, small=-40))
    # The cubic takes the tone down in proportion to the blocker's power, so at 1 dB the slope is
    # 2 (1 - 10**-0.05) / 10**-0.05.
    slope = (tone_drop_db(level + 0.01, small=-40) - tone_drop_db(level - 0.01, small=-40)) / 0.02
    assert slope == pytest.approx(0.245, abs=0.005)
    for name in ("desense_24_by_60", "desense_60_by_24"):
        assert found[f"{name}_slope"] == pytest.approx(slope, abs=0.01), name


def bisect_exact(drop, low=-40.0, high=0.0):
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if drop(middle) >= 1 else (middle, high)
    return low


@pytest.mark.parametrize("stronger", [24e9, 61e9])
def test_desense_by_40_takes_the_band_that_loses_1_db_first(tmp_path, stronger):
    """Each band loses gain in proportion to the blocker's power, one twice as fast as the other."""
    # dB of drop for each mW of blocker
    fast, slow = 20.0, 10.0

    write_all_desense(tmp_path)
    record, watched, blocker = figures.DESENSE_SEARCHES["desense_by_40"]
    write_record(tmp_path / f"{record}_0.dat", {frequency: emf(-40) for frequency in watched},
                 lambda voltage: LINEAR * voltage)

    def drops(level):
        power = emf(level) ** 2 / (8 * 50) / 1e-3
        return {frequency: (fast if frequency == stronger else slow) * power for frequency in watched}

    for step, level in enumerate(bisect(lambda level: max(drops(level).values())), 1):
        tones = {frequency: emf(-40) * 10 ** (-drop / 20) for frequency, drop in drops(level).items()}
        tones[blocker] = emf(level)
        write_shaped(tmp_path / f"{record}_{step}.dat", tones, level_of=emf(-40))
    expected = 10 * math.log10(1 / fast)
    found = figures.desense_figures(tmp_path)
    assert found["desense_by_40"] == pytest.approx(expected, abs=0.02)
    # a fall of 1 dB in proportion to power rises by ln(10) / 10 dB for each dB
    assert found["desense_by_40_slope"] == pytest.approx(math.log(10) / 10, abs=0.01)


def write_shaped(path, tones, level_of):
    """A record whose output is half of each source tone's EMF times LINEAR, with the small tones'
    source held at LEVEL_OF, so that their output alone carries the drop."""
    time = SETTLE + np.arange(int(round(1e-9 / STEP)) + 1) * STEP
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, (frequency, amplitude) in enumerate(tones.items()):
        wave = np.sin(2 * np.pi * frequency * time + 0.1 * index)
        small = frequency in (24e9, 61e9)
        source += (level_of if small else amplitude) * wave
        output += LINEAR * amplitude / 2 * wave
    lines = [" time            rfout           source"]
    lines += [f" {t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, output, source)]
    Path(path).write_text("\n".join(lines) + "\n")


def test_desense_with_the_blocker_on_in_the_reference_fails(tmp_path):
    write_all_desense(tmp_path)
    record, watched, blocker = figures.DESENSE_SEARCHES["desense_24_by_60"]
    write_record(tmp_path / f"{record}_0.dat", {watched[0]: emf(-40), blocker: emf(-30)}, cubic)
    with pytest.raises(figures.FigureError, match="blocker is on in the reference"):
        figures.desense_figures(tmp_path)


def test_desense_with_a_small_tone_off_level_fails(tmp_path):
    write_all_desense(tmp_path)
    record, watched, blocker = figures.DESENSE_SEARCHES["desense_60_by_24"]
    write_record(tmp_path / f"{record}_4.dat", {watched[0]: emf(-37), blocker: emf(-20)}, cubic)
    with pytest.raises(figures.FigureError, match="small tone at -37.00 dBm"):
        figures.desense_figures(tmp_path)


# Intermodulation

def write_intermodulation(folder, levels=(-40, -36), response=cubic, pairs=figures.INTERMODULATION_PAIRS):
    for band, pair in pairs.items():
        for step, level in enumerate(levels, 1):
            write_record(folder / f"intermodulation_{band}_{step}.dat",
                         {frequency: emf(level) for frequency in pair}, response)


def test_cubic_intercept_and_slope(tmp_path):
    write_intermodulation(tmp_path)
    found = figures.intermodulation_figures(tmp_path)
    for band in ("24", "60"):
        # the fundamental's own compression at -40 dBm moves the intercept by under 0.01 dB
        assert found[f"iip3_{band}"] == pytest.approx(IIP3_DBM, abs=0.02)
        assert found[f"im3_slope_{band}"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("weaker", ["lower", "upper"])
def test_intercept_takes_the_weaker_side(weaker):
    fundamentals = np.array([-20.0, -20.0])
    products = np.array([-70.0, -60.0]) if weaker == "upper" else np.array([-60.0, -70.0])
    assert figures.intercept_dbm(-40.0, fundamentals, products) == pytest.approx(-20.0, abs=1e-9)


def test_products_above_the_solver_noise_only_fail(tmp_path):
    """Products that rise 1 dB a dB are spurs riding on the tones, not third order."""
    def response(voltage):
        return LINEAR * voltage + 1e-3 * np.sin(2 * np.pi * 1e9 * (SETTLE + np.arange(voltage.size) * STEP)) * voltage

    write_intermodulation(tmp_path, response=response)
    with pytest.raises(figures.FigureError, match="third-order product rises 1.00 dB a dB"):
        figures.intermodulation_figures(tmp_path)


def test_intermodulation_at_equal_levels_fails(tmp_path):
    write_intermodulation(tmp_path, levels=(-40, -39.5))
    with pytest.raises(figures.FigureError, match="too close"):
        figures.intermodulation_figures(tmp_path)


def test_intermodulation_with_a_level_missing_fails(tmp_path):
    write_intermodulation(tmp_path)
    (tmp_path / "intermodulation_60_2.dat").unlink()
    with pytest.raises(figures.FigureError, match="intermodulation_60_2.dat: file is missing"):
        figures.intermodulation_figures(tmp_path)


# The deck's search in ngspice

def test_bisection_deck_on_a_cubic_amplifier(tmp_path):
    """benches/bisection.sp steering a behavioural cubic, read by the compression figures."""
    (tmp_path / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(tmp_path)}
    result = subprocess.run(["ngspice", "-b", str(CASES / "cubic_compression.sp")], capture_output=True,
                            text=True, cwd=tmp_path, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in result.stdout.lower(), result.stdout
    found = figures.compression_figures(tmp_path)
    for band in ("24", "60"):
        assert found[f"ip1db_{band}"] == pytest.approx(IP1DB_DBM, abs=0.05)
        assert found[f"gain_{band}_db"] == pytest.approx(20 * math.log10(LINEAR), abs=0.02)


# Settling study

def write_settling(folder, late_gain_db, length=5e-9):
    time = np.arange(int(round(length / STEP)) + 1) * STEP
    source = emf(-22) * np.sin(2 * np.pi * 24e9 * time)
    late = time >= length / 2
    # 0.5 dB lower gain for the 1 ns up to 1.5 ns, which the model's window from 1.5 to 2.5 ns leaves out
    gain = np.where(late, 10 ** (late_gain_db / 20), np.where(time < 1.5e-9, 10 ** (15.5 / 20), 10 ** (16.0 / 20)))
    ic1 = np.where(late, 4e-3, 3e-3)
    ic2 = np.where(late, 5e-3, 3.5e-3)
    lines = [" time rfout source ic1 ic2"]
    lines += [f" {t: .10e} {g * s / 2: .10e} {s: .10e} {a: .10e} {b: .10e}"
              for t, g, s, a, b in zip(time, gain, source, ic1, ic2)]
    (folder / "settling.dat").write_text("\n".join(lines) + "\n")
    reference = SETTLE + np.arange(int(round(1e-9 / STEP)) + 1) * STEP
    source = emf(-40) * np.sin(2 * np.pi * 24e9 * reference)
    lines = [" time rfout source"]
    lines += [f" {t: .10e} {10 ** (17.0 / 20) * s / 2: .10e} {s: .10e}" for t, s in zip(reference, source)]
    (folder / "settling_reference.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("late_gain_db", [15.5, 16.4])
def test_settling_reads_the_early_and_the_last_window(tmp_path, late_gain_db):
    write_settling(tmp_path, late_gain_db)
    found = figures.settling_figures(tmp_path)
    assert found["drop_early_db"] == pytest.approx(1.5, abs=1e-3)
    assert found["drop_model_db"] == pytest.approx(1.0, abs=1e-3)
    assert found["drop_settled_db"] == pytest.approx(17.0 - late_gain_db, abs=1e-3)
    assert found["ic1_early_ma"] == pytest.approx(3.0, abs=1e-6)
    assert found["ic1_settled_ma"] == pytest.approx(4.0, abs=1e-6)
    assert found["ic2_early_ma"] == pytest.approx(3.5, abs=1e-6)
    assert found["ic2_settled_ma"] == pytest.approx(5.0, abs=1e-6)


def test_settling_run_shorter_than_its_windows_fails(tmp_path):
    write_settling(tmp_path, 16.0, length=1.2e-9)
    with pytest.raises(figures.FigureError, match="does not hold"):
        figures.settling_figures(tmp_path)
