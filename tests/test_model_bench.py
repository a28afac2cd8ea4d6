"""benches/model.py on known port voltages and data files."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from figures import BOLTZMANN, REFERENCE_KELVIN, SYSTEM_OHMS  # noqa: E402

TOP_TEXT = model.TOP.read_text(encoding="utf-8")


def write_complex(path, grid, columns):
    names = ["frequency"] + [f"{name}_{part}" for name in columns for part in ("re", "im")]
    lines = [" ".join(names)]
    for index, frequency in enumerate(grid):
        row = [frequency]
        for values in columns.values():
            value = values[index] if np.ndim(values) else values
            row += [np.real(value), np.imag(value)]
        lines.append(" ".join(f"{number:.10e}" for number in row))
    path.write_text("\n".join(lines) + "\n")


def write_noise(path, density):
    lines = ["frequency inoise"] + [f"{frequency:.10e} {density:.10e}" for frequency in model.NOISE_SWEEP_HZ]
    path.write_text("\n".join(lines) + "\n")


# port voltages behind 1 V and 50 ohm, and the S-parameters they give
# stage 1 S11 = 2 * 0.25 - 1 = -0.5, S21 = 2 * 0.5 at 30 degrees, S22 = 2 * 0.75 - 1 = 0.5
# stage 2 S11 = 2 * (0.5 + 0.5j) - 1 = j, S21 = 2 * -2 = -4
STAGE1_INPUT = 0.25
STAGE1_OUTPUT = 0.5 * np.exp(1j * math.radians(30))
STAGE1_REVERSE = 0.75
STAGE2_INPUT = 0.5 + 0.5j
STAGE2_OUTPUT = -2.0
SUPPLY = {"stage1": 0.1j, "stage2_in": -0.01, "stage2": 0.001 - 0.001j}
NOISE_FACTOR = 2.0


@pytest.fixture
def blocks(tmp_path):
    grid = model.SWEEP_HZ
    write_complex(tmp_path / "stage1_forward.dat", grid, {"input": STAGE1_INPUT, "output": STAGE1_OUTPUT})
    write_complex(tmp_path / "stage1_reverse.dat", grid, {"output": STAGE1_REVERSE})
    write_complex(tmp_path / "stage2_forward.dat", grid, {"input": STAGE2_INPUT, "output": STAGE2_OUTPUT})
    write_complex(tmp_path / "supply.dat", grid, SUPPLY)
    density = math.sqrt(NOISE_FACTOR * 4 * BOLTZMANN * REFERENCE_KELVIN * SYSTEM_OHMS)
    write_noise(tmp_path / "stage1_noise.dat", density)
    write_noise(tmp_path / "stage2_noise.dat", 2 * density)
    return tmp_path


def test_cut_top_opens_the_interstage_input():
    cut = model.cut_top(TOP_TEXT)
    assert ".subckt lna2460_cut rfin rfout iref vcc vss vss_out c1_edge stage2_in" in cut
    assert "\nxinterstage stage2_in b2_edge" in cut
    assert "xinterstage c1_edge" not in cut
    assert cut.rstrip().endswith(".ends lna2460_cut")
    # stage 1 load still on the collector node
    assert "\nxload1 c1_edge " in cut


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("xinterstage c1_edge", "xinterstage c9_edge"),
    lambda text: text + "\n.subckt lna2460 a b\n.ends lna2460\n",
    lambda text: text.replace(".ends lna2460", ".ends"),
])
def test_cut_top_refuses_an_unexpected_top(garble):
    with pytest.raises(model.BenchError):
        model.cut_top(garble(TOP_TEXT))


def test_compose_puts_the_kit_and_cells_under_the_title():
    deck = model.compose("title line\n.include benches/environment.sp\nr1 a 0 1\n", "/run/header.spice",
                         "/run/cells.spice", "* cut top\n")
    lines = deck.splitlines()
    assert lines[:4] == ["title line", ".include /run/header.spice", ".include /run/cells.spice", "* cut top"]
    assert lines[4] == f".include {model.ROOT / 'benches' / 'environment.sp'}"


def test_block_parameters_from_known_port_voltages(blocks):
    parameters = model.block_parameters(blocks)
    assert parameters["stage1_s21_24_db"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["stage1_s21_24_deg"] == pytest.approx(30.0, abs=1e-4)
    assert parameters["stage1_s22_60_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert parameters["stage1_s22_60_deg"] == pytest.approx(0.0, abs=1e-4)
    assert parameters["stage2_s11_40_db"] == pytest.approx(0.0, abs=1e-6)
    assert parameters["stage2_s11_40_deg"] == pytest.approx(90.0, abs=1e-4)
    assert parameters["stage2_s21_2_db"] == pytest.approx(12.0412, abs=1e-3)
    assert abs(parameters["stage2_s21_2_deg"]) == pytest.approx(180.0, abs=1e-4)
    assert parameters["stage1_supply_24_db"] == pytest.approx(-20.0, abs=1e-6)
    assert parameters["stage1_supply_24_deg"] == pytest.approx(90.0, abs=1e-4)
    assert parameters["stage2_supply_in_60_db"] == pytest.approx(-40.0, abs=1e-6)
    assert parameters["stage2_supply_2_deg"] == pytest.approx(-45.0, abs=1e-4)
    assert parameters["stage1_nf_24_db"] == pytest.approx(3.0103, abs=1e-3)
    assert parameters["stage2_nf_60_db"] == pytest.approx(9.0309, abs=1e-3)
    assert len(parameters) == 56


def test_stage1_reflection_keeps_its_sign(blocks):
    # 0.25 V at the output gives S22 = -0.5, where a flipped sign would give +0.5.
    write_complex(blocks / "stage1_reverse.dat", model.SWEEP_HZ, {"output": 0.25})
    parameters = model.block_parameters(blocks)
    assert abs(parameters["stage1_s22_24_deg"]) == pytest.approx(180.0, abs=1e-4)


@pytest.mark.parametrize("name", ["stage1_forward.dat", "supply.dat", "stage2_noise.dat"])
def test_block_parameters_fail_on_a_missing_file(blocks, name):
    (blocks / name).unlink()
    with pytest.raises(model.BenchError):
        model.block_parameters(blocks)


def test_block_parameters_fail_on_a_garbled_file(blocks):
    path = blocks / "stage2_forward.dat"
    path.write_text(path.read_text().replace("e+00", "x+00", 3))
    with pytest.raises(model.BenchError):
        model.block_parameters(blocks)


def test_block_parameters_fail_off_the_grid(blocks):
    write_complex(blocks / "stage1_forward.dat", model.SWEEP_HZ * 1.01, {"input": 0.25, "output": 0.5})
    with pytest.raises(model.BenchError):
        model.block_parameters(blocks)


def test_write_parameters_round_trip(tmp_path):
    path = tmp_path / "lna2460.parameters"
    model.write_parameters(path, {"stage1_s21_24_db": 10.8075, "stage1_nf_24_db": 2.75}, "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# lna2460 model parameters at tt")
    assert lines[1:] == ["stage1_s21_24_db 10.8075", "stage1_nf_24_db 2.75"]


def test_write_parameters_refuses_nan(tmp_path):
    with pytest.raises(model.BenchError):
        model.write_parameters(tmp_path / "p", {"stage1_s21_24_db": float("nan")}, "tt")


def test_printed_figures_reads_each_name_once():
    text = "noise\nic1_ma = 3.65e+00\nic2_ma = 3.64\n"
    assert model.printed_figures(text, ("ic1_ma", "ic2_ma")) == {"ic1_ma": 3.65, "ic2_ma": 3.64}
    for garbled in ("ic1_ma = 3.6\n", "ic1_ma = 3.6\nic2_ma = nan\n", "ic1_ma = 1\nic1_ma = 2\nic2_ma = 3\n"):
        with pytest.raises(model.BenchError):
            model.printed_figures(garbled, ("ic1_ma", "ic2_ma"))


@pytest.mark.parametrize("model_db, chain_db", [(18.5, 18.0), (18.0, 18.5)])
def test_gain_error_is_absolute_either_way(model_db, chain_db):
    lines = model.report({"ic1_ma": 3.6}, {"model_gain_24_db": model_db}, chain_db)
    assert lines[-1] == "gain_error_24_db = 0.5000"
    assert f"model_gain_24_db = {model_db:.4f}" in lines
    assert f"chain_gain_24_db = {chain_db:.4f}" in lines


def test_chain_gain_at_24_ghz(tmp_path):
    # 2.5 V across the load behind 1 V of EMF is S21 = 5 (13.98 dB), at 24 GHz only
    write_complex(tmp_path / "chain.dat", model.CHAIN_HZ, {"output": np.array([1.0, 2.5j, 1.0])})
    assert model.chain_gain_db(tmp_path) == pytest.approx(13.9794, abs=1e-3)


def test_run_ngspice_fails_on_a_broken_deck(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nr1 a 0 nosuchvalue\nq1 a b c nosuchmodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(model.BenchError):
        model.run_ngspice(deck, tmp_path)


def test_run_model_fails_when_the_model_stops(tmp_path):
    with pytest.raises(model.BenchError, match="vvp exited"):
        model.run_model(tmp_path, tmp_path / "absent.parameters")


def test_run_model_reads_the_measuring_bench(tmp_path):
    figures = model.run_model(tmp_path, model.ROOT / "tests" / "cases" / "model_hand.parameters")
    assert set(figures) == set(model.MODEL_FIGURES)
