"""Logic benches in Icarus: failures of a self-checking bench, unknown outputs after reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

from .waveform import MeasureError, report

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT_S = 900


class Benches(NamedTuple):
    tool: str
    bench_name: str
    reset_name: str
    bench: str
    reset_test: str
    sources: dict
    bench_line: str
    reset_line: str
    output_bits: int


CTRL = Benches(
    tool="logic",
    bench_name="the logic bench",
    reset_name="the reset test",
    bench="grest_ctrl_tb",
    reset_test="grest_ctrl_reset_tb",
    sources={
        "grest_ctrl_tb": ["model/grest_model.sv", "rtl/grest_ctrl.sv", "logic/grest_ctrl_tb.sv"],
        "grest_ctrl_reset_tb": ["rtl/grest_ctrl.sv", "logic/grest_ctrl_reset_tb.sv"],
    },
    bench_line="logic_bench",
    reset_line="reset_test",
    output_bits=11,
)

# sample, strobe, swap and enable of 64 cells, their 6-bit trims, dac_code and ready
ARRAY = Benches(
    tool="array_logic",
    bench_name="the array logic bench",
    reset_name="the array reset test",
    bench="grest_array_tb",
    reset_test="grest_array_reset_tb",
    sources={
        "grest_array_tb": ["model/grest_model.sv", "rtl/grest_ctrl.sv", "rtl/grest_sequencer.sv",
                           "rtl/grest_array.sv", "logic/grest_array_tb.sv"],
        "grest_array_reset_tb": ["rtl/grest_ctrl.sv", "rtl/grest_sequencer.sv", "rtl/grest_array.sv",
                                 "logic/grest_array_reset_tb.sv"],
    },
    bench_line="array_bench",
    reset_line="array_reset_test",
    output_bits=4 * 64 + 6 * 64 + 8 + 1,
)


def summary(text, pattern, bench):
    """The numbers of the one summary line that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{bench} printed {len(found)} summary lines, expected one")
    return [int(number) for number in found[0]]


def bench_failures(text, benches=CTRL):
    name = benches.bench_name
    failures, checks = summary(text, rf"^{benches.bench_line} failures=(\d+) checks=(\d+)$", name)
    listed = len(re.findall(r"(?m)^FAIL ", text))
    if checks == 0:
        raise MeasureError(f"{name} ran no checks")
    if listed != failures or failures > checks:
        raise MeasureError(f"{name} counts {failures} failures of {checks} checks but lists {listed}")
    return failures


def unknown_outputs(text, benches=CTRL):
    name = benches.reset_name
    unknown, bits = summary(text, rf"^{benches.reset_line} unknown_outputs=(\d+) bits=(\d+)$", name)
    listed = len(re.findall(r"(?m)^UNKNOWN ", text))
    if bits != benches.output_bits:
        raise MeasureError(f"{name} checked {bits} output bits, expected {benches.output_bits}")
    if listed != unknown or unknown > bits:
        raise MeasureError(f"{name} counts {unknown} unknown outputs but lists {listed}")
    return unknown


def figures(bench_text, reset_text, benches=CTRL):
    return {"failures": bench_failures(bench_text, benches), "unknown_outputs": unknown_outputs(reset_text, benches)}


def tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran past {TIMEOUT_S} s, see {log}")
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{command[0]} exited with {done.returncode}, see {folder / log}")
    return done.stdout


def compile_bench(folder, name, sources):
    command = ["iverilog", "-g2012", "-Wall", "-o", f"{name}.vvp", *(str(ROOT / source) for source in sources)]
    tool(command, folder, f"{name}.compile.log")


def simulate(folder, name):
    return tool(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def measure(folder, benches=CTRL):
    for name, sources in benches.sources.items():
        compile_bench(folder, name, sources)
    return figures(simulate(folder, benches.bench), simulate(folder, benches.reset_test), benches)


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m grest.logic")
    parser.add_argument("--array", action="store_true", help="run the benches of grest_array instead of grest_ctrl")
    benches = ARRAY if parser.parse_args(argv).array else CTRL

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / benches.tool).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        print(f"{benches.tool}: {error}", file=sys.stderr)
        return 1
    return report(benches.tool, lambda: measure(folder, benches))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
