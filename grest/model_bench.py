"""Model bench: block runs at the corner, the model's parameters, the model in Icarus, the hold deck."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import held_error
from .rawfile import read_raw
from .rejection import measure as rejection
from .warmup import at_temperature, compose, ngspice, signoff_inputs
from .waveform import MeasureError, check_vectors, crossings, report, value_at

ROOT = Path(__file__).resolve().parent.parent
SETPOINTS = (0.2, 0.325, 0.45, 0.575, 0.7)
COLD, HOT = 0.0, 85.0
# ten mismatch runs: each drawn sigma lies within -27% and +64% of its estimate at 90% confidence
MISMATCH_SEEDS = range(1, 11)
BOLTZMANN = 1.380649e-23

# The block run gives the rejection at 1 MHz only. The model removes the supply's mean with this
# first-order filter (16 kHz), so a DC supply change does not read as ripple.
RIPPLE_NS = 10000.0

# hold block run: read windows after each fall, in seconds
TAIL_START, TAIL_END, LINE_STEP = 150e-9, 2.4e-6, 2.5e-6
DROOP_START, DROOP_END = 3.5e-6, 5.1e-6
TAU_GRID = np.geomspace(30e-9, 3e-6, 61)

# array runs: whole arrays of 64 parts, each mode split into this many runs side by side
ARRAY_CELLS = 64
ARRAY_CHUNKS = 4


# headers and decks

def with_mismatch(header, seed):
    """The header with device mismatch switched on and its own seed."""
    text, switches = re.subn(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", header)
    text, seeds = re.subn(r"(?m)^\.option seed=\S+\s*$", f".option seed={seed}", text)
    if switches < 1 or seeds != 1:
        raise MeasureError("the header has no mismatch switch or no single seed card to set")
    return text


def header_temperature(header):
    cards = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", header)
    if len(cards) != 1:
        raise MeasureError(f"the header has {len(cards)} .temp cards, expected one")
    return float(cards[0])


def pwl_corners(deck, source):
    """(seconds, text value) corners of a PWL source of a deck, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    found = re.search(rf"(?m)^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", text)
    if not found:
        raise MeasureError(f"the deck has no PWL source {source}")
    tokens = found[1].split()
    if len(tokens) % 2:
        raise MeasureError(f"{source} has an odd number of PWL values")
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    corners = []
    for moment, value in zip(tokens[0::2], tokens[1::2]):
        number = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", moment)
        if not number:
            raise MeasureError(f"{source}: cannot read the time {moment}")
        corners.append((float(number[1]) * scale.get(number[2], 1.0), value))
    return corners


def line_and_requests(deck):
    """The hold deck's line in (ns, V) corners and the moments its refresh requests rise, in ns."""
    line = [(moment * 1e9, float(value)) for moment, value in pwl_corners(deck, "vdac")]
    refresh = pwl_corners(deck, "vrefresh")
    rises = [moment * 1e9 for (_, before), (moment, after) in zip(refresh, refresh[1:]) if before == "0" and after != "0"]
    if not rises:
        raise MeasureError("the hold deck has no refresh request")
    return line, rises


# block runs

def read_columns(path, count):
    """Values of a wrdata file with one vector: its second column, count values."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape != (count, 2):
        raise MeasureError(f"{path.name} holds {rows.shape}, expected {count} rows of 2")
    return rows[:, 1]


def printed(log, name):
    found = re.findall(rf"(?m)^\s*(?:\S+\.)?{name}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times, expected once")
    return float(found[0])


def offsets(folder, cal_states=2):
    """Offset tables against code, the preamplifier's input offset and the hold capacitance."""
    tables = {"cal_low": read_columns(folder / "model_offset_low.txt", 64)}
    if cal_states == 2:
        tables["cal_high"] = read_columns(folder / "model_offset_high.txt", 64)
    preamp = read_columns(folder / "model_preamp.txt", 2)
    gain = (preamp[1] - preamp[0]) / 1e-3
    if abs(gain) < 1:
        raise MeasureError(f"{folder.name}: the preamplifier gain reads {gain:.3g}")
    tables["preamp_offset"] = -preamp[0] / gain
    tables["hold_pf"] = printed((folder / "model_offset.sp.log").read_text(), "hold_pf")
    return tables


def single_cal_state(deck):
    """The offset deck with its cal-high sweep left out, for the mismatch runs."""
    text, found = re.subn(r"(?m)^let cal_states = 2$", "let cal_states = 1", deck)
    if found != 1:
        raise MeasureError("the offset deck has no cal_states line to set")
    return text


