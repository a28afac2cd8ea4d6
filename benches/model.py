"""Model bench of lna2460."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (FREQUENCY_TOLERANCE, LARGE_SIGNAL_WINDOW, FigureError, check_uniform,  # noqa: E402
                     compression_search, noise_figure_db, read_table, tone_amplitudes, tone_gain_db)
from runner import NUMBER  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "lna2460.sp"
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
CHAIN_DECK = ROOT / "benches" / "model_chain.sp"
LARGE_SIGNAL_DECK = ROOT / "benches" / "model_large_signal.sp"
COMPRESSION_DECK = ROOT / "benches" / "model_compression.sp"
INJECTION_DECK = ROOT / "benches" / "model_injection.sp"
MODEL_SOURCES = (ROOT / "model" / "lna2460.sv", ROOT / "benches" / "model_measure.sv")
MEASURE_TOP = "model_measure"

# sweeps of the blocks deck (ac lin 30 2g 60g, noise lin 19 24g 60g) and the chain deck (ac lin 3 23.5g 24.5g,
# and the blocks deck's sweep in standby)
SWEEP_HZ = np.linspace(2e9, 60e9, 30)
NOISE_SWEEP_HZ = np.linspace(24e9, 60e9, 19)
CHAIN_HZ = np.array([23.5e9, 24e9, 24.5e9])

# We take 2 GHz for every figure below it, as the supply bench finds the transfer highest there.
S_FREQUENCIES_GHZ = (2, 24, 40, 60)
SUPPLY_FREQUENCIES_GHZ = (2, 24, 60)
NOISE_BANDS_GHZ = (24, 40, 60)
STANDBY_BANDS_GHZ = (24, 40, 60)

# parameter and file prefixes of the modes, none at full power
LOW_POWER = "low_power_"
STANDBY = "standby_"

# the model's figures, the compression points only where it is not linear
SMALL_SIGNAL_FIGURES = ("model_gain_24_db", "model_gain_40_db", "model_gain_60_db", "model_rejection_db",
                        "model_nf_24_db", "model_nf_60_db", "model_supply_low_db", "model_supply_24_db",
                        "model_supply_60_db",
                        "model_gain_24_lp_db", "model_gain_40_lp_db", "model_gain_60_lp_db", "model_rejection_lp_db",
                        "model_nf_24_lp_db", "model_nf_60_lp_db", "model_supply_low_lp_db", "model_supply_24_lp_db",
                        "model_supply_60_lp_db",
                        "model_gain_24_standby_db", "model_gain_40_standby_db", "model_gain_60_standby_db",
                        "model_supply_low_standby_db", "model_supply_24_standby_db", "model_supply_60_standby_db")
COMPRESSION_FIGURES = ("model_ip1db_24_dbm", "model_ip1db_60_dbm", "model_ip1db_24_lp_dbm", "model_ip1db_60_lp_dbm")
BIAS_FIGURES = ("ic1_ma", "ic2_ma", "ic1_lp_ma", "ic2_lp_ma")
STANDBY_BIAS_FIGURES = ("ic1_standby_pa", "ic2_standby_pa")

# records of the large-signal deck in each mode, PREFIXchain_GHZ_RUNG.dat and PREFIXchain_41.dat against
# PREFIXchain_reference.dat, whose tones are all at -40 dBm
# Each model band's tone, on the 1 GHz grid of the records.
TONE_HZ = {24: 24e9, 60: 61e9, 40: 41e9}
PILOT_HZ = 24e9
MODES = {"": "full power", LOW_POWER: "low power"}
# A strong tone in another band counts this many times in a stage's drive, as in model/lna2460.sv.
CROSS_WEIGHT = 2.0
# Each ladder climbs until both stages have fallen by this much, and stops after LADDER_RUNGS rungs.
COMPRESSION_DB = 1.0
LADDER_RUNGS = 16
# A stage's fit holds only up to its 1 dB point. A shape outside this range, or a saturating
# amplitude this far beyond the largest wave of its ladder, is a fit to numerical noise or to a curve
# that is no limiter, and the bench refuses it.
SHAPE_RANGE = (0.3, 30.0)
SATURATION_REACH = 10.0
# Drops below this are within the records' numerical noise, so we read them as this much. A rise of
# the gain, as stage 1 shows at 41 GHz in low power, reads so as well, since a limiter cannot rise.
LEAST_DROP_DB = 0.02
# The shape follows the rungs that fall by this much or more, clear of that noise.
FIT_FLOOR_DB = 0.1
# stage 2's own ladder from the collector node, in dBm as if its source were 50 ohm, and the rungs of
# both decks' ladders
INJECTION_START_DBM = 44
LADDER_STEP_DB = 6
LADDER_RESOLUTION_DB = 1.5
# Stage 2's wave must grow by this many dB for each dB of level from rung to rung for its drop to count.
LEAST_GROWTH = 0.1


FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)
INCLUDE = re.compile(r"(?m)^(\s*\.include\s+)(\S+)\s*$")


class BenchError(Exception):
    """A simulation or model run that gives no trustworthy figure."""


def replace_once(pattern, replacement, text, what):
    result, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"expected one {what} in the top level, found {count}")
    return result


def cut_top(text):
    """lna2460_cut from the text of lna2460, with stage 1's collector node and stage 2's input as ports."""
    text = replace_once(r"^\.subckt lna2460 (.*)$", r".subckt lna2460_cut \1 c1_edge stage2_in", text,
                        "subckt line")
    text = replace_once(r"^(xinterstage) c1_edge ", r"\1 stage2_in ", text, "interstage on c1_edge")
    return replace_once(r"^\.ends lna2460\s*$", ".ends lna2460_cut", text, "ends line")


def compose(body, header, netlist, extra=""):
    """A runnable deck of the bench body's title, the kit header, the cells and the rest of the body."""
    title, _, rest = body.partition("\n")
    rest = INCLUDE.sub(lambda match: match.group(1) + str(ROOT / match.group(2)), rest)
    return f"{title}\n.include {header}\n.include {netlist}\n{extra}{rest}"


