import pytest

from grest import logic
from grest.waveform import MeasureError

BENCH = """\
FAIL part 1003: search B found 12, reference 14 (margin 210.0 uV)
FAIL part 1003: final code 30, ideal 32 (A 47, B 12)
FAIL refresh: sample is 0 in cycle 56, expected 1
searches held exactly to the reference: 126 of 128
logic_bench failures=3 checks=25584
grest_ctrl_tb.sv:451: $finish called at 2176601000 (1ps)
"""

RESET = """\
UNKNOWN trim[0] is x after reset with clk, refresh and cmp unknown
UNKNOWN swap is x after reset with clk, refresh and cmp unknown
reset_test unknown_outputs=2 bits=11
grest_ctrl_reset_tb.sv:77: $finish called at 8949000 (1ps)
"""


def test_good_transcripts():
    assert logic.figures(BENCH, RESET) == {"failures": 3, "unknown_outputs": 2}


def test_clean_transcripts_read_zero():
    bench = "logic_bench failures=0 checks=25584\n"
    reset = "reset_test unknown_outputs=0 bits=11\n"
    assert logic.figures(bench, reset) == {"failures": 0, "unknown_outputs": 0}


def test_figures_are_not_swapped():
    figures = logic.figures(BENCH, RESET)
    assert figures["failures"] == logic.bench_failures(BENCH) == 3
    assert figures["unknown_outputs"] == logic.unknown_outputs(RESET) == 2
    with pytest.raises(MeasureError):
        logic.figures(RESET, BENCH)


@pytest.mark.parametrize("line", [
    "",
    "logic_bench failures=x checks=25584\n",
    "logic_bench failures=3\n",
    "logic_bench failures=3 checks=25584 extra\n",
    "logic_bench failures=-3 checks=25584\n",
    "logic_bench failures=3 checks=25584\nlogic_bench failures=3 checks=25584\n",
])
def test_bench_summary_missing_or_garbled(line):
    text = BENCH.replace("logic_bench failures=3 checks=25584\n", line)
    with pytest.raises(MeasureError):
        logic.bench_failures(text)


def test_bench_count_must_match_its_list():
    with pytest.raises(MeasureError):
        logic.bench_failures(BENCH.replace("failures=3", "failures=2"))


def test_bench_without_checks_fails():
    with pytest.raises(MeasureError):
        logic.bench_failures("logic_bench failures=0 checks=0\n")


@pytest.mark.parametrize("line", [
    "",
    "reset_test unknown_outputs= bits=11\n",
    "reset_test unknown_outputs=2 bits=10\n",
    "reset_test unknown_outputs=2\n",
])
def test_reset_summary_missing_or_garbled(line):
    text = RESET.replace("reset_test unknown_outputs=2 bits=11\n", line)
    with pytest.raises(MeasureError):
        logic.unknown_outputs(text)


def test_reset_count_must_match_its_list():
    with pytest.raises(MeasureError):
        logic.unknown_outputs(RESET.replace("unknown_outputs=2", "unknown_outputs=0"))


def test_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def crash(folder, name):
        raise MeasureError(f"vvp exited with 1, see {folder / name}.log")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda folder, name, sources: None)
    monkeypatch.setattr(logic, "simulate", crash)
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


def test_summary_lost_prints_no_figure(tmp_path, monkeypatch, capsys):
    texts = {"grest_ctrl_tb": "FAIL refresh: sample is 0 in cycle 56, expected 1\n", "grest_ctrl_reset_tb": RESET}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda folder, name, sources: None)
    monkeypatch.setattr(logic, "simulate", lambda folder, name: texts[name])
    assert logic.main() != 0
    assert capsys.readouterr().out == ""


ARRAY_BENCH = """\
recalibration of cell 5 from cycle 7439
FAIL dac_code moved from 126 to 200 while cells 3 sampled
FAIL cell 40 holds 0.4502 V a slot after its cal_done, -249.80 mV off the level of code 252
start-up: 3585 cycles
array_bench failures=2 checks=51618
grest_array_tb.sv:679: $finish called at 1554475000 (1ps)
"""

ARRAY_RESET = """\
UNKNOWN trim[12][3] is x after reset with the clock stopped
UNKNOWN dac_code[7] is x after reset with the clock stopped
UNKNOWN ready is z in reset
array_reset_test unknown_outputs=3 bits=649
grest_array_reset_tb.sv:104: $finish called at 512707000 (1ps)
"""


def test_array_transcripts():
    assert logic.figures(ARRAY_BENCH, ARRAY_RESET, logic.ARRAY) == {"failures": 2, "unknown_outputs": 3}


