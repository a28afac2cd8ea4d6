"""Figures of the lna2460 ngspice benches, printed as `name = number`."""

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SYSTEM_OHMS = 50.0

# bands and ranges
BAND_24 = (23.5e9, 24.5e9)
BAND_60 = (59e9, 61e9)
PASSBANDS = (BAND_24, BAND_60)
NOTCH_HZ = 40e9
STABILITY_RANGE = (1e9, 100e9)
# Below 10 GHz the input and output networks alone set mu, so its least value above shows the amplifier.
AMPLIFIER_STABILITY_RANGE = (10e9, 100e9)
SUPPLY_LF_RANGE = (10e6, 2e9)

# Band edges get this slack, as grid points come from a floating point sweep.
FREQUENCY_TOLERANCE = 1e6

# three-tone bench
TONES_HZ = (24e9, 40e9, 60e9)
TONE_WINDOW = 250e-12
STEP_UNIFORMITY = 0.01
SAMPLES_PER_PERIOD = 8
GAIN_LIMIT_DB = 9.0
REJECTION_LIMIT_DB = 20.0

# large-signal benches
LARGE_SIGNAL_WINDOW = 1e-9
# the repeat count of benches/bisection.sp
SEARCH_STEPS = 8
COMPRESSION_DB = 1.0
# Wider brackets than this leave the interpolated level unsure.
BRACKET_DB = 0.5
SMALL_TONE_DBM = -40.0
STIMULUS_TOLERANCE_DB = 0.05
# Each figure's measured tones and its swept tone, on a 1 GHz grid so that 1 ns holds whole periods.
COMPRESSION_SEARCHES = {"ip1db_24": ("compression_24", (24e9,), 24e9),
                        "ip1db_60": ("compression_61", (61e9,), 61e9)}
DESENSE_SEARCHES = {"desense_24_by_60": ("desense_24_by_61", (24e9,), 61e9),
                    "desense_60_by_24": ("desense_61_by_24", (61e9,), 24e9),
                    "desense_by_40": ("desense_by_41", (24e9, 61e9), 41e9)}
INTERMODULATION_PAIRS = {"24": (24e9, 25e9), "60": (60e9, 61e9)}
INTERMODULATION_LEVELS = 2
# Pairs inside the bands sit on a 0.1 GHz grid, so their records hold 10 ns.
IN_BAND_PAIRS = {"24": (23.9e9, 24.1e9), "60": (59.9e9, 60.1e9)}
IN_BAND_WINDOW = 10e-9
# cycles a tone may miss a whole count by in its record
PERIOD_TOLERANCE = 1e-6
# Third-order products rise 3 dB for each dB of input below compression, and numerical noise does not.
# Fifth-order terms, and the 1 GHz beat at the bias nodes, move the slope of one side by several
# tenths at the corners.
IM3_SLOPE_RANGE = (2.5, 3.5)
FUNDAMENTAL_SLOPE_RANGE = (0.9, 1.1)

# settling study, the windows of the benches and of the model bench's chain, and the last 1 ns
SETTLING_HZ = 24e9
BENCH_WINDOW = (0.5e-9, 1.5e-9)
MODEL_WINDOW = (1.5e-9, 2.5e-9)
# The desense settling deck names its records for the figure it holds.
DESENSE_SETTLING_RECORDS = ("reference", "settling")

# standby bench
# S21 stays within about 1 dB of its settled value over both passbands while each stage current is
# within 10% of its own (doc/studies.md, "Stage current and S21").
WAKE_BAND = 0.10
# The deck takes en low at 10 ns, so the on state is read before that.
ON_STATE_END = 9e-9
LOGIC_THRESHOLD_V = 0.6
STANDBY_STAGE_NAMES = ("ic1_na", "ic2_na", "iref_ua", "iref_v")
STANDBY_SUPPLY_NAMES = ("vcc_full_power_na", "vcc_low_power_na")
# wake-up records, from standby with iref kept on and with iref switched off with en
WAKEUP_RECORDS = {"wakeup_iref_on_ns": "wakeup.dat", "wakeup_iref_off_ns": "wakeup_iref_off.dat"}
PRINTED_VALUE = re.compile(r"^(\w+) = (\S+)$")

# kick bench
KICK_RECORD = 1e-9
KICK_EARLY_WINDOW = (100e-12, 300e-12)
KICK_LATE_WINDOW = 200e-12
# highest loop whose peaks the time step must show
KICK_HIGHEST_HZ = 200e9
KICK_RESPONSE_MIN = 1e-6

# coils bench
COIL_Q_HZ = (24e9, 40e9, 60e9)
COIL_ELEMENTS = ("lcoil", "rseries", "rparallel", "csubstrate_a", "csubstrate_b")
COIL_COLUMNS = ("coil", "inductance_ph", "capacitance_ff", "self_resonance_ghz", "q_24", "q_40", "q_60")
DUT_PREFIX = "xdut."

# element line of `listing e` (such as "  2038 : l.xdut.xinput.xlshunt.lcoil n1 n2 6.4e-10")
LISTING_ELEMENT = re.compile(r"^\s*\d+\s*:\s*[lrc]\.(\S+)\.(" + "|".join(COIL_ELEMENTS) + r")\s(.*)$")

