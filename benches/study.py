"""Study sweeps of lna2460 on patched copies of the cells."""

import argparse
import math
import re
import shutil
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossed import CONFIG as CROSSED_CONFIG, CROSSINGS, config_text  # noqa: E402
from figures import (COMPRESSION_DB, DESENSE_SEARCHES, SPARAM_COLUMNS, STIMULUS_TOLERANCE_DB,  # noqa: E402
                     FigureError, read_table, s21_shift_db)
from runner import RunError, run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STUDY_DIR = ROOT / "build" / "study"
COPIED = ("cells", "benches", "signoff", "tests", "layout", "build/gds")
WORKERS = 3
DOCUMENT = ROOT / "doc" / "studies.md"

TOP = "cells/lna2460.sp"
COIL = "cells/coil.sp"
ENVIRONMENT = "benches/environment.sp"

# lines that the studies edit
ROUTE = r"(?m)^(l[bexc][12] \S+ \S+ )(\S+)$"
# We match the notch lines only, as the load lines carry capacitance= values too.
NOTCH_CAPACITANCE = r"(?m)^(xnotch[12] .* capacitance=)(\S+)"
BASE_RETURN = r"(?m)^(lbase_return[12]_[abcd] \S+ \S+ )(\S+)$"
BYPASS_RETURNS = r"(?m)^(l(?:base|filter|rail)_return[12]_[abcd] \S+ \S+ )(\S+)$"
# We match the defaults on the subckt line only, as the .param line below uses area and edge too.
COIL_AREA = r"(?m)^(\.subckt coil .* area=)(\S+)"
COIL_EDGE = r"(?m)^(\.subckt coil .* edge=)(\S+)"
GROUND_PIN = r"(?m)^(lground \S+ \S+ )(\S+)$"
GROUND_OUT_PIN = r"(?m)^(lground_out \S+ \S+ )(\S+)$"
COMMON_GROUND = r"(?m)^(lcommon \S+ \S+ )(\S+)$"
INTERSTAGE = "cells/lna_interstage.sp"
BLOCK_SIZE = r"(?m)^(xcblock c a cap_cmim )(w=\S+ l=\S+)$"
STAGE2_EMITTER = r"(?m)^(xlemitter e vss vss coil inductance=)(\S+)( .*)$"
SETTLING_LEVEL = r"(?m)^(let level = )(\S+)$"
DESENSE_SETTLING = "benches/desense_settling.sp"
DESENSE_FIGURE = r"(?m)^(set figure = )(\S+)$"
DESENSE_BLOCKER = r"(?m)^(set blocker = )(\S+)$"
DESENSE_BLOCKER_HZ = r"(?m)^(set blocker_hz = )(\S+)$"
DESENSE_LEVEL = r"(?m)^(set level = )(\S+)$"
IREFERENCE = r"(?m)^(ireference vcc reference )(\S+)$"

