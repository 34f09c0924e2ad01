import math

import numpy as np
import pytest

from grest import model_bench
from grest.waveform import MeasureError
from rawwriter import pulse

HEADER = ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n.param vdd=1.8\n.param MC_MM_SWITCH=0\n"


def test_mismatch_header_sets_switch_and_seed():
    text = model_bench.with_mismatch(HEADER, 7)
    assert "MC_MM_SWITCH=0" not in text and text.count("MC_MM_SWITCH=1") == 2
    assert ".option seed=7\n" in text and "seed=1" not in text


def test_mismatch_header_without_seed_fails():
    with pytest.raises(MeasureError):
        model_bench.with_mismatch(".param MC_MM_SWITCH=0\n.temp 27\n", 3)


def test_header_temperature():
    assert model_bench.header_temperature(HEADER) == 27.0
    with pytest.raises(MeasureError):
        model_bench.header_temperature(".param vdd=1.8\n")


DECK = """* title
vdac dac 0 pwl(0 0 1u 0.45
+ 16u 0.45 16.005u 0.2)
vrefresh refresh 0 pwl(0 0
+ 16.32u 0 16.325u {vdd} 16.52u {vdd} 16.525u 0
+ 27.52u 0 27.525u {vdd} 27.72u {vdd} 27.725u 0)
"""


def test_line_and_requests_of_the_hold_deck():
    line, requests = model_bench.line_and_requests(DECK)
    assert np.array(line) == pytest.approx(np.array([(0, 0), (1000, 0.45), (16000, 0.45), (16005, 0.2)]))
    assert requests == pytest.approx([16325, 27525])


@pytest.mark.parametrize("deck", [DECK.replace("vrefresh", "vother"), DECK.replace("16.005u 0.2", "16.005u"),
                                  DECK.replace("16.005u", "16.005x")])
def test_garbled_hold_deck_fails(deck):
    with pytest.raises(MeasureError):
        model_bench.line_and_requests(deck)


def test_bit_weights_recovered():
    weights = np.array([24.0, 12.0, 6.1, 2.9, 1.5, 0.75]) * 1e-3
    codes = np.arange(64)
    table = -0.02 + sum(weights[k] * ((codes >> (5 - k)) & 1) for k in range(6))
    assert model_bench.bit_weights(table) == pytest.approx(weights, abs=1e-12)


def test_printed_figure_read_once():
    assert model_bench.printed("noise_uv_rms = 9.84e+01\n", "noise_uv_rms") == pytest.approx(98.4)
    assert model_bench.printed("ac1.hold_pf = 2.1e+00\n", "hold_pf") == pytest.approx(2.1)
    with pytest.raises(MeasureError):
        model_bench.printed("noise_uv_rms = 1\nnoise_uv_rms = 2\n", "noise_uv_rms")
    with pytest.raises(MeasureError):
        model_bench.printed("nothing here\n", "noise_uv_rms")