# Most values cut short by truncation fail this, as wrdata writes every value in %e form.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)[eE][+-]?\d+")


class FigureError(Exception):
    """Input that yields no trustworthy figure."""


def read_table(path, columns):
    """Columns of a wrdata file by name. The first name given is the scale and must rise."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise FigureError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: cannot read ({error})") from None
    if not text.strip():
        raise FigureError(f"{path}: file is empty")
    if not text.endswith("\n"):
        raise FigureError(f"{path}: last line is unterminated, file truncated")
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    names = lines[0][1]
    if any(NUMBER.fullmatch(name) for name in names):
        raise FigureError(f"{path}: first line holds numbers, not column names")
    if len(set(names)) != len(names):
        raise FigureError(f"{path}: repeated column names {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise FigureError(f"{path}: line {number} has {len(fields)} values, expected {len(names)}")
        for name, field in zip(names, fields):
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise FigureError(f"{path}: line {number}, column {name}: '{field}' is not a finite number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise FigureError(f"{path}: {len(rows)} data rows, too short")
    data = np.array(rows)
    table = {name: data[:, names.index(name)] for name in columns}
    scale = columns[0]
    if np.any(np.diff(table[scale]) <= 0):
        raise FigureError(f"{path}: {scale} does not rise strictly")
    return table


def db(ratio):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(ratio))


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def band_values(frequency, values, band):
    """Values within a band, edges included. The sweep must span the band."""
    low, high = band
    name = f"{low / 1e9:g}-{high / 1e9:g} GHz"
    if frequency[0] > low + FREQUENCY_TOLERANCE or frequency[-1] < high - FREQUENCY_TOLERANCE:
        raise FigureError(f"sweep {frequency[0] / 1e9:g}-{frequency[-1] / 1e9:g} GHz does not span {name}")
    inside = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)
    if not np.any(inside):
        raise FigureError(f"no sweep point in {name}")
    return values[inside]


def band_worst(frequency, values, worst, bands=PASSBANDS):
    """Worst value over all bands, by np.min or np.max."""
    return float(worst(np.concatenate([band_values(frequency, values, band) for band in bands])))


def value_at(frequency, values, target):
    """Value at the grid point within tolerance, else linear interpolation between neighbours."""
    nearest = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[nearest] - target) <= FREQUENCY_TOLERANCE:
        return float(values[nearest])
    if not frequency[0] < target < frequency[-1]:
        raise FigureError(f"sweep does not reach {target / 1e9:g} GHz")
    return float(np.interp(target, frequency, values))


def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky mu, above 1 for an unconditionally stable two-port."""
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def rejection(gain_24, gain_60, gain_40):
    return min(gain_24, gain_60) - gain_40


def noise_figure_db(inoise):
    """NF of input-referred noise density across a 290 K source resistor."""
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * REFERENCE_KELVIN * SYSTEM_OHMS))


def trapezoid(values, time):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def last_part(time, values, length):
    """Samples of the last `length` seconds, the window start interpolated onto the grid."""
    start = time[-1] - length
    inside = time > start
    return (np.concatenate([[start], time[inside]]),
            np.concatenate([[np.interp(start, time, values)], values[inside]]))


def average_power(time, vcc, ivcc):
    """Mean of vcc * ivcc over the last half of the record, in W."""
    length = (time[-1] - time[0]) / 2
    window_time, power = last_part(time, vcc * ivcc, length)
    return trapezoid(power, window_time) / length


def check_uniform(time, highest=max(TONES_HZ), window=TONE_WINDOW):
    steps = np.diff(time)
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > STEP_UNIFORMITY * step:
        raise FigureError(f"time step varies beyond {STEP_UNIFORMITY:.0%} of {step:g} s")
    if step > 1 / (SAMPLES_PER_PERIOD * highest):
        raise FigureError(f"time step {step:g} s is too coarse for {highest / 1e9:g} GHz")
    if time[-1] - time[0] < window - STEP_UNIFORMITY * step:
        raise FigureError(f"record of {time[-1] - time[0]:g} s is shorter than {window:g} s")


def tone_amplitudes(time, values, frequencies=TONES_HZ, window=TONE_WINDOW):
    """Complex tone amplitudes over the last `window` seconds, each tone on whole periods.

    The trapezoid over the closed window equals the single-bin DFT of its N samples on a
    uniform grid, and keeps the weights right when the grid is slightly uneven.
    """
    window_time, samples = last_part(time, values, window)
    phasors = (np.exp(-2j * np.pi * frequency * window_time) for frequency in frequencies)
    return np.array([2 / window * trapezoid(samples * phasor, window_time) for phasor in phasors])


def tone_gain_db(output, source):
    """Transducer gain of a 50 ohm source EMF to the voltage across a 50 ohm load."""
    return float(db(2 * output / source))