STUDIES = {
    "route": ("Route inductance",
              "Route inductance scales the eight route inductors lb1 to lc2 by 0.5 and 2."),
    "notch": ("Notch capacitor corners",
              "Notch capacitor corners scale the capacitance of both notches by 0.9 and 1.1."),
    "cb_base": ("CB base route and local bypass",
                "CB base route and local bypass doubles the eight CB base bypass returns, which "
                "stands for twice the drawn base route. A second case opens them with 1 H each, "
                "which leaves the plates floating and each CB base on its 500 ohm feed alone. The "
                "plates are part of the extracted core, and opening their returns is how we take "
                "the bypass away. Both cases read mu_min and the ringing after a kick."),
    "returns": ("Bypass returns",
                "Bypass returns doubles all sixteen bypass return inductors."),
    "coil": ("Coil substrate capacitance",
             "Coil substrate capacitance scales the TopMetal2 area and edge capacitance of every "
             "coil by 0.5 and 1.5, and with them the substrate capacitance of each coil."),
    "interstage": ("Compression at 24 GHz",
                   "Compression at 24 GHz records the tries at raising the weaker band's compression "
                   "point. Stage 2's input sets it, so each case gives stage 2 less 24 GHz drive. "
                   "The block cases set the interstage DC block, drawn as one cap_cmim of the width "
                   "and length given, and the cell holds 60 fF. The emitter case makes stage 2's "
                   "emitter coil 50 pH in place of 38 pH, with the cell's 60 fF block. Each case "
                   "also runs sparam at the crossed corner hbt_wcs_passives_bcs_hot of `make "
                   "crossed`, where a smaller block takes the most S21 at 23.5 GHz. We took 60 fF. "
                   "55 fF gains 0.5 dB more ip1db_24 but leaves S21 at that crossing below 9 dB."),
    "in_band": ("Intermodulation inside the bands",
                "Intermodulation inside the bands runs the pairs 23.9/24.1 and 59.9/60.1 GHz beside the "
                "intermodulation bench's 24/25 and 60/61 GHz. Both tones of each in-band pair and their "
                "third-order products lie inside the band. The pairs sit on a 0.1 GHz grid, so each "
                "record holds 10 ns, and no product of order 7 or less of a pair lands on a tone that we "
                "read other than its own third-order products. The records settle as the bench's do, and "
                "the 60 GHz pair runs at the bench's levels. The 24 GHz pair runs 4 dB lower, at -44 and "
                "-40 dBm, as its products rise faster than third order above -40 dBm. At this spacing the "
                "smaller product of a pair can pass through a partial null, so only the larger one, which "
                "sets the intercept, must rise 2.5 to 3.5 dB for each dB, and its slope is the one given."),
    "settling": ("Settling of the large-signal readings",
                 "Settling of the large-signal readings holds one 24 GHz tone at the compression "
                 "bench's ip1db_24 of the 60 fF case for 100 ns. It gives the gain drop over the "
                 "1 ns up to 1.5 ns, the benches' window, over the 1 ns up to 2.5 ns, the model "
                 "bench's window for the chain, and over the last 1 ns. The bias feeds settle over "
                 "about 100 ns, and the mean stage currents show how far the operating point has "
                 "moved. It then holds the blocker of each desense figure at the level that the "
                 "desense bench found at the corner, beside its -40 dBm tones, for 100 ns, and gives "
                 "each tone's gain drop over the benches' window and over the last 1 ns. The settled "
                 "figure is estimated from the larger settled drop and the slope of the drop in the "
                 "desense bench's last bracket."),
    "current": ("Stage current and S21",
                "Stage current and S21 scales the bench's 350 uA reference source by 0.9 and 1.1 and "
                "gives the largest change of S21 over both passbands against the unscaled run at the "
                "same corner. It sets the band of the standby bench's wake-up time. The 0.9 case moves "
                "each stage current by 9.6 to 9.8% and S21 by 0.96 dB at most (ss_hot), so we take a "
                "10% band, where S21 moves by about 1 dB at ss_hot and by less elsewhere."),
    "ground": ("Shared ground inductance",
               "Shared ground inductance looks for the largest lcommon, the inductance that both "
               "ground pins share, that keeps the mu_min of sparam above 1 with no inductance in "
               "either pin alone. We bisect between 0 and 20 pH. Each value is the largest one "
               "tried that held, less than 0.08 pH below the true edge."),
}

# A number scales the value in the pattern's second group and a string replaces that value.
# None removes the whole match. Count is the number of matches the file must hold.
Edit = namedtuple("Edit", "file pattern change count")
Case = namedtuple("Case", "study name edits bench corners figures")

