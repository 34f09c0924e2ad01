import pytest

from grest import datasheet
from grest.waveform import MeasureError


def write_values(path, lines):
    (path / "spec").mkdir(parents=True, exist_ok=True)
    (path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest_magnitude(tmp_path, order):
    lines = ["droop,tt temp=85,0.144,mV,extracted", "droop,ss_cold temp=85,0.165,mV,extracted"][::order]
    rows = datasheet.read_values(write_values(tmp_path, lines))
    assert datasheet.worst(rows["droop"], "droop") == ("ss_cold temp=85", 0.165, "extracted")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(tmp_path, order):
    lines = ["stability,tt,80.6,deg,extracted", "stability,ff_hot,77.0,deg,extracted"][::order]
    rows = datasheet.read_values(write_values(tmp_path, lines))
    assert datasheet.worst(rows["stability"], "stability")[1] == 77.0


def test_worst_of_a_signed_max_row_keeps_its_sign(tmp_path):
    rows = datasheet.read_values(write_values(tmp_path, ["offset_trimmed,tt,-0.48,mV,extracted", "offset_trimmed,ff_hot,0.39,mV,extracted"]))
    assert datasheet.worst(rows["offset_trimmed"], "offset_trimmed")[1] == -0.48


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(write_values(tmp_path, ["droop,tt,n/a,mV,extracted"]))


def test_missing_columns_and_empty_file_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,value\ndroop,0.1\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path)
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        datasheet.read_values(tmp_path / "absent")


def test_printed_figures(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("agreement_mv = 0.0288\nmodel_code = 34\nnote: something\n")
    assert datasheet.printed_figures(log) == {"agreement_mv": 0.0288, "model_code": 34.0}
    log.write_text("nothing\n")
    with pytest.raises(MeasureError):
        datasheet.printed_figures(log)


@pytest.mark.parametrize("entries", [
    [("tt", 0.4, "extracted"), ("tt", -0.2, "extracted")],
    [("tt", -0.2, "extracted"), ("tt", 0.4, "extracted")],
])
def test_worst_slack_of_any_flow_is_the_smallest(entries):
    assert datasheet.worst(entries, "array_flow_setup_slack")[1] == -0.2
    assert datasheet.worst(entries, "flow_hold_slack")[1] == -0.2
    assert datasheet.worst(entries, "array_move")[1] == 0.4
