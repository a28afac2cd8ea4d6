"""Tests of the in-band intermodulation figures of benches/figures.py and of its deck's tone grid."""

import importlib.util
import itertools
import math
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "intermodulation_in_band.sp"

spec = importlib.util.spec_from_file_location("figures", ROOT / "benches" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

# The coarsest step that check_uniform takes at 60.3 GHz keeps these records small.
STEP = 2e-12
SETTLE = 1e-9
LINEAR = 4.0
# output over the cube of the port voltage, in each third-order product of a cubic of 100
CUBIC_PRODUCT = 75.0
ORDER = 7
MATCH_HZ = 1e6


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (8 * 50) / 1e-3)


def intercept(product):
    """Available power of the intercept, where the product's output meets the fundamental's."""
    return dbm(2 * math.sqrt(LINEAR / product))


def write_pair(path, pair, level, lower_product=CUBIC_PRODUCT, upper_product=CUBIC_PRODUCT,
               length=figures.IN_BAND_WINDOW):
    """A record of two equal tones and an output holding their gain and the two third-order products."""
    low, high = pair
    port = emf(level) / 2
    time = SETTLE + np.arange(int(round(length / STEP)) + 1) * STEP
    source = sum(emf(level) * np.sin(2 * np.pi * frequency * time + phase)
                 for frequency, phase in ((low, 0.1), (high, 0.2)))
    output = LINEAR * source / 2
    for frequency, product in ((2 * low - high, lower_product), (2 * high - low, upper_product)):
        output = output + product * port**3 * np.sin(2 * np.pi * frequency * time + 0.3)
    lines = [" time rfout source"]
    lines += [f" {t: .10e} {o: .10e} {s: .10e}" for t, o, s in zip(time, output, source)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_in_band(folder, levels=(-40, -36), **options):
    for band, pair in figures.IN_BAND_PAIRS.items():
        for step, level in enumerate(levels, 1):
            write_pair(folder / f"intermodulation_in_band_{band}_{step}.dat", pair, level, **options)


def test_cubic_in_band_intercept_and_slope(tmp_path):
    write_in_band(tmp_path)
    found = figures.in_band_figures(tmp_path)
    for band in ("24", "60"):
        assert found[f"iip3_{band}"] == pytest.approx(intercept(CUBIC_PRODUCT), abs=0.01)
        assert found[f"im3_slope_{band}"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_in_band_intercept_takes_the_larger_product(tmp_path, larger):
    products = {"lower_product": 75.0, "upper_product": 75.0, f"{larger}_product": 300.0}
    write_in_band(tmp_path, **products)
    found = figures.in_band_figures(tmp_path)
    assert found["iip3_24"] == pytest.approx(intercept(300.0), abs=0.01)
    assert found["iip3_24"] == pytest.approx(intercept(75.0) - 6.02, abs=0.01)


def write_sides(folder, larger, smaller_at_upper, larger_at_upper=300.0):
    """Both pairs at -44 and -40 dBm, with the larger product on side LARGER and each side's product
    coefficient at -40 dBm given, so that a coefficient other than at -44 dBm bends its slope."""
    smaller = "upper" if larger == "lower" else "lower"
    for band, pair in figures.IN_BAND_PAIRS.items():
        for step, level, products in ((1, -44, {larger: 300.0, smaller: 75.0}),
                                      (2, -40, {larger: larger_at_upper, smaller: smaller_at_upper})):
            write_pair(folder / f"intermodulation_in_band_{band}_{step}.dat", pair, level,
                       lower_product=products["lower"], upper_product=products["upper"])


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_in_band_smaller_product_in_a_null_passes(tmp_path, larger):
    # 75 falling to 30 over 4 dB is a rise of 12 - 7.96 dB, about 1 dB a dB
    write_sides(tmp_path, larger, smaller_at_upper=30.0)
    found = figures.in_band_figures(tmp_path)
    assert found["iip3_24"] == pytest.approx(intercept(300.0), abs=0.01)
    assert found["im3_slope_24"] == pytest.approx(3.0, abs=0.01)
    # the 1 GHz bench still holds both sides
    with pytest.raises(figures.FigureError, match="third-order product rises 1.01 dB a dB"):
        figures.intermodulation_figures(tmp_path, figures.IN_BAND_PAIRS, "intermodulation_in_band",
                                        figures.IN_BAND_WINDOW)


@pytest.mark.parametrize("larger", ["lower", "upper"])
def test_in_band_larger_product_off_third_order_fails(tmp_path, larger):
    # 300 rising to 750 over 4 dB is a rise of 12 + 7.96 dB, about 5 dB a dB
    write_sides(tmp_path, larger, smaller_at_upper=75.0, larger_at_upper=750.0)
    with pytest.raises(figures.FigureError, match="third-order product rises 4.99 dB a dB"):
        figures.in_band_figures(tmp_path)


def test_in_band_level_missing_fails(tmp_path):
    write_in_band(tmp_path)
    (tmp_path / "intermodulation_in_band_24_2.dat").unlink()
    with pytest.raises(figures.FigureError, match="intermodulation_in_band_24_2.dat: file is missing"):
        figures.in_band_figures(tmp_path)


def test_in_band_garbled_record_fails(tmp_path):
    write_in_band(tmp_path)
    path = tmp_path / "intermodulation_in_band_60_1.dat"
    path.write_text(path.read_text().replace("e-", "e*", 1))
    with pytest.raises(figures.FigureError, match="not a finite number"):
        figures.in_band_figures(tmp_path)


def test_in_band_record_of_1_ns_fails(tmp_path):
    write_in_band(tmp_path)
    write_pair(tmp_path / "intermodulation_in_band_60_2.dat", figures.IN_BAND_PAIRS["60"], -36, length=1e-9)
    with pytest.raises(figures.FigureError, match="shorter than 1e-08 s"):
        figures.in_band_figures(tmp_path)


def test_in_band_pairs_read_over_1_ns_fail(tmp_path):
    """23.9 GHz takes 23.9 periods in 1 ns, so the bins of the pair would leak into each other."""
    write_in_band(tmp_path)
    with pytest.raises(figures.FigureError, match="23.9 periods of 23.9 GHz"):
        figures.intermodulation_figures(tmp_path, figures.IN_BAND_PAIRS, "intermodulation_in_band",
                                        figures.LARGE_SIGNAL_WINDOW)


def products_on(pair, frequency):
    """Orders (m, n) of the products m f1 + n f2 of order ORDER or less that land on frequency."""
    low, high = pair
    return {(m, n) for m, n in itertools.product(range(-ORDER, ORDER + 1), repeat=2)
            if 0 < abs(m) + abs(n) <= ORDER and abs(abs(m * low + n * high) - frequency) < MATCH_HZ}


@pytest.mark.parametrize("pair", [*figures.IN_BAND_PAIRS.values(), *figures.INTERMODULATION_PAIRS.values()],
                         ids=lambda pair: f"{pair[0] / 1e9:g}/{pair[1] / 1e9:g}")
def test_no_product_lands_on_a_read_tone_but_its_own(pair):
    read = {(1, 0): pair[0], (0, 1): pair[1], (2, -1): 2 * pair[0] - pair[1], (-1, 2): 2 * pair[1] - pair[0]}
    for (m, n), frequency in read.items():
        assert products_on(pair, frequency) == {(m, n), (-m, -n)}, f"{frequency / 1e9:g} GHz"
        cycles = frequency * (figures.IN_BAND_WINDOW if pair in figures.IN_BAND_PAIRS.values()
                              else figures.LARGE_SIGNAL_WINDOW)
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_in_band_pairs_lie_inside_the_bands():
    for pair, band in zip(figures.IN_BAND_PAIRS.values(), figures.PASSBANDS):
        low, high = pair
        for frequency in (2 * low - high, low, high, 2 * high - low):
            assert band[0] <= frequency <= band[1]


def test_deck_runs_the_pairs_and_the_record_of_the_figures():
    text = DECK.read_text()
    lower, upper = ([float(value) * 1e9 for value in
                     re.findall(rf"(?m)^\s*alter @{source}\[sin\] = \[ 0 \$&amplitude (\S+)g \]$", text)]
                    for source in ("vlower", "vupper"))
    assert list(zip(lower, upper)) == list(figures.IN_BAND_PAIRS.values())
    settle = float(re.search(r"(?m)^set settle = (\S+)$", text).group(1))
    end = float(re.search(r"(?m)^set record_end = (\S+)$", text).group(1))
    assert end - settle == pytest.approx(figures.IN_BAND_WINDOW, abs=1e-15)
    records = re.findall(r"(?m)^\s*wrdata (\S+)_\{\$step\}\.dat rfout source$", text)
    assert records == [f"intermodulation_in_band_{band}" for band in figures.IN_BAND_PAIRS]
    assert len(re.findall(r"(?m)^foreach level ", text)) == len(figures.IN_BAND_PAIRS)