def sparam_figures(table):
    frequency = table["frequency"]
    s11, s21, s12, s22 = (complex_column(table, name) for name in ("s11", "s21", "s12", "s22"))
    s21_db = db(s21)
    s21_min = band_worst(frequency, s21_db, np.min)
    return {
        "s21_min_db": s21_min,
        "rejection_db": s21_min - value_at(frequency, s21_db, NOTCH_HZ),
        "s11_max_db": band_worst(frequency, db(s11), np.max),
        "s22_24_db": band_worst(frequency, db(s22), np.max, (BAND_24,)),
        "s22_60_db": band_worst(frequency, db(s22), np.max, (BAND_60,)),
        **stability_figures(table),
        "imbalance_db": abs(float(np.mean(band_values(frequency, s21_db, BAND_24))
                                  - np.mean(band_values(frequency, s21_db, BAND_60)))),
        "s21_23p5_db": value_at(frequency, s21_db, BAND_24[0]),
        "s21_24p5_db": value_at(frequency, s21_db, BAND_24[1]),
        "s21_59_db": value_at(frequency, s21_db, BAND_60[0]),
        "s21_61_db": value_at(frequency, s21_db, BAND_60[1]),
    }


def s21_shift_db(reference, table):
    """Largest change of |S21| in dB over both passbands between two sweeps on one grid."""
    if reference["frequency"].shape != table["frequency"].shape or np.any(
            np.abs(reference["frequency"] - table["frequency"]) > FREQUENCY_TOLERANCE):
        raise FigureError("the two sweeps are not on one frequency grid")
    shift = db(complex_column(table, "s21")) - db(complex_column(reference, "s21"))
    return float(max(np.max(np.abs(band_values(table["frequency"], shift, band))) for band in PASSBANDS))


def stability_figures(table):
    s11, s21, s12, s22 = (complex_column(table, name) for name in ("s11", "s21", "s12", "s22"))
    mu = mu_factor(s11, s21, s12, s22)
    return {"mu_min": float(np.min(band_values(table["frequency"], mu, STABILITY_RANGE))),
            "mu_min_above_10_ghz": float(np.min(band_values(table["frequency"], mu, AMPLIFIER_STABILITY_RANGE)))}


def noise_figures(table):
    frequency, inoise = table["frequency"], table["inoise"]
    if np.any(inoise <= 0):
        raise FigureError("inoise is not positive everywhere")
    nf_db = noise_figure_db(inoise)
    # Below 0 dB the source resistor is not noisy or not at 290 K, and we stop.
    if band_worst(frequency, nf_db, np.min) < -0.01:
        raise FigureError("noise below that of the 290 K source alone, check the source resistor")
    return {"nf_max_db": band_worst(frequency, nf_db, np.max)}


def supply_lf_figures(table):
    transfer_db = db(complex_column(table, "transfer"))
    return {"transfer_lf_db": float(np.max(band_values(table["frequency"], transfer_db, SUPPLY_LF_RANGE)))}


def supply_band_figures(table):
    return {"transfer_band_db": band_worst(table["frequency"], db(complex_column(table, "transfer")), np.max)}


def power_figures(table):
    power = average_power(table["time"], table["vcc"], table["ivcc"])
    if power <= 0:
        raise FigureError(f"average supply power {power:g} W is not positive, check the current sign")
    return {"supply_mw": power * 1e3}


def concurrent_figures(table):
    time = table["time"]
    check_uniform(time)
    output = tone_amplitudes(time, table["rfout"])
    source = tone_amplitudes(time, table["source"])
    for frequency, amplitude in zip(TONES_HZ, np.abs(source)):
        if amplitude < 1e-3 * np.max(np.abs(source)):
            raise FigureError(f"source holds no {frequency / 1e9:g} GHz tone")
    gain_24, gain_40, gain_60 = (tone_gain_db(out, src) for out, src in zip(output, source))
    rejection_db = rejection(gain_24, gain_60, gain_40)
    return {
        "gain_24_db": gain_24,
        "gain_40_db": gain_40,
        "gain_60_db": gain_60,
        "rejection_db": rejection_db,
        "margin_db": min(gain_24 - GAIN_LIMIT_DB, gain_60 - GAIN_LIMIT_DB, rejection_db - REJECTION_LIMIT_DB),
    }


def available_dbm(emf):
    """Power available from a 50 ohm source of this EMF amplitude, in dBm."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(emf) ** 2 / (8 * SYSTEM_OHMS) / 1e-3)


def delivered_dbm(amplitude):
    """Power of this voltage amplitude across the 50 ohm load, in dBm."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * SYSTEM_OHMS) / 1e-3)


def check_whole_periods(frequencies, window):
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
            raise FigureError(f"{window:g} s holds {cycles:g} periods of {frequency / 1e9:g} GHz, not a whole number")


def record_tones(path, frequencies, window=LARGE_SIGNAL_WINDOW):
    """Complex amplitudes of the output and the source EMF at each frequency over one record."""
    table = read_table(path, ("time", "rfout", "source"))
    time = table["time"]
    try:
        check_uniform(time, max(frequencies), window)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None
    return (tone_amplitudes(time, table["rfout"], frequencies, window),
            tone_amplitudes(time, table["source"], frequencies, window))


def record_paths(folder, record, steps, first=0):
    """Paths of RECORD_first.dat to RECORD_steps.dat, which must all be there."""
    paths = [os.path.join(folder, f"{record}_{step}.dat") for step in range(first, steps + 1)]
    missing = [path for path in paths if not os.path.exists(path)]
    if missing:
        raise FigureError(f"{missing[0]}: file is missing")
    return paths


