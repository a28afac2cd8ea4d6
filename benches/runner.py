"""One signoff bench run at one corner, read back as its figures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lna2460.toml"
SIGNOFF_SIM = ("signoff", "sim")

# plain decimals only, which refuses nan, inf and cut values
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=({NUMBER})")
NOT_MEASURED = re.compile(r"row [^,]+, not measured\b")


class RunError(Exception):
    """A bench run that did not finish with all its figures."""


def parse_figures(line, bench, corner):
    """Figures of the line `BENCH CORNER: name=value, ...` as a dict."""
    heading = f"{bench} {corner}: "
    if line is None:
        raise RunError(f"no output, expected a line starting {heading!r}")
    if not line.startswith(heading):
        raise RunError(f"first line does not start {heading!r}: {line!r}")
    figures = {}
    for item in line[len(heading):].split(", "):
        match = FIGURE.fullmatch(item)
        if not match:
            raise RunError(f"no figures in {line!r}")
        if match.group(1) in figures:
            raise RunError(f"{match.group(1)} given twice in {line!r}")
        figures[match.group(1)] = float(match.group(2))
    return figures


def read_output(output, bench, corner):
    """Figures of the corner's own line, which comes first but for the lines of a row's at points,
    refused if any row was not measured."""
    at_point = re.compile(rf"{re.escape(bench)} {re.escape(corner)}(?: \w+=[^\s:]+)+: ")
    lines = [line for line in output.splitlines() if not at_point.match(line)]
    figures = parse_figures(lines[0] if lines else None, bench, corner)
    unmeasured = [line for line in lines[1:] if NOT_MEASURED.match(line)]
    if unmeasured:
        raise RunError("\n".join(unmeasured))
    return figures


def run_bench(bench, corner, out, root=ROOT, command=SIGNOFF_SIM, config=CONFIG):
    """Figures of one run of BENCH at CORNER into the folder OUT under ROOT."""
    arguments = [*command, config, bench, "--corner", corner, "--samples", "0", "-j", "1",
                 "--out", str(out)]
    # We hold signoff to one thread, as its Python otherwise spins a pool as wide as the machine.
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(arguments, cwd=root, env=environment, capture_output=True, text=True)
    # We take exit 1 as a finished run. signoff exits 1 for a missed row, and with --corner it
    # judges rows meant for one corner at every corner.
    if result.returncode not in (0, 1):
        raise RunError(f"exit {result.returncode}\n{result.stdout}{result.stderr}".rstrip())
    return read_output(result.stdout, bench, corner)


def main(arguments, command=SIGNOFF_SIM):
    if len(arguments) != 3:
        print("usage: runner.py BENCH CORNER OUT", file=sys.stderr)
        return 2
    bench, corner, out = arguments
    try:
        figures = run_bench(bench, corner, out, root=Path.cwd(), command=command)
    except RunError as error:
        print(f"runner.py: {bench} {corner} failed: {error}", file=sys.stderr)
        return 1
    print(f"{bench} {corner}: " + ", ".join(f"{name}={value:g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
