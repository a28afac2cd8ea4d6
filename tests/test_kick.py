"""Tests of the kick bench's figures on synthetic records."""

import numpy as np
import pytest

from test_figures import figures, parse, run_cli, write_table

STEP = 0.25e-12
TIME = STEP * np.arange(4001)
# Peaks of |sin| at 200 GHz fall 1.25 ps into each window, so they are 700 ps apart.
RING_HZ = 200e9
PEAK_DISTANCE = 700e-12


def ringing(time_constant, amplitude=2e-3):
    return amplitude * np.exp(-TIME / time_constant) * np.sin(2 * np.pi * RING_HZ * TIME)


def write_record(folder, output, time=TIME):
    write_table(folder / "kick.dat", {"time": time, "rfout": output})


def kick(folder):
    result = run_cli("kick", folder)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# Known answers

def test_damped_ring(tmp_path):
    write_record(tmp_path, ringing(300e-12))
    found = kick(tmp_path)
    assert found["ring_ratio"] == pytest.approx(np.exp(-PEAK_DISTANCE / 300e-12), rel=0.02)
    assert found["ring_early_mv"] == pytest.approx(2 * np.exp(-101.25e-12 / 300e-12), rel=0.02)


def test_growing_ring(tmp_path):
    write_record(tmp_path, ringing(-500e-12, amplitude=1e-5))
    found = kick(tmp_path)
    assert found["ring_ratio"] > 1
    assert found["ring_ratio"] == pytest.approx(np.exp(PEAK_DISTANCE / 500e-12), rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_decaying_exponential(sign):
    # The peaks sit on the windows' first samples, 700 ps apart.
    table = {"time": TIME, "rfout": sign * 5e-3 * np.exp(-TIME / 100e-12)}
    found = figures.kick_figures(table)
    assert found["ring_ratio"] == pytest.approx(np.exp(-7.0), rel=1e-6)
    assert found["ring_early_mv"] == pytest.approx(5 * np.exp(-1.0), rel=1e-6)


def spikes(values):
    """Zero record with single-sample spikes, {time: volts}."""
    output = np.zeros(TIME.size)
    for time, value in values.items():
        output[int(round(time / STEP))] = value
    return {"time": TIME, "rfout": output}


@pytest.mark.parametrize("early, late", [(-2e-3, 0.5e-3), (0.5e-3, -2e-3)])
def test_peaks_only_inside_windows(early, late):
    # Larger spikes before the early window and between the windows must not count.
    table = spikes({50e-12: 9e-3, 150e-12: early / 4, 250e-12: early, 500e-12: 9e-3,
                    850e-12: late / 4, 950e-12: late})
    found = figures.kick_figures(table)
    assert found["ring_ratio"] == pytest.approx(abs(late / early), rel=1e-9)
    assert found["ring_early_mv"] == pytest.approx(abs(early) * 1e3, rel=1e-9)


# Faults

def garble(folder):
    path = folder / "kick.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[800] = lines[800].replace("e-", "x-", 1)
    path.write_text("".join(lines))


KICK_FAULTS = {
    "missing file": lambda folder: (folder / "kick.dat").unlink(),
    "garbled value": garble,
    "one data row": lambda folder: write_record(folder, np.array([1e-3]), time=np.array([0.0])),
    "record two steps short of 1 ns": lambda folder: write_record(folder, ringing(300e-12)[:-2], time=TIME[:-2]),
    "coarse step": lambda folder: write_record(folder, ringing(300e-12)[::4], time=TIME[::4]),
    "starts after the early window": lambda folder: write_record(folder, ringing(300e-12), time=TIME + 150e-12),
    "no response": lambda folder: write_record(folder, np.full(TIME.size, 0.5e-6)),
}


@pytest.mark.parametrize("fault", KICK_FAULTS)
def test_fault_prints_no_figure(tmp_path, fault):
    write_record(tmp_path, ringing(300e-12))
    KICK_FAULTS[fault](tmp_path)
    result = run_cli("kick", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    message = result.stderr.strip()
    assert "kick.dat" in message and len(message.splitlines()) == 1, message


def test_record_half_a_step_short_passes(tmp_path):
    # The record may fall short of 1 ns by up to one step.
    time = TIME.copy()
    time[-1] -= STEP / 2
    write_record(tmp_path, ringing(300e-12), time=time)
    assert kick(tmp_path)["ring_ratio"] < 0.1
