"""Coils bench post script and the datasheet's coil table."""

import csv
import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "benches" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"
LISTING = CASES / "coils_listing.log"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures = load("figures", FIGURES)
coils = load("coils", ROOT / "doc" / "coils.py")

# 280 pH against the 20.05 fF at one end
SRF_280P_GHZ = 67.171


def run_cli(folder):
    return subprocess.run([sys.executable, str(FIGURES), "coils", "--dir", str(folder)],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)


def parse(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def read_table(folder):
    with open(folder / "coils.csv", newline="") as stream:
        return list(csv.DictReader(stream))


def coil_lines(path, inductance, capacitance_end, number=2038):
    """Listing lines of one coil inside xdut, with the model's Rs and Rp for Q 15 at 40 GHz."""
    rseries = 2 * math.pi * inductance * 40e9 / 30
    rparallel = 2 * math.pi * 15 * 80e9 * inductance
    name = f"xdut.{path}"
    return [f"  {number} : l.{name}.lcoil xdut.a {name}.mid   {inductance:.15e}   ",
            f"  {number + 1} : r.{name}.rseries {name}.mid xdut.b   {rseries:.15e}   ",
            f"  {number + 2} : r.{name}.rparallel xdut.a xdut.b   {rparallel:.15e}   ",
            f"  {number + 3} : c.{name}.csubstrate_a xdut.a vss   {capacitance_end:.15e}   ",
            f"  {number + 4} : c.{name}.csubstrate_b xdut.b vss   {capacitance_end:.15e}   "]


# Log parser

def test_listing_gives_l_c_and_self_resonance(tmp_path):
    shutil.copy(LISTING, tmp_path / "run.log")
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["coil_count"] == 1
    assert found["srf_min_ghz"] == pytest.approx(SRF_280P_GHZ, abs=0.01)
    [row] = read_table(tmp_path)
    assert row["coil"] == "xnotch2.xcoil"
    assert float(row["inductance_ph"]) == pytest.approx(280, rel=1e-6)
    assert float(row["capacitance_ff"]) == pytest.approx(40.1, rel=1e-6)
    assert float(row["self_resonance_ghz"]) == pytest.approx(SRF_280P_GHZ, abs=0.01)
    # A notch coil has Q 15 at 40 GHz and less in the passbands.
    assert float(row["q_40"]) == pytest.approx(15, abs=0.01)
    assert 13 < float(row["q_24"]) < float(row["q_40"])
    assert 13 < float(row["q_60"]) < float(row["q_40"])


def test_q_of_l_with_series_and_parallel_resistors():
    # 100 ohm of reactance, 2 ohm in series, 5 kohm across: Q = 100 * 5000 / (2 * 5000 + 2**2 + 100**2)
    inductance = 100 / (2 * math.pi * 40e9)
    assert figures.coil_q(inductance, 2.0, 5000.0, 40e9) == pytest.approx(500000 / 20004, rel=1e-9)


def test_self_resonance_uses_half_the_pi():
    assert figures.self_resonance(280e-12, 40.1e-15) / 1e9 == pytest.approx(SRF_280P_GHZ, abs=0.01)


@pytest.mark.parametrize("low_first", [True, False])
def test_lowest_self_resonance_whatever_the_order(tmp_path, low_first):
    low = coil_lines("xoutput.xlshunt", 640e-12, 38.1e-15)
    high = coil_lines("xnotch2.xcoil", 280e-12, 20.05e-15, number=2138)
    lines = low + high if low_first else high + low
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert found["srf_min_ghz"] == pytest.approx(32.231, abs=0.01)
    assert found["coil_count"] == 2
    order = ["xoutput.xlshunt", "xnotch2.xcoil"]
    assert [row["coil"] for row in read_table(tmp_path)] == (order if low_first else order[::-1])


def drop_line(word):
    return lambda text: "".join(line for line in text.splitlines(keepends=True) if word not in line)


LOG_FAULTS = {
    "missing log": lambda text: None,
    "no listing": lambda text: "Circuit: * run at tt\n",
    "no csubstrate_b": drop_line(".csubstrate_b "),
    "no rseries": drop_line(".rseries "),
    "no lcoil": drop_line(".lcoil "),
    "garbled value": lambda text: text.replace("2.800000000000000e-10", "2.8000000x0000000e-10"),
    "value cut short": lambda text: text.replace("2.005000000000000e-14   \n  2042", "2.005000000\n  2042"),
    "listed twice": lambda text: text + text,
}


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_faulty_log_prints_no_figure(tmp_path, fault):
    text = LOG_FAULTS[fault](LISTING.read_text())
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    (tmp_path / "coils.csv").write_text("left from an older run\n")
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert "run.log" in message and len(message.splitlines()) == 1, message
    assert not (tmp_path / "coils.csv").exists()


def test_coil_model_capacitance_from_ngspice(tmp_path):
    # An 8 um one-turn TopMetal2 loop of 280 pH is 455 um around, at about 88 aF/um.
    result = subprocess.run(["ngspice", "-b", str(CASES / "coil_280p.sp")], capture_output=True, text=True,
                            cwd=ROOT, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    [row] = read_table(tmp_path)
    assert row["coil"] == "xtest"
    assert float(row["capacitance_ff"]) == pytest.approx(40.1, rel=0.02)


# Datasheet table

TABLE = """coil,inductance_ph,capacitance_ff,self_resonance_ghz,q_24,q_40,q_60
xinput.xlshunt,640,76.2077261,32.2289117,14.9902881,16.5718274,14.9961137
xinterstage.xlbase,14,3.77933871,978.505348,14.9902881,16.5718274,14.9961137
xnotch2.xcoil,280,40.1,3096.2,13.2244898,14.9916713,9.996
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "coils.csv").write_text(TABLE)
    return tmp_path


def test_table_rows_in_netlist_order_to_three_figures(folder):
    lines = coils.render(coils.read_coils(folder / "coils.csv"), 6).splitlines()
    assert lines[2] == ("| Coil | L (pH) | Width (um) | C (fF) | Self-resonance (GHz) | Q at 24 GHz | Q at 40 GHz"
                        " | Q at 60 GHz |")
    assert lines[4:7] == ["| xinput.xlshunt | 640.0 | 6 | 76.2 | 32.2 | 15.0 | 16.6 | 15.0 |",
                          "| xinterstage.xlbase | 14.0 | 6 | 3.78 | 979 | 15.0 | 16.6 | 15.0 |",
                          "| xnotch2.xcoil | 280.0 | 6 | 40.1 | 3100 | 13.2 | 15.0 | 10.0 |"]


def write_cells(folder, model_line, instance_line):
    folder.mkdir()
    (folder / "coil.sp").write_text(f"* coil\n{model_line}\nlcoil a mid 1p\n.ends coil\n")
    (folder / "lna_test.sp").write_text(f".subckt lna_test a vss\n{instance_line}\n.ends lna_test\n")
    return folder


def test_width_is_the_coil_model_default(tmp_path):
    cells = write_cells(tmp_path / "cells", ".subckt coil a b substrate inductance=100p width=8.5u area=1",
                        "xlshunt a vss vss coil inductance=285.5p f1=24g f2=60g")
    assert coils.coil_width_um(cells) == 8.5


def test_width_of_the_project_coil_model():
    assert coils.coil_width_um() == 6


@pytest.mark.parametrize("model_line, instance_line", [
    (".subckt coil a b substrate inductance=100p width=6u", "xlshunt a vss vss coil inductance=285.5p width=8u"),
    (".subckt coil a b substrate inductance=100p", "xlshunt a vss vss coil inductance=285.5p"),
])
def test_width_fails_where_it_is_not_one_number(tmp_path, model_line, instance_line):
    cells = write_cells(tmp_path / "cells", model_line, instance_line)
    with pytest.raises(SystemExit):
        coils.coil_width_um(cells)


def test_block_replaced_only_between_markers(folder):
    document = folder / "datasheet.md"
    document.write_text(f"head\n{coils.BEGIN}\nold table\n{coils.END}\ntail\n")
    assert coils.main(["--folder", str(folder), str(document)]) == 0
    text = document.read_text()
    assert text.startswith(f"head\n{coils.BEGIN}\n\n| Coil |")
    assert text.endswith(f"| 13.2 | 15.0 | 10.0 |\n\n{coils.END}\ntail\n")
    assert "| xnotch2.xcoil | 280.0 | 6 |" in text
    assert "old table" not in text


def test_document_without_markers_is_left_untouched(folder):
    marked = folder / "marked.md"
    plain = folder / "plain.md"
    marked.write_text(f"{coils.BEGIN}\nold\n{coils.END}\n")
    plain.write_text("no block here\n")
    with pytest.raises(SystemExit):
        coils.main(["--folder", str(folder), str(marked), str(plain)])
    assert marked.read_text() == f"{coils.BEGIN}\nold\n{coils.END}\n"
    assert plain.read_text() == "no block here\n"


TABLE_FAULTS = {
    "missing table": None,
    "empty table": "",
    "header only": TABLE.splitlines(keepends=True)[0],
    "garbled number": TABLE.replace("76.2077261", "76.2O77261"),
    "short row": TABLE.replace(",14.9961137\nxinterstage", "\nxinterstage"),
    "nan": TABLE.replace("32.2289117", "nan"),
    "renamed column": TABLE.replace("capacitance_ff", "capacitance_pf"),
}


@pytest.mark.parametrize("fault", TABLE_FAULTS)
def test_faulty_table_leaves_document_untouched(tmp_path, fault):
    text = TABLE_FAULTS[fault]
    if text is not None:
        (tmp_path / "coils.csv").write_text(text)
    document = tmp_path / "datasheet.md"
    document.write_text(f"{coils.BEGIN}\nold\n{coils.END}\n")
    with pytest.raises(SystemExit) as failure:
        coils.main(["--folder", str(tmp_path), str(document)])
    assert str(failure.value).startswith("coils.py:")
    assert document.read_text() == f"{coils.BEGIN}\nold\n{coils.END}\n"