def search_records(folder, record):
    """Paths of a search's reference record and of its steps."""
    paths = record_paths(folder, record, SEARCH_STEPS)
    return paths[0], paths[1:]


def drop_bracket(levels, drops, target=COMPRESSION_DB, widest=BRACKET_DB):
    """Levels and drops at the ends of the lowest bracket in which the gain drop reaches target."""
    order = np.argsort(levels)
    levels, drops = np.asarray(levels, dtype=float)[order], np.asarray(drops, dtype=float)[order]
    reached = np.flatnonzero(drops >= target)
    if not reached.size:
        raise FigureError(f"no level up to {levels[-1]:.2f} dBm cuts the gain by {target:g} dB")
    index = int(reached[0])
    if index == 0:
        raise FigureError(f"the lowest level, {levels[0]:.2f} dBm, already cuts the gain by {target:g} dB")
    low, high = levels[index - 1], levels[index]
    if high - low > widest:
        raise FigureError(f"the bracket from {low:.2f} to {high:.2f} dBm is wider than {widest:g} dB")
    return low, high, drops[index - 1], drops[index]


def level_for_drop(levels, drops, target=COMPRESSION_DB, widest=BRACKET_DB):
    """Lowest level at which the gain drop reaches target, interpolated in the bracket that crosses it."""
    low, high, low_drop, high_drop = drop_bracket(levels, drops, target, widest)
    return float(low + (target - low_drop) * (high - low) / (high_drop - low_drop))


def compression_search(folder, record, frequency):
    """Input level and output power at 1 dB compression, and the small-signal gain, of one tone."""
    reference, steps = search_records(folder, record)
    output, source = record_tones(reference, (frequency,))
    small_signal = tone_gain_db(output[0], source[0])
    levels, drops = [float(available_dbm(source[0]))], [0.0]
    for path in steps:
        output, source = record_tones(path, (frequency,))
        levels.append(float(available_dbm(source[0])))
        drops.append(small_signal - tone_gain_db(output[0], source[0]))
    level = level_for_drop(levels, drops)
    return level, level + small_signal - COMPRESSION_DB, small_signal


def compression_figures(folder):
    found = {}
    for name, (record, (frequency,), _) in COMPRESSION_SEARCHES.items():
        level, output, small_signal = compression_search(folder, record, frequency)
        band = name.rsplit("_", 1)[1]
        found[name] = level
        found[f"op1db_{band}"] = output
        found[f"gain_{band}_db"] = small_signal
    return found


def check_small_tones(path, levels):
    for level in levels:
        if abs(level - SMALL_TONE_DBM) > STIMULUS_TOLERANCE_DB:
            raise FigureError(f"{path}: small tone at {level:.2f} dBm, expected {SMALL_TONE_DBM:g} dBm")


def small_signal_gains(reference, watched, blocker):
    """Gains of the watched small tones in a reference record, where the blocker is off."""
    output, source = record_tones(reference, (*watched, blocker))
    check_small_tones(reference, available_dbm(source[:-1]))
    if available_dbm(source[-1]) > SMALL_TONE_DBM - 40:
        raise FigureError(f"{reference}: the blocker is on in the reference record")
    return [tone_gain_db(out, src) for out, src in zip(output[:-1], source[:-1])]


def tone_falls(path, gains, output, source):
    """Blocker level in dBm and the fall of each watched tone's gain, from the tones of one record
    with the blocker last."""
    check_small_tones(path, available_dbm(source[:-1]))
    return (float(available_dbm(source[-1])),
            [gain - tone_gain_db(out, src) for gain, out, src in zip(gains, output[:-1], source[:-1])])


def blocker_falls(reference, steps, watched, blocker):
    """Blocker levels in dBm and the largest fall of any watched small tone's gain against the
    reference record, where the blocker is off."""
    gains = small_signal_gains(reference, watched, blocker)
    levels, drops = [], []
    for path in steps:
        level, falls = tone_falls(path, gains, *record_tones(path, (*watched, blocker)))
        levels.append(level)
        drops.append(max(falls))
    return np.array(levels), np.array(drops)


def fall_slope(levels, drops, target=COMPRESSION_DB):
    """dB of fall for each dB of level over the bracket in which level_for_drop interpolates."""
    low, high, low_drop, high_drop = drop_bracket(levels, drops, target)
    return float((high_drop - low_drop) / (high - low))


def desense_search(folder, record, watched, blocker):
    """Blocker level that cuts the gain of any watched small tone by 1 dB, and the fall's slope there."""
    levels, drops = blocker_falls(*search_records(folder, record), watched, blocker)
    return level_for_drop(levels, drops), fall_slope(levels, drops)


def desense_figures(folder):
    found = {}
    for name, (record, watched, blocker) in DESENSE_SEARCHES.items():
        found[name], found[f"{name}_slope"] = desense_search(folder, record, watched, blocker)
    return found


