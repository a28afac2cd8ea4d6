"""Touchstone views of lna2460 at each corner, from sparam runs with the extracted core."""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from figures import SPARAM_COLUMNS, FigureError, read_table  # noqa: E402
from runner import RunError, run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna2460.limits.toml"
VIEW_DIR = "build/views"
BENCH = "sparam"
DATA_FILE = "sparam.dat"

# Touchstone 1.0 two-port
OPTIONS = "# GHz S RI R 50"
GIGAHERTZ = 1e9
# Touchstone puts S21 before S12 on a line.
PARAMETERS = ("s11", "s21", "s12", "s22")
COLUMNS = ("frequency",) + tuple(f"{name}_{part}" for name in PARAMETERS for part in ("re", "im"))
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class ViewError(Exception):
    """A Touchstone file that cannot be read back as a two-port."""


def corners(path=LIMITS):
    with open(path, "rb") as stream:
        return [corner["name"] for corner in tomllib.load(stream)["corner"]]


def view_path(corner, folder=VIEW_DIR):
    return Path(folder) / f"lna2460_{corner}.s2p"


def header(corner):
    return (f"! lna2460 at {corner}, written by benches/views.py from the sparam bench with lna_core "
            "extracted from the drawing and every other cell schematic")


def write_touchstone(path, table, comment):
    """TABLE in the column names of the sparam bench, frequency in Hz."""
    columns = [table["frequency"] / GIGAHERTZ] + [table[name] for name in COLUMNS[1:]]
    lines = [comment, OPTIONS] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    # Written aside and renamed, so that a stopped run leaves no short view.
    partial = Path(path).with_name(Path(path).name + ".partial")
    partial.write_text("\n".join(lines) + "\n", encoding="utf-8")
    partial.replace(path)


def read_touchstone(path):
    """Table of a two-port Touchstone file written as `# GHz S RI R 50`, frequency in Hz."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise ViewError(f"{path}: file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: cannot read ({error})") from None
    if not text.endswith("\n"):
        raise ViewError(f"{path}: last line is unterminated, file truncated")
    options, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("!", 1)[0].split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            if options is not None:
                raise ViewError(f"{path}: line {number} is a second option line")
            options = line.split("!", 1)[0].strip()
            if options[1:].upper().split() != OPTIONS[1:].upper().split():
                raise ViewError(f"{path}: line {number}: option line '{options}', expected '{OPTIONS}'")
            continue
        if options is None:
            raise ViewError(f"{path}: line {number}: data before the option line '{OPTIONS}'")
        if len(fields) != len(COLUMNS):
            raise ViewError(f"{path}: line {number} has {len(fields)} values, expected {len(COLUMNS)}")
        for name, field in zip(COLUMNS, fields):
            if not NUMBER.fullmatch(field) or not math.isfinite(float(field)):
                raise ViewError(f"{path}: line {number}, {name}: '{field}' is not a finite number")
        row = [float(field) for field in fields]
        if rows and row[0] <= rows[-1][0]:
            raise ViewError(f"{path}: line {number}: frequency {row[0]:g} GHz does not rise "
                            f"above {rows[-1][0]:g} GHz")
        rows.append(row)
    if options is None:
        raise ViewError(f"{path}: no option line, expected '{OPTIONS}'")
    if not rows:
        raise ViewError(f"{path}: no data lines")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    table["frequency"] = table["frequency"] * GIGAHERTZ
    return table


def make_view(corner, folder=VIEW_DIR, root=ROOT):
    """Path of the view written from a fresh sparam run at CORNER, and the figures of that run."""
    path = Path(root) / view_path(corner, folder)
    # no stale view if the run fails
    path.unlink(missing_ok=True)
    out = f"{folder}/runs/{corner}"
    figures = run_bench(BENCH, corner, out, root=root)
    table = read_table(Path(root) / out / "spec" / BENCH / corner / DATA_FILE, SPARAM_COLUMNS)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_touchstone(path, table, header(corner))
    return path, figures


def main(arguments):
    known = corners()
    chosen = arguments or known
    unknown = [corner for corner in chosen if corner not in known]
    if unknown:
        print(f"views.py: no corner {', '.join(unknown)} (has {', '.join(known)})", file=sys.stderr)
        return 2
    for corner in chosen:
        try:
            path, _ = make_view(corner)
            table = read_touchstone(path)
        except (RunError, FigureError, ViewError) as error:
            print(f"views.py: {corner} failed: {error}", file=sys.stderr)
            return 1
        frequency = table["frequency"] / GIGAHERTZ
        print(f"{path.relative_to(ROOT)}: {len(frequency)} frequencies, "
              f"{frequency[0]:g} to {frequency[-1]:g} GHz", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
