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


MODEL_IP1DB = {"model_ip1db_24_dbm": -22.0, "model_ip1db_60_dbm": -18.0, "model_ip1db_24_lp_dbm": -15.0,
               "model_ip1db_60_lp_dbm": -12.0, "model_gain_24_lp_db": 15.0}
CHAIN_LP_DB = 15.0


@pytest.mark.parametrize("model_db, chain_db", [(18.5, 18.0), (18.0, 18.5)])
def test_gain_error_is_absolute_either_way(model_db, chain_db):
    lines = model.report({"ic1_ma": 3.6}, {"model_gain_24_db": model_db, **MODEL_IP1DB}, chain_db, CHAIN_LP_DB)
    assert "gain_error_24_db = 0.5000" in lines
    assert f"model_gain_24_db = {model_db:.4f}" in lines
    assert f"chain_gain_24_db = {chain_db:.4f}" in lines


@pytest.mark.parametrize("name, model_dbm", [("24", -22.0), ("61", -18.0), ("24_lp", -15.0), ("61_lp", -12.0)])
@pytest.mark.parametrize("offset", [0.5, -0.5])
def test_compression_errors_are_absolute_either_way(name, model_dbm, offset):
    # Each comparison reads its own band and mode of the model, 61 GHz standing in the model's 60 GHz band.
    lines = model.compression_report(name, MODEL_IP1DB, model_dbm + offset)
    assert lines == [f"model_ip1db_{name}_dbm = {model_dbm:.4f}", f"chain_ip1db_{name}_dbm = {model_dbm + offset:.4f}",
                     f"ip1db_error_{name}_db = 0.5000"]


@pytest.mark.parametrize("chain_lp_db", [14.75, 15.25])
def test_low_power_gain_error_is_absolute_either_way(chain_lp_db):
    lines = model.report({"ic1_lp_ma": 1.8}, {"model_gain_24_db": 18.0, **MODEL_IP1DB}, 18.0, chain_lp_db)
    assert lines[-2:] == [f"chain_gain_24_lp_db = {chain_lp_db:.4f}", "gain_error_24_lp_db = 0.2500"]
    assert "ic1_lp_ma = 1.8000" in lines


def test_comparison_control_sets_the_band_and_mode():
    control = model.comparison_control("61_lp").splitlines()
    assert control == ["set swept = vtone61", "set swept_hz = 6.1e+10", "set watch_a = 6.1e+10",
                       "set watch_b = 6.1e+10", "set record = compression_61_lp", "alter vlow_power dc = 1.2"]
    assert "alter vlow_power dc = 1.2" not in model.comparison_control("24")
    assert "set swept = vtone24" in model.comparison_control("24")


def test_compression_deck_takes_the_control_lines_after_its_control_line(tmp_path):
    path = model.write_deck(tmp_path, model.COMPRESSION_DECK, "/run/header.spice", "/run/cells.spice",
                            control=model.comparison_control("24_lp"))
    lines = path.read_text().splitlines()
    start = lines.index(".control")
    assert lines[start + 1:start + 7] == model.comparison_control("24_lp").splitlines()
    # the mode is set before the operating point
    assert lines.index("alter vlow_power dc = 1.2") < lines.index("op")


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
    assert set(figures) == set(model.SMALL_SIGNAL_FIGURES + model.COMPRESSION_FIGURES)


# large-signal records of a chain of two Rapp limiters
# shape and saturating amplitude in V of the incident wave, by band, in each mode
# The 40 GHz band takes the 24 GHz shape, as in the model.
STAGES = {"": {"stage1": ({24: 1.2, 40: 1.2, 60: 2.0}, {24: 0.15, 40: 0.4, 60: 0.3}),
               "stage2": ({24: 0.9, 40: 0.9, 60: 0.7}, {24: 0.2, 40: 0.35, 60: 0.25})},
          model.LOW_POWER: {"stage1": ({24: 1.5, 40: 1.5, 60: 0.6}, {24: 0.06, 40: 0.15, 60: 0.12}),
                            "stage2": ({24: 0.8, 40: 0.8, 60: 3.0}, {24: 0.03, 40: 0.1, 60: 0.04})}}
