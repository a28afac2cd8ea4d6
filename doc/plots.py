"""Datasheet plots of lna2460 from runs with the extracted core, written into doc/."""

import math
import os
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import ScalarFormatter
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from figures import (FREQUENCY_TOLERANCE, PASSBANDS, SPARAM_COLUMNS, STEP_UNIFORMITY,  # noqa: E402
                     SUPPLY_LF_RANGE, TONES_HZ, TRANSFER_COLUMNS, FigureError, available_dbm, band_values,
                     blocker_falls, check_uniform, complex_column, db, delivered_dbm, level_for_drop,
                     noise_figure_db, read_table, record_paths, record_tones, rising_edge, wakeup_ns,
                     LOGIC_THRESHOLD_V, ON_STATE_END, WAKE_BAND)
from runner import RunError, run_bench  # noqa: E402
from study import COPIED, Edit, StudyError, apply_edits  # noqa: E402

LIMITS = "signoff/lna2460.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
RUNS = [(bench, corner) for bench in ("sparam", "noise", "supply", "standby") for corner in CORNERS]
DATA_FILES = {
    "sparam": {"sparam.dat": SPARAM_COLUMNS},
    "noise": {"noise.dat": ("frequency", "inoise")},
    "supply": {"supply_lf.dat": TRANSFER_COLUMNS, "supply_band.dat": TRANSFER_COLUMNS},
    "concurrent": {"concurrent.dat": ("time", "rfout", "source")},
    "standby": {"wakeup.dat": ("time", "en", "ic1", "ic2")},
}
PLOT_DIR = os.path.join("build", "plots")

# long three-tone run
LONG_COPY = os.path.join(ROOT, PLOT_DIR, "concurrent_long")
LONG_CORNER = "tt"
LONG_RECORD = 4e-9
SPECTRUM_LENGTH = 2e-9
SPECTRUM_SETTLING = LONG_RECORD - SPECTRUM_LENGTH
LONG_TRANSIENT = Edit("benches/concurrent.sp", r"(?m)^(tran \S+ )(\S+)", f"{LONG_RECORD * 1e9:g}n", 1)

# large-signal ladders of benches/power_sweep.sp, which only the sweep copy's configuration lists
SWEEP_COPY = os.path.join(ROOT, PLOT_DIR, "power_sweep")
# the levels of benches/ladder.sp
SWEEP_STEPS = 19
SWEEP_SPACING_DB = 2.0
SWEEP_BENCH = """
[[bench]]
name = "power_sweep"
deck = "benches/power_sweep.sp"
"""
TRANSFERS = {"24 GHz tone": ("sweep_24", 24e9), "61 GHz tone": ("sweep_61", 61e9)}
DESENSES = {"24 GHz tone, 61 GHz blocker": ("blocked_24_by_61", (24e9,), 61e9),
            "61 GHz tone, 24 GHz blocker": ("blocked_61_by_24", (61e9,), 24e9),
            "24 and 61 GHz tones, 41 GHz blocker": ("blocked_by_41", (24e9, 61e9), 41e9)}

LOAD_OHMS = 50.0
# every second-order product, up to twice 60 GHz
SPECTRUM_HIGHEST = 125e9
SPECTRUM_FLOOR_DBM = -130
LIMIT_STYLE = {"color": "0.3", "linestyle": "--", "linewidth": 1.2}


def simulate(run):
    """Data folder of one fresh bench run."""
    bench, corner = run
    out = os.path.join(PLOT_DIR, f"{bench}_{corner}")
    run_bench(bench, corner, out)
    return os.path.join(ROOT, out, "spec", bench, corner)


def make_copy(copy, edits=(), bench=""):
    """Copy of the project with EDITS applied and BENCH added to its configuration."""
    shutil.rmtree(copy, ignore_errors=True)
    try:
        for part in COPIED:
            shutil.copytree(os.path.join(ROOT, part), os.path.join(copy, part))
        with open(os.path.join(copy, "signoff", "lna2460.toml"), "a", encoding="utf-8") as stream:
            stream.write(bench)
    except OSError as error:
        raise FigureError(f"cannot copy the project into {copy}: {error}") from None
    try:
        apply_edits(Path(copy), edits)
    except StudyError as error:
        raise FigureError(f"{copy}: {error}") from None
    return copy


