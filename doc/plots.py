"""Datasheet plots of lna2460 from runs with the extracted core, written into doc/."""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from figures import (FREQUENCY_TOLERANCE, PASSBANDS, SPARAM_COLUMNS, TONES_HZ, FigureError,  # noqa: E402
                     band_values, check_uniform, complex_column, db, noise_figure_db, read_table)
from runner import RunError, run_bench  # noqa: E402

LIMITS = "signoff/lna2460.limits.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
RUNS = [("sparam", corner) for corner in CORNERS] + [("noise", corner) for corner in CORNERS] + [("concurrent", "tt")]
COLUMNS = {"sparam": SPARAM_COLUMNS, "noise": ("frequency", "inoise"), "concurrent": ("time", "rfout", "source")}
DATA_FILES = {"sparam": "sparam.dat", "noise": "noise.dat", "concurrent": "concurrent.dat"}

LOAD_OHMS = 50.0
SPECTRUM_WINDOW = 500e-12
SPECTRUM_FLOOR_DBM = -130
LIMIT_STYLE = {"color": "0.3", "linestyle": "--", "linewidth": 1.2}


def simulate(run):
    """Data folder of one fresh bench run."""
    bench, corner = run
    out = os.path.join("build", "plots", f"{bench}_{corner}")
    run_bench(bench, corner, out)
    return os.path.join(ROOT, out, "spec", bench, corner)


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


def spectrum_dbm(time, values, ohms):
    """Tone power into `ohms` over the last SPECTRUM_WINDOW, periodic Hann window."""
    check_uniform(time)
    count = int(round(SPECTRUM_WINDOW / np.median(np.diff(time))))
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(values[-count:] * window)) / np.sum(window)
    frequency = np.fft.rfftfreq(count, np.median(np.diff(time)))
    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(amplitude**2 / (2 * ohms) / 1e-3)


def plot_spectrum(table, label):
    time = table["time"]
    frequency, output_dbm = spectrum_dbm(time, table["rfout"], LOAD_OHMS)
    # The power available from an EMF behind 50 ohm equals that of the EMF across 200 ohm.
    _, source_dbm = spectrum_dbm(time, table["source"], 4 * LOAD_OHMS)
    shown = frequency <= 100e9 + FREQUENCY_TOLERANCE
    figure = new_figure()
    axes = figure.subplots()
    axes.plot(frequency[shown] / 1e9, source_dbm[shown], color="0.6", linewidth=1, label="available from the source")
    axes.plot(frequency[shown] / 1e9, output_dbm[shown], color="black", linewidth=1.2, label="output into 50 Ω")
    for tone in TONES_HZ:
        level = float(np.interp(tone, frequency, output_dbm))
        axes.annotate(f"{tone / 1e9:g} GHz\n{level:.1f} dBm", (tone / 1e9, level), xytext=(0, 8),
                      textcoords="offset points", ha="center", va="bottom", fontsize=9,
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_xlim(0, 100)
    axes.set_ylim(SPECTRUM_FLOOR_DBM, 0)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Power (dBm)")
    axes.grid(alpha=0.3)
    axes.legend(title=f"Run with the extracted core, {label}", fontsize=8, title_fontsize=8, loc="upper right")
    return figure


def main():
    with open(os.path.join(ROOT, LIMITS), "rb") as stream:
        limits = tomllib.load(stream)
    labels = corner_labels(limits["corner"])
    # ignore any local matplotlibrc
    matplotlib.rcdefaults()
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            folders = list(pool.map(simulate, RUNS))
        tables = {run: read_table(os.path.join(folder, DATA_FILES[run[0]]), COLUMNS[run[0]])
                  for run, folder in zip(RUNS, folders)}
        noises = {corner: tables["noise", corner] for corner in CORNERS}
        if any(np.any(table["inoise"] <= 0) for table in noises.values()):
            raise FigureError("inoise is not positive everywhere")
        figures = {
            "gain_match.png": plot_gain_match({corner: tables["sparam", corner] for corner in CORNERS}, labels,
                                              spec_limit(limits["spec"], "s21_min", "min"),
                                              spec_limit(limits["spec"], "s11_max", "max")),
            "noise_figure.png": plot_noise_figure(noises, labels, spec_limit(limits["spec"], "nf_max", "max")),
            "concurrent_spectrum.png": plot_spectrum(tables["concurrent", "tt"], labels["tt"]),
        }
    except (FigureError, RunError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for name, figure in figures.items():
        path = os.path.join(ROOT, "doc", name)
        save(figure, path)
        print(f"{os.path.relpath(path, ROOT)}: {os.path.getsize(path)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
