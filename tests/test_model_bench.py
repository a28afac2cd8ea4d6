"""benches/model.py on known port voltages and data files."""

import math
import re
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
# low power, stage 1 S21 = 2 * 0.25 at 30 degrees (-6.02 dB) and both noise densities doubled
LOW_POWER_STAGE1_OUTPUT = 0.25 * np.exp(1j * math.radians(30))
# standby, S21 of the whole chain = 2 * 0.005 (-40 dB) and ripple of 0.001 at rfout (-60 dB)
STANDBY_OUTPUT = 0.005j
STANDBY_SUPPLY = -0.001


def write_blocks(folder, prefix, stage1_output, density):
    grid = model.SWEEP_HZ
    write_complex(folder / f"{prefix}stage1_forward.dat", grid, {"input": STAGE1_INPUT, "output": stage1_output})
    write_complex(folder / f"{prefix}stage1_reverse.dat", grid, {"output": STAGE1_REVERSE})
    write_complex(folder / f"{prefix}stage2_forward.dat", grid, {"input": STAGE2_INPUT, "output": STAGE2_OUTPUT})
    write_complex(folder / f"{prefix}supply.dat", grid, SUPPLY)
    write_noise(folder / f"{prefix}stage1_noise.dat", density)
    write_noise(folder / f"{prefix}stage2_noise.dat", 2 * density)


@pytest.fixture
def blocks(tmp_path):
    density = math.sqrt(NOISE_FACTOR * 4 * BOLTZMANN * REFERENCE_KELVIN * SYSTEM_OHMS)
    write_blocks(tmp_path, "", STAGE1_OUTPUT, density)
    write_blocks(tmp_path, model.LOW_POWER, LOW_POWER_STAGE1_OUTPUT, 2 * density)
    write_complex(tmp_path / "standby.dat", model.SWEEP_HZ, {"output": STANDBY_OUTPUT})
    write_complex(tmp_path / "standby_supply.dat", model.SWEEP_HZ, {"supply": STANDBY_SUPPLY})
    return tmp_path


def test_cut_top_opens_the_interstage_input():
    cut = model.cut_top(TOP_TEXT)
    assert ".subckt lna2460_cut rfin rfout iref en lp vcc vss vss_out c1_edge stage2_in" in cut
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


