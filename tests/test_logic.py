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
