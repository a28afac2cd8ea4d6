"""The top level's route inductors and resistors against what layout/core.py draws."""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LENGTH = re.compile(r"^(return|line) (\S+) ([\d.]+) um ([\d.]+) pH$")
WIRE = re.compile(r"^(route|internal) (\S+) ([\d.]+) um ([\d.]+) pH ([\d.]+) ohm of ([\d.]+) at ([\d.]+) mA "
                  r"narrowest ([\d.]+) um fewest (\d+) cuts use (\d+)%(?: and (\d+)% at ([\d.]+) mA)?$")
INDUCTOR = re.compile(r"^(l\w+) \S+ \S+ ([\d.]+)p$", re.MULTILINE)
RESISTOR = re.compile(r"^(r(?:b|e|x|c|vr)[12]) \S+ \S+ ([\d.]+)$", re.MULTILINE)
TOLERANCE_PH = 0.05
TOLERANCE_OHMS = 0.0005


def parse_drawn(text):
    """{name: (kind, pH, ohms, budget, use, mA, large-signal use, large-signal mA)}, with all but the first two
    None for returns and lines, and the last two None for routes that carry no stage current."""
    drawn = {}
    for line in text.splitlines():
        match = WIRE.match(line)
        if match:
            kind, name, _, picohenry, ohms, budget, current = match.groups()[:7]
            large_use, large_current = match.group(11, 12)
            drawn[name] = (kind, float(picohenry), float(ohms), float(budget), int(match.group(10)) / 100,
                           float(current), None if large_use is None else int(large_use) / 100,
                           None if large_current is None else float(large_current))
            continue
        match = LENGTH.match(line)
        if match is None:
            raise ValueError(f"unparsed line of the layout script: {line!r}")
        drawn[match.group(2)] = (match.group(1), float(match.group(4))) + (None,) * 6
    return drawn


def mismatches(drawn, top_level):
    """Route inductors and resistors of the top level that differ from the drawing, or have none."""
    inductors = {name: float(value) for name, value in INDUCTOR.findall(top_level)}
    resistors = {name: float(value) for name, value in RESISTOR.findall(top_level)}
    found = []
    for name, (kind, picohenry, ohms, *_) in drawn.items():
        if kind in ("line", "internal"):
            continue
        if name not in inductors or abs(inductors[name] - picohenry) > TOLERANCE_PH:
            found.append(name)
        if kind == "route":
            resistor = "r" + name[1:]
            if resistor not in resistors or abs(resistors[resistor] - ohms) > TOLERANCE_OHMS:
                found.append(resistor)
    placed = {name for name, (kind, *_) in drawn.items() if kind in ("route", "return")}
    found += [name for name in inductors if name not in placed]
    found += [name for name in resistors if "l" + name[1:] not in placed]
    return sorted(found)


def over_limits(drawn):
    """Routes over their resistance budget or over a current rating at either current."""
    return sorted(name for name, (kind, _, ohms, budget, use, _, large_use, _) in drawn.items()
                  if kind in ("route", "internal") and (ohms > budget or use > 1.0 or (large_use or 0.0) > 1.0))


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = tmp_path_factory.mktemp("gds") / "lna_core.gds"
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                              "ihp-sg13g2", "libs.tech", "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", "layout/core.py", "-rd", f"output={output}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env=environment)
    assert result.returncode == 0 and output.exists(), result.stderr
    return parse_drawn(result.stdout)


def test_every_route_and_return_is_drawn_and_in_the_top_level(drawn):
    assert mismatches(drawn, (ROOT / "cells" / "lna2460.sp").read_text()) == []


def test_every_port_route_is_printed(drawn):
    expected = {f"l{pin}{stage}" for pin in ("b", "e", "x", "c", "vr") for stage in (1, 2)}
    assert expected <= {name for name, (kind, *_) in drawn.items() if kind == "route"}
    assert {f"{name}{stage}" for name in ("node", "supply", "filter") for stage in (1, 2)} <= set(drawn)


def test_every_mode_route_is_printed_with_its_current(drawn):
    # the second reference at low power, and each feed's half of iref through its standby switch
    expected = {"reference2_emitter": 0.175, "reference2_collector": 0.175, "standby1": 0.185, "standby2": 0.185}
    assert {name: drawn[name][0] for name in expected} == dict.fromkeys(expected, "internal")
    assert {name: drawn[name][5] for name in expected} == pytest.approx(expected)


