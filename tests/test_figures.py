"""Tests of benches/figures.py against known answers."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "benches" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("figures", FIGURES)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

BOLTZMANN = 1.380649e-23

# 6 dB pi pad of the decks in tests/cases
SHUNT_OHMS = 150.476
SERIES_OHMS = 37.352

def pad_s21(shunt=SHUNT_OHMS, series=SERIES_OHMS, z0=50.0):
    """S21 of a symmetric resistive pi pad, from its ABCD matrix."""
    a = 1 + series / shunt
    b = series
    c = 2 / shunt + series / shunt**2
    return 2 / (a + b / z0 + c * z0 + a)


PAD_LOSS_DB = -20 * np.log10(pad_s21())


def write_table(path, columns):
    """Columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_cli(bench, folder, use_option=True, environment=None):
    command = [sys.executable, str(FIGURES), bench] + (["--dir", str(folder)] if use_option else [])
    return subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)


def parse(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def run_ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], capture_output=True, text=True,
                            cwd=folder, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


# Synthetic bench data

SWEEP = 1e9 + 0.1e9 * np.arange(991)


def from_db(value):
    return 10 ** (value / 20)


def sparam_columns(frequency, s11, s21, s12, s22):
    columns = {"frequency": frequency}
    for name, values in (("s11", s11), ("s21", s21), ("s12", s12), ("s22", s22)):
        values = np.broadcast_to(np.asarray(values, dtype=complex), frequency.shape)
        columns[f"{name}_re"] = values.real
        columns[f"{name}_im"] = values.imag
    return columns


def banded(frequency, in_24, in_60, elsewhere, at_40=None):
    """Piecewise values by band, in dB or plain numbers."""
    values = np.full(frequency.shape, float(elsewhere))
    values[(frequency >= 23.5e9 - 1) & (frequency <= 24.5e9 + 1)] = in_24
    values[(frequency >= 59e9 - 1) & (frequency <= 61e9 + 1)] = in_60
    if at_40 is not None:
        values[np.abs(frequency - 40e9) < 1] = at_40
    return values


def sparam_case(gain_24, gain_60, gain_40=-20.0, s11_24=-15.0, s11_60=-15.0):
    """Two-port with flat band values and worse values everywhere else."""
    s21 = from_db(banded(SWEEP, gain_24, gain_60, -30.0, gain_40))
    s11 = from_db(banded(SWEEP, s11_24, s11_60, 0.0))
    return sparam_columns(SWEEP, s11, s21 * np.exp(-1j * SWEEP / 7e9), 0.001, 0.2)


def noise_columns(frequency, nf_db):
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * 10 ** (np.asarray(nf_db) / 10))
    return {"frequency": frequency, "inoise": np.broadcast_to(inoise, frequency.shape)}


def tone_record(gains_db, offset=0.0, duration=400e-12, step=0.1e-12, jitter=0.003, seed=1):
    """Three-tone source EMF and load voltage on a slightly uneven grid."""
    generator = np.random.default_rng(seed)
    time = 13.7e-12 + step * np.arange(int(round(duration / step)) + 1)
    time[1:-1] += jitter * step * generator.uniform(-1, 1, time.size - 2)
    source = np.zeros_like(time)
    output = np.full_like(time, offset)
    for frequency, gain, phase in zip(figures.TONES_HZ, gains_db, (0.3, -1.1, 2.0)):
        source += 10e-3 * np.cos(2 * np.pi * frequency * time + phase)
        output += 5e-3 * from_db(gain) * np.cos(2 * np.pi * frequency * time + phase - 0.7)
    return {"time": time, "rfout": output, "source": source}


# Attenuator

def test_mu_of_matched_attenuator():
    transmission = from_db(-6.0)
    assert figures.mu_factor(0, transmission, transmission, 0) == pytest.approx(1 / transmission**2, rel=1e-12)
    assert float(figures.db(transmission)) == pytest.approx(-6.0, abs=1e-12)


def test_mu_of_unilateral_and_unstable_two_ports():
    # Unilateral, mu = 1/|S22|. Swapping the ports would give 1/|S11| = 2.
    assert figures.mu_factor(0.5j, 10, 0, 0.25) == pytest.approx(4.0, rel=1e-12)
    # Matched with |S12 S21| = 2, mu = 0.5.
    assert figures.mu_factor(0, 10, 0.2, 0) == pytest.approx(0.5, rel=1e-12)


