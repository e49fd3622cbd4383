# Mixer load study: phasor, record reader and impedance extraction

import cmath
import math

import numpy as np
import pytest

from lizard.spice import SpiceError
from lizard.sizing import switching
from tests.conftest import load_study

study = load_study("mixer_study")

STEP = 0.5e-12
START = 20e-9


def grid(span, start=START, step=STEP):
    """Uniform sample times over span, the closing sample left out."""
    return start + step * np.arange(round(span / step))


def test_common_period_and_record():
    print("common periods of each RF tone with the 4 GHz LO, and a 20 ns record for all three")
    assert switching.common_period((3.1e9, 4e9)) == pytest.approx(10e-9)
    assert switching.common_period((4.5e9, 4e9)) == pytest.approx(2e-9)
    assert switching.common_period((5e9, 4e9)) == pytest.approx(1e-9)
    assert switching.record_length((3.1e9, 4.5e9, 5e9, 4e9), 20e-9) == pytest.approx(20e-9)
    assert switching.record_length((4.5e9, 4e9), 3e-9) == pytest.approx(4e-9)
    with pytest.raises(switching.StudyError):
        switching.common_period((4.5e9 + 0.3, 4e9))


def test_phasor_of_known_tone():
    print("a 4.5 GHz tone beside a 4 GHz tone and an offset, both whole in 2 ns, gives its own amplitude and phase")
    time = grid(2e-9)
    amplitude, phase = 3e-3, 0.7
    values = (amplitude * np.cos(2 * math.pi * 4.5e9 * time + phase)
              + 0.02 * np.sin(2 * math.pi * 4e9 * time) + 0.3)
    found = switching.phasor(time, values, 4.5e9, (4e9,))
    print(f"found {abs(found):.9g} V at {cmath.phase(found):.9g} rad")
    assert abs(found) == pytest.approx(amplitude, rel=1e-9)
    assert cmath.phase(found) == pytest.approx(phase, abs=1e-9)


@pytest.mark.parametrize("span, frequency, other, closing", [
    (2.1e-9, 4.5e9, (), False),      # 9.45 periods of the tone
    (2e-9, 4.5e9, (), True),         # the closing sample kept
    (1.2e-9, 5e9, (4e9,), False),    # 6 periods of the tone, 4.8 of the LO
])
def test_phasor_refuses_partial_periods(span, frequency, other, closing):
    print(f"a {span * 1e9:g} ns record of {frequency / 1e9:g} GHz, closing sample kept {closing}, LO {other}, "
          "is refused")
    time = grid(span)
    if closing:
        time = np.append(time, time[-1] + STEP)
    with pytest.raises(switching.StudyError, match="holds"):
        switching.phasor(time, np.cos(2 * math.pi * frequency * time), frequency, other)


def test_phasor_refuses_uneven_steps():
    print("a record with one sample out of place is refused")
    time = grid(2e-9)
    time[100] += 0.2 * STEP
    with pytest.raises(switching.StudyError, match="not uniform"):
        switching.phasor(time, np.cos(2 * math.pi * 4.5e9 * time), 4.5e9)


def write_record(path, text):
    path.write_text(text)
    return str(path)


def test_wrdata_reads_columns(tmp_path):
    print("a wrdata file with its header gives named columns")
    path = write_record(tmp_path / "record.txt", " time v(a) v(b)\n" + "".join(
        f" {index * 1e-12:.8e} {index:.8e} {-index:.8e}\n" for index in range(5)))
    columns = switching.read_wrdata(path, ("v(a)", "v(b)"))
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(b)"].tolist() == [0, -1, -2, -3, -4]


@pytest.mark.parametrize("text, case", [
    (None, "missing"),
    (" time v(a) v(b)\n 0 1 2\n 1e-12 1 nonsense\n 2e-12 1 2\n 3e-12 1 2\n", "garbled value"),
    (" time v(a) v(b)\n 0 1 2\n 1e-12 1\n 2e-12 1 2\n 3e-12 1 2\n", "short row"),
    (" time v(a) v(c)\n 0 1 2\n 1e-12 1 2\n 2e-12 1 2\n 3e-12 1 2\n", "wrong columns"),
    (" time v(a) v(b)\n 0 1 2\n", "too few rows"),
    ("", "empty"),
])
def test_wrdata_refuses_bad_files(tmp_path, text, case):
    print(f"a wrdata file that is {case} fails")
    path = str(tmp_path / "record.txt")
    if text is not None:
        path = write_record(tmp_path / "record.txt", text)
    with pytest.raises(switching.StudyError):
        switching.read_wrdata(path, ("v(a)", "v(b)"))


@pytest.mark.parametrize("capacitance", [0, 100e-15])
def test_impedance_of_known_load(tmp_path, capacitance):
    across = " with 100 fF across it" if capacitance else ""
    print(f"a 300 ohm load to ground{across} is found through a 250 ohm source")
    resistance, r_lna, frequency = 300.0, 250.0, 4.5e9
    load = f"Rp lnap 0 {resistance}\nRn lnan 0 {resistance}\n"
    if capacitance:
        load += f"Cp lnap 0 {capacitance}\nCn lnan 0 {capacitance}\n"
    positive, negative, drift = switching.impedance(str(tmp_path), "* no cells\n", frequency, r_lna, load,
                                                settle=2e-9, record=4e-9)
    expected = resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)
    print(f"found {positive:.3f} and {negative:.3f} ohm, expected {expected:.3f} ohm")
    for found in (positive, negative):
        assert abs(found / expected - 1) < 0.005
    assert drift < 0.005


def test_failed_run_raises(tmp_path):
    print("a deck naming a cell that is not there fails the run")
    with pytest.raises(SpiceError):
        switching.impedance(str(tmp_path), "* no cells\n", 4.5e9, 250.0, "X1 lnap lnan 0 absent_cell\n",
                        settle=1e-9, record=2e-9)


def test_main_fails_without_netlist(tmp_path):
    print("the study exits non-zero when its netlist is missing")
    assert study.main(["--netlist", str(tmp_path / "absent.spice"), "--out", str(tmp_path / "out")]) == 1