def test_every_stage_route_is_rated_at_the_large_signal_current(drawn):
    stage = {name for name, line in drawn.items() if line[5] == 4.5}
    assert stage == {f"{name}{number}" for name in ("lc", "le", "lvr", "node", "supply", "filter") for number in (1, 2)}
    assert {name: drawn[name][7] for name in stage} == dict.fromkeys(stage, 5.0)
    unrated = {name for name, line in drawn.items() if line[5] is not None and line[5] != 4.5}
    assert {name: drawn[name][6:] for name in unrated} == dict.fromkeys(unrated, (None, None))


def test_every_route_holds_its_budget_and_current_rating(drawn):
    assert over_limits(drawn) == []


def test_a_changed_inductor_or_resistor_is_reported(drawn):
    top_level = (ROOT / "cells" / "lna2460.sp").read_text()
    changed = re.sub(r"(?m)^lc2 (\S+) (\S+) \S+$", r"lc2 \1 \2 47.8p", top_level)
    assert changed != top_level
    assert mismatches(drawn, changed) == ["lc2"]
    assert mismatches(drawn, re.sub(r"(?m)^lvr1 .*\n", "", top_level)) == ["lvr1"]
    doubled = re.sub(r"(?m)^(re1 \S+ \S+ )(\S+)$", lambda match: match.group(1) + str(2 * float(match.group(2))),
                     top_level)
    assert doubled != top_level
    assert mismatches(drawn, doubled) == ["re1"]
    assert mismatches(drawn, re.sub(r"(?m)^rx2 .*\n", "", top_level)) == ["rx2"]


def test_a_route_over_its_budget_or_rating_is_reported():
    text = ("route le1 22.1 um 11.1 pH 0.510 ohm of 0.5 at 4.5 mA narrowest 1.55 um fewest 25 cuts use 36%\n"
            "route lc1 47.7 um 23.9 pH 0.679 ohm of 2 at 4.5 mA narrowest 3.96 um fewest 9 cuts use 100%\n"
            "internal filter1 56.6 um 28.3 pH 0.750 ohm of 2 at 4.5 mA narrowest 3.00 um fewest 80 cuts use 101%\n"
            "internal supply1 35.4 um 17.7 pH 0.594 ohm of 2 at 4.5 mA narrowest 4.00 um fewest 8 cuts use 91% "
            "and 101% at 5 mA\n"
            "route lvr1 5.9 um 3.0 pH 0.648 ohm of 2 at 4.5 mA narrowest 5.00 um fewest 14 cuts use 90% "
            "and 100% at 5 mA\n"
            "internal reference2_emitter 17.7 um 8.9 pH 1.524 ohm of 1.5 at 0.175 mA narrowest 1.05 um fewest 24 cuts "
            "use 8%\n"
            "internal standby1 16.4 um 8.2 pH 3.611 ohm of 10 at 0.185 mA narrowest 0.40 um fewest 9 cuts use 46%\n"
            "return lrail_return1_a 35.2 um 17.6 pH\n")
    drawn = parse_drawn(text)
    assert drawn["standby1"][5] == 0.185
    assert drawn["supply1"][6:] == (1.01, 5.0)
    assert over_limits(drawn) == ["filter1", "le1", "reference2_emitter", "supply1"]


def test_interstage_base_coil_covers_the_line_between_its_pads(drawn):
    # The line from the c1 pad to the b2 pad is part of the interstage's series base coil.
    kind, line, *_ = drawn["interstage"]
    text = (ROOT / "cells" / "lna_interstage.sp").read_text()
    coil = float(re.search(r"^xlbase .* inductance=([\d.]+)p", text, re.MULTILINE).group(1))
    assert kind == "line" and line > 50
    assert coil >= line


def test_garbled_layout_output_fails():
    with pytest.raises(ValueError):
        parse_drawn("return lb1 20.9 um 10.4 pH\nreturn lb2 twenty um 10.4 pH\n")
    with pytest.raises(ValueError):
        parse_drawn("route le1 22.1 um 11.1 pH 0.415 ohm of 0.5 at 4.5 mA narrowest 1.55 um fewest 25 cuts\n")
    with pytest.raises(ValueError):
        parse_drawn("route le1 22.1 um 11.1 pH 0.415 ohm of 0.5 at 4.5 mA narrowest 1.55 um fewest 25 cuts use 36% "
                    "and 40%\n")