def intermodulation_level(path, pair, window=LARGE_SIGNAL_WINDOW):
    """Per-tone input level, the fundamentals' and the third-order products' output powers."""
    low, high = pair
    frequencies = (low, high, 2 * low - high, 2 * high - low)
    try:
        check_whole_periods(frequencies, window)
    except FigureError as error:
        raise FigureError(f"{path}: {error}") from None
    output, source = record_tones(path, frequencies, window)
    levels = available_dbm(source[:2])
    if abs(levels[0] - levels[1]) > STIMULUS_TOLERANCE_DB:
        raise FigureError(f"{path}: tones at {levels[0]:.2f} and {levels[1]:.2f} dBm are not equal")
    return float(np.mean(levels)), delivered_dbm(output[:2]), delivered_dbm(output[2:])


def intercept_dbm(level, fundamentals, products):
    """Input third-order intercept, from the weaker side: a product below each fundamental."""
    return float(level + np.min(fundamentals - products) / 2)


def slope(rise, level_rise, name, allowed):
    value = float(rise / level_rise)
    if not allowed[0] <= value <= allowed[1]:
        raise FigureError(f"{name} rises {value:.2f} dB a dB, outside {allowed[0]:g} to {allowed[1]:g}")
    return value


def intermodulation_figures(folder, pairs=INTERMODULATION_PAIRS, record="intermodulation",
                            window=LARGE_SIGNAL_WINDOW, intercept_side_only=False):
    """Intercepts from the lower level of each pair, after the slopes from the lower to the upper level.
    The products' slope is the mean of both sides, or with intercept_side_only that of the product that
    sets the intercept, which is then the only one checked."""
    found = {}
    for band, pair in pairs.items():
        levels = [intermodulation_level(os.path.join(folder, f"{record}_{band}_{step}.dat"), pair, window)
                  for step in range(1, INTERMODULATION_LEVELS + 1)]
        (lower, lower_fundamentals, lower_products), (upper, upper_fundamentals, upper_products) = \
            sorted(levels, key=lambda item: item[0])
        if upper - lower < 1:
            raise FigureError(f"{record}_{band}: levels {lower:.2f} and {upper:.2f} dBm are too close")
        for rise in upper_fundamentals - lower_fundamentals:
            slope(rise, upper - lower, f"the {band} GHz fundamental", FUNDAMENTAL_SLOPE_RANGE)
        rises = upper_products - lower_products
        # the larger product, as intercept_dbm takes it
        side = int(np.argmax(lower_products - lower_fundamentals))
        for rise in rises[[side]] if intercept_side_only else rises:
            slope(rise, upper - lower, f"the {band} GHz third-order product", IM3_SLOPE_RANGE)
        found[f"im3_slope_{band}"] = float((rises[side] if intercept_side_only else np.mean(rises)) / (upper - lower))
        found[f"iip3_{band}"] = intercept_dbm(lower, lower_fundamentals, lower_products)
    return found


def in_band_figures(folder):
    """Intercepts of the pairs 0.2 GHz apart inside the bands, from 10 ns records.

    At this spacing the smaller product can pass through a partial null as the level rises (at ff_cold
    the lower product of the 60 GHz pair rose 2.25 dB a dB from -32 to -28 dBm, the upper one 2.83), so
    only the product that sets the intercept is held to a third-order slope.
    """
    return intermodulation_figures(folder, IN_BAND_PAIRS, "intermodulation_in_band", IN_BAND_WINDOW,
                                   intercept_side_only=True)


def window_of(table, start, end):
    """Rows of a table from start to end, both kept."""
    step = float(np.median(np.diff(table["time"])))
    inside = (table["time"] >= start - step / 2) & (table["time"] <= end + step / 2)
    if table["time"][0] > start + step / 2 or table["time"][-1] < end - step / 2:
        raise FigureError(f"record from {table['time'][0]:g} to {table['time'][-1]:g} s "
                          f"does not hold {start:g} to {end:g} s")
    return {name: values[inside] for name, values in table.items()}


def window_tones(table, start, end, frequencies):
    """Complex amplitudes of the output and the source EMF at each frequency over one window."""
    part = window_of(table, start, end)
    check_uniform(part["time"], max(frequencies), end - start)
    return tuple(tone_amplitudes(part["time"], part[name], frequencies, end - start) for name in ("rfout", "source"))


def window_figures(table, start, end):
    """Gain at SETTLING_HZ and mean stage currents over one window."""
    part = window_of(table, start, end)
    output, source = (tones[0] for tones in window_tones(table, start, end, (SETTLING_HZ,)))
    duration = part["time"][-1] - part["time"][0]
    currents = [1e3 * trapezoid(part[name], part["time"]) / duration for name in ("ic1", "ic2")]
    return tone_gain_db(output, source), *currents


