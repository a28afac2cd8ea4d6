"""Tests of the pure parts of benches/study.py, without signoff."""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "benches" / "study.py"

spec = importlib.util.spec_from_file_location("study", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

ROUTE_LINE = "lb1 b1_edge b1 10p\n"
RESOLUTION_PH = 0.1


def all_edits():
    edits = {edit for case in study.CASES for edit in case.edits}
    return sorted(edits | set(study.ground_edits(5.0)), key=str)


@pytest.mark.parametrize("edit", all_edits(), ids=lambda edit: f"{edit.file}:{edit.pattern}")
def test_every_edit_matches_the_real_file(edit):
    # substitute raises unless the pattern matches exactly edit.count lines
    study.substitute((ROOT / edit.file).read_text(), edit.pattern, edit.change, edit.count)


def test_bypass_returns_scale_all_sixteen_inductors():
    text = (ROOT / study.TOP).read_text()
    result = study.substitute(text, study.BYPASS_RETURNS, 2, 16)
    assert "lfilter_return2_b filter_ground2_b vss_out 35.2p\n" in result
    assert "lbase_return1_d base_ground1_d vss 21.8p\n" in result


def test_open_cb_bypass_opens_only_the_base_returns():
    text = (ROOT / study.TOP).read_text()
    (edit,) = study.OPEN_CB_BYPASS
    result = study.substitute(text, edit.pattern, edit.change, edit.count)
    assert "lbase_return2_c base_ground2_c vss_out 1\n" in result
    assert result.count("\n") == text.count("\n")
    assert "lrail_return1_a rail_ground1_a vss 17.6p\n" in result


def test_coil_edits_scale_the_defaults_and_leave_the_formula():
    text = (ROOT / study.COIL).read_text()
    for edit in study.COIL_X1_5:
        text = study.substitute(text, edit.pattern, edit.change, edit.count)
    assert "area=4.8495e-06 edge=4.67625e-11\n" in text
    assert "{4*side*(area*width + 2*edge)}" in text


def test_ground_edits_zero_the_pins_and_set_the_common_inductor():
    text = "lground vss common 3p\nlground_out vss_out common 4p\nlcommon common 0 0\n"
    for edit in study.ground_edits(0.078125):
        text = study.substitute(text, edit.pattern, edit.change, edit.count)
    assert text == "lground vss common 0\nlground_out vss_out common 0\nlcommon common 0 0.078125p\n"


def test_substitute_doubles_route_inductor():
    assert study.substitute(ROUTE_LINE, study.ROUTE, 2, 1) == "lb1 b1_edge b1 20p\n"


def test_substitute_halves_route_inductor():
    assert study.substitute(ROUTE_LINE, study.ROUTE, 0.5, 1) == "lb1 b1_edge b1 5p\n"


def test_scale_keeps_the_exponent_sign():
    assert study.scale("31.175e-12", 2) == "6.235e-11"


def test_scale_refuses_an_expression():
    with pytest.raises(study.StudyError):
        study.scale("{2*lb}", 2)


def test_substitute_raises_when_pattern_is_absent():
    with pytest.raises(study.StudyError):
        study.substitute("cwire_b1 b1 vss 5f\n", study.ROUTE, 2, 1)


def test_substitute_raises_when_fewer_lines_match_than_expected():
    text = "lbase_return1 base_ground1 vss 18.5p\nlfilter_return1_a filter_ground1_a vss 16p\n"
    with pytest.raises(study.StudyError):
        study.substitute(text, study.BYPASS_RETURNS, 2, 10)


def test_notch_pattern_leaves_load_capacitances():
    text = ("xnotch1 x1_edge vss lna_notch inductance=221p capacitance=70f\n"
            "xload1 c1_edge vr1 lna_load parallel=119p parallel_capacitance=15f\n")
    assert study.substitute(text, study.NOTCH_CAPACITANCE, 1.1, 1) == text.replace("70f", "77f")


class Threshold:
    """Fake run whose mu_min falls below 1 above a known lcommon."""

    def __init__(self, edge_ph):
        self.edge_ph = edge_ph
        self.tried = []

    def __call__(self, lcommon_ph):
        self.tried.append(lcommon_ph)
        return lcommon_ph <= self.edge_ph


def search(edge_ph):
    runner = Threshold(edge_ph)
    bound = study.bisect(runner, study.LCOMMON_LOW_PH, study.LCOMMON_HIGH_PH,
                         study.BISECTION_STEPS)
    return bound, runner


@pytest.mark.parametrize("edge_ph", [0.23, 19.81])
def test_bisection_finds_the_edge_within_the_resolution(edge_ph):
    bound, runner = search(edge_ph)
    assert bound.held <= edge_ph < bound.failed
    assert bound.failed - bound.held <= RESOLUTION_PH
    assert len(runner.tried) == study.BISECTION_STEPS + 2


def test_bisection_reports_unstable_at_zero():
    bound, runner = search(-1.0)
    assert bound == study.Bound(None, 0.0)
    assert runner.tried == [0.0]
    assert study.describe(bound) == "none, mu_min is at or below 1 already at 0 pH"


def test_bisection_reports_stable_at_the_top():
    bound, runner = search(25.0)
    assert bound == study.Bound(20.0, None)
    assert runner.tried == [0.0, 20.0]
    assert study.describe(bound) == "above 20 pH, mu_min is still above 1 there"


def test_describe_gives_the_largest_value_that_held():
    assert study.describe(study.Bound(7.03125, 7.109375)) == "7.03 pH"


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_least_picks_the_lower_corner_in_either_order(order):
    bounds = {"tt": study.Bound(9.0, 9.1), "ff_cold": study.Bound(4.0, 4.1)}
    bounds = {corner: bounds[corner] for corner in order}
    assert study.least(bounds) == ("ff_cold", study.Bound(4.0, 4.1))
    assert study.least_text(bounds) == "The least over the corners is 4.00 pH, at ff_cold."


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_least_counts_an_unstable_start_as_least(order):
    bounds = {"tt": study.Bound(20.0, None), "ss_hot": study.Bound(None, 0.0)}
    bounds = {corner: bounds[corner] for corner in order}
    assert study.least(bounds)[0] == "ss_hot"
    assert study.least_text(bounds).startswith("No lcommon keeps mu_min above 1 at ss_hot,")


def test_least_text_when_every_corner_holds_at_the_top():
    bounds = {"tt": study.Bound(20.0, None), "ss_cold": study.Bound(20.0, None)}
    assert study.least_text(bounds) == "mu_min stays above 1 up to 20 pH at every corner."


def test_tables_refuse_a_missing_run():
    results = {("baseline", "sparam", "tt"): {"rejection_db": 40.97, "s21_min_db": 17.97}}
    with pytest.raises(study.StudyError, match="notch_capacitance_x0.9, sparam at tt"):
        study.case_tables("notch", results)


def test_tables_show_each_planned_figure():
    results = {(name, "sparam", "tt"): {"rejection_db": rejection, "s21_min_db": 18.0}
               for name, rejection in (("baseline", 40.97), ("notch_capacitance_x0.9", 32.44),
                                       ("notch_capacitance_x1.1", -36.9))}
    lines = study.case_tables("notch", results)
    assert lines[0] == "| case | corner | sparam.rejection_db | sparam.s21_min_db |"
    assert "| notch_capacitance_x1.1 | tt | -36.9 | 18 |" in lines


def test_returns_table_keeps_the_two_mu_benches_apart():
    columns = study.table_groups("returns")[("ff_cold",)]
    assert columns == [("sparam", "mu_min"), ("mu_ground", "mu_min")]


def test_every_case_name_has_one_set_of_edits():
    runs, edits = study.planned_runs()
    assert edits["bypass_returns_x2"] == study.BYPASS_RETURNS_X2
    assert runs["baseline", "sparam", "ff_cold"] >= {"mu_min", "rejection_db", "s11_max_db"}


def write_sweep(path, factor):
    """A flat S21 of 4 scaled by factor, with S11, S12 and S22 of zero."""
    path.parent.mkdir(parents=True, exist_ok=True)
    frequency = 1e9 + 0.1e9 * np.arange(991)
    lines = ["frequency s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im"]
    lines += [f"{value:.10e} 0.0e+00 0.0e+00 {4 * factor:.10e} 0.0e+00 0.0e+00 0.0e+00 0.0e+00 0.0e+00"
              for value in frequency]
    path.write_text("\n".join(lines) + "\n")


EDGE_PH = {"tt": 5.0, "ss_cold": 7.0, "ss_hot": 3.0, "ff_cold": 9.0}


def fake_run_bench(bench, corner, out, root, config=None):
    """Figures of a fake circuit whose mu_min falls through 1 at EDGE_PH."""
    if corner in study.CROSSING_NAMES:
        assert config == study.CROSSED_CONFIG
        assert f'name = "{corner}"' in (root / config).read_text()
        return {"s21_min_db": 9.5}
    assert config is None
    if root.name == "coil_capacitance_x1.5" and (bench, corner) == ("noise", "ss_hot"):
        raise study.RunError("noise ss_hot: ngspice: Error: stub")
    lcommon = (root / study.ENVIRONMENT).read_text().rsplit(" ", 1)[1].strip().rstrip("p")
    figures = {"mu_min": 1 + (EDGE_PH[corner] - float(lcommon)) / 100, "rejection_db": 30.0, "s21_min_db": 15.0,
               "s11_max_db": -10.0, "nf_max_db": 3.0, "transfer_band_db": -30.0, "ring_ratio": 0.001,
               "imbalance_db": 1.0, "ip1db_24": -24.0 - EDGE_PH[corner] / 10, "ip1db_60": -19.0}
    if bench == "sparam":
        factor = float(re.search(r"(?m)^ireference vcc reference (\S+)u$",
                                 (root / study.ENVIRONMENT).read_text()).group(1)) / 350
        figures.update(ic1_ma=3.6 * factor, ic2_ma=3.7 * factor)
        write_sweep(study.sweep_path(root, bench, corner), factor)
    if bench == "settling":
        level = re.search(r"(?m)^let level = (\S+)$", (root / "benches" / "settling.sp").read_text()).group(1)
        figures = {"drop_early_db": 1.0, "drop_model_db": 0.9, "drop_settled_db": -float(level) / 20, "ic1_early_ma": 3.6,
                   "ic1_settled_ma": 3.7, "ic2_early_ma": 4.5, "ic2_settled_ma": 4.6}
    if bench == "intermodulation":
        figures = {"iip3_24": -17.6 + EDGE_PH[corner] / 10, "iip3_60": -9.7}
    if bench == "intermodulation_in_band":
        figures = {"iip3_24": -13.4 + EDGE_PH[corner] / 10, "iip3_60": -9.5, "im3_slope_24": 3.0, "im3_slope_60": 2.9}
    if bench == "desense":
        figures = {name: level - EDGE_PH[corner] / 10 for name, level in DESENSE_LEVELS.items()}
        figures.update({f"{name}_slope": 0.25 for name in DESENSE_LEVELS})
    if bench == "desense_settling":
        figures = fake_desense_settling((root / "benches" / "desense_settling.sp").read_text())
    return figures


DESENSE_LEVELS = {"desense_24_by_60": -22.0, "desense_60_by_24": -28.0, "desense_by_40": -14.0}
# settled drops of the fake at 24 and 61 GHz, each tone's early drop 1 dB
SETTLED_DROPS = {"24": 0.5, "61": 0.8}


def fake_desense_settling(deck):
    """Figures of the deck's figure and level, with 24 GHz as the blocker's own source where it is one."""
    figure = re.search(r"(?m)^set figure = (\S+)$", deck).group(1)
    blocker = re.search(r"(?m)^set blocker = vtone(\S+)$", deck).group(1)
    assert re.search(r"(?m)^set blocker_hz = (\S+)$", deck).group(1) == f"{blocker}g"
    found = {"blocker_dbm": float(re.search(r"(?m)^set level = (\S+)$", deck).group(1))}
    tones = [tone for tone in SETTLED_DROPS if tone != blocker]
    for tone in tones:
        found.update({f"drop_early_{tone}_db": 1.0, f"drop_settled_{tone}_db": SETTLED_DROPS[tone]})
    found["drop_settled_db"] = max(SETTLED_DROPS[tone] for tone in tones)
    assert figure in DESENSE_LEVELS
    return found


@pytest.fixture
def fake_study(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "STUDY_DIR", tmp_path / "study")
    monkeypatch.setattr(study, "DOCUMENT", tmp_path / "studies.md")
    monkeypatch.setattr(study, "run_bench", fake_run_bench)
    return tmp_path


def test_main_names_the_failed_case_bench_and_corner(fake_study, capsys):
    assert study.main() == 1
    assert "case coil_capacitance_x1.5, noise at ss_hot failed" in capsys.readouterr().err
    assert not (fake_study / "studies.md").exists()


def test_main_writes_the_ground_search(fake_study, monkeypatch):
    cases = [case for case in study.CASES if case.name != "coil_capacitance_x1.5"]
    monkeypatch.setattr(study, "CASES", cases)
    assert study.main() == 0
    document = (fake_study / "studies.md").read_text()
    assert "| tt | 4.92 pH | 1.001 |" in document
    assert "| ff_cold | 8.98 pH | 1 |" in document
    assert "The least over the corners is 2.97 pH, at ss_hot." in document
    # the crossed corner from the copy's crossed configuration
    assert "| block_60f | hbt_wcs_passives_bcs_hot | 9.5 |" in document
    # each settling run at the level that its corner's compression run found
    assert "| ss_cold | -24.70 | 1.000 | 0.900 | 1.235 | 3.600 | 3.700 | 4.500 | 4.600 |" in document
    # 20 log 1.1 against the baseline's sweep at the same corner
    assert "| iref_x1.1 | ss_hot | 3.96 | 4.07 | 1.100 | 0.828 |" in document
    assert "| baseline | tt | 3.6 | 3.7 | 1.000 | 0.000 |" in document
    # each pair's intercepts side by side
    assert "| baseline | ss_hot | -17.3 | -13.1 | -9.7 | -9.5 | 3 | 2.9 |" in document
    # each desense figure held at its own corner's level, the settled figure 0.2 dB / 0.25 higher
    assert "| ff_cold | desense_60_by_24 | -28.90 |  |  | 1.000 | 0.800 | 0.250 | -28.10 |" in document
    assert "| ss_cold | desense_24_by_60 | -22.70 | 1.000 | 0.500 |  |  | 0.250 | -20.70 |" in document
    assert "| tt | desense_by_40 | -14.50 | 1.000 | 0.500 | 1.000 | 0.800 | 0.250 | -13.70 |" in document
    assert document.startswith("Generated by `make studies` (benches/study.py)")
    assert "From `python3 benches/study.py" not in document


def test_one_study_keeps_the_others_as_they_stand(fake_study, monkeypatch):
    monkeypatch.setattr(study, "CASES", [case for case in study.CASES if case.name != "coil_capacitance_x1.5"])
    assert study.main() == 0
    whole = (fake_study / "studies.md").read_text()
    monkeypatch.setattr(study, "run_bench", fake_in_band)
    assert study.main(["in_band"]) == 0
    document = (fake_study / "studies.md").read_text()
    old, new = study.sections(whole), study.sections(document)
    assert list(new) == list(old)
    title = study.STUDIES["in_band"][0]
    for name in old:
        if name != title:
            assert new[name] == old[name], name
    assert new[title][0] == ("From `python3 benches/study.py in_band`, a run of Intermodulation inside the "
                             "bands alone.")
    assert "| baseline | tt | -15.1 | -10.9 | -9.7 | -9.5 | 3 | 2.9 |" in new[title]
    assert document.startswith("Generated by benches/study.py from runs with the extracted core, by `make studies` "
                               "where a section names no run of its own.")
    # runs of the other studies again leave the in-band section as the last run wrote it
    monkeypatch.setattr(study, "run_bench", fake_run_bench)
    assert study.main(["ground"]) == 0
    assert study.sections((fake_study / "studies.md").read_text())[title] == new[title]


def fake_in_band(bench, corner, out, root, config=None):
    assert bench in ("intermodulation", "intermodulation_in_band")
    figures = fake_run_bench(bench, corner, out, root, config)
    return {name: value + 2 if name.startswith("iip3_24") else value for name, value in figures.items()}


def test_one_study_needs_the_others_in_the_document(fake_study, capsys):
    (fake_study / "studies.md").write_text("# Studies\n\n## Route inductance\n\n| case |\n")
    assert study.main(["in_band"]) == 1
    assert "has no section Notch capacitor corners" in capsys.readouterr().err
    assert not (fake_study / "study").exists()


def test_unknown_study_is_refused(capsys):
    with pytest.raises(SystemExit):
        study.parse_arguments(["in_band", "inband"])
    assert "no study inband" in capsys.readouterr().err


def test_sections_drop_the_blank_lines_at_either_end():
    text = "Generated\n\n# Studies\n\nintro\n\n## One\n\n| a |\n|---|\n\n| b |\n\n## Two\n\ntext\n"
    assert study.sections(text) == {"One": ["| a |", "|---|", "", "| b |"], "Two": ["text"]}


@pytest.mark.parametrize("name", study.DESENSE_NAMES)
def test_desense_edits_set_the_real_deck(name):
    text = (ROOT / study.DESENSE_SETTLING).read_text()
    for edit in study.desense_edits(name, -14.8312):
        text = study.substitute(text, edit.pattern, edit.change, edit.count)
    _, _, blocker = study.DESENSE_SEARCHES[name]
    assert f"\nset figure = {name}\n" in text
    assert f"\nset blocker = vtone{blocker / 1e9:g}\n" in text
    assert f"\nset blocker_hz = {blocker / 1e9:g}g\n" in text
    assert "\nset level = -14.831\n" in text
    assert re.search(rf"(?m)^v{f'tone{blocker / 1e9:g}'} \S+ \S+ dc 0 sin\(0 0 {blocker / 1e9:g}g\)$", text)


@pytest.mark.parametrize("level, drop, slope, expected", [(-14.0, 0.8, 0.25, -13.2), (-14.0, 1.2, 0.25, -14.8),
                                                          (-28.0, 0.5, 0.5, -27.0)])
def test_settled_level_moves_by_the_drop_over_the_slope(level, drop, slope, expected):
    assert study.settled_level(level, drop, slope) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("slope", [0.0, -0.2])
def test_settled_level_refuses_a_slope_that_does_not_rise(slope):
    with pytest.raises(study.StudyError, match="does not rise"):
        study.settled_level(-14.0, 0.8, slope)


def test_desense_settling_refuses_a_blocker_off_its_level(fake_study, monkeypatch):
    monkeypatch.setattr(study, "run_bench", lambda *arguments, **options: {
        "blocker_dbm": -14.5, "drop_settled_db": 0.8, "drop_early_24_db": 1.0, "drop_settled_24_db": 0.8})
    with pytest.raises(study.StudyError, match="blocker at -14.50 dBm, not -14.00 dBm"):
        study.settle_desense("tt", "desense_24_by_60", -14.0, 0.25)