def run_ngspice(deck, folder):
    """Log of one deck run in folder, failing on a non-zero exit or an error line."""
    log_path = Path(folder) / (Path(deck).stem + ".log")
    with open(log_path, "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = log_path.read_text(encoding="utf-8", errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck}, see {log_path}")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.match(line)]
    if errors:
        raise BenchError(f"ngspice reported {errors[0].strip()!r} on {deck}")
    return text


def printed_figures(text, names):
    """The named `name = number` lines of a log, each exactly once and a plain number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} printed twice")
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def read_complex(path, grid, names):
    """Complex columns NAME_re, NAME_im of a wrdata file whose frequencies must be `grid`."""
    columns = ["frequency"] + [f"{name}_{part}" for name in names for part in ("re", "im")]
    try:
        table = read_table(path, columns)
    except FigureError as error:
        raise BenchError(str(error)) from error
    check_grid(table["frequency"], grid, path)
    return {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}


def check_grid(frequency, grid, path):
    if len(frequency) != len(grid) or np.any(np.abs(frequency - grid) > FREQUENCY_TOLERANCE):
        raise BenchError(f"{path} is not on the expected frequency grid")


def at(grid, values, ghz):
    index = int(np.argmin(np.abs(grid - ghz * 1e9)))
    if abs(grid[index] - ghz * 1e9) > FREQUENCY_TOLERANCE:
        raise BenchError(f"{ghz} GHz is not on the grid")
    return values[index]


def incident_ratio(voltage):
    """Outgoing wave over incident wave at a 50 ohm port driven by 1 V behind its resistor."""
    return 2 * voltage


def reflection(voltage):
    """Reflection at the driven port, from the voltage at the device side of its resistor."""
    return 2 * voltage - 1


def db_deg(value):
    if value == 0 or not np.isfinite(value):
        raise BenchError(f"no magnitude in dB for {value}")
    return 20 * math.log10(abs(value)), math.degrees(np.angle(value))


def block_parameters(folder, prefix=""):
    """The model's parameter set of one mode, by name, from the data files of the blocks deck.

    Files and names both carry the mode's prefix.
    """
    folder = Path(folder)
    stage1 = read_complex(folder / f"{prefix}stage1_forward.dat", SWEEP_HZ, ("input", "output"))
    stage1_reverse = read_complex(folder / f"{prefix}stage1_reverse.dat", SWEEP_HZ, ("output",))
    stage2 = read_complex(folder / f"{prefix}stage2_forward.dat", SWEEP_HZ, ("input", "output"))
    supply = read_complex(folder / f"{prefix}supply.dat", SWEEP_HZ, ("stage1", "stage2_in", "stage2"))
    terms = {
        "stage1_s21": incident_ratio(stage1["output"]),
        "stage1_s22": reflection(stage1_reverse["output"]),
        "stage2_s11": reflection(stage2["input"]),
        "stage2_s21": incident_ratio(stage2["output"]),
    }
    supply_terms = {"stage1_supply": supply["stage1"], "stage2_supply_in": supply["stage2_in"],
                    "stage2_supply": supply["stage2"]}
    parameters = {}
    for ghz in S_FREQUENCIES_GHZ:
        for name, values in terms.items():
            parameters[f"{prefix}{name}_{ghz}_db"], parameters[f"{prefix}{name}_{ghz}_deg"] = \
                db_deg(at(SWEEP_HZ, values, ghz))
    for ghz in SUPPLY_FREQUENCIES_GHZ:
        for name, values in supply_terms.items():
            parameters[f"{prefix}{name}_{ghz}_db"], parameters[f"{prefix}{name}_{ghz}_deg"] = \
                db_deg(at(SWEEP_HZ, values, ghz))
    for stage in ("stage1", "stage2"):
        name = f"{prefix}{stage}_noise.dat"
        try:
            table = read_table(folder / name, ("frequency", "inoise"))
        except FigureError as error:
            raise BenchError(str(error)) from error
        check_grid(table["frequency"], NOISE_SWEEP_HZ, name)
        if np.any(table["inoise"] <= 0):
            raise BenchError(f"{name} has noise that is not positive")
        for ghz in NOISE_BANDS_GHZ:
            parameters[f"{prefix}{stage}_nf_{ghz}_db"] = float(noise_figure_db(at(table["frequency"], table["inoise"], ghz)))
    return parameters


def standby_parameters(folder):
    """Feedthrough of the whole chain in standby in each band, and its ripple at rfout per volt at vcc.

    The model uses these alone in standby, so only their magnitudes are kept.
    """
    folder = Path(folder)
    feedthrough = incident_ratio(read_complex(folder / "standby.dat", SWEEP_HZ, ("output",))["output"])
    supply = read_complex(folder / "standby_supply.dat", SWEEP_HZ, ("supply",))["supply"]
    parameters = {}
    for ghz in STANDBY_BANDS_GHZ:
        parameters[f"{STANDBY}s21_{ghz}_db"] = db_deg(at(SWEEP_HZ, feedthrough, ghz))[0]
    for ghz in SUPPLY_FREQUENCIES_GHZ:
        parameters[f"{STANDBY}supply_{ghz}_db"] = db_deg(at(SWEEP_HZ, supply, ghz))[0]
    return parameters


def record_tones(path, frequencies, columns):
    """Complex amplitude of each named column at each frequency, over the record's last 1 ns."""
    try:
        table = read_table(path, ("time", *columns))
        check_uniform(table["time"], max(frequencies), LARGE_SIGNAL_WINDOW)
    except FigureError as error:
        raise BenchError(f"{path}: {error}") from error
    return [tone_amplitudes(table["time"], table[name], frequencies, LARGE_SIGNAL_WINDOW) for name in columns]


