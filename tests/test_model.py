"""Real-number model of lna2460 against known answers."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model" / "lna2460.sv"


def simulate(tmp_path, top, source, parameters, compression=None):
    build = tmp_path / f"{top}.vvp"
    settings = [f'-P{top}.parameter_file="{parameters}"']
    if compression is not None:
        settings.append(f"-P{top}.compression={int(compression)}")
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(MODEL), str(source), *settings], check=True,
                   timeout=30)
    return subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True, timeout=30)


def measure(tmp_path, parameters, compression=None):
    result = simulate(tmp_path, "model_measure", ROOT / "benches" / "model_measure.sv", parameters, compression)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value)
            for name, value in re.findall(r"^(model_\w+) = (\S+)$", result.stdout, re.MULTILINE)}


def test_self_check_bench_passes(tmp_path):
    result = simulate(tmp_path, "model_check", ROOT / "tests" / "model_check.sv",
                      CASES / "model_hand.parameters")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "model_check: PASS" in result.stdout.splitlines()


# answers worked out in the self-check bench
def test_measure_bench_gives_the_hand_answers(tmp_path):
    figures = measure(tmp_path, CASES / "model_hand.parameters")
    assert list(figures)[:11] == ["model_gain_24_db", "model_gain_40_db", "model_gain_60_db",
                                  "model_rejection_db", "model_nf_24_db", "model_nf_60_db",
                                  "model_supply_low_db", "model_supply_24_db", "model_supply_60_db",
                                  "model_ip1db_24_dbm", "model_ip1db_60_dbm"]
    # the same figures in low power, each name with _lp before its unit
    assert list(figures)[11:22] == [re.sub(r"_(dbm?)$", r"_lp_\1", name) for name in list(figures)[:11]]
    assert figures["model_gain_24_db"] == pytest.approx(18.0535, abs=0.05)
    assert figures["model_gain_40_db"] == pytest.approx(-9.0669, abs=0.05)
    assert figures["model_gain_60_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["model_rejection_db"] == pytest.approx(27.1205, abs=0.05)
    # F of 2.4205 and 2.7982. An rms 5% off moves the figure by 0.42 dB.
    assert figures["model_nf_24_db"] == pytest.approx(3.8390, abs=0.2)
    assert figures["model_nf_60_db"] == pytest.approx(4.4688, abs=0.2)
    assert figures["model_supply_low_db"] == pytest.approx(-27.9588, abs=0.05)
    assert figures["model_supply_24_db"] == pytest.approx(-24.1858, abs=0.05)
    assert figures["model_supply_60_db"] == pytest.approx(-21.9644, abs=0.05)
    # stage 2 sets 24 GHz and stage 1 sets 60 GHz
    assert figures["model_ip1db_24_dbm"] == pytest.approx(-5.9218, abs=0.01)
    assert figures["model_ip1db_60_dbm"] == pytest.approx(2.8148, abs=0.01)


def test_measure_bench_gives_the_low_power_answers(tmp_path):
    figures = measure(tmp_path, CASES / "model_hand.parameters")
    assert figures["model_gain_24_lp_db"] == pytest.approx(15.0535, abs=0.01)
    assert figures["model_gain_40_lp_db"] == pytest.approx(-15.0669, abs=0.01)
    assert figures["model_gain_60_lp_db"] == pytest.approx(17.0, abs=0.01)
    assert figures["model_rejection_lp_db"] == pytest.approx(30.1205, abs=0.01)
    # F of 3.1858 and 3.9183
    assert figures["model_nf_24_lp_db"] == pytest.approx(5.0322, abs=0.2)
    assert figures["model_nf_60_lp_db"] == pytest.approx(5.9310, abs=0.2)
    assert figures["model_supply_low_lp_db"] == pytest.approx(-28.4456, abs=0.05)
    assert figures["model_supply_24_lp_db"] == pytest.approx(-24.6594, abs=0.05)
    assert figures["model_supply_60_lp_db"] == pytest.approx(-22.5543, abs=0.05)
    # 0.10067 V and 0.21863 V at rfin, from the low-power saturations and stage 1's shapes of 1 at 24 GHz
    # and 2 at 60 GHz
    assert figures["model_ip1db_24_lp_dbm"] == pytest.approx(-9.9424, abs=0.01)
    assert figures["model_ip1db_60_lp_dbm"] == pytest.approx(-3.2059, abs=0.01)


def test_measure_bench_gives_the_standby_feedthrough(tmp_path):
    figures = measure(tmp_path, CASES / "model_hand.parameters")
    expected = {"model_gain_24_standby_db": -30, "model_gain_40_standby_db": -45, "model_gain_60_standby_db": -25,
                "model_supply_low_standby_db": -60, "model_supply_24_standby_db": -50,
                "model_supply_60_standby_db": -40}
    assert list(figures)[22:] == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.01)


def test_rejection_is_from_the_weaker_band_60(tmp_path):
    figures = measure(tmp_path, CASES / "model_weak_60.parameters")
    assert figures["model_gain_60_db"] == pytest.approx(16.0, abs=0.05)
    assert figures["model_rejection_db"] == pytest.approx(16.0 + 9.0669, abs=0.05)


def failure(tmp_path, parameters):
    result = simulate(tmp_path, "model_measure", ROOT / "benches" / "model_measure.sv", parameters)
    assert result.returncode != 0
    return result.stdout + result.stderr


def test_missing_file_fails(tmp_path):
    parameters = tmp_path / "absent.parameters"
    assert f"lna2460: cannot open parameter file '{parameters}'" in failure(tmp_path, parameters)


@pytest.mark.parametrize("case, message", [
    ("word", "thirty is not a decimal number"),
    ("trailing", "expected a name and one number"),
    ("unknown", "unknown name stage1_s21_25_deg"),
    ("duplicate", "stage1_s21_24_db already given on line 2"),
    ("nan", "nan is not a decimal number"),
    ("infinite", "stage1_s21_24_deg is not finite"),
    ("noise_figure", "stage1_nf_24_db is below 0 dB"),
    ("unity_match", "stage1_s22_24_db is 0 dB or more"),
    ("saturation_zero", "stage1_saturation_24_v is not above 0"),
    ("shape_negative", "stage2_shape_24 is not above 0"),
    ("low_power_word", "thirty is not a decimal number"),
    ("low_power_noise_figure", "low_power_stage2_nf_60_db is below 0 dB"),
    ("low_power_unity_match", "low_power_stage1_s22_60_db is 0 dB or more"),
    ("low_power_saturation_zero", "low_power_stage2_saturation_24_v is not above 0"),
    ("standby_gain", "standby_s21_60_db is above 0 dB, which a passive chain cannot give"),
    ("standby_word", "-50dB is not a decimal number"),
    ("standby_angle", "unknown name standby_s21_24_deg"),
])
def test_garbled_line_fails_naming_file_and_line(tmp_path, case, message):
    parameters = CASES / f"model_{case}.parameters"
    assert f"lna2460: {parameters} line 4: {message}" in failure(tmp_path, parameters)


@pytest.mark.parametrize("case, name, lines", [("missing", "stage2_nf_60_db", 159),
                                               ("missing_shape", "stage2_shape_24", 158),
                                               ("missing_low_power", "low_power_stage2_shape_24", 158),
                                               ("missing_standby", "standby_supply_60_db", 159)])
def test_missing_name_fails(tmp_path, case, name, lines):
    parameters = CASES / f"model_{case}.parameters"
    assert f"lna2460: {parameters} line {lines}: end of file without {name}" in failure(tmp_path, parameters)


def without_compression(tmp_path):
    """The hand file without its shapes and saturations, as the model bench writes it for the linear model."""
    text = (CASES / "model_hand.parameters").read_text()
    path = tmp_path / "small_signal.parameters"
    path.write_text("".join(line for line in text.splitlines(keepends=True)
                            if not re.match(r"(low_power_)?stage[12]_(shape|saturation_)", line)))
    return path


def test_linear_model_reads_a_file_without_compression(tmp_path):
    figures = measure(tmp_path, without_compression(tmp_path), compression=False)
    assert not any("ip1db" in name for name in figures)
    # the same small-signal figures as the whole model
    assert figures["model_gain_24_db"] == pytest.approx(18.0535, abs=0.05)
    assert figures["model_gain_24_lp_db"] == pytest.approx(15.0535, abs=0.01)
    assert figures["model_supply_60_lp_db"] == pytest.approx(-22.5543, abs=0.05)


def test_whole_model_refuses_a_file_without_compression(tmp_path):
    assert "end of file without stage1_saturation_24_v" in failure(tmp_path, without_compression(tmp_path))


def test_linear_model_refuses_compression_figures(tmp_path):
    result = simulate(tmp_path, "model_measure", ROOT / "benches" / "model_measure.sv",
                      CASES / "model_hand.parameters", compression=False)
    assert result.returncode != 0
    assert "unknown name stage1_saturation_24_v" in result.stdout + result.stderr
