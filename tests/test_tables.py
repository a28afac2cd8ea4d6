"""Result tables rendered from a signoff values file."""

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import tables  # noqa: E402


def rendered(values="values.csv"):
    return tables.render(tables.tomllib.loads((CASES / "tables.toml").read_text())["spec"],
                         tables.read_values(CASES / values))


def test_corner_row_keeps_each_corner_in_its_column():
    line = next(line for line in rendered().splitlines() if line.startswith("| gain |"))
    assert line == "| gain | ≥ 9 | dB | schematic | 12.5 |  | 9.5 |  |"


def test_mismatch_range_is_least_and_greatest_whatever_the_order():
    line = next(line for line in rendered().splitlines() if line.startswith("| gain_mismatch |"))
    assert line.endswith("| schematic | 3 | 10 | 13 |")


def test_block_replaces_only_the_marked_part():
    text = f"head\n{tables.BEGIN}\nstale text\n{tables.END}\ntail\n"
    assert tables.replace_block(text, "new", "doc") == "head\nnew\ntail\n"


def test_document_without_block_fails():
    with pytest.raises(SystemExit):
        tables.replace_block("no block here", "new", "doc")


def test_missing_values_file_fails():
    with pytest.raises(SystemExit, match="absent.csv"):
        tables.read_values(CASES / "absent.csv")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        rendered("values_garbled.csv")


def test_document_without_block_is_left_untouched(tmp_path):
    document = tmp_path / "notes.md"
    document.write_text("no block here\n")
    with pytest.raises(SystemExit):
        tables.main([str(document), "--run", str(RUN), "--config", str(RUN / "summary.toml")])
    assert document.read_text() == "no block here\n"


def test_netlist_line_names_the_drawn_cells():
    rows = tables.tomllib.loads((CASES / "tables.toml").read_text())["spec"]
    values = tables.read_values(CASES / "values.csv")
    assert "Netlist: schematic." in tables.render(rows, values)
    text = tables.render(rows, values, ["lna_core"], "signoff/lna2460.toml")
    assert "From `signoff run signoff/lna2460.toml`. Netlist: lna_core extracted from the drawing" in text


def test_source_names_the_model_apart_from_the_transistors():
    assert tables.source_text({"figure": "sparam.s21_min_db"}, ["lna_core"]) == "extracted"
    assert tables.source_text({"figure": "sparam.s21_min_db"}, []) == "schematic"
    assert tables.source_text({"figure": "model.model_gain_24_db"}, ["lna_core"]) == "model"
    assert tables.source_text({"figure": "model.gain_error_24_db"}, ["lna_core"]) == "model against extracted"



# Worst corner

RUN = CASES / "run"
MIN_ROW = {"name": "gain", "min": 9}
MAX_ROW = {"name": "noise", "max": 7}
BOTH_ROW = {"name": "bias", "min": 0.95, "max": 1.05}


def at_corners(numbers):
    return {corner: (number, "schematic") for corner, number in zip(tables.CORNERS, numbers)}


@pytest.mark.parametrize("row, numbers, worst", [
    (MIN_ROW, (12.5, 13.5, 9.5, 11.0), ("ss_hot", 9.5)),
    (MIN_ROW, (9.5, 11.0, 12.5, 13.5), ("tt", 9.5)),
    (MIN_ROW, (12.5, 8.0, 9.5, 11.0), ("ss_cold", 8.0)),
    (MAX_ROW, (3.5, 3.2, 5.2, 2.4), ("ss_hot", 5.2)),
    (MAX_ROW, (5.2, 2.4, 3.5, 3.2), ("tt", 5.2)),
    (MAX_ROW, (3.5, 7.5, 6.9, 2.4), ("ss_cold", 7.5)),
    # both bounds, the nearer bound on either side
    (BOTH_ROW, (1.006, 0.97, 1.02, 1.007), ("ss_cold", 0.97)),
    (BOTH_ROW, (1.006, 1.02, 0.97, 1.007), ("ss_hot", 0.97)),
    (BOTH_ROW, (1.006, 0.98, 1.04, 1.007), ("ss_hot", 1.04)),
    (BOTH_ROW, (1.006, 1.04, 0.98, 1.007), ("ss_cold", 1.04)),
    (BOTH_ROW, (1.07, 0.955, 1.0, 1.0), ("tt", 1.07)),
])
def test_worst_corner_is_nearest_the_limit_or_beyond_it(row, numbers, worst):
    assert tables.worst(row, at_corners(numbers)) == worst