def record_gains(folder, record, driven, watched, prefix=""):
    """Incident wave of the driven tone at rfin, and the chain's and stage 1's gains at the watched tone,
    in dB, in one record.

    The incident wave is half the source EMF. Stage 1's gain runs to the collector node c1_edge.
    """
    rfout, source, collector = record_tones(Path(folder) / f"{prefix}chain_{record}.dat", (driven, watched),
                                            ("rfout", "source", "c1"))
    return float(abs(source[0])) / 2, tone_gain_db(rfout[1], source[1]), tone_gain_db(collector[1], source[1])


def stage_drops(folder, record, driven, watched, prefix=""):
    """Incident wave of the driven tone at rfin, and each stage's drop at the watched tone against the
    mode's reference record.

    Stage 2's drop is the chain's less stage 1's, so it is read from the collector node to rfout.
    """
    _, chain_reference, stage1_reference = record_gains(folder, "reference", watched, watched, prefix)
    amplitude, chain, stage1 = record_gains(folder, record, driven, watched, prefix)
    stage1_drop = stage1_reference - stage1
    return amplitude, stage1_drop, chain_reference - chain - stage1_drop


def ladder(folder, tone, prefix=""):
    """(incident wave, stage 1 drop, stage 2 drop) of each rung of the ladder at the tone, in the
    order run.

    The deck stops a ladder once both stages have fallen, so the first absent rung ends it.
    """
    rungs = []
    for rung in range(1, LADDER_RUNGS + 1):
        record = f"{tone / 1e9:g}_{rung}"
        if not (Path(folder) / f"{prefix}chain_{record}.dat").exists():
            break
        rungs.append(stage_drops(folder, record, tone, tone, prefix))
    return rungs


