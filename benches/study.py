"""Study sweeps of lna2460 on patched copies of the cells."""

import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STUDY_DIR = ROOT / "build" / "study"
CONFIG = "signoff/lna2460.toml"
COPIED = ("cells", "benches", "signoff", "tests")
WORKERS = 3
DOCUMENT = ROOT / "doc" / "studies.md"

TOP = "cells/lna2460.sp"
CASCODES = ("cells/lna_cascode1.sp", "cells/lna_cascode2.sp")
ROUTE = r"(?m)^(l[bexc][12] \S+ \S+ )(\S+)$"
# The load lines also carry capacitance= values, so match the notch lines only.
NOTCH_CAPACITANCE = r"(?m)^(xnotch[12] .* capacitance=)(\S+)"
BASE_RETURN = r"(?m)^(lbase_return[12] \S+ \S+ )(\S+)$"
BYPASS_RETURNS = r"(?m)^(l(?:base|filter|rail)_return[12] \S+ \S+ )(\S+)$"
CB_BYPASS = r"(?m)^xcbase .*\n"

STUDIES = {
    "route": ("Route inductance (R3)",
              "Route inductance (R3) scales the eight route inductors lb1 to lc2 by 0.5 and 2."),
    "notch": ("Notch capacitor corners (R4)",
              "Notch capacitor corners (R4) scale the capacitance of both notches by 0.9 and 1.1."),
    "cb_base": ("CB base route and local bypass (R6)",
                "CB base route and local bypass (R6) doubles the two CB base bypass returns, "
                "as the estimate for twice the drawn base route, and in a second case removes "
                "the local CB bypass capacitor of both stages, so each CB base sees only its "
                "500 ohm feed."),
    "returns": ("Bypass returns (second review, case 2)",
                "Bypass returns (second review, case 2) doubles all six bypass return inductors."),
}

# A number as change scales the value in the pattern's second group, a string replaces the match.
Case = namedtuple("Case", "study name files pattern change bench corners figures")
SPARAM_GAIN = ("rejection_db", "s21_min_db")
CASES = [
    Case("route", "baseline", (), None, None, "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("route", "route_x0.5", (TOP,), ROUTE, 0.5, "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("route", "route_x2", (TOP,), ROUTE, 2, "sparam", ("ss_cold", "ff_cold"), SPARAM_GAIN),
    Case("notch", "baseline", (), None, None, "sparam", ("tt",), SPARAM_GAIN),
    Case("notch", "notch_capacitance_x0.9", (TOP,), NOTCH_CAPACITANCE, 0.9, "sparam", ("tt",),
         SPARAM_GAIN),
    Case("notch", "notch_capacitance_x1.1", (TOP,), NOTCH_CAPACITANCE, 1.1, "sparam", ("tt",),
         SPARAM_GAIN),
    Case("cb_base", "baseline", (), None, None, "sparam", ("ff_cold",), ("mu_min",)),
    Case("cb_base", "base_return_x2", (TOP,), BASE_RETURN, 2, "sparam", ("ff_cold",),
         ("mu_min",)),
    Case("cb_base", "no_cb_bypass", CASCODES, CB_BYPASS, "", "sparam", ("ff_cold",),
         ("mu_min",)),
    Case("returns", "baseline", (), None, None, "supply", ("tt", "ff_cold"),
         ("transfer_band_db",)),
    Case("returns", "baseline", (), None, None, "sparam", ("ff_cold",), ("mu_min",)),
    Case("returns", "bypass_returns_x2", (TOP,), BYPASS_RETURNS, 2, "supply", ("tt", "ff_cold"),
         ("transfer_band_db",)),
    Case("returns", "bypass_returns_x2", (TOP,), BYPASS_RETURNS, 2, "sparam", ("ff_cold",),
         ("mu_min",)),
]


class StudyError(Exception):
    """A change that does not apply, or a run without its figures."""


def scale(value, factor):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)([a-zA-Z]*)", value)
    if not match:
        raise StudyError(f"not a number with a unit suffix: {value!r}")
    return f"{float(match.group(1)) * factor:g}{match.group(2)}"


def substitute(text, pattern, change):
    if isinstance(change, str):
        result, count = re.subn(pattern, change, text)
    else:
        result, count = re.subn(pattern, lambda match: match.group(1) + scale(match.group(2), change),
                                text)
    if count == 0:
        raise StudyError(f"pattern {pattern!r} matches nothing")
    return result


def make_copy(case):
    folder = STUDY_DIR / case.name
    shutil.rmtree(folder, ignore_errors=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)
    for relative in case.files:
        path = folder / relative
        try:
            path.write_text(substitute(path.read_text(), case.pattern, case.change))
        except StudyError as error:
            raise StudyError(f"{case.name}, {relative}: {error}") from None
    return folder


def read_figures(output, bench, corner):
    heading = f"{bench} {corner}: "
    for line in output.splitlines():
        if line.startswith(heading):
            items = line[len(heading):].split(", ")
            pairs = [re.fullmatch(r"(\w+)=([-+0-9.eE]+)", item) for item in items]
            if all(pairs):
                return {pair.group(1): float(pair.group(2)) for pair in pairs}
            raise StudyError(f"no figures in {line!r}")
    raise StudyError(f"no line starting {heading!r}")


def run_bench(folder, bench, corner, names):
    # Samples are left out and each run keeps to one core, so three workers use three cores.
    # The signoff Python otherwise spins a thread pool as wide as the machine.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", f"build/{bench}_{corner}"]
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    # signoff sim exits non-zero when a limit row misses, so the figures line tells a failed run.
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=600)
    figures = read_figures(result.stdout, bench, corner)
    missing = sorted(name for name in names if name not in figures)
    if missing:
        raise StudyError(f"no {', '.join(missing)} in the {bench} {corner} figures")
    return {name: figures[name] for name in names}


def tables(results):
    lines = []
    for study, (title, _) in STUDIES.items():
        cases = [case for case in CASES if case.study == study]
        names = list(dict.fromkeys(name for case in cases for name in case.figures))
        rows = {}
        for case in cases:
            for corner in case.corners:
                rows.setdefault((case.name, corner), {}).update(results[case.name, case.bench, corner])
        lines += [f"## {title}", "", "| case | corner | " + " | ".join(names) + " |",
                  "|---|---|" + "---:|" * len(names)]
        for (name, corner), figures in rows.items():
            cells = [f"{figures[figure]:.4g}" if figure in figures else "" for figure in names]
            lines.append(f"| {name} | {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    folders = {}
    for case in CASES:
        if case.name not in folders:
            folders[case.name] = make_copy(case)
    # The baseline serves several studies, so each run reads the figures of all of them.
    runs = {}
    for case in CASES:
        for corner in case.corners:
            runs.setdefault((case.name, case.bench, corner), set()).update(case.figures)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(run_bench, folders[key[0]], key[1], key[2], names)
                   for key, names in runs.items()}
        for (name, bench, corner), future in futures.items():
            try:
                results[name, bench, corner] = future.result()
            except Exception as error:
                failures.append(f"case {name}, {bench} at {corner} failed: {error}")
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    intro = " ".join(text for _, text in STUDIES.values())
    document = (f"Generated by `make studies` (benches/study.py) from schematic runs.\n\n"
                f"# Studies\n\n{intro} Each case runs on a copy of the cells under build/study, "
                f"with the signoff benches at the corners given.\n\n{tables(results)}")
    print(document, end="")
    DOCUMENT.parent.mkdir(exist_ok=True)
    DOCUMENT.write_text(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