def settling_figures(folder):
    """Gain drop at the compression level over the benches' window, the model bench's and the last 1 ns."""
    reference = read_table(os.path.join(folder, "settling_reference.dat"), ("time", "rfout", "source"))
    check_uniform(reference["time"], SETTLING_HZ, LARGE_SIGNAL_WINDOW)
    output, source = (tone_amplitudes(reference["time"], reference[name], (SETTLING_HZ,),
                                      LARGE_SIGNAL_WINDOW)[0] for name in ("rfout", "source"))
    small_signal = tone_gain_db(output, source)
    table = read_table(os.path.join(folder, "settling.dat"), ("time", "rfout", "source", "ic1", "ic2"))
    early_gain, early_ic1, early_ic2 = window_figures(table, *BENCH_WINDOW)
    model_gain, _, _ = window_figures(table, *MODEL_WINDOW)
    end = float(table["time"][-1])
    settled_gain, settled_ic1, settled_ic2 = window_figures(table, end - LARGE_SIGNAL_WINDOW, end)
    return {"drop_early_db": small_signal - early_gain, "drop_model_db": small_signal - model_gain,
            "drop_settled_db": small_signal - settled_gain,
            "ic1_early_ma": early_ic1, "ic1_settled_ma": settled_ic1,
            "ic2_early_ma": early_ic2, "ic2_settled_ma": settled_ic2}


def desense_settling_record(folder):
    """Name of the desense figure whose records the folder holds, which must be exactly one."""
    held = [name for name in DESENSE_SEARCHES
            if any(os.path.exists(os.path.join(folder, f"{name}_{part}.dat")) for part in DESENSE_SETTLING_RECORDS)]
    if len(held) != 1:
        raise FigureError(f"{folder}: records of {len(held)} desense figures ({', '.join(held) or 'none'}), "
                          f"expected one")
    return held[0]


def desense_settling_figures(folder):
    """Fall of each small tone's gain with the blocker held at one level, over the benches' window and
    over the last 1 ns."""
    name = desense_settling_record(folder)
    _, watched, blocker = DESENSE_SEARCHES[name]
    frequencies = (*watched, blocker)
    reference, path = (os.path.join(folder, f"{name}_{part}.dat") for part in DESENSE_SETTLING_RECORDS)
    gains = small_signal_gains(reference, watched, blocker)
    table = read_table(path, ("time", "rfout", "source"))
    end = float(table["time"][-1])
    found = {}
    for window, (start, stop) in (("early", BENCH_WINDOW), ("settled", (end - LARGE_SIGNAL_WINDOW, end))):
        try:
            tones = window_tones(table, start, stop, frequencies)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
        level, falls = tone_falls(path, gains, *tones)
        if window == "early":
            found["blocker_dbm"] = level
        elif abs(level - found["blocker_dbm"]) > STIMULUS_TOLERANCE_DB:
            raise FigureError(f"{path}: blocker at {found['blocker_dbm']:.2f} dBm early and {level:.2f} dBm at the end")
        for frequency, fall in zip(watched, falls):
            found[f"drop_{window}_{frequency / 1e9:g}_db"] = fall
        found[f"drop_{window}_db"] = max(falls)
    return found


