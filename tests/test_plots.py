"""Tests of doc/plots.py."""

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "doc" / "plots.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", PLOTS)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
spec = importlib.util.spec_from_file_location("study", ROOT / "benches" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

TONES = plots.TONES_HZ
STEP = 0.25e-12
# 6 dB pi pad of tests/cases/attenuator_concurrent.sp, 10 mV of EMF a tone
PAD_LOSS_DB = 6.0
PAD_SOURCE_DBM = 10 * np.log10(10e-3**2 / (2 * 200) / 1e-3)


def amplitude(level_dbm, ohms=50.0):
    """Peak voltage of a sine of `level_dbm` into `ohms`."""
    return np.sqrt(2 * ohms * 1e-3 * 10 ** (level_dbm / 10))


def record(levels_dbm, lines=(), duration=4e-9, step=STEP):
    """Three tones and further lines, each given in dBm into 50 ohm, after a start-up burst."""
    time = step * np.arange(int(round(duration / step)) + 1)
    # A burst off the tone grid, which the window must leave out.
    values = 0.05 * np.exp(-time / 50e-12) * np.cos(2 * np.pi * 31.3e9 * time)
    for frequency, level, phase in zip(TONES, levels_dbm, (0.3, -1.1, 2.0)):
        values += amplitude(level) * np.cos(2 * np.pi * frequency * time + phase)
    for frequency, level in lines:
        values += amplitude(level) * np.sin(2 * np.pi * frequency * time)
    return time, values


def neighbours(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    return [index - 1, index + 1]


# Spectrum

def test_long_transient_keeps_the_bench_step():
    edit = plots.LONG_TRANSIENT
    text = (ROOT / edit.file).read_text()
    longer = study.substitute(text, edit.pattern, edit.change, edit.count)
    assert "\ntran 0.25p 1n 0 0.25p\n" in text
    assert "\ntran 0.25p 4n 0 0.25p\n" in longer
    assert longer.replace("4n", "1n", 1) == text


def test_common_period_of_the_tones():
    assert plots.common_period() == pytest.approx(250e-12, rel=1e-12)


def test_each_tone_is_one_line_at_its_power():
    levels = (-20.0, -65.0, -35.0)
    time, values = record(levels)
    # An offset puts power at DC, which is no line of the spectrum.
    frequency, power = plots.line_spectrum(time, values + 0.1, 50.0)
    assert frequency[:2] == pytest.approx([0.5e9, 1e9], rel=1e-9)
    for tone, level in zip(TONES, levels):
        assert plots.line_at(frequency, power, tone) == pytest.approx(level, abs=0.1)
        assert np.all(power[neighbours(frequency, tone)] < level - 100)


def test_power_scales_with_the_load():
    time, values = record((-20.0, -20.0, -20.0))
    frequency, power = plots.line_spectrum(time, values, 200.0)
    assert plots.line_at(frequency, power, 40e9) == pytest.approx(-20.0 - 10 * np.log10(4), abs=0.01)


@pytest.mark.parametrize("length", [1.9e-9, 2.1e-9, 0.3e-9])
def test_window_of_part_of_a_common_period_fails(length):
    time, values = record((-20.0, -65.0, -35.0))
    with pytest.raises(plots.FigureError, match="common period"):
        plots.line_spectrum(time, values, 50.0, length=length)


def test_record_shorter_than_settling_and_window_fails():
    time, values = record((-20.0, -65.0, -35.0), duration=3.5e-9)
    with pytest.raises(plots.FigureError, match="shorter"):
        plots.line_spectrum(time, values, 50.0)


def test_window_of_part_of_a_step_fails():
    time, values = record((-20.0, -65.0, -35.0), step=0.3e-12)
    with pytest.raises(plots.FigureError, match="steps"):
        plots.line_spectrum(time, values, 50.0)


def test_uneven_step_fails():
    time, values = record((-20.0, -65.0, -35.0))
    time[5000:] += 0.1 * STEP
    with pytest.raises(plots.FigureError, match="time step varies"):
        plots.line_spectrum(time, values, 50.0)


@pytest.mark.parametrize("first, second", [(-55.0, -60.0), (-60.0, -55.0)])
def test_largest_other_line_either_order(first, second):
    # 130 GHz lies beyond the plot, so it is not the largest other line however strong.
    time, values = record((-20.0, -65.0, -35.0), lines=((48e9, first), (64e9, second), (130e9, -25.0)))
    frequency, power = plots.line_spectrum(time, values, 50.0)
    found_frequency, found_level = plots.largest_other_line(frequency, power)
    assert found_frequency == pytest.approx(48e9 if first > second else 64e9, abs=1e6)
    assert found_level == pytest.approx(max(first, second), abs=0.1)


def test_line_off_the_grid_fails():
    frequency = np.arange(1, 100) * 0.3e9
    with pytest.raises(plots.FigureError, match="no spectrum line at 40 GHz"):
        plots.line_at(frequency, np.zeros(frequency.size), 40e9)


def source_record(levels_emf):
    time = STEP * np.arange(16001)
    source = sum(level * np.cos(2 * np.pi * tone * time) for tone, level in zip(TONES, levels_emf))
    _, output = record((-22.0, -66.0, -21.0))
    return {"time": time, "rfout": output, "source": source}


def test_spectrum_lines_give_available_source_power():
    frequency, _, source_dbm, tones, _ = plots.spectrum_lines(source_record((6.32e-3,) * 3))
    for tone in TONES:
        assert plots.line_at(frequency, source_dbm, tone) == pytest.approx(-40.0, abs=0.1)
    assert list(tones.values()) == pytest.approx([-22.0, -66.0, -21.0], abs=0.1)


def test_source_without_a_tone_fails():
    with pytest.raises(plots.FigureError, match="no 40 GHz tone"):
        plots.spectrum_lines(source_record((6.32e-3, 0.0, 6.32e-3)))


def test_attenuator_ngspice(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "attenuator_concurrent.sp")], capture_output=True,
                            text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = plots.read_run(tmp_path, "concurrent")["concurrent.dat"]
    output = plots.line_spectrum(table["time"], table["rfout"], 50.0, length=500e-12, settling=100e-12)
    source = plots.line_spectrum(table["time"], table["source"], 200.0, length=500e-12, settling=100e-12)
    for tone in TONES:
        assert plots.line_at(*source, tone) == pytest.approx(PAD_SOURCE_DBM, abs=0.1)
        assert plots.line_at(*output, tone) == pytest.approx(PAD_SOURCE_DBM - PAD_LOSS_DB, abs=0.1)


# Supply transfer

def write_table(path, columns):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in columns)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def transfer_columns(frequency, transfer):
    transfer = np.broadcast_to(np.asarray(transfer, dtype=complex), frequency.shape)
    return {"frequency": frequency, "transfer_re": transfer.real, "transfer_im": transfer.imag}