def test_low_power_parameters_from_their_own_files(blocks):
    parameters = model.block_parameters(blocks, model.LOW_POWER)
    assert all(name.startswith("low_power_") for name in parameters)
    assert len(parameters) == 56
    assert parameters["low_power_stage1_s21_24_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert parameters["low_power_stage1_s21_24_deg"] == pytest.approx(30.0, abs=1e-4)
    assert parameters["low_power_stage2_s21_2_db"] == pytest.approx(12.0412, abs=1e-3)
    # F of 8 and 32
    assert parameters["low_power_stage1_nf_24_db"] == pytest.approx(9.0309, abs=1e-3)
    assert parameters["low_power_stage2_nf_60_db"] == pytest.approx(15.0515, abs=1e-3)


def test_standby_parameters_from_the_chain(blocks):
    parameters = model.standby_parameters(blocks)
    assert parameters == pytest.approx({"standby_s21_24_db": -40.0, "standby_s21_40_db": -40.0,
                                        "standby_s21_60_db": -40.0, "standby_supply_2_db": -60.0,
                                        "standby_supply_24_db": -60.0, "standby_supply_60_db": -60.0}, abs=1e-6)


@pytest.mark.parametrize("name", ["standby.dat", "standby_supply.dat"])
def test_standby_parameters_fail_on_a_missing_file(blocks, name):
    (blocks / name).unlink()
    with pytest.raises(model.BenchError, match=name):
        model.standby_parameters(blocks)


def test_standby_parameters_fail_on_a_garbled_file(blocks):
    path = blocks / "standby_supply.dat"
    path.write_text(path.read_text().replace("e-03", "x-03", 2))
    with pytest.raises(model.BenchError):
        model.standby_parameters(blocks)


def test_standby_parameters_fail_without_feedthrough(blocks):
    # A chain that passes nothing at all has no level in dB.
    write_complex(blocks / "standby.dat", model.SWEEP_HZ, {"output": 0.0})
    with pytest.raises(model.BenchError, match="no magnitude"):
        model.standby_parameters(blocks)


@pytest.mark.parametrize("name", ["low_power_stage1_reverse.dat", "low_power_stage2_noise.dat"])
def test_low_power_parameters_fail_on_a_missing_file(blocks, name):
    (blocks / name).unlink()
    with pytest.raises(model.BenchError, match=name):
        model.block_parameters(blocks, model.LOW_POWER)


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


MODEL_IP1DB = {"model_ip1db_24_dbm": -22.0, "model_ip1db_60_dbm": -18.0, "model_gain_24_lp_db": 15.0}
CHAIN_IP1DB = -22.5
CHAIN_LP_DB = 15.0


@pytest.mark.parametrize("model_db, chain_db", [(18.5, 18.0), (18.0, 18.5)])
def test_gain_error_is_absolute_either_way(model_db, chain_db):
    lines = model.report({"ic1_ma": 3.6}, {"model_gain_24_db": model_db, **MODEL_IP1DB}, chain_db, CHAIN_IP1DB,
                         CHAIN_LP_DB)
    assert "gain_error_24_db = 0.5000" in lines
    assert f"model_gain_24_db = {model_db:.4f}" in lines
    assert f"chain_gain_24_db = {chain_db:.4f}" in lines


def test_compression_errors_are_absolute_either_way():
    lines = model.report({}, {"model_gain_24_db": 18.0, **MODEL_IP1DB}, 18.0, CHAIN_IP1DB, CHAIN_LP_DB)
    assert "chain_ip1db_24_dbm = -22.5000" in lines and "ip1db_error_24_db = 0.5000" in lines
    lines = model.report({}, {"model_gain_24_db": 18.0, **MODEL_IP1DB}, 18.0, -21.5, CHAIN_LP_DB)
    assert "ip1db_error_24_db = 0.5000" in lines
    assert "model_ip1db_24_dbm = -22.0000" in lines


@pytest.mark.parametrize("chain_lp_db", [14.75, 15.25])
def test_low_power_gain_error_is_absolute_either_way(chain_lp_db):
    lines = model.report({"ic1_lp_ma": 1.8}, {"model_gain_24_db": 18.0, **MODEL_IP1DB}, 18.0, CHAIN_IP1DB,
                         chain_lp_db)
    assert lines[-2:] == [f"chain_gain_24_lp_db = {chain_lp_db:.4f}", "gain_error_24_lp_db = 0.2500"]
    assert "ic1_lp_ma = 1.8000" in lines


def test_chain_gain_at_24_ghz(tmp_path):
    # 2.5 V across the load behind 1 V of EMF is S21 = 5 (13.98 dB), at 24 GHz only
    write_complex(tmp_path / "chain.dat", model.CHAIN_HZ, {"output": np.array([1.0, 2.5j, 1.0])})
    assert model.chain_gain_db(tmp_path) == pytest.approx(13.9794, abs=1e-3)
    write_complex(tmp_path / "chain_low_power.dat", model.CHAIN_HZ, {"output": np.array([1.0, 2.0, 1.0])})
    assert model.chain_gain_db(tmp_path, "chain_low_power.dat") == pytest.approx(12.0412, abs=1e-3)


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


# large-signal records of stages that are Rapp limiters
# shape and saturating amplitude in V of the incident wave, by band, in each mode
STAGES = {"": {"stage1": (1.2, {24: 0.15, 40: 0.4, 60: 0.3}), "stage2": (0.9, {24: 0.2, 40: 0.35, 60: 0.25})},
          model.LOW_POWER: {"stage1": (1.5, {24: 0.06, 40: 0.15, 60: 0.12}),
                            "stage2": (0.8, {24: 0.12, 40: 0.25, 60: 0.15})}}
# levels in dBm of the large-signal deck's steps
LEVELS = {"": {"stage1": {24: (-24, -16), 60: (-16,), 40: (-14,)},
               "stage2": {24: (-18, -11), 60: (-8,), 40: (-11,)}},
          model.LOW_POWER: {"stage1": {24: (-27, -19), 60: (-19,), 40: (-17,)},
                            "stage2": {24: (-21, -14), 60: (-11,), 40: (-14,)}}}
RECORD_HZ = {24: 24e9, 60: 61e9, 40: 41e9}
PILOT_DBM = -40


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def rapp_factor(incident, shape, saturation, band):
    """Gain factor of band in a stage driven by the incident waves {band: amplitude}."""
    drive = sum((1 if other == band else model.CROSS_WEIGHT) * (amplitude / saturation[other]) ** 2
                for other, amplitude in incident.items())
    return (1 + drive**shape) ** (-1 / (2 * shape))


def write_stage_record(path, tones, shape, saturation, linear=False):
    """A record of source tones {band: (frequency, EMF)} and the limiter's output of each, at a gain of 3."""
    time = 0.5e-9 + np.arange(4001) * 0.25e-12
    incident = {band: amplitude / 2 for band, (_, amplitude) in tones.items()}
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, (band, (frequency, amplitude)) in enumerate(tones.items()):
        wave = np.sin(2 * np.pi * frequency * time + 0.3 * index)
        factor = 1 if linear else rapp_factor(incident, shape, saturation, band)
        source += amplitude * wave
        output += 3 * factor * amplitude / 2 * wave
    lines = [" time rfout source"] + [f" {t:.10e} {o:.10e} {v:.10e}" for t, o, v in zip(time, output, source)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def large_signal(tmp_path):
    for prefix, stages in STAGES.items():
        for stage, (shape, saturation) in stages.items():
            # The bench takes the reference as small-signal, so it is linear.
            write_stage_record(tmp_path / f"{prefix}{stage}_reference.dat",
                               {24: (24e9, emf(PILOT_DBM)), 60: (61e9, emf(PILOT_DBM))}, shape, saturation,
                               linear=True)
            for band, levels in LEVELS[prefix][stage].items():
                for step, level in enumerate(levels, 1):
                    tones = {band: (RECORD_HZ[band], emf(level))}
                    # The 41 GHz records carry a 24 GHz pilot, whose drop the bench reads.
                    if band == 40:
                        tones[24] = (24e9, emf(PILOT_DBM))
                    write_stage_record(tmp_path / f"{prefix}{stage}_{RECORD_HZ[band] / 1e9:g}_{step}.dat", tones,
                                       shape, saturation)
    return tmp_path


@pytest.mark.parametrize("prefix", ["", model.LOW_POWER])
def test_saturation_parameters_of_known_limiters(large_signal, prefix):
    parameters = model.saturation_parameters(large_signal, prefix)
    assert len(parameters) == 8
    for stage, (shape, saturation) in STAGES[prefix].items():
        assert parameters[f"{prefix}{stage}_shape"] == pytest.approx(shape, rel=1e-3)
        assert parameters[f"{prefix}{stage}_saturation_24_v"] == pytest.approx(saturation[24], rel=1e-3)
        assert parameters[f"{prefix}{stage}_saturation_60_v"] == pytest.approx(saturation[60], rel=1e-3)
        # The pilot's own swing, which the bench leaves out, moves the 40 GHz reading by a little.
        assert parameters[f"{prefix}{stage}_saturation_40_v"] == pytest.approx(saturation[40], rel=0.02)


def test_level_drop_reads_the_incident_wave_and_the_drop(large_signal):
    shape, saturation = STAGES[""]["stage2"]
    amplitude, drop = model.level_drop(large_signal, "stage2", 24e9, 2)
    assert amplitude == pytest.approx(emf(-11) / 2, rel=1e-4)
    assert drop == pytest.approx(-20 * math.log10(rapp_factor({24: emf(-11) / 2}, shape, saturation, 24)), abs=1e-4)


def test_level_drop_reads_the_pilot_beside_41_ghz(large_signal):
    shape, saturation = STAGES[""]["stage1"]
    amplitude, drop = model.level_drop(large_signal, "stage1", 41e9, 1, 24e9)
    assert amplitude == pytest.approx(emf(-14) / 2, rel=1e-4)
    incident = {40: emf(-14) / 2, 24: emf(PILOT_DBM) / 2}
    assert drop == pytest.approx(-20 * math.log10(rapp_factor(incident, shape, saturation, 24)), abs=1e-4)


def test_level_drop_reads_the_low_power_records(large_signal):
    shape, saturation = STAGES[model.LOW_POWER]["stage2"]
    amplitude, drop = model.level_drop(large_signal, "stage2", 61e9, 1, prefix=model.LOW_POWER)
    assert amplitude == pytest.approx(emf(-11) / 2, rel=1e-4)
    assert drop == pytest.approx(-20 * math.log10(rapp_factor({60: emf(-11) / 2}, shape, saturation, 60)), abs=1e-4)


def test_mode_parameters_are_what_the_model_reads(blocks, large_signal, tmp_path):
    # Both fixtures write into tmp_path, so one folder holds every record of the three modes.
    parameters = model.mode_parameters(tmp_path)
    assert len(parameters) == 2 * (56 + 8) + 6
    path = tmp_path / "lna2460.parameters"
    model.write_parameters(path, parameters, "tt")
    figures = model.run_model(tmp_path, path)
    assert figures["model_gain_24_standby_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["model_supply_60_standby_db"] == pytest.approx(-60.0, abs=0.01)
    # Low power differs from full power only in stage 1's S21, 6.02 dB lower.
    assert figures["model_gain_24_db"] - figures["model_gain_24_lp_db"] == pytest.approx(6.0206, abs=0.01)


def test_rapp_fit_refuses_a_falling_drop():
    with pytest.raises(model.BenchError, match="do not fit a limiter"):
        model.rapp_fit((0.02, 0.4), (0.05, 0.3), "stage1 at 24 GHz")


@pytest.mark.parametrize("drops", [(-0.184, -0.214), (-0.214, -0.184), (0.01, 0.015)])
def test_rapp_fit_of_a_stage_that_does_not_compress_takes_the_earliest_limiter(drops):
    shape, saturation = model.rapp_fit((0.02, drops[0]), (0.05, drops[1]), "low_power_stage1 at 24 GHz")
    assert shape == model.UNRESOLVED_SHAPE
    # (10/p) log10(1 + (a/s)^2p) is LEAST_DROP_DB at the upper level
    drop = 10 / shape * math.log10(1 + (0.05 / saturation) ** (2 * shape))
    assert drop == pytest.approx(model.LEAST_DROP_DB, rel=1e-9)


def rapp_drop(amplitude, shape, saturation=1.0):
    return 10 / shape * math.log10(1 + (amplitude / saturation) ** (2 * shape))


@pytest.mark.parametrize("shape, amplitudes, taken", [(40.0, (0.99, 1.0), 20.0), (0.05, (1e-6, 1e-5), 0.1)],
                         ids=["sharper than the range", "softer than the range"])
def test_rapp_fit_beyond_the_shape_range_takes_its_nearer_end(shape, amplitudes, taken):
    points = [(amplitude, rapp_drop(amplitude, shape)) for amplitude in amplitudes]
    fitted, saturation = model.rapp_fit(*points, "low_power_stage1 at 24 GHz")
    assert fitted == taken
    # fitted at the upper level
    assert rapp_drop(amplitudes[1], fitted, saturation) == pytest.approx(points[1][1], rel=1e-9)


def test_rapp_fit_refuses_a_drop_that_vanishes_at_the_upper_level():
    with pytest.raises(model.BenchError, match="do not fit a limiter"):
        model.rapp_fit((0.02, 0.3), (0.05, -0.1), "stage1 at 24 GHz")


def test_rapp_saturation_reads_a_nil_drop_as_the_least():
    # A drop within the noise gives the saturation of LEAST_DROP_DB, not a division by zero.
    assert model.rapp_saturation(0.05, -0.1, 1.0) == pytest.approx(model.rapp_saturation(0.05, model.LEAST_DROP_DB, 1.0))


@pytest.mark.parametrize("prefix, name", [("", "stage1_24_2.dat"), ("", "stage2_41_1.dat"),
                                          ("", "stage2_reference.dat"), (model.LOW_POWER, "stage1_61_1.dat"),
                                          (model.LOW_POWER, "stage1_reference.dat")])
def test_saturation_parameters_fail_on_a_missing_record(large_signal, prefix, name):
    (large_signal / f"{prefix}{name}").unlink()
    with pytest.raises(model.BenchError, match=f"{prefix}{name}"):
        model.saturation_parameters(large_signal, prefix)


def test_saturation_parameters_fail_on_a_garbled_record(large_signal):
    path = large_signal / "stage1_61_1.dat"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(model.BenchError):
        model.saturation_parameters(large_signal)


def test_run_model_fails_without_a_compression_parameter(tmp_path):
    text = (model.ROOT / "tests" / "cases" / "model_hand.parameters").read_text()
    parameters = tmp_path / "no_shape.parameters"
    parameters.write_text("\n".join(line for line in text.splitlines() if not line.startswith("stage1_shape")) + "\n")
    with pytest.raises(model.BenchError, match="end of file without stage1_shape"):
        model.run_model(tmp_path, parameters)


def test_chain_compression_deck_settles_longer_than_the_bench():
    deck = model.COMPRESSION_DECK.read_text(encoding="utf-8")
    bench = (model.ROOT / "benches" / "compression.sp").read_text(encoding="utf-8")
    settle = [float(value) for value in re.findall(r"(?m)^set settle = (\S+)$", deck)]
    assert settle == [1.5e-9] and re.findall(r"(?m)^set settle = (\S+)$", bench) == ["0.5e-9"]
    assert "networks.sp" not in deck and deck.count("bisection.sp") == 1


def test_chain_compression_fails_without_its_records(tmp_path):
    with pytest.raises(model.BenchError, match="compression_24_0.dat"):
        model.chain_compression(tmp_path)
