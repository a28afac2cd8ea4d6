"""Wide-line spacing (layout/spacing.py) on known shapes, on the drawn core and on a planted bug."""

import os
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import spacing  # noqa: E402

ENVIRONMENT = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "ihp-sg13g2", "libs.tech", "klayout"))


def write(path, boxes):
    """A cell lna_core with (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    top = layout.create_cell("lna_core")
    for name, *corners in boxes:
        top.shapes(layout.layer(*spacing.METALS[name])).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def draw(layout, folder):
    output = folder / "lna_core.gds"
    result = subprocess.run(["klayout", "-zz", "-r", str(layout / "core.py"), "-rd", f"output={output}"],
                            capture_output=True, text=True, timeout=120, env=ENVIRONMENT)
    assert result.returncode == 0 and output.exists(), result.stderr
    return str(output)


def test_kit_rules_are_read():
    rules = spacing.kit_rules()
    assert rules["Mn.e"] == (0.24, 0.39, 1.0)
    assert rules["M1.e"] == (0.22, 0.3, 1.0)
    assert rules["Mn.f"] == (0.6, 10.0, 10.0)


def test_two_wide_lines_too_close_are_found(tmp_path):
    # The kit's deck passes this pair, as each line's wide copy shields it.
    path = write(tmp_path / "pair.gds", [("Metal2", 0, 0, 18.5, 1.555), ("Metal2", 0, 1.785, 18.5, 7.0)])
    assert spacing.violations(path) == [("M2.e", 9.25, 1.67, 0.23)]
    path = write(tmp_path / "apart.gds", [("Metal2", 0, 0, 18.5, 1.555), ("Metal2", 0, 1.795, 18.5, 7.0)])
    assert spacing.violations(path) == []


def test_narrow_line_beside_a_wide_one_in_either_order(tmp_path):
    below = write(tmp_path / "below.gds", [("Metal3", 0, 0, 5, 0.3), ("Metal3", 0, 0.53, 5, 2.0)])
    above = write(tmp_path / "above.gds", [("Metal3", 0, 0, 5, 1.47), ("Metal3", 0, 1.7, 5, 2.0)])
    assert spacing.violations(below) == [("M3.e", 2.5, 0.415, 0.23)]
    assert spacing.violations(above) == [("M3.e", 2.5, 1.585, 0.23)]
    narrow = write(tmp_path / "narrow.gds", [("Metal3", 0, 0, 5, 0.3), ("Metal3", 0, 0.53, 5, 0.83)])
    assert spacing.violations(narrow) == []


def test_run_must_be_longer_than_the_rule(tmp_path):
    # the wide line's run beside the other is 1.0 um, then 1.2 um
    short = write(tmp_path / "short.gds", [("Metal4", 0, 0, 1.0, 2.0), ("Metal4", -2, 2.23, 3, 2.53)])
    long = write(tmp_path / "long.gds", [("Metal4", 0, 0, 1.2, 2.0), ("Metal4", -2, 2.23, 3, 2.53)])
    assert spacing.violations(short) == []
    assert spacing.violations(long) == [("M4.e", 0.6, 2.115, 0.23)]


def test_metal1_and_very_wide_rules(tmp_path):
    metal1 = write(tmp_path / "metal1.gds", [("Metal1", 0, 0, 5, 1.0), ("Metal1", 0, 1.21, 5, 1.5),
                                             ("Metal1", 10, 0, 15, 1.0), ("Metal1", 10, 1.23, 15, 1.5)])
    assert spacing.violations(metal1) == [("M1.e", 2.5, 1.105, 0.21)]
    plates = write(tmp_path / "plates.gds", [("Metal5", 0, 0, 12, 12), ("Metal5", 0, 12.5, 12, 24)])
    assert spacing.violations(plates) == [("M5.f", 6.0, 12.25, 0.5)]


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(spacing.SpacingError):
        spacing.violations(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream")
    with pytest.raises(spacing.SpacingError):
        spacing.violations(str(garbled))
    path = write(tmp_path / "other.gds", [("Metal2", 0, 0, 1, 1)])
    with pytest.raises(spacing.SpacingError):
        spacing.violations(path, cell="lna_other")
    with pytest.raises(spacing.SpacingError):
        spacing.kit_rules(str(tmp_path))


def test_drawn_core_keeps_wide_line_spacing(tmp_path):
    assert spacing.violations(draw(ROOT / "layout", tmp_path)) == []


def test_planted_node_bar_is_found(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "node_bar_space.patch")], cwd=tmp_path,
                   check=True)
    assert spacing.violations(draw(tmp_path / "layout", tmp_path)) == [("M2.e", 37.5, 20.885, 0.23), ("M2.e", 175.0, 20.885, 0.23)]