LOW = np.logspace(7, np.log10(2e9), 232)
BAND = np.linspace(23e9, 61.5e9, 386)


def supply_tables(low=LOW, band=BAND):
    return {"supply_lf.dat": transfer_columns(low, 0.01j), "supply_band.dat": transfer_columns(band, -0.1)}


def supply_figure(tables):
    return plots.plot_supply_transfer({"tt": tables}, {"tt": "tt, 1.5 V, 27 °C"}, -20.0, -15.0)


def test_supply_plot_draws_the_transfer_in_db():
    lf_axes, band_axes = supply_figure(supply_tables()).axes
    low_line, band_line = lf_axes.lines[0], band_axes.lines[0]
    assert low_line.get_xdata() == pytest.approx(LOW / 1e6)
    assert low_line.get_ydata() == pytest.approx(np.full(LOW.size, -40.0), abs=1e-6)
    assert band_line.get_ydata() == pytest.approx(np.full(BAND.size, -20.0), abs=1e-6)
    assert lf_axes.lines[1].get_ydata()[0] == -20.0
    assert band_axes.lines[1].get_ydata()[0] == -15.0


@pytest.mark.parametrize("tables", [
    supply_tables(low=LOW[LOW < 1.5e9]),
    supply_tables(band=BAND[BAND < 60e9]),
    supply_tables(band=BAND[BAND > 24e9]),
], ids=["low sweep short of 2 GHz", "band sweep short of 61 GHz", "band sweep from 24 GHz"])
def test_supply_sweep_short_of_a_range_fails(tables):
    with pytest.raises(plots.FigureError, match="does not span"):
        supply_figure(tables)


def test_saved_plot_is_small(tmp_path):
    path = tmp_path / "supply_transfer.png"
    plots.save(supply_figure(supply_tables()), path)
    with Image.open(path) as image:
        assert image.size == (800, 500)
    assert path.stat().st_size < 100_000


# Data files

def write_supply_run(folder):
    for name, columns in supply_tables().items():
        write_table(folder / name, columns)


def test_supply_run_reads_both_files(tmp_path):
    write_supply_run(tmp_path)
    tables = plots.read_run(tmp_path, "supply")
    assert tables["supply_band.dat"]["transfer_re"] == pytest.approx(np.full(BAND.size, -0.1))
    assert tables["supply_lf.dat"]["transfer_im"] == pytest.approx(np.full(LOW.size, 0.01))


RUN_FAULTS = {
    "missing file": lambda text: None,
    "garbled number": lambda text: text.replace("e+10", "x+10", 1),
    "cut mid-line": lambda text: text[:-5],
    "missing column": lambda text: text.replace("transfer_im", "transfer_xx", 1),
}


