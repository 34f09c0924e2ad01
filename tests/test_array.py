from pathlib import Path

import numpy as np
import pytest

from grest import array
from rawwriter import pulse, write_ascii_raw

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9
VDD = 1.8
MID = 0.45
RELEASES = [5, 61, 117]
RECAL_RESET = 224
# refresh windows in cycles as the sequencer opens them: rise, cell, setpoint
WINDOWS = [(177, 0, 0.2), (187, 1, 0.7), (197, 2, 0.325), (207, 0, 0.2), (217, 1, 0.325),
           (284, 1, 0.325), (294, 2, 0.7), (304, 0, 0.2)]
END = 304.2
# a bump on each held output while another cell samples
BUMPS = [219, 199, 209]
TAIL = 0.5e-3


def array_waveforms(errors, moves, cycles=(55, 55, 55), recal_cycles=55, end=END):
    """Start-up, two rounds with cell 1 recalibrated in the second, and round 3's first window."""
    steps = np.arange(0, end * PERIOD, 2.5e-9)
    time = np.unique(np.concatenate([steps, [end * PERIOD]]))
    cycle = time / PERIOD
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD)}

    # the line reaches each setpoint only after its window opens, so a swapped edge reads the old one
    dac = np.full_like(time, MID)
    for rise, _, setpoint in WINDOWS:
        dac[cycle >= rise + 1] = setpoint
    dac[(cycle >= RECAL_RESET) & (cycle < 285)] = MID
    vectors["v(dac)"] = dac

    for cell in range(3):
        release = RELEASES[cell]
        rstn = np.where(cycle >= release, VDD, 0.0)
        done = np.where(cycle >= release + cycles[cell], VDD, 0.0)
        sample = pulse(cycle, release + 2, release + 7, VDD) + pulse(cycle, release + 11, release + 12, VDD)
        vout = np.full_like(time, MID + 0.012)
        if cell == 1:
            rstn[(cycle >= RECAL_RESET) & (cycle < RECAL_RESET + 1)] = 0.0
            done[(cycle >= RECAL_RESET) & (cycle < RECAL_RESET + 1 + recal_cycles)] = 0.0
            sample += pulse(cycle, RECAL_RESET + 3, RECAL_RESET + 8, VDD)
            vout[cycle >= RECAL_RESET] = MID + 0.005
        for rise, owner, setpoint in WINDOWS:
            if owner != cell:
                continue
            fall = rise + 5
            sample += pulse(cycle, rise, fall, VDD)
            vout[(cycle >= rise) & (cycle < fall)] = dac[(cycle >= rise) & (cycle < fall)]
            holding = cycle >= fall
            if cell == 1 and rise < RECAL_RESET:
                holding &= cycle < RECAL_RESET
            vout[holding] = setpoint + errors[cell] + TAIL * np.exp(-(time[holding] - fall * PERIOD) / 20e-9)
        vout += moves[cell] * np.clip(1 - np.abs(cycle - BUMPS[cell]), 0, None)
        vectors.update({f"v(vout{cell})": vout, f"v(sample{cell})": sample, f"v(rstn{cell})": rstn,
                        f"v(done{cell})": done})
    return vectors


def run(tmp_path, vectors, capsys, *extra):
    path = write_ascii_raw(tmp_path / "array.raw", vectors)
    code = array.main([str(path), *extra])
    printed = capsys.readouterr().out
    return code, dict((name.strip(), float(value)) for name, value in (line.split("=") for line in printed.splitlines()))


def test_known_figures(tmp_path, capsys):
    vectors = array_waveforms([0.5e-3, -1.7e-3, 0.3e-3], [0.2e-3, 0.9e-3, -0.4e-3], cycles=(55, 56, 55), recal_cycles=57)
    code, figures = run(tmp_path, vectors, capsys)
    assert code == 0
    assert figures["held_error_mv"] == pytest.approx(1.7, abs=1e-3)
    assert figures["error_cell0_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["error_cell1_mv"] == pytest.approx(-1.7, abs=1e-3)
    assert figures["error_cell2_mv"] == pytest.approx(0.3, abs=1e-3)
    assert figures["move_mv"] == pytest.approx(0.9, abs=1e-3)
    assert figures["move_cell0_mv"] == pytest.approx(0.2, abs=1e-3)
    assert figures["move_cell2_mv"] == pytest.approx(0.4, abs=1e-3)
    assert figures["cal_cycles"] == 57
    assert figures["cal_cycles_cell0"] == 55
    assert figures["cal_cycles_cell1"] == 57


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_in_either_order(tmp_path, capsys, order):
    errors = np.array([-1.9e-3, 0.1e-3, 0.4e-3])[order]
    moves = np.array([1.2e-3, 0.1e-3, 0.3e-3])[order]
    cycles = tuple(np.array([58, 55, 56])[order])
    code, figures = run(tmp_path, array_waveforms(errors, moves, cycles=cycles), capsys)
    assert code == 0
    assert figures["held_error_mv"] == pytest.approx(1.9, abs=1e-3)
    assert figures["move_mv"] == pytest.approx(1.2, abs=1e-3)
    assert figures["cal_cycles"] == 58


def test_unfinished_calibration_fails(tmp_path, capsys):
    vectors = array_waveforms([0] * 3, [0] * 3)
    vectors["v(done2)"][:] = 0.0
    code, _ = run(tmp_path, vectors, capsys)
    assert code == 1


def test_run_ending_with_the_last_round_fails(tmp_path, capsys):
    code, _ = run(tmp_path, array_waveforms([0] * 3, [0] * 3, end=303), capsys)
    assert code == 1


def test_wrong_round_count_fails(tmp_path, capsys):
    code, _ = run(tmp_path, array_waveforms([0] * 3, [0] * 3), capsys, "--rounds", "3")
    assert code == 1


def test_missing_vector_fails(tmp_path, capsys):
    vectors = array_waveforms([0] * 3, [0] * 3)
    del vectors["v(rstn1)"]
    code, _ = run(tmp_path, vectors, capsys)
    assert code == 1


def test_garbled_file_fails():
    assert array.main([str(CASES / "garbled_raw.txt")]) == 1


def test_missing_file_fails(tmp_path):
    assert array.main([str(tmp_path / "absent.raw")]) == 1
