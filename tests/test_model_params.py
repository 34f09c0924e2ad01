import subprocess
from pathlib import Path

import pytest

from grest.model_bench import write_parameters

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "grest_model.sv", ROOT / "tests" / "cases" / "model_load_tb.sv"]


def items(sets, leave_out=(), first="temperature_sets"):
    listed = [("setpoint_grid", [0.2, 0.325, 0.45, 0.575, 0.7])]
    for group in range(sets):
        listed += [(f"offset_{group}", [1e-5 * code for code in range(64)]),
                   (f"offset_cal_{group}", [1e-5 * code - 2e-4 for code in range(64)]),
                   (f"error_{group}", [-3e-4] * 5), (f"droop_{group}", [1e-6] * 5)]
    listed += [("carry", [1e-3] * sets), ("tail", [-5e-4] * sets), ("tail_ns", [880.0] * sets),
               ("k_line", [8e-5] * sets), ("ripple_gain", [0.01]), ("ripple_ns", [1e4]),
               ("comparator_noise_rms", [7e-5]), ("comparator_offset_sigma", [3e-3]),
               ("buffer_offset_sigma", [3.5e-3]), ("step_scale_sigma", [0.11]),
               ("bit_weight_sigma", [2e-5] * 6), ("ktc_rms", [4.3e-5])]
    listed = [item for item in listed if item[0] not in leave_out]
    count = ("temperature_sets", [sets])
    return [count] + listed if first == "temperature_sets" else listed + [count]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_load")
    binary = folder / "model_load.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    return binary


def load(bench, tmp_path, listed, group=0):
    path = tmp_path / "grest_model.params"
    write_parameters(path, listed)
    done = subprocess.run(["vvp", "-n", str(bench), f"+params={path}", f"+set={group}"], capture_output=True, text=True)
    return done.stdout + done.stderr


def test_one_set_loads(bench, tmp_path):
    assert "loaded 0" in load(bench, tmp_path, items(1))


def test_three_sets_load_each_set(bench, tmp_path):
    assert "loaded 2" in load(bench, tmp_path, items(3), group=2)


def test_one_set_has_no_hot_set(bench, tmp_path):
    text = load(bench, tmp_path, items(1), group=2)
    assert "no temperature set 2" in text and "loaded 2" not in text


def test_later_set_in_a_one_set_file_fails(bench, tmp_path):
    listed = items(1) + [("offset_1", [0.0] * 64)]
    assert "offset_1 in a file of one temperature set" in load(bench, tmp_path, listed)


def test_missing_set_of_three_fails(bench, tmp_path):
    assert "has no droop_2" in load(bench, tmp_path, items(3, leave_out={"droop_2"}))


def test_set_count_must_come_first(bench, tmp_path):
    assert "temperature_sets first" in load(bench, tmp_path, items(3, first="last"))


def test_per_set_constants_follow_the_count(bench, tmp_path):
    listed = [(name, values[:1] if name == "carry" else values) for name, values in items(3)]
    assert "carry has 1 values, expected 3" in load(bench, tmp_path, listed)


def test_other_set_counts_fail(bench, tmp_path):
    listed = [("temperature_sets", [2])] + items(3)[1:]
    assert "temperature_sets is 2" in load(bench, tmp_path, listed)