def injection_rungs(folder, tone, prefix=""):
    """(collector node amplitude, stage 2 drop) of each rung of stage 2's own ladder, with stage 2 driven
    from the collector node and stage 1 quiet."""
    def gain(record):
        (rfout,), (collector,) = record_tones(Path(folder) / f"{prefix}injection_{tone / 1e9:g}_{record}.dat",
                                              (tone,), ("rfout", "c1"))
        return float(abs(collector)), tone_gain_db(rfout, collector)

    _, reference = gain("reference")
    rungs = []
    for rung in range(1, LADDER_RUNGS + 1):
        if not (Path(folder) / f"{prefix}injection_{tone / 1e9:g}_{rung}.dat").exists():
            break
        amplitude, stage2 = gain(rung)
        rungs.append((amplitude, reference - stage2))
    return rungs


def collector_wave(folder, tone, prefix=""):
    """Collector node amplitude per volt of incident wave at rfin, from the chain's reference record."""
    (source,), (collector,) = record_tones(Path(folder) / f"{prefix}chain_reference.dat", (tone,),
                                           ("source", "c1"))
    return float(abs(collector) / (abs(source) / 2))


def stage2_curve(rungs, incident):
    """(incident wave, drop) of stage 2 at the rungs, in the order of level, up to where its wave stops
    growing.

    Its wave is the rfin wave times stage 1's gain factor and the small-signal incident wave at its
    input, as the model cascades it. Where stage 1 saturates hard that wave falls as the level rises,
    and stage 2's drop there no longer follows it.
    """
    curve = []
    previous = None
    for amplitude, stage1, stage2 in sorted(rungs):
        wave = incident * amplitude * 10 ** (-stage1 / 20)
        if previous and math.log(wave / curve[-1][0]) < LEAST_GROWTH * math.log(amplitude / previous):
            break
        curve.append((wave, stage2))
        previous = amplitude
    return curve


def stage2_falls_in_chain(folder, blocks, band, prefix=""):
    """Whether the chain's ladder brings stage 2 to its 1 dB point while its wave still grows."""
    curve = stage2_curve(ladder(folder, TONE_HZ[band], prefix), stage2_incident(blocks, prefix, band))
    return any(drop >= COMPRESSION_DB for _, drop in curve)


def injection_control(band, prefix):
    """Control lines that set the injection deck to one band and mode."""
    quoted = prefix or '""'
    lines = [f"set prefix = {quoted}", f"set hz = {TONE_HZ[band]:g}", f"set label = {TONE_HZ[band] / 1e9:g}",
             f"set injection_start = {INJECTION_START_DBM}", f"set ladder_step = {LADDER_STEP_DB}",
             f"set ladder_resolution = {LADDER_RESOLUTION_DB}", f"set ladder_rungs = {LADDER_RUNGS}"]
    if prefix == LOW_POWER:
        lines.append("alter vlow_power dc = 1.2")
    return "\n".join(lines) + "\n"


def stage2_incident(blocks, prefix, band):
    """Incident wave at stage 2's input per volt of incident wave at rfin, |S21A / (1 - S22A S11B)|,
    from the mode's block parameters as the model takes them."""
    def term(name):
        return (10 ** (blocks[f"{prefix}{name}_{band}_db"] / 20)
                * cmath.exp(1j * math.radians(blocks[f"{prefix}{name}_{band}_deg"])))
    return abs(term("stage1_s21") / (1 - term("stage1_s22") * term("stage2_s11")))


