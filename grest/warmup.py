"""Held error of a part calibrated at one temperature and held at another."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .held_error import TRIM_PINS, hold_errors, logic_edges, trim_code_at
from .rawfile import read_raw
from .waveform import MeasureError, check_vectors, report

ROOT = Path(__file__).resolve().parent.parent
CAL_STOP = "16u"


def at_temperature(header, temp):
    """The signoff header with its one .temp card set to temp."""
    cards = re.findall(r"(?m)^\.temp\s+\S+\s*$", header)
    if len(cards) != 1:
        raise MeasureError(f"the header has {len(cards)} .temp cards, expected one")
    return re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def inline(text, folder, supplied):
    """Text with its includes written out, less the subcircuits that the netlist supplies."""
    out, skipping = [], None
    for line in text.splitlines():
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        subckt = re.match(r"(?i)^\.subckt\s+(\S+)", line)
        if skipping:
            skipping = None if re.match(rf"(?i)^\.ends\b(\s+{re.escape(skipping)}\b)?", line) else skipping
        elif subckt and subckt[1].lower() in supplied:
            skipping = subckt[1]
        elif include:
            path = (folder / include[1]).resolve()
            out.append(inline(path.read_text(), path.parent, supplied))
        else:
            out.append(line)
    return "\n".join(out)


def compose(deck, header, netlist, folder):
    """A bench deck with the header and the cells after its title and its includes written out.

    ngspice lowercases the co-simulation path in a .model card, so each $ROOT file it names is
    linked into the run folder and named there."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError("a bench deck must start with its title line")
    body = inline("\n".join(lines[1:]), ROOT / "benches", subcircuits(Path(netlist).read_text()))
    for target in sorted(set(re.findall(r"\$ROOT/([^\s\"']+)", body))):
        link = Path(folder) / Path(target).name
        link.unlink(missing_ok=True)
        link.symlink_to(ROOT / target)
        body = body.replace(f"$ROOT/{target}", f"./{link.name}")
    return f"{lines[0]}\n{header}.include {netlist}\n{body}\n"


def calibration_deck(hold_deck):
    """The hold bench stopped once calibration is done, writing cal.raw."""
    deck, runs = re.subn(r"(?m)^tran 10n 72u 0 50n$", f"tran 10n {CAL_STOP} 0 50n", hold_deck)
    deck, writes = re.subn(r"(?m)^write hold\.raw$", "write cal.raw", deck)
    if runs != 1 or writes != 1:
        raise MeasureError("the hold bench no longer has the tran and write cards that the warm-up bench cuts")
    return deck


def forced_deck(deck, code):
    if not 0 <= code <= 63:
        raise MeasureError(f"trim code {code} is outside 0 to 63")
    bits = " ".join(f"bit{place}={code >> place & 1}" for place in range(5, -1, -1))
    deck, ends = re.subn(r"(?m)^\.end\s*$", f".param {bits}\n.end", deck)
    if ends != 1:
        raise MeasureError("the warm-up deck must end with one .end card")
    return deck


def trim_code(vectors):
    """The code on the trim pins at the end of a calibration run, which must have finished."""
    check_vectors(vectors, ["time", "v(vdd)", "v(done)", *TRIM_PINS])
    if len(logic_edges(vectors, "v(done)", +1)) != 1:
        raise MeasureError("calibration did not finish in the calibration run")
    return trim_code_at(vectors, vectors["time"][-1])


def held_error(vectors, hold, holds, presamples=1):
    """Worst error of the holds that follow the presample windows."""
    check_vectors(vectors, ["time", "v(vdd)", "v(dac)", "v(vout)", "v(sample)"])
    falls = logic_edges(vectors, "v(sample)", -1)
    if len(falls) != presamples + holds:
        raise MeasureError(f"expected {presamples + holds} sample windows, found {len(falls)}")
    return max(abs(error) for _, error in hold_errors(vectors, falls[presamples:], hold)) * 1e3


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?mi)^error", done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {folder / name}, see its .log")


def run(folder, header, netlist, cold, hot, hold, holds):
    hold_deck = (ROOT / "benches" / "hold.sp").read_text()
    warm_deck = (ROOT / "benches" / "warmup_hold.sp").read_text()

    def calibrate_and_hold(calibrated, held, name):
        place = folder / name
        place.mkdir(exist_ok=True)
        ngspice(place, "cal.sp", compose(calibration_deck(hold_deck), at_temperature(header, calibrated), netlist, place))
        code = trim_code(read_raw(place / "cal.raw"))
        ngspice(place, "hold.sp", compose(forced_deck(warm_deck, code), at_temperature(header, held), netlist, place))
        return {f"code_{name}": code, f"held_error_{name}_mv": held_error(read_raw(place / "warmup_hold.raw"), hold, holds)}

    # the two directions side by side, one ngspice thread each, so a sample ends in half the time
    figures = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for result in pool.map(lambda job: calibrate_and_hold(*job), ((cold, hot, "cold_hot"), (hot, cold, "hot_cold"))):
            figures.update(result)
    return figures


def signoff_inputs(tool):
    """Run folder, header text and netlist path that signoff hands a command bench, or None."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve(strict=True)
    except KeyError as missing:
        print(f"{tool}: {missing} is not set", file=sys.stderr)
        return None
    except OSError as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return None
    return folder, header, netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cold", type=float, default=0.0)
    parser.add_argument("--hot", type=float, default=85.0)
    parser.add_argument("--hold-us", type=float, default=10.0)
    parser.add_argument("--holds", type=int, default=5)
    args = parser.parse_args(argv)
    inputs = signoff_inputs("warmup")
    if inputs is None:
        return 1
    folder, header, netlist = inputs
    return report("warmup", lambda: run(folder, header, netlist, args.cold, args.hot, args.hold_us * 1e-6, args.holds))


if __name__ == "__main__":
    sys.exit(main())