@pytest.mark.parametrize("numbers, worst", [((11.0, 10.0, 13.0), "tt sample 2"), ((10.0, 13.0, 11.0), "tt sample 1")])
def test_worst_sample(numbers, worst):
    row = {**MIN_ROW, "samples": 3}
    found = {f"tt sample {number}": (value, "schematic") for number, value in enumerate(numbers, 1)}
    assert tables.worst(row, found) == (worst, 10.0)


def test_single_corner_row_needs_that_corner_alone():
    row = {**MAX_ROW, "corners": ["tt"]}
    assert tables.worst(row, {"tt": (3.0, "schematic")}) == ("tt", 3.0)
    with pytest.raises(SystemExit):
        tables.worst(row, {"tt": (3.0, "schematic"), "ss_hot": (4.0, "schematic")})


@pytest.mark.parametrize("row, found", [
    (MIN_ROW, {}),
    (MIN_ROW, {corner: (12.0, "schematic") for corner in tables.CORNERS[:3]}),
    (MIN_ROW, {**at_corners((12.0, 12.0, 12.0, 12.0)), "ss_warm": (12.0, "schematic")}),
    ({**MIN_ROW, "samples": 3}, {"tt sample 1": (12.0, "schematic"), "tt sample 2": (12.0, "schematic")}),
    ({**MIN_ROW, "samples": 2}, {"tt sample 1": (12.0, "schematic"), "tt": (12.0, "schematic")}),
    ({"name": "gain"}, at_corners((12.0, 12.0, 12.0, 12.0))),
], ids=["no values", "corner missing", "unknown corner", "sample missing", "corner among samples", "no limit"])
def test_worst_of_incomplete_row_fails(row, found):
    with pytest.raises(SystemExit):
        tables.worst(row, found)


AT_ROW = {**MAX_ROW, "figure": "standby.vcc_na", "at": {"temp": [-40, 85], "vdd": [1.4, 1.6]}}


def at_points(high_point):
    """Values of AT_ROW at every corner, 2 everywhere but 6 at one point of ss_hot."""
    found = {}
    for corner in tables.CORNERS:
        for temp in ("-40", "85"):
            for vdd in ("1.4", "1.6"):
                where = f"{corner} temp={temp} vdd={vdd}"
                found[where] = (6.0 if where == f"ss_hot {high_point}" else 2.0, "extracted")
    return found


@pytest.mark.parametrize("high_point", ["temp=85 vdd=1.6", "temp=-40 vdd=1.4"])
def test_row_with_an_at_table_gives_its_worst_point(high_point):
    assert tables.worst(AT_ROW, at_points(high_point)) == (f"ss_hot {high_point}", 6.0)
    lines = tables.corner_table([AT_ROW], {"noise": at_points(high_point)}, ["lna_core"])
    assert lines[-1] == "| noise | ≤ 7 |  | extracted | 2 | 2 | 6 | 2 |"


def test_row_with_an_at_table_needs_every_point():
    found = at_points("temp=85 vdd=1.6")
    del found["tt temp=-40 vdd=1.6"]
    with pytest.raises(SystemExit):
        tables.worst(AT_ROW, found)
    with pytest.raises(SystemExit):
        tables.worst(AT_ROW, {**at_points("temp=85 vdd=1.6"), "tt": (2.0, "extracted")})


def summary_rows():
    return tables.tomllib.loads((RUN / "summary.toml").read_text())["spec"]