# edit sets
ROUTE_X0_5 = (Edit(TOP, ROUTE, 0.5, 8),)
ROUTE_X2 = (Edit(TOP, ROUTE, 2, 8),)
NOTCH_X0_9 = (Edit(TOP, NOTCH_CAPACITANCE, 0.9, 2),)
NOTCH_X1_1 = (Edit(TOP, NOTCH_CAPACITANCE, 1.1, 2),)
BASE_RETURN_X2 = (Edit(TOP, BASE_RETURN, 2, 8),)
OPEN_CB_BYPASS = (Edit(TOP, BASE_RETURN, "1", 8),)
BYPASS_RETURNS_X2 = (Edit(TOP, BYPASS_RETURNS, 2, 16),)
COIL_X0_5 = (Edit(COIL, COIL_AREA, 0.5, 1), Edit(COIL, COIL_EDGE, 0.5, 1))
COIL_X1_5 = (Edit(COIL, COIL_AREA, 1.5, 1), Edit(COIL, COIL_EDGE, 1.5, 1))
BLOCKS = {"block_72.5f": "w=6.9u l=6.9u", "block_60f": "w=6.27u l=6.27u", "block_55f": "w=6.0u l=6.0u",
          "block_50f": "w=5.72u l=5.72u"}
EMITTER_50P = (Edit(INTERSTAGE, STAGE2_EMITTER, "50p", 1),)

