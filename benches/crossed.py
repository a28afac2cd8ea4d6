"""Benches of lna2460 at crossings of process, supply and temperature that the locked corners
leave out."""

import sys
import textwrap
import tomllib
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from runner import SIGNOFF_SIM, RunError, run_bench  # noqa: E402
from tables import limit_text as bounds_text  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CROSSED_DIR = "build/crossed"
CONFIG = f"{CROSSED_DIR}/crossed.toml"
PROJECT_CONFIG = "signoff/lna2460.toml"
LIMIT_FILES = ("signoff/lna2460.limits.toml", PROJECT_CONFIG)
DOCUMENT = ROOT / "doc" / "crossed.md"
WORKERS = 2

Crossing = namedtuple("Crossing", "name process res cap hbt vdd temp")
CROSSINGS = (
    Crossing("ss_cold_high_supply", "ss", "wcs", "wcs", "wcs", 1.6, -40),
    Crossing("ff_hot_low_supply", "ff", "bcs", "bcs", "bcs", 1.4, 85),
    Crossing("hbt_wcs_passives_bcs_cold", "tt", "bcs", "bcs", "wcs", 1.4, -40),
    Crossing("hbt_wcs_passives_bcs_hot", "tt", "bcs", "bcs", "wcs", 1.4, 85),
    Crossing("hbt_bcs_passives_wcs_cold", "tt", "wcs", "wcs", "bcs", 1.6, -40),
    Crossing("hbt_bcs_passives_wcs_hot", "tt", "wcs", "wcs", "bcs", 1.6, 85),
)

SHORT_BENCHES = ("sparam", "noise", "supply", "supply_cb_base", "mu_ground", "kick", "power", "standby")
FUNCTION_BENCH = "concurrent"
FUNCTION_RUNS = 2
# sparam rows that the function's margin repeats (gain over 9 dB, rejection over 20 dB)
FUNCTION_PROXIES = ("s21_min", "rejection")

# sparam figures with no limit
OPERATING_POINT = (("ic1_ma", "Stage 1 current", "mA"), ("ic2_ma", "Stage 2 current", "mA"),
                   ("vce1_v", "Vce of CE 1", "V"), ("vce2_v", "Vce of CE 2", "V"),
                   ("vce_cb1_v", "Vce of CB 1", "V"), ("vce_cb2_v", "Vce of CB 2", "V"))

TEXT_WIDTH = 100
CHOICE = ("The four locked corners pair slow transistors with low supply and fast ones with high "
          "supply, and move resistors, capacitors and HBTs together. The operating conditions take "
          "in any process corner from 1.4 to 1.6 V and from -40 to 85 C, so we also run the "
          "crossings below. A fast capacitor corner raises the notch and trap frequencies by about "
          "5%, which costs rejection, and slow HBTs cost gain. Each passive crossing therefore runs "
          "at both temperature ends. Slow HBTs run at 1.4 V, where gain and the headroom of the CE "
          "devices are least, and fast ones at 1.6 V, where gain and stage current are highest. The "
          "MOS devices of the mode switches follow the process corner, so the standby bench at "
          "ff_hot_low_supply shows fast switches at 85 C and the HBT crossings show the wake-up "
          "with typical switches.")
RUNS = ("Each crossing runs {benches} once, with lna_core extracted from the drawing and the "
        "networks schematic. The concurrent three-tone bench runs where the sparam figures that its "
        "margin repeats ({proxies}) come closest to their limits, here at {chosen}. Rows judged at tt "
        "alone are left out, except power, whose figure no other row shows. A missed limit reads "
        "**miss** after its value, and stretch rows gate nothing.")


class CrossedError(Exception):
    """A row or run that leaves a cell of the table without its figure."""


def config_text(crossings=CROSSINGS):
    """Configuration with the project's own and the crossed corners."""
    blocks = [f'include = "{PROJECT_CONFIG}"']
    for crossing in crossings:
        blocks.append("\n".join([
            "[[corner]]",
            f'name = "{crossing.name}"',
            f'process = "{crossing.process}"',
            f'res = "{crossing.res}"',
            f'cap = "{crossing.cap}"',
            f'hbt = "{crossing.hbt}"',
            f"vdd = {crossing.vdd:g}",
            f"temp = {crossing.temp:g}",
        ]))
    return "\n\n".join(blocks) + "\n"


def run_crossed(bench, corner, root=ROOT, command=SIGNOFF_SIM):
    """Figures of one run of BENCH at CORNER of the crossed configuration."""
    return run_bench(bench, corner, f"{CROSSED_DIR}/{bench}_{corner}", root=root, command=command, config=CONFIG)