def make_long_copy():
    """Copy of the project whose concurrent bench runs LONG_RECORD."""
    return make_copy(LONG_COPY, (LONG_TRANSIENT,))


def simulate_long(copy):
    """Data folder of the concurrent run in the long copy."""
    out = os.path.join("build", f"concurrent_{LONG_CORNER}")
    run_bench("concurrent", LONG_CORNER, out, root=copy)
    return os.path.join(copy, out, "spec", "concurrent", LONG_CORNER)


def make_sweep_copy():
    """Copy of the project whose configuration also lists the power sweep."""
    return make_copy(SWEEP_COPY, bench=SWEEP_BENCH)


def simulate_sweep(corner):
    """Data folder of the power sweep at one corner."""
    out = os.path.join("build", f"power_sweep_{corner}")
    run_bench("power_sweep", corner, out, root=SWEEP_COPY)
    return os.path.join(SWEEP_COPY, out, "spec", "power_sweep", corner)


def power_transfer(folder, record, frequency):
    """Input levels available from the source and output powers into the load, in dBm."""
    inputs, outputs = [], []
    for path in record_paths(folder, record, SWEEP_STEPS, first=1):
        output, source = record_tones(path, (frequency,))
        inputs.append(float(available_dbm(source[0])))
        outputs.append(float(delivered_dbm(output[0])))
    return np.array(inputs), np.array(outputs)


def desense_curve(folder, record, watched, blocker):
    """Blocker levels in dBm and the largest fall of any watched tone's gain, in dB."""
    paths = record_paths(folder, record, SWEEP_STEPS)
    return blocker_falls(paths[0], paths[1:], watched, blocker)


def one_db_level(levels, falls):
    """Level of a 1 dB fall, between two steps of the ladder."""
    return level_for_drop(levels, falls, widest=SWEEP_SPACING_DB + 0.1)


def worst_corner(curves):
    """Corner whose curve falls by 1 dB at the lowest level."""
    return min(curves, key=lambda corner: one_db_level(*curves[corner]))


def plot_power_transfer(transfers, labels):
    """Output against input in each band, at tt and at the band's worst corner."""
    figure = new_figure()
    for axes, (title, curves) in zip(figure.subplots(1, 2, sharey=True), transfers.items()):
        falls = {corner: (inputs, outputs[0] - inputs[0] - (outputs - inputs))
                 for corner, (inputs, outputs) in curves.items()}
        for corner in dict.fromkeys(("tt", worst_corner(falls))):
            inputs, outputs = curves[corner]
            style = {"color": COLORS[corner], "linewidth": 1}
            axes.plot(inputs, outputs, marker=".", label=labels[corner], **style)
            axes.plot(inputs, inputs + outputs[0] - inputs[0], linestyle=":", **style)
            level = one_db_level(*falls[corner])
            axes.plot([level], [level + outputs[0] - inputs[0] - 1], marker="o", fillstyle="none", **style)
        axes.set_title(title, fontsize=10)
        axes.set_xlabel("Input available from 50 ohm (dBm)")
        axes.grid(alpha=0.3)
        axes.legend(title="Runs with the extracted core,\ncircles at 1 dB compression", fontsize=8,
                    title_fontsize=8, loc="lower right")
    figure.axes[0].set_ylabel("Output into 50 ohm (dBm)")
    return figure


def plot_desense(desenses, labels):
    """Fall of the small tones' gain against the blocker level, at tt and at each case's worst corner."""
    figure = new_figure()
    for axes, (title, curves) in zip(figure.subplots(1, 3, sharey=True), desenses.items()):
        for corner in dict.fromkeys(("tt", worst_corner(curves))):
            levels, falls = curves[corner]
            axes.plot(levels, -falls, marker=".", color=COLORS[corner], linewidth=1, label=labels[corner])
        axes.axhline(-1, label="1 dB fall", **LIMIT_STYLE)
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Blocker available (dBm)")
        axes.set_ylim(-6, 0.5)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="lower left")
    figure.axes[0].set_ylabel("Change of the -40 dBm tone's gain (dB)")
    return figure