def bracket(rungs, what):
    """The closest rungs around the 1 dB point: the least wave that falls by 1 dB or more, and the
    largest wave below it."""
    fallen = [rung for rung in rungs if rung[1] >= COMPRESSION_DB]
    if fallen:
        upper = min(fallen)
        below = [rung for rung in rungs if rung[0] < upper[0]]
        if below:
            return max(below), upper
    drops = ", ".join(f"{drop:.3f}" for _, drop in rungs) or "none"
    raise BenchError(f"{what}: no two rungs of its ladder lie on either side of a {COMPRESSION_DB:g} dB drop "
                     f"(drops {drops} dB)")


def rapp_saturation(amplitude, drop, shape, weight=1.0):
    """Saturating amplitude s at which the limiter's drop (10/p) log10(1 + (w (a/s)^2)^p) is this drop."""
    excess = 10 ** (shape * max(drop, LEAST_DROP_DB) / 10) - 1
    return amplitude * math.sqrt(weight) / excess ** (1 / (2 * shape))


def rapp_drop(amplitude, shape, saturation):
    """The limiter's drop in dB, (10/p) log10(1 + (a/s)^2p)."""
    return 10 / shape * math.log10(1 + (amplitude / saturation) ** (2 * shape))


def rapp_fit(rungs, what):
    """Shape and saturating amplitude of the Rapp curve that falls by 1 dB where the ladder does and
    follows the rungs below that point most closely, as the least sum of squares in dB.

    Rungs past the 1 dB point are left out of the sum, since a stage that falls off a cliff there
    would pull the shape to the cliff's and away from the levels that a chain runs at. A stage whose
    rungs below the point all fall by less than FIT_FLOOR_DB, as stage 1 does in low power at
    ff_cold, is a hard limiter there and takes the sharpest shape of the range.
    """
    lower, upper = bracket(rungs, what)
    knee = compression_amplitude(lower, upper)
    points = [(amplitude, drop) for amplitude, drop in rungs if drop >= FIT_FLOOR_DB and amplitude <= lower[0]]
    if not points:
        return SHAPE_RANGE[1], rapp_saturation(knee, COMPRESSION_DB, SHAPE_RANGE[1])

    def misfit(shape):
        saturation = rapp_saturation(knee, COMPRESSION_DB, shape)
        return sum((rapp_drop(amplitude, shape, saturation) - drop) ** 2 for amplitude, drop in points)

    # golden-section search in log shape, which the sums of squares of these curves have one minimum in
    low, high = (math.log(end) for end in SHAPE_RANGE)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(math.exp(left)) <= misfit(math.exp(right)):
            high = right
        else:
            low = left
    shape = math.exp((low + high) / 2)
    for end, side in zip(SHAPE_RANGE, ("softer", "sharper")):
        if abs(math.log(shape / end)) < 1e-3:
            drops = ", ".join(f"{drop:.3f}" for _, drop in points)
            raise BenchError(f"{what}: drops {drops} dB up to its 1 dB point give a curve {side} than shapes "
                             f"{SHAPE_RANGE[0]:g} to {SHAPE_RANGE[1]:g}")
    return shape, rapp_saturation(knee, COMPRESSION_DB, shape)


def compression_amplitude(lower, upper):
    """Incident wave at which the drop is 1 dB, interpolated in dB between the two rungs around it."""
    (low_amplitude, low_drop), (high_amplitude, high_drop) = lower, upper
    fraction = (COMPRESSION_DB - low_drop) / (high_drop - low_drop)
    return low_amplitude * (high_amplitude / low_amplitude) ** fraction


def within_reach(saturation, rungs, what):
    largest = max(amplitude for amplitude, _ in rungs)
    if saturation > SATURATION_REACH * largest:
        raise BenchError(f"{what}: a saturating wave of {saturation:.3g} V lies more than {SATURATION_REACH:g} times "
                         f"beyond the largest wave of its ladder, {largest:.3g} V")
    return saturation


