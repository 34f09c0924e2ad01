"""Held error, line coupling and calibration time of the three cells of the array bench."""

import argparse
import math
import sys

import numpy as np

from .rawfile import read_raw
from .waveform import MeasureError, check_vectors, crossings, report, value_at

CELLS = 3
NODES = ["time", "v(vdd)", "v(dac)"] + [
    f"v({node}{cell})" for cell in range(CELLS) for node in ("vout", "sample", "rstn", "done")
]

# A cell's setpoint is the DAC output as its last refresh window closes, and its held error is
# read 5 ns before the first refresh window of the round after the last one opens, so every cell
# has seen the line move away while it holds. A cell holds from 1.5 cycles after its sample
# falls, the last moment before the sequencer moves the line for the next slot, until 5 ns
# before its own next sample window or reset. Its move is the largest distance of vout from its
# value at the start of a hold, short kicks from the line's steps included. Holds that follow
# the calibration's last sample are left out, because the cell has no setpoint yet.
READ_BEFORE = 5e-9
HOLD_AFTER_FALL = 1.5


def logic_edges(vectors, name, direction):
    vdd = float(np.max(vectors["v(vdd)"]))
    return crossings(vectors["time"], vectors[name], 0.5 * vdd, direction)


def pulses(vectors, name):
    """(rise, fall) of every high pulse; the fall of a pulse still high at the end is inf."""
    rises = list(logic_edges(vectors, name, +1))
    falls = list(logic_edges(vectors, name, -1))
    events = sorted([(moment, +1) for moment in rises] + [(moment, -1) for moment in falls])
    if any(direction != (+1 if place % 2 == 0 else -1) for place, (_, direction) in enumerate(events)):
        raise MeasureError(f"{name} does not start low or its edges do not alternate")
    falls += [math.inf] * (len(rises) - len(falls))
    return list(zip(rises, falls))


def calibrations(vectors, cell, period):
    """(reset release, cal_done, cycles) of each calibration of a cell."""
    dones = logic_edges(vectors, f"v(done{cell})", +1)
    found = []
    for release, reset in pulses(vectors, f"v(rstn{cell})"):
        finished = dones[(dones > release) & (dones < reset)]
        if len(finished) == 0:
            raise MeasureError(f"cell {cell}: calibration from {release * 1e6:.3f} us never finished")
        found.append((release, finished[0], math.ceil((finished[0] - release) / period - 1e-6)))
    if not found:
        raise MeasureError(f"cell {cell} never left reset")
    return found


def refresh_windows(vectors, cell, calibrated):
    """Sample pulses of a cell that open after one of its calibrations has finished."""
    windows = []
    for rise, fall in pulses(vectors, f"v(sample{cell})"):
        if any(start < rise < end for start, end in calibrated):
            windows.append((rise, fall))
    return windows


def largest_move(time, vout, start, end):
    if end <= start:
        raise MeasureError(f"a hold from {start * 1e6:.3f} us ends before it starts")
    inside = (time > start) & (time < end)
    values = np.concatenate([vout[inside], [value_at(time, vout, end)]])
    return float(np.max(np.abs(values - value_at(time, vout, start))))


def measure(vectors, period, rounds):
    check_vectors(vectors, NODES)
    time = vectors["time"]

    cells = []
    for cell in range(CELLS):
        found = calibrations(vectors, cell, period)
        resets = [reset for _, reset in pulses(vectors, f"v(rstn{cell})")]
        calibrated = [(done, reset) for (_, done, _), reset in zip(found, resets)]
        cells.append({"calibrations": found, "resets": resets,
                      "windows": refresh_windows(vectors, cell, calibrated)})

    # the first window of the round after the last one ends the holds
    opened = [rise for cell in cells for rise, _ in cell["windows"]]
    if not opened:
        raise MeasureError("no refresh window after calibration")
    last_open = max(opened)
    read = last_open - READ_BEFORE

    figures, errors, moves = {}, [], []
    for number, cell in enumerate(cells):
        closed = [(rise, fall) for rise, fall in cell["windows"] if fall < last_open]
        if any(rise < last_open < fall for rise, fall in cell["windows"]):
            raise MeasureError(f"cell {number} still samples as the last round ends")
        expected = rounds + len(cell["calibrations"]) - 1
        if len(closed) != expected:
            raise MeasureError(f"cell {number} has {len(closed)} refresh windows in the rounds, expected {expected}")
        setpoint = value_at(time, vectors["v(dac)"], closed[-1][1])
        errors.append(value_at(time, vectors[f"v(vout{number})"], read) - setpoint)

        ends = [rise for rise, _ in cell["windows"]] + cell["resets"] + [last_open]
        worst = 0.0
        for _, fall in closed:
            start = fall + HOLD_AFTER_FALL * period
            end = min(moment for moment in ends if moment > fall) - READ_BEFORE
            worst = max(worst, largest_move(time, vectors[f"v(vout{number})"], start, end))
        moves.append(worst)

    cycles = [max(count for _, _, count in cell["calibrations"]) for cell in cells]
    figures["held_error_mv"] = max(abs(error) for error in errors) * 1e3
    figures["move_mv"] = max(moves) * 1e3
    figures["cal_cycles"] = max(cycles)
    for number in range(CELLS):
        figures[f"error_cell{number}_mv"] = errors[number] * 1e3
        figures[f"move_cell{number}_mv"] = moves[number] * 1e3
        figures[f"cal_cycles_cell{number}"] = cycles[number]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--period-ns", type=float, default=100.0)
    parser.add_argument("--rounds", type=int, default=2)
    args = parser.parse_args(argv)
    return report("array", lambda: measure(read_raw(args.raw), args.period_ns * 1e-9, args.rounds))


if __name__ == "__main__":
    sys.exit(main())