@pytest.mark.parametrize("fault", RUN_FAULTS)
def test_faulty_data_file_fails(tmp_path, fault):
    write_supply_run(tmp_path)
    path = tmp_path / "supply_band.dat"
    text = RUN_FAULTS[fault](path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(plots.FigureError, match="supply_band.dat"):
        plots.read_run(tmp_path, "supply")


# Large-signal ladders

LINEAR = 4.0
CUBIC = 100.0


def emf(level_dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def write_ladder_record(path, tones, cubic=CUBIC):
    time = 0.5e-9 + STEP * np.arange(int(round(1e-9 / STEP)) + 1)
    source = sum(level * np.sin(2 * np.pi * frequency * time + 0.2 * index)
                 for index, (frequency, level) in enumerate(tones.items()))
    port = source / 2
    output = LINEAR * port - cubic * port**3
    lines = [" time rfout source"] + [f" {t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, output, source)]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep_levels():
    return -40 + plots.SWEEP_SPACING_DB * np.arange(plots.SWEEP_STEPS)


def test_ladder_constants_match_the_deck():
    text = (ROOT / "benches" / "ladder.sp").read_text()
    levels = [float(value) for value in text.split("foreach level", 1)[1].splitlines()[0].split()]
    assert len(levels) == plots.SWEEP_STEPS
    assert np.allclose(np.diff(levels), plots.SWEEP_SPACING_DB)


def test_power_transfer_and_its_1_db_point(tmp_path):
    for step, level in enumerate(sweep_levels(), 1):
        write_ladder_record(tmp_path / f"sweep_24_{step}.dat", {24e9: emf(level)})
    inputs, outputs = plots.power_transfer(tmp_path, "sweep_24", 24e9)
    assert np.allclose(inputs, sweep_levels(), atol=1e-3)
    gain = 20 * np.log10(LINEAR)
    assert outputs[0] == pytest.approx(-40 + gain, abs=0.01)
    compression = np.sqrt(4 / 3 * LINEAR / CUBIC * (1 - 10 ** (-1 / 20)))
    expected = 10 * np.log10((2 * compression) ** 2 / 400 / 1e-3)
    level = plots.one_db_level(inputs, outputs[0] - inputs[0] - (outputs - inputs))
    # linear interpolation over a 2 dB step of a cubic's fall
    assert level == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("weak", ["tt", "ss_cold"])
def test_worst_corner_falls_first(weak):
    levels = sweep_levels()
    curves = {corner: (levels, (levels + 40) / (10 if corner == weak else 20)) for corner in ("tt", "ss_cold")}
    assert plots.worst_corner(curves) == weak


def test_desense_curve_of_a_cubic(tmp_path):
    write_ladder_record(tmp_path / "blocked_24_by_61_0.dat", {24e9: emf(-40)})
    for step, level in enumerate(sweep_levels(), 1):
        write_ladder_record(tmp_path / f"blocked_24_by_61_{step}.dat", {24e9: emf(-40), 61e9: emf(level)})
    levels, falls = plots.desense_curve(tmp_path, "blocked_24_by_61", (24e9,), 61e9)
    assert np.allclose(levels, sweep_levels(), atol=1e-3)
    blocker = emf(levels[10]) / 2
    small = emf(-40) / 2
    alone = LINEAR - 0.75 * CUBIC * small**2
    assert falls[10] == pytest.approx(-20 * np.log10((alone - 1.5 * CUBIC * blocker**2) / alone), abs=1e-3)


def test_desense_curve_without_its_reference_fails(tmp_path):
    for step, level in enumerate(sweep_levels(), 1):
        write_ladder_record(tmp_path / f"blocked_by_41_{step}.dat", {24e9: emf(-40), 61e9: emf(-40), 41e9: emf(level)})
    with pytest.raises(plots.FigureError, match="blocked_by_41_0.dat: file is missing"):
        plots.desense_curve(tmp_path, "blocked_by_41", (24e9, 61e9), 41e9)


def wakeup_table(tau):
    """en low from 10 to 110 ns, then each stage current back as 1 - exp(-t / tau)."""
    time = np.arange(0.0, 410e-9, 0.1e-9)
    en = np.where((time > 10e-9) & (time < 110e-9), 0.0, 1.2)
    current = np.where(time < 10e-9, 3.6e-3, 3.6e-3 * (1 - np.exp(-np.clip(time - 110e-9, 0, None) / tau)))
    current[(time >= 10e-9) & (time <= 110e-9)] = 0.0
    return {"time": time, "en": en, "ic1": current, "ic2": 0.5 * current}


def test_wakeup_plot_draws_each_stage_over_its_on_state_from_the_edge():
    labels = {corner: corner for corner in plots.CORNERS}
    figure = plots.plot_wakeup({"tt": wakeup_table(20e-9)}, labels, 200.0)
    (axes,) = figure.axes
    stage1, stage2 = axes.lines[:2]
    time = stage1.get_xdata()
    # en crosses 0.6 V halfway between the samples before and at 110 ns
    at_tau = np.argmin(np.abs(time - 20.05))
    assert stage1.get_ydata()[at_tau] == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert stage2.get_ydata() == pytest.approx(stage1.get_ydata())
    assert stage1.get_label() == "tt, 46 ns"
    assert axes.lines[2].get_xdata()[0] == 200.0