def read_run(folder, bench):
    """Tables of one run's data files, by file name."""
    return {name: read_table(os.path.join(folder, name), columns) for name, columns in DATA_FILES[bench].items()}


def new_figure():
    figure = Figure(figsize=(8, 5), dpi=100, layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def save(figure, path):
    """A 256-colour PNG, with no version or date in it."""
    figure.canvas.draw()
    pixels = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    pixels.convert("RGB").quantize(256).save(path, optimize=True)


def spec_limit(specs, name, side):
    return next(row[side] for row in specs if row["name"] == name)


def project_limit(name, side):
    """A limit of the project's own configuration."""
    with open(os.path.join(ROOT, "signoff", "lna2460.toml"), "rb") as stream:
        return spec_limit(tomllib.load(stream)["spec"], name, side)


def corner_labels(corners):
    return {row["name"]: f"{row['name']}, {row['vdd']:g} V, {row['temp']:g} °C" for row in corners}


def shade_passbands(axes):
    for low, high in PASSBANDS:
        axes.axvspan(low / 1e9, high / 1e9, color="tab:orange", alpha=0.3, linewidth=0)


def plot_gain_match(sparams, labels, s21_min, s11_max):
    figure = new_figure()
    gain_axes, match_axes = figure.subplots(2, 1, sharex=True)
    for corner, table in sparams.items():
        frequency = table["frequency"] / 1e9
        style = {"color": COLORS[corner], "linewidth": 1}
        gain_axes.plot(frequency, db(complex_column(table, "s21")), label=labels[corner], **style)
        match_axes.plot(frequency, db(complex_column(table, "s11")), **style)
    gain_axes.axhline(s21_min, label="limit in the shaded passbands", **LIMIT_STYLE)
    match_axes.axhline(s11_max, **LIMIT_STYLE)
    for axes in (gain_axes, match_axes):
        shade_passbands(axes)
        axes.grid(alpha=0.3)
    gain_axes.set_ylabel("S21 (dB)")
    match_axes.set_ylabel("S11 (dB)")
    match_axes.set_xlabel("Frequency (GHz)")
    match_axes.set_xlim(0, 100)
    match_axes.legend(*gain_axes.get_legend_handles_labels(), title="Runs with the extracted core", fontsize=8,
                      title_fontsize=8, loc="lower right", ncol=2)
    return figure


def plot_noise_figure(noises, labels, nf_max):
    figure = new_figure()
    band_axes = figure.subplots(1, 2, sharey=True)
    for axes, band in zip(band_axes, PASSBANDS):
        for corner, table in noises.items():
            frequency = band_values(table["frequency"], table["frequency"], band) / 1e9
            nf_db = noise_figure_db(band_values(table["frequency"], table["inoise"], band))
            axes.plot(frequency, nf_db, color=COLORS[corner], linewidth=1.5, label=labels[corner])
        axes.axhline(nf_max, label="limit", **LIMIT_STYLE)
        axes.set_xlim(band[0] / 1e9, band[1] / 1e9)
        axes.set_xticks(np.linspace(band[0], band[1], 5) / 1e9)
        axes.set_xlabel("Frequency (GHz)")
        axes.grid(alpha=0.3)
    band_axes[0].set_ylabel("Noise figure (dB)")
    band_axes[0].set_ylim(0, nf_max + 1)
    figure.legend(*band_axes[0].get_legend_handles_labels(), title="Runs with the extracted core", fontsize=8,
                  title_fontsize=8, loc="outside lower center", ncol=3)
    return figure


def plot_wakeup(wakeups, labels, wakeup_max):
    """Both stage currents over their on-state values after en rises, with the band and the limit."""
    figure = new_figure()
    axes = figure.subplots()
    for corner, table in wakeups.items():
        rise = rising_edge(table["time"], table["en"], LOGIC_THRESHOLD_V)
        on = table["time"] <= ON_STATE_END
        after = table["time"] >= rise - 5e-9
        label = f"{labels[corner]}, {wakeup_ns(table):.0f} ns"
        for name, style in (("ic1", "-"), ("ic2", ":")):
            ratio = table[name][after] / np.mean(table[name][on])
            axes.plot((table["time"][after] - rise) * 1e9, ratio, style, color=COLORS[corner], linewidth=1.3,
                      label=label if name == "ic1" else None)
    axes.axhspan(1 - WAKE_BAND, 1 + WAKE_BAND, color="tab:orange", alpha=0.25, linewidth=0,
                 label=f"within {100 * WAKE_BAND:g}% of the on state")
    axes.axvline(wakeup_max, label="limit", **LIMIT_STYLE)
    axes.set_xlabel("Time after en rises (ns)")
    axes.set_ylabel("Stage current over its on-state value")
    axes.set_ylim(-0.05, 1.2)
    axes.grid(alpha=0.3)
    figure.legend(*axes.get_legend_handles_labels(), fontsize=8, loc="outside lower center", ncol=3,
                  title="Standby bench with the extracted core, stage 1 solid, stage 2 dotted", title_fontsize=8)
    return figure


def plot_supply_transfer(supplies, labels, lf_max, band_max):
    figure = new_figure()
    lf_axes, band_axes = figure.subplots(1, 2, sharey=True)
    for corner, tables in supplies.items():
        style = {"color": COLORS[corner], "linewidth": 1.2}
        low, band = tables["supply_lf.dat"], tables["supply_band.dat"]
        try:
            frequency = band_values(low["frequency"], low["frequency"], SUPPLY_LF_RANGE)
            transfer_db = band_values(low["frequency"], db(complex_column(low, "transfer")), SUPPLY_LF_RANGE)
            for passband in PASSBANDS:
                band_values(band["frequency"], band["frequency"], passband)
        except FigureError as error:
            raise FigureError(f"supply at {corner}: {error}") from None
        lf_axes.plot(frequency / 1e6, transfer_db, label=labels[corner], **style)
        band_axes.plot(band["frequency"] / 1e9, db(complex_column(band, "transfer")), **style)
    lf_axes.axhline(lf_max, label="limit, in the shaded passbands on the right", **LIMIT_STYLE)
    band_axes.axhline(band_max, **LIMIT_STYLE)
    shade_passbands(band_axes)
    lf_axes.set_xscale("log")
    lf_axes.xaxis.set_major_formatter(ScalarFormatter())
    lf_axes.set_xlim(SUPPLY_LF_RANGE[0] / 1e6, SUPPLY_LF_RANGE[1] / 1e6)
    lf_axes.set_xlabel("Frequency (MHz)")
    band_axes.set_xlim(23, 61.5)
    band_axes.set_xlabel("Frequency (GHz)")
    lf_axes.set_ylabel("Supply to output (dB)")
    lf_axes.set_ylim(top=max(lf_max, band_max) + 5)
    for axes in (lf_axes, band_axes):
        axes.grid(alpha=0.3, which="both")
    figure.legend(*lf_axes.get_legend_handles_labels(), title="Runs with the extracted core, vcc pin to rfout",
                  fontsize=8, title_fontsize=8, loc="outside lower center", ncol=3)
    return figure


def common_period(tones=TONES_HZ):
    """Shortest time that holds a whole number of periods of every tone."""
    return 1 / math.gcd(*(int(round(tone)) for tone in tones))


def line_spectrum(time, values, ohms, length=SPECTRUM_LENGTH, settling=SPECTRUM_SETTLING):
    """Power in dBm into `ohms` of each DFT line over the last `length` of the record.

    The rectangular window spans whole common periods of the tones, so that each tone is one
    line. DC and the Nyquist line are left out.
    """
    check_uniform(time)
    step = float(np.median(np.diff(time)))
    period = common_period()
    if abs(length / period - round(length / period)) > 1e-6:
        raise FigureError(f"window of {length:g} s is not a whole number of {period:g} s common periods")
    count = int(round(length / step))
    if abs(count * step - length) > STEP_UNIFORMITY * step:
        raise FigureError(f"window of {length:g} s is not a whole number of {step:g} s steps")
    if time[-1] - time[0] < settling + length - STEP_UNIFORMITY * step:
        raise FigureError(f"record of {time[-1] - time[0]:g} s is shorter than {settling:g} s of settling "
                          f"and the {length:g} s window")
    amplitude = 2 * np.abs(np.fft.rfft(values[-count:])) / count
    frequency = np.fft.rfftfreq(count, step)
    lines = slice(1, (count + 1) // 2)
    with np.errstate(divide="ignore"):
        return frequency[lines], 10 * np.log10(amplitude[lines] ** 2 / (2 * ohms) / 1e-3)


def line_at(frequency, power_dbm, target):
    """Power of the line at `target`."""
    nearest = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[nearest] - target) > FREQUENCY_TOLERANCE:
        raise FigureError(f"no spectrum line at {target / 1e9:g} GHz")
    return float(power_dbm[nearest])


def largest_other_line(frequency, power_dbm, highest=SPECTRUM_HIGHEST):
    """Frequency and power of the strongest line up to `highest` that is not a tone."""
    tone = np.any(np.abs(frequency[:, None] - np.array(TONES_HZ)) <= FREQUENCY_TOLERANCE, axis=1)
    other = np.flatnonzero(~tone & (frequency <= highest + FREQUENCY_TOLERANCE))
    if other.size == 0:
        raise FigureError(f"no line other than the tones up to {highest / 1e9:g} GHz")
    index = other[np.argmax(power_dbm[other])]
    return float(frequency[index]), float(power_dbm[index])


def spectrum_lines(table):
    """Output and available source spectra, the output power of each tone and the largest other line."""
    time = table["time"]
    frequency, output_dbm = line_spectrum(time, table["rfout"], LOAD_OHMS)
    # The power available from an EMF behind 50 ohm equals that of the EMF across 200 ohm.
    _, source_dbm = line_spectrum(time, table["source"], 4 * LOAD_OHMS)
    strongest = max(line_at(frequency, source_dbm, tone) for tone in TONES_HZ)
    for tone in TONES_HZ:
        if line_at(frequency, source_dbm, tone) < strongest - 60:
            raise FigureError(f"source holds no {tone / 1e9:g} GHz tone")
    tones = {tone: line_at(frequency, output_dbm, tone) for tone in TONES_HZ}
    return frequency, output_dbm, source_dbm, tones, largest_other_line(frequency, output_dbm)


def label_line(axes, frequency, level, text, offset):
    axes.annotate(f"{text}\n{level:.1f} dBm", (frequency / 1e9, level), xytext=offset, textcoords="offset points",
                  ha="center", va="bottom", fontsize=9, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1},
                  arrowprops={"arrowstyle": "-", "color": "0.5", "linewidth": 0.8})