def test_noise_figure_of_matched_attenuator():
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * from_db(-6.0) ** -2)
    assert figures.noise_figure_db(inoise) == pytest.approx(6.0, abs=1e-9)


def write_core(folder, change=lambda text: text):
    text = change((CASES / "core_extracted.spice").read_text())
    if text is not None:
        (folder / "cells.spice").write_text(text)


def test_coupling_sums_both_orders_of_one_pair(tmp_path):
    write_core(tmp_path)
    assert figures.coupling_figures(tmp_path)["c2_b1_ff"] == pytest.approx(0.5, abs=1e-9)


CORE_FAULTS = {
    "missing netlist": lambda text: None,
    "schematic core": lambda text: (ROOT / "cells" / "lna_core.sp").read_text(),
    "net not a port": lambda text: text.replace("+ b2 e2 x2 c2", "+ b2 e2 x2"),
    "garbled value": lambda text: text.replace("200a", "2o0a"),
    "short line": lambda text: text.replace("C1 b1 c2 200a", "C1 b1 c2"),
    "no ends": lambda text: text.split(".ends")[0],
}


@pytest.mark.parametrize("fault", CORE_FAULTS)
def test_coupling_fault_prints_no_figure(tmp_path, fault):
    write_core(tmp_path, CORE_FAULTS[fault])
    with pytest.raises(figures.FigureError):
        figures.coupling_figures(tmp_path)


