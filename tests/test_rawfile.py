import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from grest.rawfile import RawError, read_plots, read_raw, vector
from rawwriter import write_ascii_raw

CASES = Path(__file__).parent / "cases"


def test_binary_rc_step(tmp_path):
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = read_raw(tmp_path / "rc_step.raw")
    time, out = vectors["time"], vector(vectors, "out")
    # one time constant after the step: 1 - 1/e of the step
    assert np.interp(1.001e-6, time, out) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    assert np.interp(3.001e-6, time, out) == pytest.approx(1 - np.exp(-3), abs=5e-3)


def test_ascii_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write_ascii_raw(tmp_path / "a.raw", {"time": time, "v(a)": 2 * time, "v(b)": -time})
    vectors = read_raw(path)
    assert np.allclose(vectors["v(a)"], 2 * time)
    assert np.allclose(vectors["v(b)"], -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name", ["garbled_raw.txt", "truncated_raw.txt"])
def test_bad_file_fails(name):
    with pytest.raises(RawError):
        read_raw(CASES / name)


def test_unknown_vector_fails(tmp_path):
    path = write_ascii_raw(tmp_path / "a.raw", {"time": [0, 1], "v(a)": [0, 1]})
    with pytest.raises(RawError):
        vector(read_raw(path), "v(b)")


PLOTS_DECK = """* transient and AC plots in one file, the constants plot in another
v1 a 0 dc 0 ac 1 pulse(0 1 0 1n 1n 1 2)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 3u
ac lin 3 1k 1meg
write both.raw tran1.v(b) ac1.v(b)
setplot const
write constants.raw
.endc
.end
"""


def test_transient_and_ac_plots_of_one_file(tmp_path):
    (tmp_path / "plots.sp").write_text(PLOTS_DECK)
    subprocess.run(["ngspice", "-b", "plots.sp"], cwd=tmp_path, check=True, capture_output=True)
    (tran_name, tran), (ac_name, ac) = read_plots(tmp_path / "both.raw")
    assert "transient" in tran_name.lower() and "ac" in ac_name.lower()
    assert np.interp(1.001e-6, tran["time"], vector(tran, "tran1.v(b)")) == pytest.approx(1 - np.exp(-1), abs=5e-3)
    # one pole at 159 kHz: at 1 MHz the magnitude is 0.157 and the phase -81 degrees
    response = vector(ac, "ac1.v(b)")[-1]
    assert ac["frequency"][-1].real == pytest.approx(1e6)
    assert abs(response) == pytest.approx(1 / np.hypot(1, 2 * np.pi * 1e6 * 1e-6), rel=1e-3)
    assert np.degrees(np.angle(response)) == pytest.approx(-np.degrees(np.arctan(2 * np.pi)), abs=0.1)


def test_constants_plot(tmp_path):
    (tmp_path / "plots.sp").write_text(PLOTS_DECK)
    subprocess.run(["ngspice", "-b", "plots.sp"], cwd=tmp_path, check=True, capture_output=True)
    constants = read_raw(tmp_path / "constants.raw", "constants")
    assert constants["boltz"][0].real == pytest.approx(1.380649e-23, rel=1e-4)
    with pytest.raises(RawError):
        read_raw(tmp_path / "constants.raw", "transient")