def plot_spectrum(lines, label):
    frequency, output_dbm, source_dbm, tones, (other_frequency, other_dbm) = lines
    shown = frequency <= SPECTRUM_HIGHEST + FREQUENCY_TOLERANCE
    figure = new_figure()
    axes = figure.subplots()
    axes.vlines(frequency[shown] / 1e9, SPECTRUM_FLOOR_DBM, np.maximum(output_dbm[shown], SPECTRUM_FLOOR_DBM),
                color="black", linewidth=1, label="output into 50 Ω, one line a bin")
    tone_ghz = np.array(TONES_HZ) / 1e9
    axes.plot(tone_ghz, [line_at(frequency, source_dbm, tone) for tone in TONES_HZ], linestyle="none",
              marker="_", markersize=14, markeredgewidth=2, color="tab:orange", label="available from the source")
    for tone, level in tones.items():
        label_line(axes, tone, level, f"{tone / 1e9:g} GHz", (0, 8))
    label_line(axes, other_frequency, other_dbm, f"{other_frequency / 1e9:g} GHz, largest other", (45, 20))
    axes.set_xlim(0, SPECTRUM_HIGHEST / 1e9)
    axes.set_ylim(SPECTRUM_FLOOR_DBM, 0)
    axes.set_xlabel(f"Frequency (GHz), bins of {(frequency[1] - frequency[0]) / 1e9:g} GHz")
    axes.set_ylabel("Power (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(title=label, fontsize=8, title_fontsize=8, loc="upper right")
    return figure


def main():
    with open(os.path.join(ROOT, LIMITS), "rb") as stream:
        limits = tomllib.load(stream)
    labels = corner_labels(limits["corner"])
    # no local matplotlibrc
    matplotlib.rcdefaults()
    try:
        copy = make_long_copy()
        make_sweep_copy()
        # longest runs first
        with ThreadPoolExecutor(max_workers=4) as pool:
            sweep_futures = {corner: pool.submit(simulate_sweep, corner) for corner in CORNERS}
            long_future = pool.submit(simulate_long, copy)
            folders = list(pool.map(simulate, RUNS))
            long_folder = long_future.result()
            sweeps = {corner: future.result() for corner, future in sweep_futures.items()}
        transfers = {title: {corner: power_transfer(sweeps[corner], record, frequency) for corner in CORNERS}
                     for title, (record, frequency) in TRANSFERS.items()}
        desenses = {title: {corner: desense_curve(sweeps[corner], record, watched, blocker) for corner in CORNERS}
                    for title, (record, watched, blocker) in DESENSES.items()}
        data = {run: read_run(folder, run[0]) for run, folder in zip(RUNS, folders)}
        noises = {corner: data["noise", corner]["noise.dat"] for corner in CORNERS}
        if any(np.any(table["inoise"] <= 0) for table in noises.values()):
            raise FigureError("inoise is not positive everywhere")
        try:
            lines = spectrum_lines(read_run(long_folder, "concurrent")["concurrent.dat"])
        except FigureError as error:
            raise FigureError(f"concurrent at {LONG_CORNER}, {LONG_RECORD * 1e9:g} ns: {error}") from None
        spectrum_label = (f"Run with the extracted core, {labels[LONG_CORNER]},\n"
                          f"last {SPECTRUM_LENGTH * 1e9:g} ns of a {LONG_RECORD * 1e9:g} ns transient")
        specs = limits["spec"]
        figures = {
            "gain_match.png": plot_gain_match({corner: data["sparam", corner]["sparam.dat"] for corner in CORNERS},
                                              labels, spec_limit(specs, "s21_min", "min"),
                                              spec_limit(specs, "s11_max", "max")),
            "noise_figure.png": plot_noise_figure(noises, labels, spec_limit(specs, "nf_max", "max")),
            "supply_transfer.png": plot_supply_transfer({corner: data["supply", corner] for corner in CORNERS},
                                                        labels, spec_limit(specs, "supply_lf", "max"),
                                                        spec_limit(specs, "supply_band", "max")),
            "concurrent_spectrum.png": plot_spectrum(lines, spectrum_label),
            "power_transfer.png": plot_power_transfer(transfers, labels),
            "desense.png": plot_desense(desenses, labels),
            "wakeup.png": plot_wakeup({corner: data["standby", corner]["wakeup.dat"] for corner in CORNERS}, labels,
                                      project_limit("wakeup", "max")),
        }
    except (FigureError, RunError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    _, _, _, tones, (other_frequency, other_dbm) = lines
    levels = ", ".join(f"{tone / 1e9:g} GHz {level:.1f} dBm" for tone, level in tones.items())
    print(f"spectrum at {LONG_CORNER}: {levels}, largest other line {other_frequency / 1e9:g} GHz {other_dbm:.1f} dBm")
    for name, figure in figures.items():
        path = os.path.join(ROOT, "doc", name)
        save(figure, path)
        print(f"{os.path.relpath(path, ROOT)}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