def saturation_parameters(folder, blocks, prefix="", corner="tt"):
    """Each stage's shape and saturating amplitude in each band, in one mode.

    Each saturation puts the stage's own 1 dB point where its ladder finds it. Stage 2's drive is its
    incident wave as the model cascades it, the rfin wave times stage 1's gain factor and the
    small-signal incident wave at stage 2.
    """
    parameters = {}
    where = f"{corner}, {MODES[prefix]}"
    for band in (24, 60):
        rungs = ladder(folder, TONE_HZ[band], prefix)
        incident = stage2_incident(blocks, prefix, band)
        curves = {"stage1": [(amplitude, stage1) for amplitude, stage1, _ in rungs],
                  "stage2": stage2_curve(rungs, incident)}
        if not stage2_falls_in_chain(folder, blocks, band, prefix):
            # the collector node's wave scaled to stage 2's incident wave as the chain has it at -40 dBm
            scale = incident / collector_wave(folder, TONE_HZ[band], prefix)
            curves["stage2"] = [(scale * amplitude, stage2)
                                for amplitude, stage2 in injection_rungs(folder, TONE_HZ[band], prefix)]
        for stage, points in curves.items():
            what = f"{stage} at {TONE_HZ[band] / 1e9:g} GHz ({where})"
            shape, saturation = rapp_fit(points, what)
            parameters[f"{prefix}{stage}_shape_{band}"] = shape
            parameters[f"{prefix}{stage}_saturation_{band}_v"] = within_reach(saturation, points, what)

    # One level, read as the earliest compression that it allows, since stage 1 does not fall at
    # 41 GHz in low power. The limiter's 40 GHz band carries only the stop band's own compression,
    # with the 24 GHz shape, as the model takes it.
    amplitude, stage1, stage2 = stage_drops(folder, "41", TONE_HZ[40], PILOT_HZ, prefix)
    drives = {"stage1": (amplitude, stage1), "stage2": (stage2_incident(blocks, prefix, 40) * amplitude, stage2)}
    for stage, (drive, drop) in drives.items():
        parameters[f"{prefix}{stage}_saturation_40_v"] = rapp_saturation(drive, drop, parameters[f"{prefix}{stage}_shape_24"],
                                                                         CROSS_WEIGHT)
    return parameters


def small_signal_parameters(folder):
    """The parameter file's small-signal set: full power, low power and standby."""
    parameters = {}
    for prefix in MODES:
        parameters.update(block_parameters(folder, prefix))
    parameters.update(standby_parameters(folder))
    return parameters


def mode_parameters(folder, corner="tt"):
    """The whole parameter file's set: full power, low power and standby, with compression."""
    parameters = small_signal_parameters(folder)
    for prefix in MODES:
        parameters.update(saturation_parameters(folder, parameters, prefix, corner))
    return parameters