RECORD_HZ = {24: 24e9, 60: 61e9, 40: 41e9}
PILOT_DBM = -40
FORTY_DBM = -14
# The blocks fixture's S21A / (1 - S22A S11B): 1 at 30 degrees over 1 - 0.5j at full power, and half
# that with stage 1's S21 6 dB lower in low power.
INCIDENT = {"": 1 / abs(1 - 0.5j), model.LOW_POWER: 0.5 / abs(1 - 0.5j)}
# Each ladder climbs 4 dB a rung from 11.7 dB below each stage's 1 dB point and then halves the last
# step four times, as the deck would, so the closest rungs around each point lie 0.25 dB apart.
CLIMB_DB = (-11.7, -7.7, -3.7, 0.3)
HALVINGS_DB = (-1.7, -0.7, -0.2, 0.05)
# stage 1 from the source's incident wave to the collector node, stage 2 from there to rfout
STAGE_GAIN = 3.0


def emf(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def dbm(incident):
    """Power available from 50 ohm of an incident wave, whose EMF is twice its amplitude."""
    return 10 * math.log10((2 * incident) ** 2 / (8 * 50 * 1e-3))


def rapp_factor(incident, shape, saturation, band):
    """Gain factor of band in a stage driven by the incident waves {band: amplitude}."""
    drive = sum((1 if other == band else model.CROSS_WEIGHT) * (amplitude / saturation[other]) ** 2
                for other, amplitude in incident.items())
    return (1 + drive ** shape[band]) ** (-1 / (2 * shape[band]))


def chain_factors(prefix, incident):
    """Each stage's gain factor in each band, for incident waves {band: amplitude} at rfin.

    Stage 2's 40 GHz wave is the rfin wave times the small-signal incident wave alone, as the bench
    takes it.
    """
    (shape1, saturation1), (shape2, saturation2) = STAGES[prefix]["stage1"], STAGES[prefix]["stage2"]
    stage1 = {band: rapp_factor(incident, shape1, saturation1, band) for band in incident}
    stage2_incident = {band: INCIDENT[prefix] * amplitude * (1 if band == 40 else stage1[band])
                       for band, amplitude in incident.items()}
    stage2 = {band: rapp_factor(stage2_incident, shape2, saturation2, band) for band in incident}
    return stage1, stage2


def write_chain_record(path, prefix, tones, linear=False):
    """A record of source tones {band: (frequency, EMF)}, the collector node and rfout."""
    time = 1.5e-9 + np.arange(4001) * 0.25e-12
    incident = {band: amplitude / 2 for band, (_, amplitude) in tones.items()}
    stage1, stage2 = chain_factors(prefix, incident)
    columns = np.zeros((3, len(time)))
    for index, (band, (frequency, amplitude)) in enumerate(tones.items()):
        wave = np.sin(2 * np.pi * frequency * time + 0.3 * index)
        factors = (1, 1) if linear else (stage1[band], stage2[band])
        collector = STAGE_GAIN * factors[0] * amplitude / 2
        columns += np.outer((STAGE_GAIN * factors[1] * collector, amplitude, collector), wave)
    lines = [" time rfout source c1"] + [" " + " ".join(f"{value:.10e}" for value in (t, *row))
                                         for t, row in zip(time, columns.T)]
    path.write_text("\n".join(lines) + "\n")


def knee_dbm(prefix, stage, band):
    """rfin level at which the stage falls by 1 dB, found by bisection on its drop in the chain."""
    low, high = -60.0, 20.0
    for _ in range(80):
        middle = (low + high) / 2
        factors = chain_factors(prefix, {band: emf(middle) / 2})[STAGES_INDEX[stage]]
        if -20 * math.log10(factors[band]) >= 1:
            high = middle
        else:
            low = middle
    return (low + high) / 2


STAGES_INDEX = {"stage1": 0, "stage2": 1}


def ladder_levels(prefix, band):
    """rfin levels of the ladder at the band, around both stages' 1 dB points."""
    knees = [knee_dbm(prefix, stage, band) for stage in STAGES_INDEX]
    return sorted({round(knee + offset, 6) for knee in knees for offset in CLIMB_DB + HALVINGS_DB})


@pytest.fixture
def large_signal(tmp_path):
    for prefix in STAGES:
        # The bench takes the reference as small-signal, so it is linear.
        write_chain_record(tmp_path / f"{prefix}chain_reference.dat", prefix,
                           {24: (24e9, emf(PILOT_DBM)), 60: (61e9, emf(PILOT_DBM))}, linear=True)
        for band in (24, 60):
            for rung, level in enumerate(ladder_levels(prefix, band), 1):
                write_chain_record(tmp_path / f"{prefix}chain_{RECORD_HZ[band] / 1e9:g}_{rung}.dat", prefix,
                                   {band: (RECORD_HZ[band], emf(level))})
        # The 41 GHz record carries a 24 GHz pilot, whose drop the bench reads.
        write_chain_record(tmp_path / f"{prefix}chain_41.dat", prefix,
                           {40: (41e9, emf(FORTY_DBM)), 24: (24e9, emf(PILOT_DBM))})
    return tmp_path


@pytest.mark.parametrize("prefix", ["", model.LOW_POWER])
def test_saturation_parameters_of_known_limiters(blocks, large_signal, prefix):
    # Both fixtures write into tmp_path, so one folder holds the blocks and the records.
    parameters = model.saturation_parameters(large_signal, model.block_parameters(blocks, prefix), prefix)
    assert len(parameters) == 10
    for stage, (shape, saturation) in STAGES[prefix].items():
        # Each 1 dB point is read between rungs 0.25 dB apart.
        assert parameters[f"{prefix}{stage}_shape_24"] == pytest.approx(shape[24], rel=1e-2)
        assert parameters[f"{prefix}{stage}_shape_60"] == pytest.approx(shape[60], rel=1e-2)
        assert parameters[f"{prefix}{stage}_saturation_24_v"] == pytest.approx(saturation[24], rel=1e-2)
        assert parameters[f"{prefix}{stage}_saturation_60_v"] == pytest.approx(saturation[60], rel=1e-2)
        # The pilot's own swing, which the bench leaves out, moves the 40 GHz reading by a little.
        assert parameters[f"{prefix}{stage}_saturation_40_v"] == pytest.approx(saturation[40], rel=0.03)


def test_stage_drops_split_the_chain_at_the_collector_node(large_signal):
    level = ladder_levels("", 24)[6]
    amplitude, stage1, stage2 = model.stage_drops(large_signal, "24_7", 24e9, 24e9)
    assert amplitude == pytest.approx(emf(level) / 2, rel=1e-4)
    factors = chain_factors("", {24: emf(level) / 2})
    assert stage1 == pytest.approx(-20 * math.log10(factors[0][24]), abs=1e-4)
    assert stage2 == pytest.approx(-20 * math.log10(factors[1][24]), abs=1e-4)
    assert stage1 != pytest.approx(stage2, abs=0.01)


def test_stage_drops_read_the_pilot_beside_41_ghz(large_signal):
    amplitude, stage1, stage2 = model.stage_drops(large_signal, "41", 41e9, 24e9, model.LOW_POWER)
    assert amplitude == pytest.approx(emf(FORTY_DBM) / 2, rel=1e-4)
    factors = chain_factors(model.LOW_POWER, {40: emf(FORTY_DBM) / 2, 24: emf(PILOT_DBM) / 2})
    assert stage1 == pytest.approx(-20 * math.log10(factors[0][24]), abs=1e-4)
    assert stage2 == pytest.approx(-20 * math.log10(factors[1][24]), abs=1e-4)


def test_ladder_reads_its_rungs_in_order_up_to_the_first_absent_one(large_signal):
    rungs = model.ladder(large_signal, 24e9, model.LOW_POWER)
    assert [dbm(amplitude) for amplitude, _, _ in rungs] == pytest.approx(ladder_levels(model.LOW_POWER, 24),
                                                                           abs=1e-3)
    (large_signal / "low_power_chain_24_3.dat").unlink()
    assert len(model.ladder(large_signal, 24e9, model.LOW_POWER)) == 2


def test_stage2_incident_of_the_blocks(blocks):
    parameters = model.block_parameters(blocks)
    assert model.stage2_incident(parameters, "", 24) == pytest.approx(INCIDENT[""], rel=1e-6)
    # A flipped reflection would give 1 / |1 + 0.5j|, the same magnitude, so S11B carries the sign here.
    parameters["stage2_s11_24_deg"] = 0.0
    assert model.stage2_incident(parameters, "", 24) == pytest.approx(2.0, rel=1e-6)


def test_mode_parameters_are_what_the_model_reads(blocks, large_signal, tmp_path):
    # Both fixtures write into tmp_path, so one folder holds every record of the three modes.
    parameters = model.mode_parameters(tmp_path)
    assert len(parameters) == 2 * (56 + 10) + 6
    path = tmp_path / "lna2460.parameters"
    model.write_parameters(path, parameters, "tt")
    figures = model.run_model(tmp_path, path)
    assert figures["model_gain_24_standby_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["model_supply_60_standby_db"] == pytest.approx(-60.0, abs=0.01)
    # Low power differs from full power only in stage 1's S21, 6.02 dB lower.
    assert figures["model_gain_24_db"] - figures["model_gain_24_lp_db"] == pytest.approx(6.0206, abs=0.01)


def test_small_signal_parameters_run_the_linear_model(blocks):
    parameters = model.small_signal_parameters(blocks)
    assert len(parameters) == 2 * 56 + 6
    path = blocks / "lna2460.parameters"
    model.write_parameters(path, parameters, "tt")
    figures = model.run_model(blocks, path, compression=False)
    assert set(figures) == set(model.SMALL_SIGNAL_FIGURES)
    assert figures["model_gain_24_db"] - figures["model_gain_24_lp_db"] == pytest.approx(6.0206, abs=0.01)
    # The whole model refuses the same file, which has no compression figures.
    with pytest.raises(model.BenchError, match="end of file without"):
        model.run_model(blocks, path)


@pytest.mark.parametrize("rungs", [[(0.1, 0.2), (0.2, 0.5), (0.3, 1.5), (0.25, 0.9)],
                                   [(0.3, 1.5), (0.25, 0.9), (0.1, 0.2), (0.2, 0.5)]], ids=["as run", "reversed"])
def test_bracket_takes_the_closest_rungs_in_either_order(rungs):
    assert model.bracket(rungs, "stage1 at 24 GHz (tt, full power)") == ((0.25, 0.9), (0.3, 1.5))


@pytest.mark.parametrize("rungs, reason", [([(0.1, 0.1), (0.2, 0.3), (0.3, 0.6)], "never falls"),
                                           ([(0.1, 1.2), (0.2, 1.5)], "starts past its 1 dB point"),
                                           ([], "no rungs")])
def test_bracket_fails_without_a_rung_on_each_side(rungs, reason):
    with pytest.raises(model.BenchError, match=r"stage2 at 61 GHz \(ss_hot, low power\): no two rungs"):
        model.bracket(rungs, "stage2 at 61 GHz (ss_hot, low power)")


def rapp_drop(amplitude, shape, saturation=1.0):
    return 10 / shape * math.log10(1 + (amplitude / saturation) ** (2 * shape))


def test_rapp_fit_of_a_known_limiter():
    rungs = [(amplitude, rapp_drop(amplitude, 1.4, 0.2)) for amplitude in (0.05, 0.1, 0.13, 0.14, 0.145, 0.16)]
    shape, saturation = model.rapp_fit(rungs, "stage1 at 24 GHz (tt, full power)")
    assert shape == pytest.approx(1.4, rel=2e-3) and saturation == pytest.approx(0.2, rel=2e-3)


def test_rapp_fit_refuses_the_low_power_stage_2_drops_at_ss_hot():
    # Stage 2 at 24 GHz in low power at ss_hot fell 0.600 dB at -8 dBm and 0.827 dB at -1 dBm, which
    # levels set at tt gave the fit, and which took its saturation to 842 V.
    rungs = [(emf(-8) / 2, 0.600), (emf(-1) / 2, 0.827)]
    with pytest.raises(model.BenchError, match=r"stage2 at 24 GHz \(ss_hot, low power\)"):
        model.rapp_fit(rungs, "stage2 at 24 GHz (ss_hot, low power)")
    # a rung past 1 dB on the same slope, which brackets the point but leaves the curve too soft
    rungs.append((emf(6) / 2, 1.054))
    with pytest.raises(model.BenchError, match="softer than shapes"):
        model.rapp_fit(rungs, "stage2 at 24 GHz (ss_hot, low power)")


@pytest.mark.parametrize("shape, side", [(60.0, "sharper"), (0.1, "softer")])
def test_rapp_fit_refuses_a_curve_beyond_the_shape_range(shape, side):
    knee = (10 ** (shape / 10) - 1) ** (1 / (2 * shape))
    rungs = [(knee * factor, rapp_drop(knee * factor, shape)) for factor in (0.5, 0.9, 0.97, 1.03)]
    with pytest.raises(model.BenchError, match=f"{side} than shapes"):
        model.rapp_fit(rungs, "stage1 at 24 GHz (ff_cold, full power)")


def test_rapp_fit_of_a_cliff_takes_the_sharpest_shape():
    # Nothing below the 1 dB point falls by 0.1 dB, so the stage is a hard limiter there, and its
    # 1 dB point lies a third of the way from 0.1 to 0.2 V in dB.
    shape, saturation = model.rapp_fit([(0.05, 0.01), (0.1, 0.05), (0.2, 1.9), (0.3, 4.0)],
                                       "stage1 at 24 GHz (ff_cold, low power)")
    assert shape == model.SHAPE_RANGE[1]
    assert rapp_drop(0.1 * 2 ** (0.95 / 1.85), shape, saturation) == pytest.approx(1.0, rel=1e-9)


def test_stage2_curve_ends_where_its_wave_stops_growing():
    # Stage 1 falls 1 dB over the first 6 dB and then 7 dB over the next 6 dB, so the wave into
    # stage 2 falls and that rung's drop no longer counts, whatever the order the rungs were run in.
    rungs = [(0.1, 0.0, 0.2), (0.2, 1.0, 0.6), (0.4, 8.0, 1.5)]
    curve = model.stage2_curve(rungs, 2.0)
    assert curve == [(0.2, 0.2), pytest.approx((0.4 * 10 ** (-1 / 20), 0.6))]
    assert model.stage2_curve(rungs[::-1], 2.0) == curve


def test_saturation_beyond_the_reach_of_the_ladder_fails():
    rungs = [(0.01, 0.3), (0.02, 1.2)]
    assert model.within_reach(0.15, rungs, "stage2") == 0.15
    with pytest.raises(model.BenchError, match=r"stage2 at 24 GHz \(ss_hot, low power\): a saturating wave"):
        model.within_reach(0.21, rungs, "stage2 at 24 GHz (ss_hot, low power)")


def test_compression_amplitude_between_two_rungs():
    # 1 dB lies a third of the way from 0.7 to 1.6 dB, so a third of the 6 dB between the rungs.
    assert model.compression_amplitude((0.1, 0.7), (0.2, 1.6)) == pytest.approx(0.1 * 2 ** (1 / 3), rel=1e-9)


def test_rapp_saturation_reads_a_nil_drop_as_the_least():
    # A drop within the noise gives the saturation of LEAST_DROP_DB, not a division by zero.
    assert model.rapp_saturation(0.05, -0.1, 1.0) == pytest.approx(model.rapp_saturation(0.05, model.LEAST_DROP_DB, 1.0))


@pytest.mark.parametrize("prefix, name", [("", "chain_24_2.dat"), ("", "chain_41.dat"),
                                          ("", "chain_reference.dat"), (model.LOW_POWER, "chain_61_1.dat"),
                                          (model.LOW_POWER, "chain_reference.dat")])
def test_saturation_parameters_fail_on_a_missing_record(blocks, large_signal, prefix, name):
    (large_signal / f"{prefix}{name}").unlink()
    with pytest.raises(model.BenchError):
        model.saturation_parameters(large_signal, model.block_parameters(blocks, prefix), prefix)


def test_saturation_parameters_fail_on_a_garbled_record(blocks, large_signal):
    path = large_signal / "chain_61_1.dat"
    path.write_text(path.read_text().replace("e-", "x-", 5))
    with pytest.raises(model.BenchError):
        model.saturation_parameters(large_signal, model.block_parameters(blocks))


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


@pytest.mark.parametrize("name", list(model.COMPARISONS))
def test_chain_compression_fails_without_its_records(tmp_path, name):
    with pytest.raises(model.BenchError, match=f"compression_{name}_0.dat"):
        model.chain_compression(tmp_path, name)


def write_injection_record(path, collector, drop_db):
    """A record of stage 2 driven at the collector node: c1 of this amplitude and rfout 3 times it,
    less the drop."""
    time = 1.5e-9 + np.arange(4001) * 0.25e-12
    wave = np.sin(2 * np.pi * 24e9 * time)
    rfout = 3 * collector * 10 ** (-drop_db / 20) * wave
    lines = [" time rfout source c1"] + [f" {t:.10e} {o:.10e} {100 * c:.10e} {c:.10e}"
                                         for t, o, c in zip(time, rfout, collector * wave)]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def injection(tmp_path):
    write_injection_record(tmp_path / "low_power_injection_24_reference.dat", 0.001, 0.0)
    for rung, (collector, drop) in enumerate([(0.05, 0.3), (0.1, 1.4), (0.08, 0.9)], 1):
        write_injection_record(tmp_path / f"low_power_injection_24_{rung}.dat", collector, drop)
    return tmp_path


def test_injection_rungs_read_stage2_from_the_collector_node(injection):
    rungs = model.injection_rungs(injection, 24e9, model.LOW_POWER)
    assert rungs == [pytest.approx((0.05, 0.3), abs=1e-6), pytest.approx((0.1, 1.4), abs=1e-6),
                     pytest.approx((0.08, 0.9), abs=1e-6)]


def test_injection_rungs_fail_without_their_reference(injection):
    (injection / "low_power_injection_24_reference.dat").unlink()
    with pytest.raises(model.BenchError, match="low_power_injection_24_reference.dat"):
        model.injection_rungs(injection, 24e9, model.LOW_POWER)


def test_injection_rungs_fail_on_a_garbled_rung(injection):
    path = injection / "low_power_injection_24_2.dat"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(model.BenchError, match="low_power_injection_24_2.dat"):
        model.injection_rungs(injection, 24e9, model.LOW_POWER)


def test_collector_wave_per_volt_of_incident_wave(large_signal):
    # The chain fixture's collector node carries STAGE_GAIN times the incident wave at small signal.
    assert model.collector_wave(large_signal, 61e9) == pytest.approx(STAGE_GAIN, rel=1e-4)


def test_injection_control_sets_the_band_and_mode():
    lines = model.injection_control(60, model.LOW_POWER).splitlines()
    assert lines[:3] == ["set prefix = low_power_", "set hz = 6.1e+10", "set label = 61"]
    assert lines[-1] == "alter vlow_power dc = 1.2"
    lines = model.injection_control(24, "").splitlines()
    assert lines[:3] == ['set prefix = ""', "set hz = 2.4e+10", "set label = 24"]
    assert "alter vlow_power dc = 1.2" not in lines


def test_decks_climb_as_the_bench_reads_them():
    deck = model.LARGE_SIGNAL_DECK.read_text(encoding="utf-8")
    assert re.search(r"(?m)^set ladder_step = (\S+)$", deck).group(1) == f"{model.LADDER_STEP_DB:g}"
    assert re.search(r"(?m)^set ladder_resolution = (\S+)$", deck).group(1) == f"{model.LADDER_RESOLUTION_DB:g}"
    assert re.search(r"(?m)^set ladder_rungs = (\S+)$", deck).group(1) == f"{model.LADDER_RUNGS:g}"
