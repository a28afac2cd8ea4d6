"""Q of the lumped coil model where each coil works."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def quality():
    result = subprocess.run(["ngspice", "-b", "benches/coil.sp"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, check=True)
    found = dict(re.findall(r"^(q_\w+)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    return {name: float(value) for name, value in found.items()}


def test_dual_band_coil_has_q_15_in_both_bands(quality):
    assert quality["q_dual_24"] == pytest.approx(15, abs=0.05)
    assert quality["q_dual_60"] == pytest.approx(15, abs=0.05)


def test_dual_band_coil_peaks_between_bands(quality):
    assert quality["q_dual_40"] == pytest.approx(16.6, abs=0.1)


def test_notch_coil_has_q_15_at_40_ghz(quality):
    assert quality["q_notch_40"] == pytest.approx(15, abs=0.05)


def test_notch_coil_is_lossier_in_the_passbands(quality):
    for name in ("q_notch_24", "q_notch_60"):
        assert 13 <= quality[name] <= 14