def test_summary_gives_each_row_once_with_its_worst():
    text = tables.render_summary(summary_rows(), tables.read_values(RUN / "values.csv"), ["lna_core"],
                                 "signoff/lna2460.toml")
    lines = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert lines == [
        "| gain | ≥ 9 | dB | extracted | ss_hot | 9.5 |",
        "| noise | ≤ 7 | dB | extracted | ss_hot | 5.2 |",
        "| bias | ≥ 0.95 and ≤ 1.05 |  | extracted | ss_cold | 0.97 |",
        "| power | ≤ 24 | mW | extracted | tt | 11.5 |",
        "| rejection_30 (stretch) | ≥ 30 | dB | extracted | ff_cold | 35.8 |",
        "| gain_mismatch | ≥ 9 | dB | extracted | tt sample 2 | 10 |",
    ]
    assert "From `signoff run signoff/lna2460.toml`. Netlist: lna_core extracted" in text


VALUE_FAULTS = {
    "not a number": lambda text: text.replace("gain,ss_hot,9.5", "gain,ss_hot,9.5.0"),
    "nan": lambda text: text.replace("gain,ss_hot,9.5", "gain,ss_hot,nan"),
    "empty value": lambda text: text.replace("gain,ss_hot,9.5", "gain,ss_hot,"),
    "short line": lambda text: text.replace("noise,tt,3.5,dB,schematic", "noise,tt"),
    "no header": lambda text: text.split("\n", 1)[1],
    "given twice": lambda text: text + "gain,tt,12.5,dB,schematic\n",
    "corner missing": lambda text: text.replace("bias,ff_cold,1.007,,schematic\n", ""),
    "row missing": lambda text: "".join(line for line in text.splitlines(keepends=True)
                                        if not line.startswith("noise,")),
    "empty file": lambda text: "",
}


@pytest.mark.parametrize("fault", VALUE_FAULTS)
def test_garbled_or_missing_value_fails(tmp_path, fault):
    path = tmp_path / "values.csv"
    path.write_text(VALUE_FAULTS[fault]((RUN / "values.csv").read_text()))
    with pytest.raises(SystemExit, match="tables.py: "):
        tables.render_summary(summary_rows(), tables.read_values(path))


# S22 from the run's sparam folders

def test_s22_of_each_corner_and_band():
    figures = tables.read_bench_table(RUN)
    assert figures["ss_cold"] == {"s22_24_db": -4.75, "s22_60_db": -8.125}
    assert figures["ff_cold"] == {"s22_24_db": -12.25, "s22_60_db": -3.375}
    lines = tables.render_bench_table(figures, ["lna_core"], "signoff/lna2460.toml").splitlines()
    assert "| S22, highest over 23.5 to 24.5 GHz (dB) | -10.5 | -4.75 | -6 | -12.25 |" in lines
    assert "| S22, highest over 59 to 61 GHz (dB) | -7.25 | -8.125 | -5.5 | -3.375 |" in lines
    assert ("From the sparam bench of `signoff run signoff/lna2460.toml`, with lna_core extracted from the "
            "drawing and every other cell schematic.") in lines


def copy_run(folder):
    shutil.copytree(RUN, folder)
    return folder / "sparam" / "ss_hot" / "post.log"


POST_FAULTS = {
    "missing post.log": lambda text: None,
    "figure missing": lambda text: text.replace("s22_60_db = -5.5000\n", ""),
    "garbled number": lambda text: text.replace("-5.5000", "-5.5o00"),
    "empty number": lambda text: text.replace("s22_24_db = -6.0000", "s22_24_db = "),
    "nan": lambda text: text.replace("-6.0000", "nan"),
    "given twice": lambda text: text + "s22_24_db = -2.0000\n",
    "failed post": lambda text: "figures.py: sparam.dat: file is missing\n",
    "not text": lambda text: b"\xff\xfe",
}


@pytest.mark.parametrize("fault", POST_FAULTS)
def test_garbled_or_missing_s22_fails(tmp_path, fault):
    path = copy_run(tmp_path / "run")
    text = POST_FAULTS[fault](path.read_text())
    if text is None:
        path.unlink()
    elif isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    with pytest.raises(SystemExit, match="ss_hot/post.log"):
        tables.read_bench_table(tmp_path / "run")


# make datasheet