# cases with their figures
SPARAM_GAIN = ("rejection_db", "s21_min_db")
COIL_SPARAM = ("s21_min_db", "rejection_db", "s11_max_db", "mu_min")
COIL_CORNERS = ("ss_cold", "ss_hot", "ff_cold")
CASES = [
    Case("route", "baseline", (), "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("route", "route_x0.5", ROUTE_X0_5, "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("route", "route_x2", ROUTE_X2, "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("notch", "baseline", (), "sparam", ("tt",), SPARAM_GAIN),
    Case("notch", "notch_capacitance_x0.9", NOTCH_X0_9, "sparam", ("tt",), SPARAM_GAIN),
    Case("notch", "notch_capacitance_x1.1", NOTCH_X1_1, "sparam", ("tt",), SPARAM_GAIN),
    Case("cb_base", "baseline", (), "sparam", ("ff_cold",), ("mu_min",)),
    Case("cb_base", "base_return_x2", BASE_RETURN_X2, "sparam", ("ff_cold",), ("mu_min",)),
    Case("cb_base", "open_cb_bypass", OPEN_CB_BYPASS, "sparam", ("ff_cold",), ("mu_min",)),
    Case("cb_base", "baseline", (), "kick", ("ff_cold",), ("ring_ratio",)),
    Case("cb_base", "base_return_x2", BASE_RETURN_X2, "kick", ("ff_cold",), ("ring_ratio",)),
    Case("cb_base", "open_cb_bypass", OPEN_CB_BYPASS, "kick", ("ff_cold",), ("ring_ratio",)),
    Case("returns", "baseline", (), "supply", ("tt", "ff_cold"), ("transfer_band_db",)),
    Case("returns", "baseline", (), "sparam", ("ff_cold",), ("mu_min",)),
    Case("returns", "baseline", (), "mu_ground", ("ff_cold",), ("mu_min",)),
    Case("returns", "bypass_returns_x2", BYPASS_RETURNS_X2, "supply", ("tt", "ff_cold"),
         ("transfer_band_db",)),
    Case("returns", "bypass_returns_x2", BYPASS_RETURNS_X2, "sparam", ("ff_cold",), ("mu_min",)),
    Case("returns", "bypass_returns_x2", BYPASS_RETURNS_X2, "mu_ground", ("ff_cold",),
         ("mu_min",)),
]
for coil_name, coil_edits in (("baseline", ()), ("coil_capacitance_x0.5", COIL_X0_5),
                              ("coil_capacitance_x1.5", COIL_X1_5)):
    CASES += [Case("coil", coil_name, coil_edits, "sparam", COIL_CORNERS, COIL_SPARAM),
              Case("coil", coil_name, coil_edits, "noise", COIL_CORNERS, ("nf_max_db",))]

ALL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CROSSING_NAMES = tuple(crossing.name for crossing in CROSSINGS)
# where a smaller block costs the most S21, at the low edge of the 24 GHz band
WEAKEST_CROSSING = ("hbt_wcs_passives_bcs_hot",)
COMPRESSION = ("ip1db_24", "ip1db_60")
BALANCE = ("s21_min_db", "imbalance_db", "rejection_db")
for block_name, block_size in BLOCKS.items():
    block_edits = (Edit(INTERSTAGE, BLOCK_SIZE, block_size, 1),)
    CASES += [Case("interstage", block_name, block_edits, "compression", ALL_CORNERS, COMPRESSION),
              Case("interstage", block_name, block_edits, "sparam", ALL_CORNERS, BALANCE),
              Case("interstage", block_name, block_edits, "sparam", WEAKEST_CROSSING, ("s21_min_db",))]
CASES += [Case("interstage", "emitter_50p", EMITTER_50P, "compression", ALL_CORNERS, COMPRESSION),
          Case("interstage", "emitter_50p", EMITTER_50P, "sparam", ALL_CORNERS, BALANCE),
          Case("interstage", "emitter_50p", EMITTER_50P, "sparam", WEAKEST_CROSSING, ("s21_min_db",))]

# stage current cases, each against the baseline at its corner
CURRENT_CASES = {"iref_x0.9": 0.9, "iref_x1.1": 1.1}
CURRENT_FIGURES = ("ic1_ma", "ic2_ma", "s21_min_db")
CASES += [Case("current", "baseline", (), "sparam", ALL_CORNERS, CURRENT_FIGURES)]
CASES += [Case("current", name, (Edit(ENVIRONMENT, IREFERENCE, factor, 1),), "sparam", ALL_CORNERS,
               CURRENT_FIGURES) for name, factor in CURRENT_CASES.items()]

# intercepts at 1 GHz spacing and inside the bands, side by side
INTERCEPTS = ("iip3_24", "iip3_60")
for intercept in INTERCEPTS:
    CASES += [Case("in_band", "baseline", (), bench, ALL_CORNERS, (intercept,))
              for bench in ("intermodulation", "intermodulation_in_band")]
CASES += [Case("in_band", "baseline", (), "intermodulation_in_band", ALL_CORNERS, ("im3_slope_24", "im3_slope_60"))]

# settling runs, at the level that the named case's compression run finds
SETTLING_CASE = "block_60f"
SETTLING_CORNERS = ALL_CORNERS
SETTLING_FIGURES = ("drop_early_db", "drop_model_db", "drop_settled_db", "ic1_early_ma", "ic1_settled_ma",
                    "ic2_early_ma", "ic2_settled_ma")
# desense settling runs, at the levels of the baseline's desense runs
DESENSE_NAMES = tuple(DESENSE_SEARCHES)
DESENSE_FIGURES = DESENSE_NAMES + tuple(f"{name}_slope" for name in DESENSE_NAMES)
SMALL_TONES_HZ = tuple(sorted({frequency for _, watched, _ in DESENSE_SEARCHES.values() for frequency in watched}))
CASES += [Case("settling", SETTLING_CASE, (Edit(INTERSTAGE, BLOCK_SIZE, BLOCKS[SETTLING_CASE], 1),), "compression",
               SETTLING_CORNERS, ("ip1db_24",)),
          Case("settling", "baseline", (), "desense", SETTLING_CORNERS, DESENSE_FIGURES)]
# The study benches are far too long for CI, so only the copies' configuration lists them.
STUDY_BENCHES = """
[[bench]]
name = "settling"
deck = "benches/settling.sp"
post = "python3 benches/figures.py settling"

[[bench]]
name = "desense_settling"
deck = "benches/desense_settling.sp"
post = "python3 benches/figures.py desense_settling"

[[bench]]
name = "intermodulation_in_band"
deck = "benches/intermodulation_in_band.sp"
post = "python3 benches/figures.py intermodulation_in_band"
"""

# shared ground search
GROUND_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
LCOMMON_LOW_PH = 0.0
LCOMMON_HIGH_PH = 20.0
# 20 pH / 2**8 is 0.08 pH, the fewest steps that resolve 0.1 pH.
BISECTION_STEPS = 8
MU_LIMIT = 1.0

# largest value that held and least that failed, None where no value tried did
Bound = namedtuple("Bound", "held failed")


class StudyError(Exception):
    """A change that does not apply, or a run without its figures."""


def scale(value, factor):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([a-zA-Z]*)", value)
    if not match:
        raise StudyError(f"not a number with a unit suffix: {value!r}")
    return f"{float(match.group(1)) * factor:g}{match.group(2)}"


def substitute(text, pattern, change, count):
    if change is None:
        result, found = re.subn(pattern, "", text)
    elif isinstance(change, str):
        result, found = re.subn(pattern, lambda match: match.group(1) + change, text)
    else:
        result, found = re.subn(pattern, lambda match: match.group(1) + scale(match.group(2), change),
                                text)
    if found != count:
        raise StudyError(f"pattern {pattern!r} matches {found} lines, expected {count}")
    return result


def apply_edits(folder, edits):
    for edit in edits:
        path = folder / edit.file
        try:
            path.write_text(substitute(path.read_text(), edit.pattern, edit.change, edit.count))
        except StudyError as error:
            raise StudyError(f"{edit.file}: {error}") from None


def make_copy(name, edits):
    folder = STUDY_DIR / name
    shutil.rmtree(folder, ignore_errors=True)
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part)
    with open(folder / "signoff" / "lna2460.toml", "a", encoding="utf-8") as stream:
        stream.write(STUDY_BENCHES)
    try:
        apply_edits(folder, edits)
    except StudyError as error:
        raise StudyError(f"case {name}, {error}") from None
    return folder


def read_run(folder, bench, corner, names):
    """Named figures of one run, a crossed corner from the copy's crossed configuration."""
    if corner in CROSSING_NAMES:
        crossed = folder / CROSSED_CONFIG
        crossed.parent.mkdir(parents=True, exist_ok=True)
        crossed.write_text(config_text())
        figures = run_bench(bench, corner, f"build/{bench}_{corner}", root=folder, config=CROSSED_CONFIG)
    else:
        figures = run_bench(bench, corner, f"build/{bench}_{corner}", root=folder)
    missing = sorted(name for name in names if name not in figures)
    if missing:
        raise StudyError(f"no {', '.join(missing)} in the {bench} {corner} figures")
    return {name: figures[name] for name in names}


def bisect(holds, low, high, steps):
    """Bound on the largest value in [low, high] where holds(value) is true."""
    if not holds(low):
        return Bound(None, low)
    if holds(high):
        return Bound(high, None)
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return Bound(low, high)


def describe(bound):
    if bound.held is None:
        return f"none, mu_min is at or below 1 already at {bound.failed:g} pH"
    if bound.failed is None:
        return f"above {bound.held:g} pH, mu_min is still above 1 there"
    return f"{bound.held:.2f} pH"


def least(bounds):
    """Corner and bound of the least largest value, an unstable start counting as least."""
    return min(bounds.items(),
               key=lambda item: -math.inf if item[1].held is None else item[1].held)


def least_text(bounds):
    unstable = [corner for corner, bound in bounds.items() if bound.held is None]
    if unstable:
        return (f"No lcommon keeps mu_min above 1 at {' and '.join(unstable)}, so there is no "
                f"least value over the corners.")
    corner, bound = least(bounds)
    if bound.failed is None:
        return f"mu_min stays above 1 up to {bound.held:g} pH at every corner."
    return f"The least over the corners is {bound.held:.2f} pH, at {corner}."


def ground_edits(lcommon_ph):
    return (Edit(ENVIRONMENT, GROUND_PIN, "0", 1), Edit(ENVIRONMENT, GROUND_OUT_PIN, "0", 1),
            Edit(ENVIRONMENT, COMMON_GROUND, f"{lcommon_ph:.10g}p", 1))


def search_ground(corner):
    """Bound on lcommon at one corner, with mu_min at each value tried."""
    folder = make_copy(f"lcommon_{corner}", ())
    original = (folder / ENVIRONMENT).read_text()
    mu_values = {}

    def holds(lcommon_ph):
        (folder / ENVIRONMENT).write_text(original)
        try:
            apply_edits(folder, ground_edits(lcommon_ph))
            mu_values[lcommon_ph] = read_run(folder, "sparam", corner, ("mu_min",))["mu_min"]
        except (StudyError, RunError) as error:
            raise StudyError(f"lcommon {lcommon_ph:g} pH: {error}") from None
        return mu_values[lcommon_ph] > MU_LIMIT

    bound = bisect(holds, LCOMMON_LOW_PH, LCOMMON_HIGH_PH, BISECTION_STEPS)
    return bound, mu_values


def settle(corner, level):
    """Figures of the 100 ns run at one corner, with the tone at LEVEL dBm."""
    folder = make_copy(f"settling_{corner}", (Edit("benches/settling.sp", SETTLING_LEVEL, f"{level:.3f}", 1),))
    return {"level": level, **read_run(folder, "settling", corner, SETTLING_FIGURES)}


def desense_edits(name, level):
    blocker_ghz = f"{DESENSE_SEARCHES[name][2] / 1e9:g}"
    return (Edit(DESENSE_SETTLING, DESENSE_FIGURE, name, 1),
            Edit(DESENSE_SETTLING, DESENSE_BLOCKER, f"vtone{blocker_ghz}", 1),
            Edit(DESENSE_SETTLING, DESENSE_BLOCKER_HZ, f"{blocker_ghz}g", 1),
            Edit(DESENSE_SETTLING, DESENSE_LEVEL, f"{level:.3f}", 1))


def tone_names(name):
    return tuple(f"drop_{window}_{frequency / 1e9:g}_db" for frequency in DESENSE_SEARCHES[name][1]
                 for window in ("early", "settled"))


def settled_level(level, drop, slope):
    """Level of a 1 dB drop after settling, from the settled drop at LEVEL and the drop's slope there."""
    if not slope > 0:
        raise StudyError(f"the drop's slope of {slope:g} dB a dB does not rise with the blocker")
    return level + (COMPRESSION_DB - drop) / slope


def settle_desense(corner, name, level, slope):
    """Figures of the 100 ns run of one desense figure at one corner, with the blocker at LEVEL dBm."""
    folder = make_copy(f"{name}_settling_{corner}", desense_edits(name, level))
    found = read_run(folder, "desense_settling", corner, ("blocker_dbm", "drop_settled_db", *tone_names(name)))
    if abs(found["blocker_dbm"] - level) > STIMULUS_TOLERANCE_DB:
        raise StudyError(f"{name} at {corner}: blocker at {found['blocker_dbm']:.2f} dBm, not {level:.2f} dBm")
    return {"level": level, "slope": slope, "settled_level": settled_level(level, found["drop_settled_db"], slope),
            **found}


def settling_table(settled, desense_settled):
    lines = ["| corner | level (dBm) | drop to 1.5 ns (dB) | drop to 2.5 ns (dB) | drop to 100 ns (dB) "
             "| ic1 to 1.5 ns (mA) | ic1 to 100 ns (mA) | ic2 to 1.5 ns (mA) | ic2 to 100 ns (mA) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for corner, found in settled.items():
        lines.append(f"| {corner} | {found['level']:.2f} | "
                     + " | ".join(f"{found[name]:.3f}" for name in SETTLING_FIGURES) + " |")
    tones = [f"{frequency / 1e9:g}" for frequency in SMALL_TONES_HZ]
    lines += ["", "| corner | figure | blocker (dBm) | "
              + " | ".join(f"{tone} GHz drop to {end} (dB)" for tone in tones for end in ("1.5 ns", "100 ns"))
              + " | slope (dB a dB) | settled figure, estimated (dBm) |",
              "|---|---|---:|" + "---:|" * (2 * len(tones) + 2)]
    for (corner, name), found in desense_settled.items():
        drops = [f"{found[f'drop_{window}_{tone}_db']:.3f}" if f"drop_{window}_{tone}_db" in found else ""
                 for tone in tones for window in ("early", "settled")]
        lines.append(f"| {corner} | {name} | {found['level']:.2f} | " + " | ".join(drops)
                     + f" | {found['slope']:.3f} | {found['settled_level']:.2f} |")
    return lines + [""]


def sweep_path(folder, bench, corner):
    """The data file of a run that read_run made in a copy."""
    return folder / "build" / f"{bench}_{corner}" / "spec" / bench / corner / f"{bench}.dat"


def current_table(results, folders):
    lines = ["| case | corner | ic1 (mA) | ic2 (mA) | ic1 over baseline | largest S21 change (dB) |",
             "|---|---|---:|---:|---:|---:|"]
    for name in ("baseline", *CURRENT_CASES):
        for corner in ALL_CORNERS:
            found = results[name, "sparam", corner]
            ratio = found["ic1_ma"] / results["baseline", "sparam", corner]["ic1_ma"]
            try:
                shift = s21_shift_db(read_table(sweep_path(folders["baseline"], "sparam", corner), SPARAM_COLUMNS),
                                     read_table(sweep_path(folders[name], "sparam", corner), SPARAM_COLUMNS))
            except FigureError as error:
                raise StudyError(f"case {name} at {corner}: {error}") from None
            lines.append(f"| {name} | {corner} | {found['ic1_ma']:.4g} | {found['ic2_ma']:.4g} | {ratio:.3f} "
                         f"| {shift:.3f} |")
    return lines + [""]


def table_groups(study):
    """Columns of each table of a study, one table for each set of corners."""
    groups = {}
    for case in CASES:
        if case.study == study:
            columns = groups.setdefault(case.corners, [])
            columns += [(case.bench, name) for name in case.figures
                        if (case.bench, name) not in columns]
    return groups


def case_tables(study, results):
    lines = []
    for corners, columns in table_groups(study).items():
        names = dict.fromkeys(case.name for case in CASES
                              if case.study == study and case.corners == corners)
        lines += ["| case | corner | " + " | ".join(f"{bench}.{name}" for bench, name in columns)
                  + " |", "|---|---|" + "---:|" * len(columns)]
        for name in names:
            for corner in corners:
                cells = []
                for bench, figure in columns:
                    try:
                        cells.append(f"{results[name, bench, corner][figure]:.4g}")
                    except KeyError:
                        raise StudyError(f"case {name}, {bench} at {corner} has no {figure}") from None
                lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    return lines


def ground_table(searches):
    bounds = {corner: bound for corner, (bound, _) in searches.items()}
    lines = ["| corner | largest lcommon | sparam.mu_min there |", "|---|---|---:|"]
    for corner, (bound, mu_values) in searches.items():
        value = bound.failed if bound.held is None else bound.held
        lines.append(f"| {corner} | {describe(bound)} | {mu_values[value]:.4g} |")
    lines += ["", least_text(bounds), ""]
    return lines


def tables(results, searches, settled, desense_settled, folders, kept=None, note=None):
    """Sections of the studies in their order, those in KEPT as they stand and the others from the
    results, each opening with NOTE where one is given."""
    lines = []
    for study, (title, _) in STUDIES.items():
        lines += [f"## {title}", ""]
        if kept and title in kept:
            lines += [*kept[title], ""]
            continue
        if note:
            lines += [note, ""]
        if study == "ground":
            lines += ground_table(searches)
        elif study == "settling":
            lines += settling_table(settled, desense_settled)
        elif study == "current":
            lines += current_table(results, folders)
        else:
            lines += case_tables(study, results)
    return "\n".join(lines)


def sections(text):
    """Lines of each `## ` section of a document by its title, without the blank lines at either end."""
    found, title = {}, None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:]
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return {title: "\n".join(lines).strip("\n").split("\n") for title, lines in found.items()}


def kept_sections(studies):
    """Sections of the studies that this run leaves out, from the document as it stands."""
    left = [title for study, (title, _) in STUDIES.items() if study not in studies]
    if not left:
        return {}
    try:
        found = sections(DOCUMENT.read_text(encoding="utf-8"))
    except OSError as error:
        raise StudyError(f"{DOCUMENT}: cannot read the sections to keep ({error.strerror})") from None
    missing = [title for title in left if title not in found]
    if missing:
        raise StudyError(f"{DOCUMENT} has no section {', '.join(missing)} to keep, so run those studies too")
    return {title: found[title] for title in left}


def planned_runs(studies=tuple(STUDIES)):
    """Figure names of each run, keyed by case, bench and corner."""
    runs, edits = {}, {}
    for case in CASES:
        if case.study not in studies:
            continue
        if edits.setdefault(case.name, case.edits) != case.edits:
            raise StudyError(f"case {case.name} is given two sets of edits")
        for corner in case.corners:
            runs.setdefault((case.name, case.bench, corner), set()).update(case.figures)
    return runs, edits


def collect(futures, found, failures, what):
    """Each future's result into found by its key, or a line naming it into failures."""
    for key, future in futures.items():
        try:
            found[key] = future.result()
        except (StudyError, RunError) as error:
            failures.append(f"{what(key)} failed: {error}")


def parse_arguments(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("studies", nargs="*", metavar="STUDY",
                        help=f"studies to run, of {', '.join(STUDIES)}, the others kept from the document as it "
                             f"stands (default all)")
    studies = parser.parse_args(arguments).studies
    unknown = [study for study in studies if study not in STUDIES]
    if unknown:
        parser.error(f"no study {', '.join(unknown)}")
    return tuple(dict.fromkeys(studies)) or tuple(STUDIES)


def main(arguments=()):
    studies = parse_arguments(arguments)
    whole = set(studies) == set(STUDIES)
    try:
        kept = kept_sections(studies)
        runs, edits = planned_runs(studies)
        folders = {name: make_copy(name, case_edits) for name, case_edits in edits.items()}
    except StudyError as error:
        print(error, file=sys.stderr)
        return 1
    # Each run reads the figures of every study that shares it, as the baseline serves several.
    results, searches, failures = {}, {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(read_run, folders[key[0]], key[1], key[2], names)
                   for key, names in runs.items()}
        ground_futures = ({corner: pool.submit(search_ground, corner) for corner in GROUND_CORNERS}
                          if "ground" in studies else {})
        collect(futures, results, failures, lambda key: f"case {key[0]}, {key[1]} at {key[2]}")
        collect(ground_futures, searches, failures, lambda corner: f"case lcommon_{corner}, sparam at {corner}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    settled, desense_settled = {}, {}
    if "settling" in studies:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {corner: pool.submit(settle, corner, results[SETTLING_CASE, "compression", corner]["ip1db_24"])
                       for corner in SETTLING_CORNERS}
            desense_futures = {}
            for corner in SETTLING_CORNERS:
                found = results["baseline", "desense", corner]
                for name in DESENSE_NAMES:
                    desense_futures[corner, name] = pool.submit(settle_desense, corner, name, found[name],
                                                                found[f"{name}_slope"])
            collect(futures, settled, failures, lambda corner: f"case settling_{corner}")
            collect(desense_futures, desense_settled, failures, lambda key: f"case {key[1]}_settling_{key[0]}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    note = None if whole else (f"From `python3 benches/study.py {' '.join(studies)}`, a run of "
                               f"{' and '.join(STUDIES[study][0] for study in studies)} alone.")
    try:
        body = tables(results, searches, settled, desense_settled, folders, kept, note)
    except StudyError as error:
        print(error, file=sys.stderr)
        return 1
    intro = " ".join(text for _, text in STUDIES.values())
    source = ("Generated by `make studies` (benches/study.py) from runs with the extracted core." if whole else
              "Generated by benches/study.py from runs with the extracted core, by `make studies` where a "
              "section names no run of its own.")
    document = (f"{source}\n\n# Studies\n\n{intro} Each case runs on a copy of the cells under build/study, "
                f"with the signoff benches at the corners given.\n\n{body}")
    print(document, end="")
    DOCUMENT.parent.mkdir(exist_ok=True)
    DOCUMENT.write_text(document)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