def test_array_figures_are_not_swapped():
    with pytest.raises(MeasureError):
        logic.figures(ARRAY_RESET, ARRAY_BENCH, logic.ARRAY)


@pytest.mark.parametrize("read, text", [
    (lambda text: logic.bench_failures(text, logic.ARRAY), BENCH),
    (lambda text: logic.unknown_outputs(text, logic.ARRAY), RESET),
    (logic.bench_failures, ARRAY_BENCH),
    (logic.unknown_outputs, ARRAY_RESET),
])
def test_cell_and_array_summaries_are_not_mixed(read, text):
    with pytest.raises(MeasureError):
        read(text)


@pytest.mark.parametrize("line", [
    "",
    "array_bench failures=2\n",
    "array_bench failures=two checks=51618\n",
    "array_bench failures=2 checks=51618 rounds=12\n",
    "logic_bench failures=2 checks=51618\n",
    "array_bench failures=2 checks=51618\narray_bench failures=2 checks=51618\n",
])
def test_array_bench_summary_missing_or_garbled(line):
    text = ARRAY_BENCH.replace("array_bench failures=2 checks=51618\n", line)
    with pytest.raises(MeasureError):
        logic.bench_failures(text, logic.ARRAY)


@pytest.mark.parametrize("old, new", [("failures=2", "failures=1"), ("failures=2", "failures=3"), ("checks=51618", "checks=1")])
def test_array_bench_counts_must_agree(old, new):
    with pytest.raises(MeasureError):
        logic.bench_failures(ARRAY_BENCH.replace(old, new), logic.ARRAY)


@pytest.mark.parametrize("line", [
    "",
    "array_reset_test unknown_outputs=3 bits=11\n",
    "array_reset_test unknown_outputs=3 bits=648\n",
    "array_reset_test unknown_outputs=3\n",
    "reset_test unknown_outputs=3 bits=649\n",
])
def test_array_reset_summary_missing_or_garbled(line):
    text = ARRAY_RESET.replace("array_reset_test unknown_outputs=3 bits=649\n", line)
    with pytest.raises(MeasureError):
        logic.unknown_outputs(text, logic.ARRAY)


@pytest.mark.parametrize("count", ["0", "2", "4"])
def test_array_reset_count_must_match_its_list(count):
    with pytest.raises(MeasureError):
        logic.unknown_outputs(ARRAY_RESET.replace("unknown_outputs=3", f"unknown_outputs={count}"), logic.ARRAY)


def run_main(tmp_path, monkeypatch, argv, texts):
    compiled = {}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "compile_bench", lambda folder, name, sources: compiled.update({name: sources}))
    monkeypatch.setattr(logic, "simulate", lambda folder, name: texts[name])
    return logic.main(argv), compiled


def test_array_option_runs_the_array_benches(tmp_path, monkeypatch, capsys):
    texts = {"grest_array_tb": ARRAY_BENCH, "grest_array_reset_tb": ARRAY_RESET}
    status, compiled = run_main(tmp_path, monkeypatch, ["--array"], texts)
    assert status == 0
    assert capsys.readouterr().out == "failures = 2\nunknown_outputs = 3\n"
    assert sorted(compiled) == ["grest_array_reset_tb", "grest_array_tb"]
    assert all("rtl/grest_sequencer.sv" in sources for sources in compiled.values())


def test_without_option_the_cell_benches_run(tmp_path, monkeypatch, capsys):
    texts = {"grest_ctrl_tb": BENCH, "grest_ctrl_reset_tb": RESET}
    status, compiled = run_main(tmp_path, monkeypatch, [], texts)
    assert status == 0
    assert capsys.readouterr().out == "failures = 3\nunknown_outputs = 2\n"
    assert sorted(compiled) == ["grest_ctrl_reset_tb", "grest_ctrl_tb"]


def test_array_summary_lost_prints_no_figure(tmp_path, monkeypatch, capsys):
    texts = {"grest_array_tb": ARRAY_BENCH.replace("array_bench failures=2 checks=51618\n", ""),
             "grest_array_reset_tb": ARRAY_RESET}
    status, _ = run_main(tmp_path, monkeypatch, ["--array"], texts)
    assert status != 0
    assert capsys.readouterr().out == ""


def test_array_given_the_cell_transcripts_prints_no_figure(tmp_path, monkeypatch, capsys):
    texts = {"grest_array_tb": BENCH, "grest_array_reset_tb": RESET}
    status, _ = run_main(tmp_path, monkeypatch, ["--array"], texts)
    assert status != 0
    assert capsys.readouterr().out == ""


def test_unknown_option_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit) as stop:
        run_main(tmp_path, monkeypatch, ["--arrays"], {})
    assert stop.value.code != 0
