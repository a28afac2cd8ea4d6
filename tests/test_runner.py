"""Tests of benches/runner.py with a stub in place of signoff."""

import importlib.util
import sys
from pathlib import Path

import pytest

RUNNER = Path(__file__).resolve().parents[1] / "benches" / "runner.py"

spec = importlib.util.spec_from_file_location("runner", RUNNER)
runner = importlib.util.module_from_spec(spec)
spec.loader.exec_module(runner)

FIGURES_LINE = "supply tt: ic1_ma=3.6278, transfer_lf_db=-45.472, transfer_band_db=-31.142"
MISSED_ROW = "row supply_band, missed on the schematic: -31.1419 dB (at most -35) at tt"
NOT_MEASURED_ROW = ("row nf_max, not measured: 1 of 1 runs gave no value: at tt, ngspice: Error: "
                    "unknown subckt, see build/noise/spec/noise/tt/run.log")


def stub(output, code):
    """Command that prints OUTPUT and exits with CODE, whatever arguments follow."""
    return (sys.executable, "-c", f"import sys; print({output!r}); sys.exit({code})")


def test_parse_figures_reads_values_and_signs():
    assert runner.parse_figures(FIGURES_LINE, "supply", "tt") == {
        "ic1_ma": 3.6278, "transfer_lf_db": -45.472, "transfer_band_db": -31.142}


def test_parse_figures_reads_exponents():
    assert runner.parse_figures("supply_cb_base tt: base_drop1_v=2.4e-3", "supply_cb_base",
                                "tt") == {"base_drop1_v": 0.0024}


@pytest.mark.parametrize("line", [
    "noise tt: ngspice: Error: unknown subckt: xdut.xnotch1, see build/noise/run.log",
    "sparam tt: mu_min=1.2.3",
    "sparam tt: mu_min=nan",
    "sparam tt: mu_min=",
    "sparam tt: mu_min=1.07 s21_min_db=9.2",
    "sparam tt: mu_min=1.07, mu_min=1.1",
    "sparam tt: ",
])
def test_parse_figures_refuses_a_garbled_or_error_line(line):
    with pytest.raises(runner.RunError):
        runner.parse_figures(line, "sparam", "tt")


def test_parse_figures_refuses_a_missing_line():
    with pytest.raises(runner.RunError):
        runner.parse_figures(None, "sparam", "tt")


def test_read_output_refuses_another_corner_first():
    with pytest.raises(runner.RunError):
        runner.read_output("sparam ff_cold: mu_min=1.17\nsparam tt: mu_min=1.07\n", "sparam", "tt")


def test_read_output_takes_the_corner_line_after_the_at_points():
    output = ("standby tt temp=-40 vdd=1.4: vcc_na=0.0086, wakeup_ns=115.8\n"
              "standby tt temp=85 vdd=1.6: vcc_na=20.6, wakeup_ns=97.8\n"
              "standby tt: vcc_na=0.17, wakeup_ns=105.6\n"
              "row wakeup, met: 105.6 ns (at most 200) at tt\n")
    assert runner.read_output(output, "standby", "tt") == {"vcc_na": 0.17, "wakeup_ns": 105.6}


def test_read_output_refuses_at_points_alone():
    with pytest.raises(runner.RunError):
        runner.read_output("standby tt temp=85 vdd=1.6: vcc_na=20.6\n", "standby", "tt")


def test_read_output_refuses_empty_output():
    with pytest.raises(runner.RunError):
        runner.read_output("", "sparam", "tt")


def test_run_bench_accepts_a_missed_row_with_exit_1(tmp_path):
    command = stub(f"{FIGURES_LINE}\n{MISSED_ROW}", 1)
    figures = runner.run_bench("supply", "tt", "out", root=tmp_path, command=command)
    assert figures["transfer_band_db"] == -31.142


def test_run_bench_accepts_exit_0(tmp_path):
    figures = runner.run_bench("supply", "tt", "out", root=tmp_path, command=stub(FIGURES_LINE, 0))
    assert figures["ic1_ma"] == 3.6278


@pytest.mark.parametrize("code", [2, 3, 127])
def test_run_bench_refuses_other_exit_codes(tmp_path, code):
    with pytest.raises(runner.RunError, match=f"exit {code}"):
        runner.run_bench("supply", "tt", "out", root=tmp_path, command=stub(FIGURES_LINE, code))


@pytest.mark.parametrize("code", [0, 1])
def test_run_bench_refuses_a_row_not_measured(tmp_path, code):
    command = stub(f"noise tt: nf_max_db=3.5\n{NOT_MEASURED_ROW}", code)
    with pytest.raises(runner.RunError, match="row nf_max, not measured"):
        runner.run_bench("noise", "tt", "out", root=tmp_path, command=command)


def test_run_bench_refuses_an_error_line_with_exit_1(tmp_path):
    command = stub("noise tt: ngspice: Error: unknown subckt, see run.log", 1)
    with pytest.raises(runner.RunError):
        runner.run_bench("noise", "tt", "out", root=tmp_path, command=command)


def test_main_exits_non_zero_on_a_row_not_measured(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    command = stub(f"noise tt: nf_max_db=3.5\n{NOT_MEASURED_ROW}", 1)
    assert runner.main(["noise", "tt", "out"], command=command) == 1
    assert "noise tt failed" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert runner.main(["supply", "tt", "out"], command=stub(FIGURES_LINE, 1)) == 0
    assert capsys.readouterr().out == FIGURES_LINE + "\n"


def test_run_bench_passes_the_bench_corner_and_folder(tmp_path):
    # The stub echoes its arguments as figures, so the command line can be read back.
    script = ("import sys; a = sys.argv[1:]; "
              "print(f'{a[1]} {a[3]}: samples={a[5]}, jobs={a[7]}, out={a[9]}')")
    figures = runner.run_bench("power", "ss_hot", "12", root=tmp_path,
                               command=(sys.executable, "-c", script))
    assert figures == {"samples": 0, "jobs": 1, "out": 12}