def test_read_columns_checks_its_shape(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("".join(f" {k} {0.001 * k:e}\n" for k in range(4)))
    assert model_bench.read_columns(path, 4) == pytest.approx([0, 0.001, 0.002, 0.003])
    with pytest.raises(MeasureError):
        model_bench.read_columns(path, 5)


# a hold block run with known parameters, on the eleven-hold sequence of the deck
SEQUENCE = [0.45, 0.2, 0.7, 0.325, 0.575, 0.2, 0.45, 0.7, 0.575, 0.325, 0.45]
FAR = [0.2, 0.7, 0.2, 0.7, 0.2, 0.7, 0.7, 0.2, 0.2, 0.7, 0.2]
KNOWN = {"error": [-0.3e-3, -0.4e-3, -0.5e-3, -0.6e-3, -0.8e-3], "carry": 2e-4, "tail": -5e-4, "tau": 400e-9,
         "k_line": 3e-4, "droop": [1.0, 2.0, 3.0, 4.0, 5.0]}


def synthetic_hold(known, falls_dropped=0):
    time = np.arange(0, 70e-6, 10e-9)
    dac = np.full_like(time, 0.45)
    vout = np.full_like(time, 0.45)
    sample = np.zeros_like(time)
    previous = 0.45
    for index, (level, far) in enumerate(zip(SEQUENCE, FAR)):
        rise = 4e-6 + 6e-6 * index
        fall = rise + 0.5e-6
        if index >= len(SEQUENCE) - falls_dropped:
            break
        sample += pulse(time, rise, fall, 1.8)
        span = (time >= rise - 0.3e-6) & (time < fall + 2.5e-6)
        dac[span] = level
        late = time >= fall + 2.5e-6
        dac[late] = far
        place = [0.2, 0.325, 0.45, 0.575, 0.7].index(level)
        after = time - fall
        held = time >= fall
        step = previous - level
        value = (level + known["error"][place] + known["carry"] * step + known["tail"] * step * np.exp(-after / known["tau"])
                 + known["droop"][place] * after + known["k_line"] * (dac - level))
        vout[held] = value[held]
        previous = level
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(dac)": dac, "v(vout)": vout, "v(sample)": sample}


def test_hold_fit_recovers_known_parameters():
    fit = model_bench.fit_hold(synthetic_hold(KNOWN))
    assert fit["error"] == pytest.approx(KNOWN["error"], abs=2e-6)
    assert fit["carry"] == pytest.approx(KNOWN["carry"], abs=2e-6)
    assert fit["tail"] == pytest.approx(KNOWN["tail"], rel=0.05)
    assert fit["tail_ns"] == pytest.approx(400, rel=0.05)
    assert fit["k_line"] == pytest.approx(KNOWN["k_line"], rel=0.02)
    assert fit["droop"] == pytest.approx(KNOWN["droop"], rel=0.01)


def test_hold_fit_reads_droop_before_the_next_setpoint():
    # the line moves to the next setpoint 5.2 us after each fall and kicks vout for 50 ns
    vectors = synthetic_hold(KNOWN)
    time, vout = vectors["time"], vectors["v(vout)"]
    for index in range(len(SEQUENCE) - 1):
        move = 4e-6 + 6e-6 * (index + 1) - 0.3e-6
        vout[(time >= move) & (time < move + 50e-9)] += 0.4e-3
    fit = model_bench.fit_hold(vectors)
    assert fit["droop"] == pytest.approx(KNOWN["droop"], rel=0.01)
    assert fit["k_line"] == pytest.approx(KNOWN["k_line"], rel=0.02)


def test_hold_fit_keeps_the_signs():
    flipped = dict(KNOWN, carry=-KNOWN["carry"], tail=-KNOWN["tail"], k_line=-KNOWN["k_line"])
    fit = model_bench.fit_hold(synthetic_hold(flipped))
    assert fit["carry"] < 0 < fit["tail"] and fit["k_line"] < 0


def test_hold_fit_with_missing_holds_fails():
    with pytest.raises(MeasureError):
        model_bench.fit_hold(synthetic_hold(KNOWN, falls_dropped=1))


def test_hold_fit_with_missing_vector_fails():
    vectors = synthetic_hold(KNOWN)
    del vectors["v(dac)"]
    with pytest.raises(MeasureError):
        model_bench.fit_hold(vectors)


def test_parts_counts_every_part():
    output = "part 0 37 0.000500\npart 1 36 0.001250\ndone 2\n"
    assert model_bench.parts(output, 2) == pytest.approx([0.5, 1.25])
    with pytest.raises(MeasureError):
        model_bench.parts(output, 3)
    with pytest.raises(MeasureError):
        model_bench.parts(output.replace("done 2", ""), 2)


# array runs

def test_cell_values_reads_each_part():
    output = "part 64 33 0.001000000\npart 65 31 0.002500000\ndone 2\n"
    assert model_bench.cell_values(output, "part", 64, 2) == {64: 0.001, 65: 0.0025}
    assert model_bench.cell_values("interval 3 70700.000\ninterval 4 64000.000\ndone 2\n", "interval", 3, 2, columns=1) == {3: 70700.0, 4: 64000.0}


@pytest.mark.parametrize("output", [
    "part 64 33 0.001\ndone 2\n",                       # a part missing
    "part 64 33 0.001\npart 66 31 0.002\ndone 2\n",     # a part outside the run
    "part 64 33 0.001\npart 65 31 0.002\n",             # no end line
    "part 64 33 0.001\npart 65 31 nan(x)\ndone 2\n",    # garbled value
    "",
])
def test_cell_values_with_missing_or_garbled_lines_fail(output):
    with pytest.raises(MeasureError):
        model_bench.cell_values(output, "part", 64, 2)


def fake_array_run(worst_chunk, interval_ns=70700.0):
    """Outputs of the array runs: every part 0.5 mV, one part of the run from array worst_chunk 1.2 mV."""
    def run(folder, binary, label, arguments):
        mode = next(a for a in arguments if a.startswith("+mode="))[6:]
        first = int(next(a for a in arguments if a.startswith("+first_array="))[13:]) * 64
        count = int(next(a for a in arguments if a.startswith("+arrays="))[8:]) * 64
        lines = []
        for part in range(first, first + count):
            high = part == first + 5 and first // 64 == worst_chunk
            if mode == "round":
                lines.append(f"part {part} 32 {0.0012 if high else 0.0005:.9f}")
                lines.append(f"interval {part} {interval_ns if high else 64000.0:.3f}")
            else:
                lines.append(f"hot {part} 30 {0.0014 if high else 0.0006:.9f}")
                lines.append(f"part {part} 33 {0.0009 if high else 0.0004:.9f}")
        return "\n".join(lines) + f"\ndone {count}\n"
    return run


@pytest.mark.parametrize("worst_chunk", [0, 12])
def test_array_figures_take_the_worst_part_of_any_run(monkeypatch, tmp_path, worst_chunk):
    monkeypatch.setattr(model_bench, "compile_model", lambda folder, top: tmp_path / f"{top}.vvp")
    monkeypatch.setattr(model_bench, "run_model", fake_array_run(worst_chunk))
    figures = model_bench.array_figures(tmp_path, [], 1000, 2)
    assert figures["array_parts"] == 1024
    assert figures["array_round_max_mv"] == pytest.approx(1.2)
    assert figures["array_round_p50_mv"] == pytest.approx(0.5)
    assert figures["refresh_interval_max_us"] == pytest.approx(70.7)
    assert figures["array_cold_hot_max_mv"] == pytest.approx(1.4)
    assert figures["recal_hot_max_mv"] == pytest.approx(0.9)


def test_array_figures_fail_when_a_cell_was_not_refreshed_twice(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "compile_model", lambda folder, top: tmp_path / f"{top}.vvp")
    monkeypatch.setattr(model_bench, "run_model", fake_array_run(4, interval_ns=0.0))
    with pytest.raises(MeasureError):
        model_bench.array_figures(tmp_path, [], 1000, 2)
