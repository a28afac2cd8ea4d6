"""Model bench of lna2460."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import (COMPRESSION_SEARCHES, FREQUENCY_TOLERANCE, FigureError, compression_search,  # noqa: E402
                     noise_figure_db, read_table, record_tones, tone_gain_db)
from runner import NUMBER  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "lna2460.sp"
BLOCKS_DECK = ROOT / "benches" / "model_blocks.sp"
CHAIN_DECK = ROOT / "benches" / "model_chain.sp"
LARGE_SIGNAL_DECK = ROOT / "benches" / "model_large_signal.sp"
COMPRESSION_DECK = ROOT / "benches" / "model_compression.sp"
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

MODEL_FIGURES = ("model_gain_24_db", "model_gain_40_db", "model_gain_60_db", "model_rejection_db",
                 "model_nf_24_db", "model_nf_60_db", "model_supply_low_db", "model_supply_24_db",
                 "model_supply_60_db", "model_ip1db_24_dbm", "model_ip1db_60_dbm",
                 "model_gain_24_lp_db", "model_gain_40_lp_db", "model_gain_60_lp_db", "model_rejection_lp_db",
                 "model_nf_24_lp_db", "model_nf_60_lp_db", "model_supply_low_lp_db", "model_supply_24_lp_db",
                 "model_supply_60_lp_db",
                 "model_ip1db_24_lp_dbm", "model_ip1db_60_lp_dbm",
                 "model_gain_24_standby_db", "model_gain_40_standby_db", "model_gain_60_standby_db",
                 "model_supply_low_standby_db", "model_supply_24_standby_db", "model_supply_60_standby_db")
BIAS_FIGURES = ("ic1_ma", "ic2_ma", "ic1_lp_ma", "ic2_lp_ma")
STANDBY_BIAS_FIGURES = ("ic1_standby_pa", "ic2_standby_pa")

# records of the large-signal deck in each mode, PREFIXSTAGE_GHZ_STEP.dat against PREFIXSTAGE_reference.dat,
# whose tones are all at -40 dBm
# Each model band's tone, on the 1 GHz grid of the records.
TONE_HZ = {24: 24e9, 60: 61e9, 40: 41e9}
PILOT_HZ = 24e9
STAGES = ("stage1", "stage2")
# A strong tone in another band counts this many times in a stage's drive, as in model/lna2460.sv.
CROSS_WEIGHT = 2.0
SHAPE_RANGE = (0.1, 20.0)
# Drops below this are within the records' numerical noise, so we read them as this much. A rise of
# the gain, as stage 1 shows in low power, reads so as well, since a limiter cannot rise.
LEAST_DROP_DB = 0.02
# A stage whose gain does not fall at either level compresses later than its runs show, as stage 1
# does in low power with a slipped emitter coil. We give it this shape and the saturation at which
# the upper level would just fall by LEAST_DROP_DB, the earliest compression that the runs allow.
UNRESOLVED_SHAPE = 1.0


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


def level_drop(folder, stage, tone, step, watched=None, prefix=""):
    """Incident wave of the tone at the stage input in one step, and the watched tone's gain drop
    against the mode's reference record.

    The incident wave is half the source EMF. The watched tone is the driven one unless given.
    """
    frequencies = (tone, watched) if watched else (tone,)
    readings = []
    for record in ("reference", f"{tone / 1e9:g}_{step}"):
        path = Path(folder) / f"{prefix}{stage}_{record}.dat"
        try:
            output, source = record_tones(path, frequencies)
        except FigureError as error:
            raise BenchError(str(error)) from error
        readings.append((float(abs(source[0])) / 2, tone_gain_db(output[-1], source[-1])))
    (_, reference_gain), (amplitude, gain) = readings
    return amplitude, reference_gain - gain


def rapp_saturation(amplitude, drop, shape, weight=1.0):
    """Saturating amplitude s at which the limiter's drop (10/p) log10(1 + (w (a/s)^2)^p) is this drop."""
    excess = 10 ** (shape * max(drop, LEAST_DROP_DB) / 10) - 1
    return amplitude * math.sqrt(weight) / excess ** (1 / (2 * shape))


def rapp_fit(lower, upper, what):
    """Shape and saturating amplitude of the Rapp curve through two (amplitude, drop) points."""
    (low_amplitude, measured_drop), (high_amplitude, high_drop) = lower, upper
    if high_drop <= LEAST_DROP_DB and measured_drop <= LEAST_DROP_DB:
        return UNRESOLVED_SHAPE, rapp_saturation(high_amplitude, LEAST_DROP_DB, UNRESOLVED_SHAPE)
    low_drop = max(measured_drop, LEAST_DROP_DB)
    span_db = 20 * math.log10(high_amplitude / low_amplitude)
    if not low_drop < high_drop < low_drop + span_db:
        raise BenchError(f"{what} drops {measured_drop:.3f} and {high_drop:.3f} dB over {span_db:.1f} dB "
                         "do not fit a limiter")

    # nil at the shape whose curve passes through both points
    def mismatch(shape):
        return (math.log(10 ** (shape * high_drop / 10) - 1) - math.log(10 ** (shape * low_drop / 10) - 1)
                - 2 * shape * math.log(high_amplitude / low_amplitude))

    # A curve softer or sharper than the range allows, as a slipped emitter coil gives stage 1 in low
    # power, takes the nearer end of the range, fitted at the upper level.
    low, high = SHAPE_RANGE
    if mismatch(low) <= 0:
        return low, rapp_saturation(high_amplitude, high_drop, low)
    if mismatch(high) >= 0:
        return high, rapp_saturation(high_amplitude, high_drop, high)
    for _ in range(60):
        middle = (low + high) / 2
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    shape = (low + high) / 2
    return shape, rapp_saturation(high_amplitude, high_drop, shape)