def bit_weights(table):
    """Least-squares weight of each trim bit, d5 first, and the constant."""
    codes = np.arange(64)
    bits = np.array([(codes >> place) & 1 for place in range(5, -1, -1)] + [np.ones(64)]).T
    solution, *_ = np.linalg.lstsq(bits, table, rcond=None)
    return solution[:6]


def scale_and_bit_errors(nominal, samples):
    """Each mismatch sample's bit weights as a common scale of the nominal ones plus a
    residual for each bit. The replica that sets the step moves every bit together, so
    drawing the bits apart would break the DAC's monotonicity in the model."""
    nominal = np.asarray(nominal)
    scales, residuals = [], []
    for weights in samples:
        change = np.asarray(weights) - nominal
        scale = float(change @ nominal / (nominal @ nominal))
        scales.append(scale)
        residuals.append(change - scale * nominal)
    return np.array(scales), np.array(residuals)


def fit_hold(vectors):
    """Held error at code 32 at each setpoint, its dependence on the value held before, the tail
    after the fall, the line's coupling and the droop, from the eleven holds of the block run."""
    check_vectors(vectors, ["time", "v(vdd)", "v(dac)", "v(vout)", "v(sample)"])
    time, dac, vout = vectors["time"], vectors["v(dac)"], vectors["v(vout)"]
    falls = crossings(time, vectors["v(sample)"], 0.5 * float(np.max(vectors["v(vdd)"])), -1)
    if len(falls) != 11:
        raise MeasureError(f"the hold block run has {len(falls)} sample falls, expected 11")

    holds = []
    for index, fall in enumerate(falls[1:], start=1):
        setpoint = value_at(time, dac, fall)
        place = [k for k, level in enumerate(SETPOINTS) if abs(level - setpoint) < 1e-4]
        if len(place) != 1:
            raise MeasureError(f"a hold at {setpoint:.4f} V is not on the setpoint grid")
        holds.append({
            "fall": fall, "setpoint": setpoint, "place": place[0],
            "step": value_at(time, dac, falls[index - 1]) - setpoint,
            "far": value_at(time, dac, fall + DROOP_START),
        })

    # droop from the slope late in each hold, less what is left of the tail, and the tail with the
    # droop taken out: three rounds, starting from no tail
    moments = np.linspace(TAIL_START, TAIL_END, 40)
    tail, tau = 0.0, TAU_GRID[0]
    for _ in range(3):
        for hold in holds:
            window = (time >= hold["fall"] + DROOP_START) & (time <= hold["fall"] + DROOP_END)
            if np.count_nonzero(window) < 5:
                raise MeasureError("too few time points in a droop window")
            left = tail * hold["step"] * np.exp(-(time[window] - hold["fall"]) / tau)
            hold["droop"] = np.polyfit(time[window], vout[window] - left, 1)[0]
        droop = np.array([np.mean([h["droop"] for h in holds if h["place"] == k]) for k in range(len(SETPOINTS))])

        # tail: error = E(setpoint) + carry * step + tail * step * exp(-t / tau), tau by grid search
        rows, errors = [], []
        for hold in holds:
            for moment in moments:
                errors.append(value_at(time, vout, hold["fall"] + moment) - hold["setpoint"] - droop[hold["place"]] * moment)
                rows.append((hold, moment))
        errors = np.array(errors)
        best = None
        for candidate in TAU_GRID:
            design = np.zeros((len(rows), len(SETPOINTS) + 2))
            for row, (hold, moment) in enumerate(rows):
                design[row, hold["place"]] = 1.0
                design[row, -2] = hold["step"]
                design[row, -1] = hold["step"] * math.exp(-moment / candidate)
            solution, *_ = np.linalg.lstsq(design, errors, rcond=None)
            residual = float(np.sum((design @ solution - errors) ** 2))
            if best is None or residual < best[0]:
                best = (residual, candidate, solution)
        residual, tau, solution = best
        error, carry, tail = solution[:len(SETPOINTS)], solution[-2], solution[-1]

    # line coupling from the move 2.5 us after the fall, less droop and tail
    couplings = []
    for hold in holds:
        before, after = hold["fall"] + LINE_STEP - 50e-9, hold["fall"] + DROOP_END
        change = value_at(time, vout, after) - value_at(time, vout, before)
        change -= droop[hold["place"]] * (after - before)
        change -= tail * hold["step"] * (math.exp(-after / tau) - math.exp(-before / tau))
        couplings.append(change / (hold["far"] - hold["setpoint"]))

    return {"error": error, "droop": droop, "carry": carry, "tail": tail, "tail_ns": tau * 1e9,
            "k_line": float(np.mean(couplings)), "fit_rms_uv": math.sqrt(residual / len(errors)) * 1e6}


