"""Held error, offset and calibration time of the hold bench."""

import argparse
import math
import sys

import numpy as np

from .rawfile import read_raw
from .waveform import MeasureError, check_vectors, crossings, report, value_at

NODES = ["time", "v(vdd)", "v(dac)", "v(vin)", "v(vout)", "v(sample)", "v(strobe)", "v(rstn)", "v(done)"]
TRIM_PINS = ["v(d5)", "v(d4)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]


def logic_edges(vectors, name, direction):
    vdd = float(np.max(vectors["v(vdd)"]))
    return crossings(vectors["time"], vectors[name], 0.5 * vdd, direction)


def trim_code_at(vectors, moment):
    """The code on the trim pins d5 to d0 at a moment, each read against half of vdd."""
    time = vectors["time"]
    half = 0.5 * value_at(time, vectors["v(vdd)"], moment)
    bits = [value_at(time, vectors[pin], moment) > half for pin in TRIM_PINS]
    return sum(bit << (5 - place) for place, bit in enumerate(bits))


def hold_errors(vectors, falls, hold):
    """Setpoint (the DAC output as sample falls) and error of vout a hold later, for each fall."""
    time, errors = vectors["time"], []
    for fall in falls:
        setpoint = value_at(time, vectors["v(dac)"], fall)
        held = value_at(time, vectors["v(vout)"], fall + hold)
        errors.append((setpoint, held - setpoint))
    return errors


def measure(vectors, hold, period, holds, offset_at, settle_before_strobe=5e-9):
    check_vectors(vectors, NODES)
    time = vectors["time"]

    resets = logic_edges(vectors, "v(rstn)", +1)
    dones = logic_edges(vectors, "v(done)", +1)
    if len(resets) != 1:
        raise MeasureError(f"expected one reset release, found {len(resets)}")
    if len(dones) != 1 or dones[0] < resets[0]:
        raise MeasureError("calibration never finished after the reset release")
    release, finished = resets[0], dones[0]
    figures = {"cal_cycles": math.ceil((finished - release) / period - 1e-6)}

    strobes = logic_edges(vectors, "v(strobe)", +1)
    strobes = strobes[(strobes > release) & (strobes < finished)]
    if len(strobes) == 0:
        raise MeasureError("no strobe during calibration")
    before = strobes[0] - settle_before_strobe
    figures["offset_before_trim_mv"] = abs(value_at(time, vectors["v(vout)"], before) - value_at(time, vectors["v(vin)"], before)) * 1e3

    # each sample window after calibration is one setpoint, taken as the DAC output when sample falls
    falls = logic_edges(vectors, "v(sample)", -1)
    falls = falls[falls > finished]
    if len(falls) != holds:
        raise MeasureError(f"expected {holds} sample windows after calibration, found {len(falls)}")
    errors = hold_errors(vectors, falls, hold)

    setpoint, error = min(errors, key=lambda item: abs(item[0] - offset_at))
    if abs(setpoint - offset_at) > 1e-3:
        raise MeasureError(f"no setpoint at {offset_at} V (nearest {setpoint:.4f} V)")
    figures["offset_mv"] = abs(error) * 1e3
    figures["held_error_mv"] = max(abs(error) for _, error in errors) * 1e3

    if all(pin in vectors for pin in TRIM_PINS):
        figures["trim_code"] = trim_code_at(vectors, falls[0])
    for setpoint, error in errors:
        figures[f"error_{round(setpoint * 1000):03d}mv_mv"] = error * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--hold-us", type=float, default=10.0)
    parser.add_argument("--period-ns", type=float, default=100.0)
    parser.add_argument("--holds", type=int, default=5)
    parser.add_argument("--offset-at", type=float, default=0.45)
    args = parser.parse_args(argv)
    return report("held_error", lambda: measure(read_raw(args.raw), args.hold_us * 1e-6, args.period_ns * 1e-9, args.holds, args.offset_at))


if __name__ == "__main__":
    sys.exit(main())
