"""Result tables rendered from a signoff values file."""

import pathlib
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
    text = f"head\n{tables.BEGIN}\nold\n{tables.END}\ntail\n"
    assert tables.replace_block(text, "new", "doc") == "head\nnew\ntail\n"


def test_document_without_block_fails():
    with pytest.raises(SystemExit):
        tables.replace_block("no block here", "new", "doc")


def test_missing_values_file_fails():
    with pytest.raises(FileNotFoundError):
        tables.read_values(CASES / "absent.csv")


def test_garbled_value_fails():
    with pytest.raises(SystemExit):
        rendered("values_garbled.csv")


def test_document_without_block_is_left_untouched(tmp_path):
    document = tmp_path / "notes.md"
    document.write_text("no block here\n")
    with pytest.raises(SystemExit):
        tables.main([str(document), "--values", str(CASES / "values.csv"),
                     "--config", str(CASES / "tables.toml")])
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