# the model in Icarus

def write_parameters(path, items):
    """The model's parameter file: a line "name count value ..." for each item, in order."""
    path.write_text("".join(f"{name} {len(values)} " + " ".join(f"{value:.9g}" for value in values) + "\n"
                            for name, values in items))


MODEL_SOURCES = {
    "grest_draws_tb": ["rtl/grest_ctrl.sv"],
    "grest_hold_tb": ["rtl/grest_ctrl.sv"],
    "grest_rounds_tb": ["rtl/grest_ctrl.sv", "rtl/grest_sequencer.sv", "rtl/grest_array.sv"],
}


def compile_model(folder, top):
    sources = [ROOT / "model" / "grest_model.sv", ROOT / "model" / f"{top}.sv", *(ROOT / source for source in MODEL_SOURCES[top])]
    binary = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, sources)], capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasureError(f"iverilog failed on {top}: {built.stderr.strip()}")
    return binary


def run_model(folder, binary, label, arguments):
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, capture_output=True, text=True)
    (folder / f"{label}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)|\$fatal", done.stdout + done.stderr):
        raise MeasureError(f"the model run {binary.stem} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def icarus(folder, top, label, arguments):
    return run_model(folder, compile_model(folder, top), label, arguments)


def parts(output, expected):
    rows = re.findall(r"(?m)^part (\d+) (\d+) (\S+)$", output)
    if len(rows) != expected or f"done {expected}" not in output:
        raise MeasureError(f"the draws run printed {len(rows)} parts, expected {expected}")
    return np.array([float(worst) for _, _, worst in rows]) * 1e3


def cell_values(output, label, first, count, columns=2):
    """{part: value} of the lines "label part [code] value" of an array run of count parts from first."""
    pattern = rf"(?m)^{label} (\d+) (\S+)$" if columns == 1 else rf"(?m)^{label} (\d+) \d+ (\S+)$"
    rows = re.findall(pattern, output)
    try:
        values = {int(part): float(value) for part, value in rows}
    except ValueError as error:
        raise MeasureError(f"the array run printed an unreadable {label} line: {error}")
    if len(rows) != count or set(values) != set(range(first, first + count)) or f"done {count}" not in output:
        raise MeasureError(f"the array run printed {len(rows)} {label} lines for parts {first} to {first + count - 1}")
    return values


def array_figures(folder, common, draws, jobs):
    """The sequencer with 64 models over whole arrays of parts at 85 C: held error over rounds and
    the longest refresh interval with back-to-back recalibration requests, and parts calibrated at
    0 C, then recalibrated one a round at 85 C."""
    arrays = -(-draws // ARRAY_CELLS)
    binary = compile_model(folder, "grest_rounds_tb")
    chunk = -(-arrays // ARRAY_CHUNKS)
    runs = [(mode, first, min(chunk, arrays - first)) for mode in ("recal", "round") for first in range(0, arrays, chunk)]

    def simulate(run):
        mode, first, count = run
        output = run_model(folder, binary, f"{mode}_{first}", common + [f"+mode={mode}", f"+first_array={first}", f"+arrays={count}"])
        return mode, first * ARRAY_CELLS, count * ARRAY_CELLS, output

    merged = {"round": {}, "interval": {}, "hot": {}, "recal": {}}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for mode, first, count, output in pool.map(simulate, runs):
            if mode == "round":
                merged["round"].update(cell_values(output, "part", first, count))
                merged["interval"].update(cell_values(output, "interval", first, count, columns=1))
            else:
                merged["hot"].update(cell_values(output, "hot", first, count))
                merged["recal"].update(cell_values(output, "part", first, count))
    round_mv, hot_mv, recal_mv = (np.array(list(merged[key].values())) * 1e3 for key in ("round", "hot", "recal"))
    intervals_us = np.array(list(merged["interval"].values())) / 1e3
    if np.min(intervals_us) <= 0:
        raise MeasureError("a cell of the array run was never refreshed twice")
    return {
        "array_parts": arrays * ARRAY_CELLS,
        "array_round_p50_mv": float(np.percentile(round_mv, 50)),
        "array_round_p99_mv": float(np.percentile(round_mv, 99)),
        "array_round_max_mv": float(np.max(round_mv)),
        "refresh_interval_max_us": float(np.max(intervals_us)),
        "array_cold_hot_max_mv": float(np.max(hot_mv)),
        "recal_hot_p50_mv": float(np.percentile(recal_mv, 50)),
        "recal_hot_p99_mv": float(np.percentile(recal_mv, 99)),
        "recal_hot_max_mv": float(np.max(recal_mv)),
    }


def model_hold(folder, parameters, line, requests, code):
    (folder / "line.txt").write_text("".join(f"{moment:.3f} {value:.6f}\n" for moment, value in line))
    (folder / "refresh.txt").write_text("".join(f"{moment:.3f}\n" for moment in requests))
    output = icarus(folder, "grest_hold_tb", "hold", [f"+params={parameters}", "+line=line.txt", "+refresh=refresh.txt",
                                             f"+stop_ns={line[-1][0] + 9000:.0f}", f"+force_code={code}"])
    own = re.findall(r"(?m)^own_code (\d+)$", output)
    holds = [(float(setpoint), float(error)) for setpoint, error in re.findall(r"(?m)^hold (\S+) (\S+) \S+$", output)]
    if len(own) != 1 or len(holds) != len(requests):
        raise MeasureError(f"the model's hold run printed {len(own)} codes and {len(holds)} holds")
    return int(own[0]), holds


# the bench

def run(folder, header, netlist, part, draws, jobs):
    """Block runs, parameter file and model runs of one part of the bench: agreement (the hold deck
    and the 64-level transfer, no mismatch) or draws (mismatch runs and many model parts)."""
    benches = ROOT / "benches"
    offset_deck = (benches / "model_offset.sp").read_text()
    hold_deck = (benches / "model_hold.sp").read_text()
    transistor_deck = (benches / "hold.sp").read_text()
    run_temperature = header_temperature(header)
    # agreement and the transfer use the run temperature alone; the draws need 0 and 85 C too
    headers = [header] if part == "agreement" else [header, at_temperature(header, COLD), at_temperature(header, HOT)]
    sets = range(len(headers))

    jobs_list = []
    for group, text in enumerate(headers):
        jobs_list.append((f"offset_{group}", "model_offset.sp", offset_deck, text))
        jobs_list.append((f"hold_{group}", "model_hold.sp", hold_deck, text))
    seeds = MISMATCH_SEEDS if part == "draws" else ()
    for seed in seeds:
        jobs_list.append((f"mismatch_{seed}", "model_offset.sp", single_cal_state(offset_deck), with_mismatch(header, seed)))
    jobs_list.append(("psrr", "psrr.sp", (benches / "psrr.sp").read_text(), header))
    jobs_list.append(("comparator", "comparator.sp", (benches / "comparator.sp").read_text(), header))
    if part == "agreement":
        jobs_list.append(("transistors", "hold.sp", transistor_deck, header))

    def simulate(job):
        name, deck_name, deck, text = job
        place = folder / name
        place.mkdir(exist_ok=True)
        ngspice(place, deck_name, compose(deck, text, netlist, place))
        return place

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        places = dict(zip([job[0] for job in jobs_list], pool.map(simulate, jobs_list)))

    # parameters
    tables = [offsets(places[f"offset_{group}"]) for group in sets]
    fits = [fit_hold(read_raw(places[f"hold_{group}"] / "model_hold.raw")) for group in sets]
    # The agreement part runs no mismatch, so its sigmas are zero; it only runs the model without draws.
    nominal_weights = bit_weights(tables[0]["cal_low"])
    if seeds:
        mismatch = [offsets(places[f"mismatch_{seed}"], cal_states=1) for seed in seeds]
        scales, weight_errors = scale_and_bit_errors(nominal_weights, [bit_weights(sample["cal_low"]) for sample in mismatch])
        sigmas = {"comparator": float(np.std([sample["preamp_offset"] for sample in mismatch], ddof=1)),
                  "buffer": float(np.std([sample["cal_low"][32] for sample in mismatch], ddof=1)),
                  "scale": float(np.std(scales, ddof=1)), "bits": np.std(weight_errors, axis=0, ddof=1)}
    else:
        sigmas = {"comparator": 0.0, "buffer": 0.0, "scale": 0.0, "bits": np.zeros(len(nominal_weights))}
    rejection_db = rejection(read_raw(places["psrr"] / "psrr.raw"), "v(vdd)", "v(vout)", 1e6, 4e-6, 8)["rejection_db"]
    noise_uv = printed((places["comparator"] / "comparator.sp.log").read_text(), "noise_uv_rms")
    hold_pf = tables[0]["hold_pf"]
    # kT/C at the run temperature, also for the 0 and 85 C sets (9% low at 85 C)
    ktc = math.sqrt(BOLTZMANN * (run_temperature + 273.15) / (hold_pf * 1e-12))

    items = [("temperature_sets", [len(headers)]), ("setpoint_grid", SETPOINTS)]
    for group in sets:
        items += [(f"offset_{group}", tables[group]["cal_low"]), (f"offset_cal_{group}", tables[group]["cal_high"]),
                  (f"error_{group}", fits[group]["error"]), (f"droop_{group}", fits[group]["droop"])]
    items += [("carry", [fit["carry"] for fit in fits]), ("tail", [fit["tail"] for fit in fits]),
              ("tail_ns", [fit["tail_ns"] for fit in fits]), ("k_line", [fit["k_line"] for fit in fits]),
              ("ripple_gain", [10 ** (-rejection_db / 20)]), ("ripple_ns", [RIPPLE_NS]),
              ("comparator_noise_rms", [noise_uv * 1e-6]),
              ("comparator_offset_sigma", [sigmas["comparator"]]), ("buffer_offset_sigma", [sigmas["buffer"]]),
              ("step_scale_sigma", [sigmas["scale"]]), ("bit_weight_sigma", sigmas["bits"]), ("ktc_rms", [ktc])]
    parameters = folder / "grest_model.params"
    write_parameters(parameters, items)

    common = [f"+params={parameters}"]
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    figures = {"k_line_ppm": fits[0]["k_line"] * 1e6, "tail_uv_per_v": fits[0]["tail"] * 1e6,
               "tail_ns": fits[0]["tail_ns"], "hold_fit_rms_uv": fits[0]["fit_rms_uv"], "hold_pf": hold_pf,
               "comparator_noise_uv": noise_uv, "rejection_1mhz_db": rejection_db}

    if part == "agreement":
        # transistors on the hold deck, and the model on the same sequence at their code, with its own landing
        transistors = held_error.measure(read_raw(places["transistors"] / "hold.raw"), 10e-6, 100e-9, 5, 0.45)
        transistor_code = int(transistors["trim_code"])
        line, requests = line_and_requests(transistor_deck)
        own_code, holds = model_hold(model_folder, parameters, line, requests, transistor_code)
        model_worst = max(abs(error) for _, error in holds) * 1e3
        figures.update({
            "agreement_mv": abs(model_worst - transistors["held_error_mv"]),
            "model_worst_mv": model_worst,
            "transistor_worst_mv": transistors["held_error_mv"],
            "transistor_code": transistor_code,
            "model_code": own_code,
            "code_distance": own_code - transistor_code,
        })

        # the 64-level transfer, without mismatch or noise
        transfer = icarus(model_folder, "grest_draws_tb", "transfer", common + ["+levels=64", "+parts=1", "+random=0"])
        levels = re.findall(r"(?m)^level \d+ \S+ (\S+)$", transfer)
        if len(levels) != 64:
            raise MeasureError(f"the transfer run printed {len(levels)} levels, expected 64")
        figures["transfer_worst_mv"] = max(abs(float(error)) for error in levels) * 1e3
        return figures

    # records too long for transient simulation, over many parts
    spread = parts(icarus(model_folder, "grest_draws_tb", "draws", common + [f"+parts={draws}", "+random=1"]), draws)
    drift = parts(icarus(model_folder, "grest_draws_tb", "cold_hot", common + [f"+parts={draws}", "+random=1", "+calibration_set=1",
                                                                   "+hold_set=2"]), draws)
    figures.update(array_figures(model_folder, common, draws, jobs))
    figures.update({
        "draws": draws,
        "held_error_p50_mv": float(np.percentile(spread, 50)),
        "held_error_p99_mv": float(np.percentile(spread, 99)),
        "held_error_max_mv": float(np.max(spread)),
        "cold_hot_p99_mv": float(np.percentile(drift, 99)),
        "cold_hot_max_mv": float(np.max(drift)),
        "buffer_offset_sigma_mv": sigmas["buffer"] * 1e3,
        "step_scale_sigma_pct": sigmas["scale"] * 100,
        "comparator_offset_sigma_mv": sigmas["comparator"] * 1e3,
    })
    return figures

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=["agreement", "draws"], required=True)
    parser.add_argument("--draws", type=int, default=1000)
    # block runs at once, one thread each, beside signoff's own jobs
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    inputs = signoff_inputs("model")
    if inputs is None:
        return 1
    folder, header, netlist = inputs
    return report("model", lambda: run(folder, header, netlist, args.part, args.draws, args.jobs))


if __name__ == "__main__":
    sys.exit(main())