def write_parameters(path, parameters, corner):
    lines = [f"# lna2460 model parameters at {corner}, written by benches/model.py from its block simulations"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def run_model(folder, parameter_path, compression=True):
    """The model's own figures, from the measuring top in Icarus, linear where compression is off."""
    binary = Path(folder) / "model_measure.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), f"-P{MEASURE_TOP}.parameter_file=\"{parameter_path}\"",
                       f"-P{MEASURE_TOP}.compression={int(compression)}", *map(str, MODEL_SOURCES)]
    for command in (compile_command, ["vvp", "-n", str(binary)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return printed_figures(result.stdout, SMALL_SIGNAL_FIGURES + (COMPRESSION_FIGURES if compression else ()))


# the model bench's compression comparisons, by the name that each prints under: the model's band,
# the chain's tone source and frequency, and lp
COMPARISONS = {"24": (24, "vtone24", 24e9, False), "61": (60, "vtone61", 61e9, False),
               "24_lp": (24, "vtone24", 24e9, True), "61_lp": (60, "vtone61", 61e9, True)}


def comparison_control(name):
    """Control lines that set the compression deck's search to one comparison."""
    _, source, frequency, low_power = COMPARISONS[name]
    lines = [f"set swept = {source}", f"set swept_hz = {frequency:g}", f"set watch_a = {frequency:g}",
             f"set watch_b = {frequency:g}", f"set record = compression_{name}"]
    if low_power:
        lines.append("alter vlow_power dc = 1.2")
    return "\n".join(lines) + "\n"


def chain_compression(folder, name):
    """The chain's input 1 dB compression point of one comparison, in dBm."""
    frequency = COMPARISONS[name][2]
    try:
        return compression_search(folder, f"compression_{name}", frequency)[0]
    except FigureError as error:
        raise BenchError(str(error)) from error


def chain_gain_db(folder, name="chain.dat"):
    output = read_complex(Path(folder) / name, CHAIN_HZ, ("output",))["output"]
    return db_deg(incident_ratio(at(CHAIN_HZ, output, 24)))[0]


def report(bias, model, chain_db, chain_lp_db):
    """Printed figure lines of the model bench, with each error as an absolute value in dB."""
    lines = [f"{name} = {value:.4f}" for name, value in {**bias, **model}.items()]
    lines.append(f"chain_gain_24_db = {chain_db:.4f}")
    lines.append(f"gain_error_24_db = {abs(model['model_gain_24_db'] - chain_db):.4f}")
    lines.append(f"chain_gain_24_lp_db = {chain_lp_db:.4f}")
    lines.append(f"gain_error_24_lp_db = {abs(model['model_gain_24_lp_db'] - chain_lp_db):.4f}")
    return lines


def compression_report(name, model, chain_ip1db):
    """Printed figure lines of one compression comparison, with its error as an absolute value in dB."""
    band, _, _, low_power = COMPARISONS[name]
    model_ip1db = model[f"model_ip1db_{band}{'_lp' if low_power else ''}_dbm"]
    return [f"model_ip1db_{name}_dbm = {model_ip1db:.4f}", f"chain_ip1db_{name}_dbm = {chain_ip1db:.4f}",
            f"ip1db_error_{name}_db = {abs(model_ip1db - chain_ip1db):.4f}"]


def write_deck(folder, deck, header, netlist, extra="", control="", name=None):
    """The bench's copy of one deck, composed for this run, and its path."""
    text = compose(deck.read_text(encoding="utf-8"), header, netlist, extra)
    if control:
        text = replace_once(r"^\.control\s*$", ".control\n" + control.rstrip("\n"), text, "control line")
    path = Path(folder) / (name or deck.name)
    path.write_text(text, encoding="utf-8")
    return path


def chain_runs(folder, header, netlist):
    """Stage currents and the chain's 24 GHz gains at full and low power, from the blocks deck and the
    chain deck, which also give the small-signal parameters."""
    top = cut_top(TOP.read_text(encoding="utf-8")) + "\n"
    bias = printed_figures(run_ngspice(write_deck(folder, BLOCKS_DECK, header, netlist, top), folder), BIAS_FIGURES)
    chain = write_deck(folder, CHAIN_DECK, header, netlist)
    bias.update(printed_figures(run_ngspice(chain, folder), STANDBY_BIAS_FIGURES))
    return bias, (chain_gain_db(folder), chain_gain_db(folder, "chain_low_power.dat"))


def model_gains(folder, header, netlist, corner):
    """Printed lines of the model bench: the linear model's figures against the chain's gains."""
    bias, (chain_db, chain_lp_db) = chain_runs(folder, header, netlist)
    parameter_path = Path(folder) / "lna2460.parameters"
    write_parameters(parameter_path, small_signal_parameters(folder), corner)
    return report(bias, run_model(folder, parameter_path, compression=False), chain_db, chain_lp_db)


def model_compression(folder, header, netlist, corner, name):
    """Printed lines of one compression comparison, the whole model against the chain's search."""
    chain_runs(folder, header, netlist)
    run_ngspice(write_deck(folder, LARGE_SIGNAL_DECK, header, netlist), folder)
    blocks = small_signal_parameters(folder)
    for prefix in MODES:
        for band in (24, 60):
            if not stage2_falls_in_chain(folder, blocks, band, prefix):
                deck = write_deck(folder, INJECTION_DECK, header, netlist, control=injection_control(band, prefix),
                                  name=f"{prefix}injection_{TONE_HZ[band] / 1e9:g}.sp")
                run_ngspice(deck, folder)
    parameter_path = Path(folder) / "lna2460.parameters"
    write_parameters(parameter_path, mode_parameters(folder, corner), corner)
    model = run_model(folder, parameter_path)
    run_ngspice(write_deck(folder, COMPRESSION_DECK, header, netlist, control=comparison_control(name)), folder)
    return compression_report(name, model, chain_compression(folder, name))


def main(arguments):
    if arguments not in ([], *(["compression", name] for name in COMPARISONS)):
        print(f"usage: model.py [compression {'|'.join(COMPARISONS)}]", file=sys.stderr)
        return 1
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        if arguments:
            lines = model_compression(folder, header, netlist, corner, arguments[1])
        else:
            lines = model_gains(folder, header, netlist, corner)
    except (BenchError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