def read_printed(path, names):
    """Values of the `name = number` lines that ngspice's print wrote, each name exactly once."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = [line.strip() for line in stream if line.strip()]
    except FileNotFoundError:
        raise FigureError(f"{path}: file is missing") from None
    values = {}
    for line in lines:
        match = PRINTED_VALUE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise FigureError(f"{path}: unreadable line {line!r}")
        if match.group(1) not in names:
            raise FigureError(f"{path}: unexpected value {match.group(1)}")
        if match.group(1) in values:
            raise FigureError(f"{path}: {match.group(1)} given twice")
        values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FigureError(f"{path}: no value for {', '.join(missing)}")
    return values


def rising_edge(time, values, threshold):
    """Time of the first upward crossing of threshold after values have been below it."""
    below = np.flatnonzero(values < threshold)
    if below.size == 0:
        raise FigureError("en never goes low")
    after = np.flatnonzero((values >= threshold) & (np.arange(values.size) > below[0]))
    if after.size == 0:
        raise FigureError("en never rises again")
    k = after[0]
    fraction = (threshold - values[k - 1]) / (values[k] - values[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def settling_time(time, current, settled, start, band):
    """Time from start until the current stays within band of settled, or the record's length left if
    it is still outside at the end."""
    outside = np.abs(current / settled - 1) > band
    outside &= time >= start
    if not np.any(outside):
        return 0.0
    k = np.flatnonzero(outside)[-1]
    if k == time.size - 1:
        return time[-1] - start
    # into the band between samples k and k + 1
    error = np.abs(current[k:k + 2] / settled - 1)
    fraction = (error[0] - band) / (error[0] - error[1])
    return time[k] + fraction * (time[k + 1] - time[k]) - start


def wakeup_ns(table, band=WAKE_BAND):
    """Time from en rising to both stage currents within band of their on-state values, in ns."""
    time = table["time"]
    if time[0] > 0 or time[-1] < ON_STATE_END:
        raise FigureError("record does not hold the on state before en goes low")
    rise = rising_edge(time, table["en"], LOGIC_THRESHOLD_V)
    on = time <= ON_STATE_END
    times = []
    for name in ("ic1", "ic2"):
        settled = float(np.mean(table[name][on]))
        if settled <= 0:
            raise FigureError(f"{name} is {settled:g} A before en goes low, not on")
        times.append(settling_time(time, table[name], settled, rise, band))
    return 1e9 * max(times)


def standby_figures(folder):
    """Stage and vcc pin currents in standby, the iref pin's sink current, and the wake-up time from
    each standby state with the larger of the two."""
    stages = read_printed(os.path.join(folder, "standby_stages.txt"), STANDBY_STAGE_NAMES)
    supply = read_printed(os.path.join(folder, "standby_supply.txt"), STANDBY_SUPPLY_NAMES)
    wakeups = {}
    for name, file_name in WAKEUP_RECORDS.items():
        path = os.path.join(folder, file_name)
        table = read_table(path, ("time", "en", "ic1", "ic2"))
        try:
            wakeups[name] = wakeup_ns(table)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
    return {"stage_na": max(abs(stages["ic1_na"]), abs(stages["ic2_na"])),
            "stage1_na": stages["ic1_na"], "stage2_na": stages["ic2_na"],
            "iref_sink_ua": stages["iref_ua"], "iref_v": stages["iref_v"],
            "vcc_na": max(abs(supply["vcc_full_power_na"]), abs(supply["vcc_low_power_na"])),
            "vcc_full_power_na": supply["vcc_full_power_na"], "vcc_low_power_na": supply["vcc_low_power_na"],
            "wakeup_ns": max(wakeups.values()), **wakeups}


def kick_figures(table):
    """Peak output over the last 200 ps of the record against the peak from 100 to 300 ps."""
    time, output = table["time"], np.abs(table["rfout"])
    step = float(np.median(np.diff(time)))
    if time[-1] - time[0] < KICK_RECORD - step:
        raise FigureError(f"record of {time[-1] - time[0]:g} s is shorter than {KICK_RECORD:g} s")
    if step > 1 / (SAMPLES_PER_PERIOD * KICK_HIGHEST_HZ):
        raise FigureError(f"time step {step:g} s is too coarse for {KICK_HIGHEST_HZ / 1e9:g} GHz")
    early_start, early_end = KICK_EARLY_WINDOW
    if time[0] > early_start:
        raise FigureError(f"record starts at {time[0]:g} s, after the early window")
    early = float(np.max(output[(time >= early_start) & (time <= early_end)]))
    late = float(np.max(output[time >= time[-1] - KICK_LATE_WINDOW]))
    # No response at all means that the kick went to a node of its own.
    if early < KICK_RESPONSE_MIN:
        raise FigureError(f"early peak of {early:g} V is below {KICK_RESPONSE_MIN:g} V, the kick did not arrive")
    return {"ring_ratio": late / early, "ring_early_mv": early * 1e3}


# Coils

def read_coils(path):
    """{coil path: {element: value}} from the `listing e` output in an ngspice log, in netlist order."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise FigureError(f"{path}: file is missing") from None
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error})") from None
    coils = {}
    for number, line in enumerate(lines, 1):
        match = LISTING_ELEMENT.match(line)
        if not match:
            continue
        name, element, rest = match.groups()
        fields = rest.split()
        if len(fields) != 3 or not NUMBER.fullmatch(fields[2]) or not math.isfinite(float(fields[2])):
            raise FigureError(f"{path}: line {number}: no value for {name}.{element} in '{line.strip()}'")
        value = float(fields[2])
        if value <= 0:
            raise FigureError(f"{path}: line {number}: {name}.{element} is {value:g}, not positive")
        coil = name.removeprefix(DUT_PREFIX)
        if element in coils.setdefault(coil, {}):
            raise FigureError(f"{path}: line {number}: {coil}.{element} is listed twice")
        coils[coil][element] = value
    # Only an lcoil or a csubstrate line marks a coil, as rseries and rparallel are common names.
    coils = {coil: found for coil, found in coils.items()
             if {"lcoil", "csubstrate_a", "csubstrate_b"} & found.keys()}
    if not coils:
        raise FigureError(f"{path}: no coil in the log, was `listing e` run?")
    for coil, found in coils.items():
        missing = [element for element in COIL_ELEMENTS if element not in found]
        if missing:
            raise FigureError(f"{path}: coil {coil} has no {', '.join(missing)}")
    return coils


def self_resonance(inductance, capacitance):
    """With one end grounded, the open end sees half of the substrate pi."""
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance / 2))


def coil_q(inductance, rseries, rparallel, frequency):
    """Im(Z)/Re(Z) of L plus Rs, with Rp across both. The substrate capacitance is left out."""
    impedance = 1 / (1 / (rseries + 2j * math.pi * frequency * inductance) + 1 / rparallel)
    return impedance.imag / impedance.real


def coil_rows(coils):
    rows = []
    for coil, found in coils.items():
        inductance = found["lcoil"]
        capacitance = found["csubstrate_a"] + found["csubstrate_b"]
        quality = [coil_q(inductance, found["rseries"], found["rparallel"], frequency) for frequency in COIL_Q_HZ]
        rows.append([coil, inductance * 1e12, capacitance * 1e15,
                     self_resonance(inductance, capacitance) / 1e9, *quality])
    return rows


def write_coil_table(path, rows):
    with open(path, "w", newline="", encoding="utf-8") as stream:
        writer = csv.writer(stream)
        writer.writerow(COIL_COLUMNS)
        for coil, *values in rows:
            writer.writerow([coil] + [f"{value:.9g}" for value in values])