def read_rows(paths=LIMIT_FILES, root=ROOT):
    rows = []
    for path in paths:
        with open(root / path, "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    return rows


def bench_of(row):
    return row["figure"].split(".")[0]


def figure_of(row):
    return row["figure"].split(".", 1)[1]


def every_corner(row):
    return "corners" not in row


def table_rows(rows, benches):
    """Rows with a figure from these benches, mismatch rows and tt-only repeats left out."""
    shown = [row for row in rows if bench_of(row) in benches and not row.get("samples")]
    repeated = {row["figure"] for row in shown if every_corner(row)}
    return [row for row in shown if every_corner(row) or row["figure"] not in repeated]


def limit_text(row):
    text = bounds_text(row)
    return text if every_corner(row) else f"{text} at {', '.join(row['corners'])}"


def missed(row, value):
    return ("min" in row and value < row["min"]) or ("max" in row and value > row["max"])


def figure(results, bench, crossing, name):
    """A figure of a run that must have been made, else CrossedError."""
    try:
        figures = results[bench, crossing]
    except KeyError:
        raise CrossedError(f"no {bench} run at {crossing}") from None
    if name not in figures:
        raise CrossedError(f"the {bench} run at {crossing} gave no {name}")
    return figures[name]


def cell(row, results, crossing):
    bench = bench_of(row)
    # The function bench runs at a few crossings only, so its other cells stay empty.
    if bench == FUNCTION_BENCH and (bench, crossing) not in results:
        return ""
    value = figure(results, bench, crossing, figure_of(row))
    text = f"{value:.4g}"
    return f"{text} **miss**" if every_corner(row) and missed(row, value) else text


def limit_table(rows, results, crossings):
    names = [crossing.name for crossing in crossings]
    lines = ["| Row | Limit | Unit | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for row in rows:
        label = row["name"] + (" (stretch)" if row.get("stretch") else "")
        cells = [cell(row, results, name) for name in names]
        lines.append(f"| {label} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + " |")
    return lines


def operating_table(results, crossings):
    names = [crossing.name for crossing in crossings]
    lines = ["| Figure | Unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for name, label, unit in OPERATING_POINT:
        cells = [f"{figure(results, 'sparam', crossing, name):.4g}" for crossing in names]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return lines


def proxy_rows(rows):
    found = {row["name"]: row for row in rows}
    missing = [name for name in FUNCTION_PROXIES if name not in found]
    if missing:
        raise CrossedError(f"no row {', '.join(missing)} in the limits")
    return [found[name] for name in FUNCTION_PROXIES]


def function_margin(rows, results, crossing):
    """Least distance of the function's sparam figures above their lower limits, in dB."""
    return min(figure(results, bench_of(row), crossing, figure_of(row)) - row["min"]
               for row in proxy_rows(rows))


def closest(rows, results, crossings, count=FUNCTION_RUNS):
    """Names of the COUNT crossings with the least function margin, least first."""
    names = [crossing.name for crossing in crossings]
    return sorted(names, key=lambda name: function_margin(rows, results, name))[:count]


def crossing_lines(crossings):
    return [f"| {c.name} | {c.process} | {c.res} | {c.cap} | {c.hbt} | {c.vdd:g} | {c.temp:g} |"
            for c in crossings]


def document(rows, results, crossings, chosen):
    shown = table_rows(rows, {bench for bench, _ in results})
    runs = RUNS.format(benches=", ".join(SHORT_BENCHES[:-1]) + " and " + SHORT_BENCHES[-1],
                       proxies=" and ".join(FUNCTION_PROXIES), chosen=" and ".join(chosen))
    lines = ["Generated by `make crossed` (benches/crossed.py) from runs with the extracted core.", "",
             "# Crossed corners", "", textwrap.fill(CHOICE, TEXT_WIDTH), "",
             "| Crossing | Process | Resistors | Capacitors | HBTs | vcc (V) | Temperature (C) |",
             "|---|---|---|---|---|---|---|", *crossing_lines(crossings), "",
             textwrap.fill(runs, TEXT_WIDTH), "",
             "## Rows against their limits", "", *limit_table(shown, results, crossings), "",
             "## Operating point", "", "From the operating point of the sparam run.", "",
             *operating_table(results, crossings), ""]
    return "\n".join(lines)


def figures_line(bench, corner, figures):
    return f"{bench} {corner}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items())


def run_all(keys, pool, failures):
    """Figures of each (bench, corner) in KEYS, with a line printed for each run."""
    futures = {key: pool.submit(run_crossed, *key) for key in keys}
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except RunError as error:
            failures.append(f"{key[0]} at {key[1]} failed: {error}")
            continue
        print(figures_line(*key, results[key]), flush=True)
    return results


def main():
    config = ROOT / CONFIG
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text())
    rows = read_rows()
    failures = []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = run_all([(bench, crossing.name) for crossing in CROSSINGS
                           for bench in SHORT_BENCHES], pool, failures)
        if failures:
            print("\n".join(failures), file=sys.stderr)
            return 1
        try:
            chosen = closest(rows, results, CROSSINGS)
        except CrossedError as error:
            print(error, file=sys.stderr)
            return 1
        results |= run_all([(FUNCTION_BENCH, name) for name in chosen], pool, failures)
    if failures:
        print("\n".join(failures), file=sys.stderr)
        return 1
    try:
        text = document(rows, results, CROSSINGS, chosen)
    except CrossedError as error:
        print(error, file=sys.stderr)
        return 1
    print(text, end="")
    DOCUMENT.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
