"""Logic bench of grest_ctrl in Icarus: failures of the self-checking bench, unknown outputs after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasureError, report

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "grest_ctrl_tb": ["model/grest_model.sv", "rtl/grest_ctrl.sv", "logic/grest_ctrl_tb.sv"],
    "grest_ctrl_reset_tb": ["rtl/grest_ctrl.sv", "logic/grest_ctrl_reset_tb.sv"],
}
OUTPUT_BITS = 11
TIMEOUT_S = 900


def summary(text, pattern, bench):
    """The numbers of the one summary line that matches pattern."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{bench} printed {len(found)} summary lines, expected one")
    return [int(number) for number in found[0]]


def bench_failures(text):
    failures, checks = summary(text, r"^logic_bench failures=(\d+) checks=(\d+)$", "the logic bench")
    listed = len(re.findall(r"(?m)^FAIL ", text))
    if checks == 0:
        raise MeasureError("the logic bench ran no checks")
    if listed != failures or failures > checks:
        raise MeasureError(f"the logic bench counts {failures} failures of {checks} checks but lists {listed}")
    return failures


def unknown_outputs(text):
    unknown, bits = summary(text, r"^reset_test unknown_outputs=(\d+) bits=(\d+)$", "the reset test")
    listed = len(re.findall(r"(?m)^UNKNOWN ", text))
    if bits != OUTPUT_BITS:
        raise MeasureError(f"the reset test checked {bits} output bits, expected {OUTPUT_BITS}")
    if listed != unknown or unknown > bits:
        raise MeasureError(f"the reset test counts {unknown} unknown outputs but lists {listed}")
    return unknown


def figures(bench_text, reset_text):
    return {"failures": bench_failures(bench_text), "unknown_outputs": unknown_outputs(reset_text)}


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


def measure(folder):
    for name, sources in BENCHES.items():
        compile_bench(folder, name, sources)
    return figures(simulate(folder, "grest_ctrl_tb"), simulate(folder, "grest_ctrl_reset_tb"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return report("logic", lambda: measure(folder))


if __name__ == "__main__":
    sys.exit(main())
