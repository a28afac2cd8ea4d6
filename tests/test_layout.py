"""The top level's route and return inductors against the lengths that layout/core.py draws."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DRAWN = re.compile(r"^(route|return|line) (\S+) ([\d.]+) um ([\d.]+) pH$")
INDUCTOR = re.compile(r"^(l\w+) \S+ \S+ ([\d.]+)p$", re.MULTILINE)
TOLERANCE_PH = 0.05


def parse_drawn(text):
    lengths = {}
    for line in text.splitlines():
        match = DRAWN.match(line)
        if match is None:
            raise ValueError(f"unparsed line of the layout script: {line!r}")
        lengths[match.group(2)] = (match.group(1), float(match.group(4)))
    return lengths


def mismatches(lengths, top_level):
    """Inductors of the top level that differ from their drawn length, or have none."""
    inductors = {name: float(value) for name, value in INDUCTOR.findall(top_level)}
    drawn = {name: value for name, (kind, value) in lengths.items() if kind != "line"}
    found = [name for name, value in drawn.items()
             if name not in inductors or abs(inductors[name] - value) > TOLERANCE_PH]
    found += [name for name in inductors if name not in drawn]
    return sorted(found)


@pytest.fixture(scope="module")
def lengths(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "lna_core.gds"
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                              "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", "layout/core.py", "-rd", f"output={output}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=environment)
    assert result.returncode == 0 and output.exists(), result.stderr
    return parse_drawn(result.stdout)


def test_every_route_and_return_is_drawn_and_in_the_top_level(lengths):
    assert mismatches(lengths, (ROOT / "cells" / "lna2460.sp").read_text()) == []


def test_a_changed_inductor_is_reported(lengths):
    top_level = (ROOT / "cells" / "lna2460.sp").read_text()
    changed = re.sub(r"(?m)^lc2 (\S+) (\S+) \S+$", r"lc2 \1 \2 47.8p", top_level)
    assert changed != top_level
    assert mismatches(lengths, changed) == ["lc2"]
    assert mismatches(lengths, re.sub(r"(?m)^lvr1 .*\n", "", top_level)) == ["lvr1"]


def test_interstage_base_coil_covers_the_line_between_its_pads(lengths):
    # The line from the c1 pad to the b2 pad is part of the interstage's series base coil.
    kind, line = lengths["interstage"]
    text = (ROOT / "cells" / "lna_interstage.sp").read_text()
    coil = float(re.search(r"^xlbase .* inductance=([\d.]+)p", text, re.MULTILINE).group(1))
    assert kind == "line" and line > 50
    assert coil >= line


def test_garbled_layout_output_fails():
    with pytest.raises(ValueError):
        parse_drawn("route lb1 20.9 um 10.4 pH\nroute lb2 twenty um 10.4 pH\n")
