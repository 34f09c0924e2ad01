"""Datasheet tables and plots from a signoff run of grest.toml and a schematic run of its benches."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from . import held_error
from .rawfile import read_raw
from .waveform import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")

# rows of the results table: (row, figure, limit, model figure or None)
RESULTS = [
    ("function_corners", "Held error after trim, no mismatch", "at most 2 mV", "model_worst_mv"),
    ("held_error", "Held error after trim, worst of 6 mismatch samples", "at most 2 mV", None),
    ("offset_trimmed", "Offset at 0.45 V after trim, worst of 6 samples", "at most 1 mV", None),
    ("offset_before_trim", "Offset at 0.45 V before trim, worst of 6 samples", "reported, mV", None),
    ("calibration_cycles", "Calibration", "at most 64 cycles", None),
    ("acquisition", "Acquisition, 0.5 V step to 1 mV, 0 and 85 C", "at most 500 ns", None),
    ("droop", "Droop over 100 us at 85 C", "at most 1 mV (0.2 stretch)", None),
    ("rejection_1mhz", "Supply rejection at 1 MHz", "at least 30 dB", None),
    ("rejection_10mhz", "Supply rejection at 10 MHz (stretch)", "at least 30 dB", None),
    ("stability", "Phase margin, 0.5 pF", "at least 60 deg", None),
    ("supply_current", "Supply current, refresh every 10 us", "at most 100 uA", None),
]

MODEL_ROWS = [
    ("model_agreement", "Worst held error, model against transistors", "at most 0.3 mV"),
    ("model_transfer", "64-level transfer, worst held error", "at most 2 mV"),
    ("model_held_error", "Held error, worst of 1,000 parts", "at most 2 mV"),
    ("model_cold_hot", "Held error at 85 C of parts calibrated at 0 C, worst of 1,000", "at most 2 mV"),
    ("model_array_round", "Array at 85 C, held error over rounds with recalibration, worst of 1,024 parts", "at most 2 mV"),
    ("model_array_interval", "Array at 85 C, longest refresh interval, back-to-back recalibration", "at most 71 us"),
    ("model_recal_hot", "Held error at 85 C of parts calibrated at 0 C, then recalibrated at 85 C, worst of 1,024", "at most 2 mV"),
]

LOGIC_ROWS = [
    ("logic_bench", "Logic testbench failures", "none"),
    ("logic_reset", "Output bits unknown after reset", "none"),
    ("flow_violations", "Routed grest_ctrl, violations", "none"),
    ("flow_setup_slack", "Setup slack, slow and fast, 5% derate", "at least 0 ns"),
    ("flow_hold_slack", "Hold slack, slow and fast, 5% derate", "at least 0 ns"),
    ("array_logic_bench", "Array logic testbench failures", "none"),
    ("array_logic_reset", "Array output bits unknown after reset", "none"),
]

def read_values(run):
    """Rows of a run's spec/values.csv as {row: [(where, value, netlist)]}."""
    path = Path(run) / "spec" / "values.csv"
    rows = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise MeasureError(f"{path} lacks the columns row, where, value and netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise MeasureError(f"{path}: row {line['row']} has the value '{line['value']}'") from None
            rows.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    if not rows:
        raise MeasureError(f"{path} holds no rows")
    return rows


def printed_figures(log):
    """The 'name = value' figures of a command bench's log."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", Path(log).read_text()):
        figures[name] = float(value)
    if not figures:
        raise MeasureError(f"{log} prints no figures")
    return figures


def worst(entries, row):
    """The entry furthest from its limit's side: largest for a max row, smallest for a min row."""
    if not entries:
        return None
    pick = min if row in ("rejection_1mhz", "rejection_10mhz", "stability") or row.endswith("_slack") else max
    return pick(entries, key=lambda entry: abs(entry[1]) if pick is max else entry[1])


def cell(entry):
    if entry is None:
        return "not run"
    where, value, _ = entry
    where = re.sub(r" fripple=\S+", "", where)
    return f"{value:.3g} ({where})"


def results_table(extracted, schematic, model):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit",
             "     - Schematic", "     - Extracted", "     - Model"]
    for row, label, limit, model_figure in RESULTS:
        model_text = f"{model[model_figure]:.3g} (tt)" if model_figure else "not modelled"
        lines += [f"   * - {label}", f"     - {limit}", f"     - {cell(worst(schematic.get(row, []), row))}",
                  f"     - {cell(worst(extracted.get(row, []), row))}", f"     - {model_text}"]
    return "\n".join(lines)


def simple_table(extracted, rows, column):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Limit", f"     - {column}"]
    for row, label, limit in rows:
        value = cell(worst(extracted.get(row, []), row)).replace(" (tt)", "")
        lines += [f"   * - {label}", f"     - {limit}", f"     - {value}"]
    return "\n".join(lines)


# plots

def finish(figure, axes, path, xlabel, ylabel, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if legend:
        axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=100)