def coil_figures(folder):
    """Lowest self-resonance and coil count from run.log, with every coil written to coils.csv."""
    table = os.path.join(folder, "coils.csv")
    # no stale table for doc/coils.py
    if os.path.exists(table):
        os.remove(table)
    rows = coil_rows(read_coils(os.path.join(folder, "run.log")))
    write_coil_table(table, rows)
    return {"srf_min_ghz": min(row[3] for row in rows), "coil_count": len(rows)}


CORE_CELL = "lna_core"
# Feedback from the stage 2 collector to the stage 1 base. On the schematic 0.5 fF of it took mu
# to 0.79.
COUPLING_NETS = ("c2", "b1")
SPICE_SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
SPICE_VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnu]?)$")


def spice_value(text):
    match = SPICE_VALUE.match(text.lower())
    if not match:
        raise FigureError(f"unreadable value {text!r}")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


def subcircuit_lines(text, cell):
    """Port names and element lines of one .subckt, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, body = None, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(words)
    raise FigureError(f"no complete .subckt {cell}")


def coupling_figures(folder):
    """Capacitance between the two nets of COUPLING_NETS in the extracted core of cells.spice."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    ports, body = subcircuit_lines(text, CORE_CELL)
    for net in COUPLING_NETS:
        if net not in ports:
            raise FigureError(f"{path}: {net} is not a port of {CORE_CELL}")
    # The schematic core holds the cascode and bias cells, the extracted one only devices.
    if any(words[0][0] in "xX" and words[-1].startswith("lna_") for words in body):
        raise FigureError(f"{path}: {CORE_CELL} is the schematic, not the extracted netlist")
    total = 0.0
    for words in body:
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise FigureError(f"{path}: short capacitor line {' '.join(words)!r}")
        if {words[1], words[2]} == set(COUPLING_NETS):
            total += spice_value(words[3])
    return {"c2_b1_ff": total * 1e15}


# Resonators

RESONATORS = ("notch1", "notch2", "trap1", "trap2")
RESONATOR_COLUMNS = ("frequency",) + tuple(f"{name}_{part}" for name in RESONATORS for part in ("re", "im"))


def series_resonance(frequency, reactance):
    """Lowest frequency where the reactance crosses from negative to positive, interpolated."""
    crossings = np.flatnonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))
    if not crossings.size:
        raise FigureError(f"no series resonance from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    index = int(crossings[0])
    low, high = reactance[index], reactance[index + 1]
    return float(frequency[index] + (frequency[index + 1] - frequency[index]) * low / (low - high))


def resonator_figures(table):
    frequency = table["frequency"]
    found = {}
    for name in RESONATORS:
        impedance = complex_column(table, name)
        try:
            found[f"{name}_ghz"] = series_resonance(frequency, impedance.imag) / 1e9
        except FigureError as error:
            raise FigureError(f"{name}: {error}") from None
        # Off the grid we interpolate the real and imaginary parts, as the magnitude bends sharply there.
        found[f"{name}_40g_ohm"] = abs(complex(value_at(frequency, impedance.real, NOTCH_HZ),
                                               value_at(frequency, impedance.imag, NOTCH_HZ)))
    return found


SPARAM_COLUMNS = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")
TRANSFER_COLUMNS = ("frequency", "transfer_re", "transfer_im")

BENCHES = {
    "sparam": [("sparam.dat", SPARAM_COLUMNS, sparam_figures)],
    "mu_ground": [("sparam.dat", SPARAM_COLUMNS, stability_figures)],
    "noise": [("noise.dat", ("frequency", "inoise"), noise_figures)],
    "supply": [("supply_lf.dat", TRANSFER_COLUMNS, supply_lf_figures),
               ("supply_band.dat", TRANSFER_COLUMNS, supply_band_figures)],
    "power": [("power.dat", ("time", "vcc", "ivcc"), power_figures)],
    "concurrent": [("concurrent.dat", ("time", "rfout", "source"), concurrent_figures)],
    "kick": [("kick.dat", ("time", "rfout"), kick_figures)],
    "resonators": [("resonators.dat", RESONATOR_COLUMNS, resonator_figures)],
}

# benches that read their ngspice log or several records of their folder
FOLDER_BENCHES = {"coils": coil_figures, "compression": compression_figures,
                  "intermodulation": intermodulation_figures, "intermodulation_in_band": in_band_figures,
                  "desense": desense_figures, "settling": settling_figures,
                  "desense_settling": desense_settling_figures, "standby": standby_figures}


def bench_figures(bench, folder):
    """All figures of one bench, or FigureError naming the file at fault."""
    if bench in FOLDER_BENCHES:
        return FOLDER_BENCHES[bench](folder)
    figures = coupling_figures(folder) if bench == "sparam" else {}
    for file_name, columns, figure_function in BENCHES[bench]:
        path = os.path.join(folder, file_name)
        table = read_table(path, columns)
        try:
            found = figure_function(table)
        except FigureError as error:
            raise FigureError(f"{path}: {error}") from None
        for name, value in found.items():
            if not math.isfinite(value):
                raise FigureError(f"{path}: figure {name} is not finite ({value})")
        figures.update(found)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES | FOLDER_BENCHES))
    parser.add_argument("--dir", help="folder of the data files (default $SIGNOFF_DIR, else here)")
    options = parser.parse_args(arguments)
    folder = options.dir or os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        figures = bench_figures(options.bench, folder)
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