def documents(folder):
    datasheet = folder / "datasheet.md"
    readme = folder / "README.md"
    datasheet.write_text(f"head\n{tables.BEGIN}\nstale text\n{tables.END}\nmiddle\n{tables.S22_BEGIN}\nstale text\n"
                         f"{tables.S22_END}\n{tables.LARGE_BEGIN}\nstale text\n{tables.LARGE_END}\n"
                         f"{tables.MODEL_BEGIN}\nstale text\n{tables.MODEL_END}\n"
                         f"{tables.MODES_BEGIN}\nstale text\n{tables.MODES_END}\n"
                         f"{tables.MODEL_MODES_BEGIN}\nstale text\n{tables.MODEL_MODES_END}\n")
    readme.write_text(f"lna2460\n{tables.SUMMARY_BEGIN}\nstale text\n{tables.SUMMARY_END}\ntail\n")
    return datasheet, readme


def make_datasheet(run, datasheet, readme):
    return tables.main(["--run", str(run), "--config", str(RUN / "summary.toml"), "--readme", str(readme),
                        str(datasheet)])


def test_datasheet_and_readme_get_their_blocks(tmp_path):
    datasheet, readme = documents(tmp_path)
    assert make_datasheet(RUN, datasheet, readme) == 0
    text = datasheet.read_text()
    assert text.startswith("head\n" + tables.BEGIN) and "\nmiddle\n" in text and "stale text" not in text
    assert "| gain | ≥ 9 | dB | schematic | 12.5 | 13.5 | 9.5 | 11 |" in text
    assert "| S22, highest over 59 to 61 GHz (dB) | -7.25 | -8.125 | -5.5 | -3.375 |" in text
    assert "| Output at 1 dB compression, 61 GHz (dBm) | -2.15 | -3.69 | -6.02 | 0.36 |" in text
    assert "From the compression and intermodulation benches of `signoff run" in text
    assert "| Gain at 60 GHz (dB) | 17.8 | 17.34 | 12.51 | 19.83 |" in text
    assert "| iref pin in standby, iref on (V) | 0.46 | 0.47 | 0.48 | 0.49 |" in text
    assert "| Stage 2 current in low power (mA) | 1.83 | 1.84 | 1.85 | 1.86 |" in text
    assert "| S21 at 60 GHz in standby (dB) | -79.6 | -71.7 | -67.6 | -96.7 |" in text
    text = readme.read_text()
    assert text.startswith("lna2460\n") and text.endswith("\ntail\n") and "stale text" not in text
    assert "| gain | ≥ 9 | dB | schematic | ss_hot | 9.5 |" in text


@pytest.mark.parametrize("fault", ["values", "s22", "large signal", "model", "modes", "readme block"])
def test_failed_input_leaves_both_documents_untouched(tmp_path, fault):
    datasheet, readme = documents(tmp_path)
    copy_run(tmp_path / "run")
    if fault == "values":
        (tmp_path / "run" / "values.csv").unlink()
    elif fault == "s22":
        (tmp_path / "run" / "sparam" / "tt" / "post.log").write_text("s22_24_db = -3.0\n")
    elif fault == "large signal":
        (tmp_path / "run" / "intermodulation" / "ss_hot" / "post.log").unlink()
    elif fault == "model":
        log = tmp_path / "run" / "model" / "ff_cold" / "command.log"
        log.write_text(log.read_text().replace("model_nf_60_db = 3.8000", "model_nf_60_db = nan"))
    elif fault == "modes":
        (tmp_path / "run" / "standby" / "ss_cold" / "post.log").write_text("wakeup_ns = 126.0000\n")
    else:
        readme.write_text("no block here\n")
    before = datasheet.read_text(), readme.read_text()
    with pytest.raises(SystemExit):
        make_datasheet(tmp_path / "run", datasheet, readme)
    assert (datasheet.read_text(), readme.read_text()) == before


def test_bench_table_text_names_three_benches_in_a_list():
    figures = (("model", "a", "A"), ("model_compression_24", "b", "B"), ("model_compression_61", "c", "C"))
    assert tables.bench_table_text((), "x.toml", figures).startswith(
        "From the model, model_compression_24 and model_compression_61 benches of `signoff run x.toml`")
    assert tables.bench_table_text((), "", figures[:1]) == "From the model bench, with every cell schematic."