def held_error_plot(run, path, plt):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        figures = held_error.measure(read_raw(Path(run) / "spec" / "hold" / corner / "hold.raw"), 10e-6, 100e-9, 5, 0.45)
        points = sorted((int(name[6:9]), value) for name, value in figures.items() if re.fullmatch(r"error_\d{3}mv_mv", name))
        if len(points) != 5:
            raise MeasureError(f"the hold run at {corner} gives {len(points)} setpoints, expected 5")
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, path, "Setpoint (mV)", "Held error (mV)")
    plt.close(figure)


def acquisition_plot(run, path, plt):
    vectors = read_raw(Path(run) / "spec" / "acquisition" / "tt_temp_85" / "acquisition.raw")
    time = vectors["time"] * 1e6
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.plot(time, vectors["v(vin)"], label="vin", linewidth=0.9)
    axes.plot(time, vectors["v(vout)"], label="vout", linewidth=0.9)
    axes.plot(time, vectors["v(sample)"] / 4, label="sample / 4", linewidth=0.7, color="grey")
    finish(figure, axes, path, "Time (us)", "Voltage (V)")
    plt.close(figure)


def offset_plot(run, path, plt):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for group, label in ((1, "0 C"), (2, "85 C")):
        rows = np.loadtxt(Path(run) / "spec" / "model_draws" / "tt" / f"offset_{group}" / "model_offset_low.txt", ndmin=2)
        if rows.shape != (64, 2):
            raise MeasureError(f"the offset table at {label} holds {rows.shape}, expected 64 rows of 2")
        axes.plot(rows[:, 0], rows[:, 1] * 1e3, label=label, linewidth=0.9)
    finish(figure, axes, path, "Trim code", "Offset at 0.45 V (mV)")
    plt.close(figure)


def rejection_plot(extracted, path, plt):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        points = []
        for row, frequency in (("rejection_1mhz", 1e6), ("rejection_10mhz", 1e7)):
            found = [value for where, value, _ in extracted.get(row, []) if where.split()[0] == corner]
            if len(found) != 1:
                raise MeasureError(f"{row} has {len(found)} values at {corner}, expected one")
            points.append((frequency, found[0]))
        axes.semilogx([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axes.axhline(30, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, path, "Ripple frequency (Hz)", "Rejection (dB)")
    plt.close(figure)


def distribution_plot(run, path, plt):
    text = (Path(run) / "spec" / "model_draws" / "tt" / "model" / "draws.log").read_text()
    worst_mv = np.array([float(value) for value in re.findall(r"(?m)^part \d+ \d+ (\S+)$", text)]) * 1e3
    if len(worst_mv) < 1000:
        raise MeasureError(f"the model's draws hold {len(worst_mv)} parts, expected 1,000 or more")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(worst_mv, bins=40)
    axes.axvline(2, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, path, "Worst held error of a part, 0.2 to 0.7 V (mV)", "Parts", legend=False)
    plt.close(figure)


def build(run, schematic_run, template, out, run_name=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    extracted = read_values(run)
    schematic = read_values(schematic_run)
    model = printed_figures(Path(run) / "spec" / "model" / "tt" / "command.log")
    model.update(printed_figures(Path(run) / "spec" / "model_draws" / "tt" / "command.log"))

    plots = {
        "datasheet_held_error.png": lambda path: held_error_plot(run, path, plt),
        "datasheet_acquisition.png": lambda path: acquisition_plot(run, path, plt),
        "datasheet_offset.png": lambda path: offset_plot(run, path, plt),
        "datasheet_rejection.png": lambda path: rejection_plot(extracted, path, plt),
        "datasheet_distribution.png": lambda path: distribution_plot(run, path, plt),
    }
    for name, draw in plots.items():
        draw(Path(out) / name)

    # the documents name the extracted run by run_name (a commit's CI run), with its folder
    label = f"{run_name} ({run})" if run_name else str(run)
    text = Path(template).read_text()
    fills = {
        "RUN": label, "SCHEMATIC_RUN": str(schematic_run),
        "RESULTS_TABLE": results_table(extracted, schematic, model),
        "MODEL_TABLE": simple_table(extracted, MODEL_ROWS, "Model"),
        "LOGIC_TABLE": simple_table(extracted, LOGIC_ROWS, "Icarus and OpenROAD"),
        "MODEL_CODE": f"{model['model_code']:.0f}", "TRANSISTOR_CODE": f"{model['transistor_code']:.0f}",
        "DRAWS_P50": f"{model['held_error_p50_mv']:.2f}", "DRAWS_P99": f"{model['held_error_p99_mv']:.2f}",
    }
    for key, value in fills.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise MeasureError(f"the template names fills that the generator lacks: {', '.join(left)}")
    header = (f".. Generated by grest/datasheet.py (make datasheet) from the runs {label} and {schematic_run},\n"
              f".. with doc/datasheet.rst.in as its text. Edit the template, not this file.\n\n")
    (Path(out) / "datasheet.rst").write_text(header + text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/grest")
    parser.add_argument("--schematic-run", default="build/schematic")
    parser.add_argument("--run-name", default=None, help="how the documents name the run, e.g. 'the CI run of <commit>'")
    parser.add_argument("--template", default="doc/datasheet.rst.in")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        build(args.run, args.schematic_run, args.template, args.out, args.run_name)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