def saturation_parameters(folder, prefix=""):
    """Each stage's shape from its 24 GHz curve, and its saturating amplitude in each band, in one mode."""
    parameters = {}
    for stage in STAGES:
        what = f"{prefix}{stage}"
        curve = [level_drop(folder, stage, TONE_HZ[24], step, prefix=prefix) for step in (1, 2)]
        if curve[1][0] <= curve[0][0]:
            raise BenchError(f"{what} at 24 GHz has its upper level at or below its lower one")
        shape, parameters[f"{what}_saturation_24_v"] = rapp_fit(*curve, f"{what} at 24 GHz")
        amplitude, drop = level_drop(folder, stage, TONE_HZ[60], 1, prefix=prefix)
        parameters[f"{what}_saturation_60_v"] = rapp_saturation(amplitude, drop, shape)
        amplitude, drop = level_drop(folder, stage, TONE_HZ[40], 1, PILOT_HZ, prefix)
        parameters[f"{what}_saturation_40_v"] = rapp_saturation(amplitude, drop, shape, CROSS_WEIGHT)
        parameters[f"{what}_shape"] = shape
    return parameters


def mode_parameters(folder):
    """The whole parameter file's set: full power, low power and standby."""
    parameters = {}
    for prefix in ("", LOW_POWER):
        parameters.update(block_parameters(folder, prefix))
        parameters.update(saturation_parameters(folder, prefix))
    parameters.update(standby_parameters(folder))
    return parameters


def write_parameters(path, parameters, corner):
    lines = [f"# lna2460 model parameters at {corner}, written by benches/model.py from its block simulations"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        lines.append(f"{name} {value:.6g}")
    Path(path).write_text("\n".join(lines) + "\n", encoding="utf-8")


def run_model(folder, parameter_path):
    """The model's own figures, from the measuring top in Icarus."""
    binary = Path(folder) / "model_measure.vvp"
    compile_command = ["iverilog", "-g2012", "-o", str(binary), f"-P{MEASURE_TOP}.parameter_file=\"{parameter_path}\"",
                       *map(str, MODEL_SOURCES)]
    for command in (compile_command, ["vvp", "-n", str(binary)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return printed_figures(result.stdout, MODEL_FIGURES)


def chain_compression(folder):
    """ip1db_24 of the chain's compression search, in dBm."""
    record, (frequency,), _ = COMPRESSION_SEARCHES["ip1db_24"]
    try:
        return compression_search(folder, record, frequency)[0]
    except FigureError as error:
        raise BenchError(str(error)) from error


def chain_gain_db(folder, name="chain.dat"):
    output = read_complex(Path(folder) / name, CHAIN_HZ, ("output",))["output"]
    return db_deg(incident_ratio(at(CHAIN_HZ, output, 24)))[0]


def report(bias, model, chain_db, chain_ip1db, chain_lp_db):
    """Printed figure lines, with each error as an absolute value in dB."""
    lines = [f"{name} = {value:.4f}" for name, value in {**bias, **model}.items()]
    lines.append(f"chain_gain_24_db = {chain_db:.4f}")
    lines.append(f"gain_error_24_db = {abs(model['model_gain_24_db'] - chain_db):.4f}")
    lines.append(f"chain_ip1db_24_dbm = {chain_ip1db:.4f}")
    lines.append(f"ip1db_error_24_db = {abs(model['model_ip1db_24_dbm'] - chain_ip1db):.4f}")
    lines.append(f"chain_gain_24_lp_db = {chain_lp_db:.4f}")
    lines.append(f"gain_error_24_lp_db = {abs(model['model_gain_24_lp_db'] - chain_lp_db):.4f}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model.py: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        top = cut_top(TOP.read_text(encoding="utf-8"))
        blocks = folder / "model_blocks.sp"
        blocks.write_text(compose(BLOCKS_DECK.read_text(encoding="utf-8"), header, netlist, top + "\n"),
                          encoding="utf-8")
        bias = printed_figures(run_ngspice(blocks, folder), BIAS_FIGURES)
        large_signal = folder / "model_large_signal.sp"
        large_signal.write_text(compose(LARGE_SIGNAL_DECK.read_text(encoding="utf-8"), header, netlist,
                                        top + "\n"), encoding="utf-8")
        run_ngspice(large_signal, folder)
        # The chain deck runs ahead of the model, since it gives the standby parameters.
        chain = folder / "model_chain.sp"
        chain.write_text(compose(CHAIN_DECK.read_text(encoding="utf-8"), header, netlist), encoding="utf-8")
        bias.update(printed_figures(run_ngspice(chain, folder), STANDBY_BIAS_FIGURES))
        chain_db = chain_gain_db(folder)
        chain_lp_db = chain_gain_db(folder, "chain_low_power.dat")
        parameter_path = folder / "lna2460.parameters"
        write_parameters(parameter_path, mode_parameters(folder), corner)
        model = run_model(folder, parameter_path)
        compression = folder / "compression.sp"
        compression.write_text(compose(COMPRESSION_DECK.read_text(encoding="utf-8"), header, netlist),
                               encoding="utf-8")
        run_ngspice(compression, folder)
        chain_ip1db = chain_compression(folder)
    except (BenchError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(bias, model, chain_db, chain_ip1db, chain_lp_db)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
