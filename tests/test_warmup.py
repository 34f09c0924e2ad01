import numpy as np
import pytest

from grest import warmup
from grest.waveform import MeasureError
from rawwriter import pulse

VDD = 1.8
HEADER = ".option seed=1\n.temp 27\n.param vdd=1.8\n"


def test_header_temperature_is_replaced():
    assert ".temp 85\n" in warmup.at_temperature(HEADER, 85)
    assert ".temp 27" not in warmup.at_temperature(HEADER, 0)


@pytest.mark.parametrize("header", [".param vdd=1.8\n", HEADER + ".temp 0\n"])
def test_header_needs_one_temperature(header):
    with pytest.raises(MeasureError):
        warmup.at_temperature(header, 85)


def test_calibration_deck_stops_early():
    deck = warmup.calibration_deck("* title\n.control\ntran 10n 72u 0 50n\nwrite hold.raw\n.endc\n.end\n")
    assert "tran 10n 16u 0 50n" in deck and "write cal.raw" in deck and "72u" not in deck


def test_calibration_deck_without_its_cards_fails():
    with pytest.raises(MeasureError):
        warmup.calibration_deck("* title\n.control\ntran 10n 80u\nwrite hold.raw\n.endc\n.end\n")


def test_forced_code_bits_in_order():
    deck = warmup.forced_deck("* title\n.control\nrun\n.endc\n.end\n", 44)
    assert ".param bit5=1 bit4=0 bit3=1 bit2=1 bit1=0 bit0=0\n.end" in deck
    assert deck.count(".endc") == 1


@pytest.mark.parametrize("code", [-1, 64])
def test_forced_code_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        warmup.forced_deck("* title\n.end\n", code)


def test_compose_puts_header_after_title(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt grest_core a b\n.ends grest_core\n")
    deck = "* bench\n.include ../spice/grest_cell.spice\n.include drivers.spice\nx1 a b cell\n.end\n"
    lines = warmup.compose(deck, HEADER, netlist, tmp_path).splitlines()
    assert lines[0] == "* bench" and lines[1] == ".option seed=1"
    assert f".include {netlist}" in lines
    assert ".subckt grest_cell vin vout sample strobe swap enable d5 d4 d3 d2 d1 d0 cmp ibias vdd vss" in lines
    assert any(line.startswith(".subckt grest_drivers") for line in lines)
    assert not any(line.lower().startswith((".include ../", ".subckt grest_core")) for line in lines)


def test_compose_links_root_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    text = warmup.compose('* bench\n.model ctrl d_cosim sim_args=["$ROOT/README.md"]\n.end\n', HEADER, netlist, tmp_path)
    assert 'sim_args=["./README.md"]' in text
    assert (tmp_path / "README.md").resolve() == warmup.ROOT / "README.md"


def test_compose_missing_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(OSError):
        warmup.compose("* bench\n.include absent.spice\n.end\n", HEADER, netlist, tmp_path)


def calibration(code, finished=True):
    time = np.linspace(0, 16e-6, 1601)
    vectors = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(done)": np.where(time > 15.5e-6, VDD, 0.0) if finished else np.zeros_like(time)}
    for place in range(6):
        vectors[f"v(d{place})"] = np.full_like(time, VDD * (code >> place & 1))
    return vectors


def test_code_read_msb_first():
    assert warmup.trim_code(calibration(44)) == 44
    assert warmup.trim_code(calibration(13)) == 13


def test_unfinished_calibration_fails():
    with pytest.raises(MeasureError):
        warmup.trim_code(calibration(44, finished=False))


def test_missing_pin_fails():
    vectors = calibration(44)
    del vectors["v(d3)"]
    with pytest.raises(MeasureError):
        warmup.trim_code(vectors)


def holds(errors):
    """Five windows; vout lands on setpoint + error and the line moves away after each."""
    time = np.arange(0, 72e-6, 10e-9)
    sample, dac = np.zeros_like(time), np.full_like(time, 0.45)
    vout = np.full_like(time, 0.45)
    sample += pulse(time, 14.7e-6, 15.2e-6, VDD)
    vout[time >= 15.2e-6] = 0.45 + 1.7e-3
    for number, (setpoint, error) in enumerate(zip([0.2, 0.325, 0.45, 0.575, 0.7], errors)):
        rise = 16.5e-6 + number * 11.2e-6
        sample += pulse(time, rise, rise + 0.5e-6, VDD)
        dac[time >= rise - 0.3e-6] = setpoint
        dac[time >= rise + 2e-6] = 0.7 if setpoint < 0.45 else 0.2
        vout[time >= rise + 0.5e-6] = setpoint + error
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(dac)": dac, "v(vout)": vout, "v(sample)": sample}


@pytest.mark.parametrize("errors", [[0.1e-3, -0.2e-3, 0.3e-3, 0.4e-3, -1.3e-3], [-1.3e-3, 0.4e-3, 0.3e-3, -0.2e-3, 0.1e-3]])
def test_worst_hold_in_either_order(errors):
    assert warmup.held_error(holds(errors), 10e-6, 5) == pytest.approx(1.3, abs=1e-6)


def test_presample_is_not_a_hold():
    assert warmup.held_error(holds([0.2e-3] * 5), 10e-6, 5) == pytest.approx(0.2, abs=1e-6)


def test_wrong_window_count_fails():
    with pytest.raises(MeasureError):
        warmup.held_error(holds([0] * 5), 10e-6, 6)
    with pytest.raises(MeasureError):
        warmup.held_error(holds([0] * 5), 10e-6, 5, presamples=0)


def test_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert warmup.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