def test_attenuator_sparam_file(tmp_path):
    write_core(tmp_path)
    transmission = from_db(-6.0)
    write_table(tmp_path / "sparam.dat", sparam_columns(SWEEP, 1e-6, transmission, transmission, 1e-6))
    result = run_cli("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["s21_min_db"] == pytest.approx(-6.0, abs=1e-4)
    assert found["mu_min"] == pytest.approx(1 / transmission**2, abs=1e-3)
    assert found["s11_max_db"] == pytest.approx(-120.0, abs=1e-3)
    assert found["rejection_db"] == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("low, high", [(0.9, 0.5), (0.5, 0.9)])
def test_mu_above_10_ghz_leaves_the_low_end_out(tmp_path, low, high):
    # a matched attenuator has mu = 1 / |S21|^2, 1.23 at 0.9 and 4 at 0.5
    write_core(tmp_path)
    transmission = np.where(SWEEP < 10e9, low, high)
    write_table(tmp_path / "sparam.dat", sparam_columns(SWEEP, 1e-6, transmission, transmission, 1e-6))
    result = run_cli("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["mu_min"] == pytest.approx(1 / max(low, high) ** 2, abs=1e-3)
    assert found["mu_min_above_10_ghz"] == pytest.approx(1 / high**2, abs=1e-3)


def test_attenuator_sparam_ngspice(tmp_path):
    write_core(tmp_path)
    run_ngspice("attenuator_sparam.sp", tmp_path)
    result = run_cli("sparam", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert PAD_LOSS_DB == pytest.approx(6.0, abs=1e-3)
    for name in ("s21_min_db", "s21_23p5_db", "s21_24p5_db", "s21_59_db", "s21_61_db"):
        assert found[name] == pytest.approx(-PAD_LOSS_DB, abs=1e-3), name
    assert found["mu_min"] == pytest.approx(from_db(PAD_LOSS_DB) ** 2, abs=2e-3)
    assert found["s11_max_db"] < -60
    assert found["rejection_db"] == pytest.approx(0.0, abs=1e-3)
    assert found["imbalance_db"] == pytest.approx(0.0, abs=1e-3)


def test_attenuator_noise_ngspice(tmp_path):
    run_ngspice("attenuator_noise.sp", tmp_path)
    result = run_cli("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["nf_max_db"] == pytest.approx(PAD_LOSS_DB, abs=0.05)


def test_attenuator_concurrent_ngspice(tmp_path):
    run_ngspice("attenuator_concurrent.sp", tmp_path)
    result = run_cli("concurrent", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    for name in ("gain_24_db", "gain_40_db", "gain_60_db"):
        assert found[name] == pytest.approx(-PAD_LOSS_DB, abs=0.01), name
    assert found["rejection_db"] == pytest.approx(0.0, abs=0.01)
    assert found["margin_db"] == pytest.approx(-20.0, abs=0.01)


# Tones

def test_tone_amplitudes_with_offset_and_uneven_grid():
    record = tone_record((12.0, -14.0, 10.0), offset=0.8)
    amplitudes = figures.tone_amplitudes(record["time"], record["source"])
    expected = 10e-3 * np.exp(1j * np.array([0.3, -1.1, 2.0]))
    assert np.max(np.abs(amplitudes - expected)) < 1e-3 * 10e-3
    output = figures.tone_amplitudes(record["time"], record["rfout"])
    assert abs(output[0]) == pytest.approx(5e-3 * from_db(12.0), rel=1e-3)
    assert np.angle(output[0] / amplitudes[0]) == pytest.approx(-0.7, abs=1e-3)


def test_tone_gain_is_transducer_gain():
    assert figures.tone_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert figures.tone_gain_db(1.0, 1.0) == pytest.approx(20 * np.log10(2), abs=1e-12)


@pytest.mark.parametrize("gains, rejection, margin", [
    ((12.0, -14.0, 10.0), 24.0, 1.0),  # 60 GHz weaker, band gain sets the margin
    ((10.5, -8.0, 13.0), 18.5, -1.5),  # 24 GHz weaker, rejection sets the margin
])
def test_concurrent_figures(tmp_path, gains, rejection, margin):
    write_table(tmp_path / "concurrent.dat", tone_record(gains, offset=0.8))
    result = run_cli("concurrent", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    for name, gain in zip(("gain_24_db", "gain_40_db", "gain_60_db"), gains):
        assert found[name] == pytest.approx(gain, abs=0.01), name
    assert found["rejection_db"] == pytest.approx(rejection, abs=0.01)
    assert found["margin_db"] == pytest.approx(margin, abs=0.01)


# Band worst cases

@pytest.mark.parametrize("gain_24, gain_60", [(10.0, 12.0), (12.0, 10.0)])
def test_s21_min_and_rejection_either_band_weaker(gain_24, gain_60):
    found = figures.sparam_figures(sparam_case(gain_24, gain_60, gain_40=-20.0))
    assert found["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert found["rejection_db"] == pytest.approx(30.0, abs=1e-9)
    assert found["imbalance_db"] == pytest.approx(2.0, abs=1e-9)
    assert found["s21_23p5_db"] == pytest.approx(gain_24, abs=1e-9)
    assert found["s21_61_db"] == pytest.approx(gain_60, abs=1e-9)


@pytest.mark.parametrize("s11_24, s11_60", [(-9.0, -14.0), (-14.0, -9.0)])
def test_s11_max_either_band_worse(s11_24, s11_60):
    found = figures.sparam_figures(sparam_case(12.0, 12.0, s11_24=s11_24, s11_60=s11_60))
    assert found["s11_max_db"] == pytest.approx(-9.0, abs=1e-9)


def s22_case(peak_24, peak_60):
    """S22 at -25 dB in the bands with one peak in each, and -1 dB outside them."""
    s22_db = banded(SWEEP, -25.0, -25.0, -1.0)
    for frequency, peak in ((24.1e9, peak_24), (60.3e9, peak_60)):
        s22_db[np.argmin(np.abs(SWEEP - frequency))] = peak
    table = sparam_case(12.0, 12.0)
    s22 = from_db(s22_db) * np.exp(1j * SWEEP / 3e9)
    table.update(s22_re=s22.real, s22_im=s22.imag)
    return table


@pytest.mark.parametrize("peak_24, peak_60", [(-8.0, -14.0), (-14.0, -8.0)])
def test_s22_is_the_peak_of_each_band_alone(peak_24, peak_60):
    found = figures.sparam_figures(s22_case(peak_24, peak_60))
    assert found["s22_24_db"] == pytest.approx(peak_24, abs=1e-6)
    assert found["s22_60_db"] == pytest.approx(peak_60, abs=1e-6)


@pytest.mark.parametrize("stop", [24.2e9, 60.5e9])
def test_s22_of_a_sweep_short_of_a_band_fails(stop):
    table = s22_case(-8.0, -14.0)
    inside = table["frequency"] <= stop
    with pytest.raises(figures.FigureError, match="does not span"):
        figures.sparam_figures({name: column[inside] for name, column in table.items()})


@pytest.mark.parametrize("nf_24, nf_60", [(6.5, 4.0), (4.0, 6.5)])
def test_nf_max_either_band_worse(nf_24, nf_60):
    frequency = 23e9 + 0.1e9 * np.arange(386)
    table = noise_columns(frequency, banded(frequency, nf_24, nf_60, 20.0))
    assert figures.noise_figures(table)["nf_max_db"] == pytest.approx(6.5, abs=1e-9)


@pytest.mark.parametrize("worse_24", [True, False])
def test_supply_figures(tmp_path, worse_24):
    low = np.linspace(10e6, 2e9, 200)
    write_table(tmp_path / "supply_lf.dat",
                {"frequency": low, "transfer_re": from_db(np.linspace(-40, -25, low.size)),
                 "transfer_im": np.zeros(low.size)})
    band = 23e9 + 0.1e9 * np.arange(386)
    worse, better = -18.0, -30.0
    transfer = 1j * from_db(banded(band, *((worse, better) if worse_24 else (better, worse)), 0.0))
    write_table(tmp_path / "supply_band.dat",
                {"frequency": band, "transfer_re": transfer.real, "transfer_im": transfer.imag})
    result = run_cli("supply", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == pytest.approx({"transfer_lf_db": -25.0, "transfer_band_db": -18.0}, abs=1e-4)


def test_band_edges_on_floating_grid():
    frequency = SWEEP.copy()
    values = np.zeros(frequency.size)
    low_edge = np.argmin(np.abs(frequency - 23.5e9))
    high_edge = np.argmin(np.abs(frequency - 61e9))
    frequency[low_edge] = 23.5e9 - 1.0
    frequency[high_edge] = 61e9 + 1.0
    values[low_edge] = -3.0
    values[high_edge] = 5.0
    assert figures.band_worst(frequency, values, np.min) == -3.0
    assert figures.band_worst(frequency, values, np.max) == 5.0


def test_value_at_interpolates_off_grid():
    frequency = np.array([39.95e9, 40.05e9])
    assert figures.value_at(frequency, np.array([-10.0, -20.0]), 40e9) == pytest.approx(-15.0)
    assert figures.value_at(frequency, np.array([-10.0, -20.0]), 39.95e9 + 1e3) == -10.0


# Supply power

def test_supply_power_over_last_half(tmp_path):
    # Dense start-up and a large first-half current, both of which must not count.
    time = np.concatenate([np.linspace(0, 1e-9, 3001)[:-1], np.linspace(1e-9, 2e-9, 700)])
    time[1:-1] += np.random.default_rng(2).uniform(-0.1, 0.1, time.size - 2) * 1e-13
    current = np.where(time < 0.9e-9, 50e-3, 10e-3 + 2e-3 * np.sin(2 * np.pi * 5e9 * time))
    write_table(tmp_path / "power.dat", {"time": time, "vcc": np.full(time.size, 1.5), "ivcc": current})
    result = run_cli("power", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["supply_mw"] == pytest.approx(15.0, abs=0.01)


# Resonators

# grid of the resonators deck
RESONATOR_GRID = 0.5e9 + 0.1e9 * np.arange(996)

# Series R, L and C of each resonator. Each resonance falls between grid points, away from both.
SERIES_RLC = {
    "notch1": (1.2, 268.5e-12, 50e-15),
    "notch2": (0.9, 203e-12, 55e-15),
    "trap1": (2.5, 158e-12, 101e-15),
    "trap2": (3.1, 175e-12, 140e-15),
}


def series_rlc(frequency, resistance, inductance, capacitance):
    omega = 2 * np.pi * frequency
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


def resonator_columns(frequency, elements):
    columns = {"frequency": frequency}
    for name, values in elements.items():
        impedance = series_rlc(frequency, *values) if isinstance(values, tuple) else values
        columns[f"{name}_re"] = impedance.real
        columns[f"{name}_im"] = impedance.imag
    return columns


def test_series_rlc_resonance_and_impedance_at_40_ghz(tmp_path):
    write_table(tmp_path / "resonators.dat", resonator_columns(RESONATOR_GRID, SERIES_RLC))
    result = run_cli("resonators", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert len(found) == 8
    for name, (resistance, inductance, capacitance) in SERIES_RLC.items():
        resonance = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
        # A sign slip in the interpolation then moves the result by 40 MHz or more.
        assert 0.2 < (resonance - RESONATOR_GRID[0]) / 0.1e9 % 1 < 0.8, name
        assert found[f"{name}_ghz"] == pytest.approx(resonance / 1e9, abs=5e-4), name
        at_40 = abs(series_rlc(40e9, resistance, inductance, capacitance))
        assert found[f"{name}_40g_ohm"] == pytest.approx(at_40, abs=1e-4), name


def two_resonances(frequency, sharp_low):
    """Reactance rising through zero at 20 and 45 GHz, falling through zero at 30 GHz.

    The real part is small at one of the two rising crossings, so the deeper minimum of |Z| lies
    at the low one or at the high one.
    """
    ghz = frequency / 1e9
    reactance = 0.01 * (ghz - 20) * (ghz - 30) * (ghz - 45)
    sharp = 20 if sharp_low else 45
    resistance = np.where(np.abs(ghz - sharp) < 5, 0.2, 30.0)
    return resistance + 1j * reactance


@pytest.mark.parametrize("sharp_low", [True, False])
def test_lowest_of_two_resonances(tmp_path, sharp_low):
    elements = dict(SERIES_RLC, notch1=two_resonances(RESONATOR_GRID, sharp_low))
    write_table(tmp_path / "resonators.dat", resonator_columns(RESONATOR_GRID, elements))
    result = run_cli("resonators", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["notch1_ghz"] == pytest.approx(20.0, abs=5e-4)


def test_parallel_resonance_below_is_skipped():
    # pole at 5 GHz, series resonance at 25 GHz
    ghz = RESONATOR_GRID / 1e9
    reactance = (ghz - 5) * (ghz - 25)
    assert figures.series_resonance(RESONATOR_GRID, reactance) / 1e9 == pytest.approx(25.0, abs=1e-9)


NO_RESONANCE = {
    "capacitor": lambda frequency: 1 / (2j * np.pi * frequency * 50e-15),
    "parallel tank": lambda frequency: 1 / (1 / (2j * np.pi * frequency * 200e-12)
                                            + 2j * np.pi * frequency * 80e-15 + 1e-3),
}


@pytest.mark.parametrize("case", NO_RESONANCE)
def test_no_series_resonance_fails(tmp_path, case):
    elements = dict(SERIES_RLC, trap2=NO_RESONANCE[case](RESONATOR_GRID))
    write_table(tmp_path / "resonators.dat", resonator_columns(RESONATOR_GRID, elements))
    result = run_cli("resonators", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "trap2" in result.stderr and "no series resonance" in result.stderr


# Command line and faults

def test_signoff_dir_and_dir_option(tmp_path):
    good = tmp_path / "good"
    empty = tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    write_table(good / "noise.dat", noise_columns(23e9 + 0.1e9 * np.arange(386), 6.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(good))
    result = run_cli("noise", None, use_option=False, environment=environment)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "nf_max_db = 6.0000\n"
    assert run_cli("noise", empty, environment=environment).returncode != 0


def good_files(folder):
    write_core(folder)
    write_table(folder / "sparam.dat", sparam_case(12.0, 11.0))
    write_table(folder / "noise.dat", noise_columns(23e9 + 0.1e9 * np.arange(386), 4.0))
    write_table(folder / "concurrent.dat", tone_record((12.0, -14.0, 10.0)))
    time = np.linspace(0, 2e-9, 201)
    write_table(folder / "power.dat", {"time": time, "vcc": np.full(201, 1.5), "ivcc": np.full(201, 0.01)})
    write_table(folder / "resonators.dat", resonator_columns(RESONATOR_GRID, SERIES_RLC))


def edit_line(text, number, edit):
    lines = text.splitlines(keepends=True)
    lines[number] = edit(lines[number])
    return "".join(lines)


def shift_time(line, amount):
    fields = line.split()
    return " ".join([f"{float(fields[0]) + amount: .8e}"] + fields[1:]) + "\n"


def cut_mid_line(text):
    # Drop the last exponent digit, which leaves a valid number behind.
    return text[:-2]


def first_lines(count):
    return lambda text: "".join(text.splitlines(keepends=True)[:count])


def without_band_24(text):
    header, *rows = text.splitlines(keepends=True)
    return header + "".join(row for row in rows if not 23.4e9 < float(row.split()[0]) < 24.6e9)


FAULTS = {
    "missing file": ("noise", "noise.dat", lambda text: None),
    "empty file": ("noise", "noise.dat", lambda text: ""),
    "missing column": ("sparam", "sparam.dat", lambda text: text.replace("s12_im", "s12_xx", 1)),
    "no header": ("noise", "noise.dat", lambda text: text.split("\n", 1)[1]),
    "garbled number": ("sparam", "sparam.dat",
                       lambda text: edit_line(text, 300, lambda line: line.replace("e+10", "x+10"))),
    "nan": ("noise", "noise.dat", lambda text: edit_line(text, 10, lambda line: " 2.40000000e+10  nan\n")),
    "infinity": ("noise", "noise.dat", lambda text: edit_line(text, 10, lambda line: " 2.40000000e+10  1e999\n")),
    "truncated mid-line": ("sparam", "sparam.dat", cut_mid_line),
    "row short of a value": ("sparam", "sparam.dat",
                             lambda text: edit_line(text, 500, lambda line: line[:-17] + "\n")),
    "number cut short": ("sparam", "sparam.dat", lambda text: edit_line(text, 500, lambda line: line[:-11] + "\n")),
    "truncated at line end": ("noise", "noise.dat", first_lines(300)),
    "frequency not rising": ("noise", "noise.dat",
                             lambda text: edit_line(text, 100, lambda line: shift_time(line, -0.2e9))),
    "empty band": ("noise", "noise.dat", without_band_24),
    "noise below source": ("noise", "noise.dat", lambda text: text.replace("e-09", "e-10")),
    "short record": ("concurrent", "concurrent.dat", first_lines(2000)),
    "uneven step": ("concurrent", "concurrent.dat",
                    lambda text: edit_line(text, 3000, lambda line: shift_time(line, 2e-15))),
    "negative power": ("power", "power.dat", lambda text: text.replace(" 1.00000000e-02", "-1.00000000e-02")),
    "resonators missing file": ("resonators", "resonators.dat", lambda text: None),
    "resonators garbled value": ("resonators", "resonators.dat",
                                 lambda text: edit_line(text, 400, lambda line: line.replace("e+0", "e+o", 1))),
    "resonators missing column": ("resonators", "resonators.dat",
                                  lambda text: text.replace("trap2_im", "trap2_xx", 1)),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_prints_no_figure(tmp_path, fault):
    bench, file_name, change = FAULTS[fault]
    good_files(tmp_path)
    path = tmp_path / file_name
    text = change(path.read_text())
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    result = run_cli(bench, tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert file_name in message and len(message.splitlines()) == 1, message


def test_good_files_pass(tmp_path):
    good_files(tmp_path)
    for bench in ("sparam", "noise", "concurrent", "power", "resonators"):
        result = run_cli(bench, tmp_path)
        assert result.returncode == 0, (bench, result.stderr)


def test_supply_prints_nothing_when_second_file_fails(tmp_path):
    low = np.linspace(10e6, 2e9, 50)
    write_table(tmp_path / "supply_lf.dat",
                {"frequency": low, "transfer_re": np.full(50, 0.01), "transfer_im": np.zeros(50)})
    result = run_cli("supply", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "supply_band.dat" in result.stderr


@pytest.mark.parametrize("moved_24, moved_60", [(11.2, 12.0), (12.0, 11.2), (12.8, 12.0)])
def test_s21_shift_is_the_largest_change_in_either_passband(moved_24, moved_60):
    reference = sparam_case(12.0, 12.0)
    moved = sparam_case(moved_24, moved_60)
    # a change outside the passbands does not count
    moved["s21_re"] = np.where(SWEEP < 20e9, 3 * moved["s21_re"], moved["s21_re"])
    assert figures.s21_shift_db(reference, moved) == pytest.approx(0.8, abs=1e-9)
    assert figures.s21_shift_db(moved, reference) == pytest.approx(0.8, abs=1e-9)


def test_s21_shift_of_two_grids_fails():
    reference = sparam_case(12.0, 12.0)
    shifted = {name: column.copy() for name, column in reference.items()}
    shifted["frequency"] = shifted["frequency"] + 50e6
    with pytest.raises(figures.FigureError, match="one frequency grid"):
        figures.s21_shift_db(reference, shifted)
