# Wake bench post-processing

import math
import os
import re
import shutil
import subprocess

import pytest

from tests.conftest import ROOT, printed, run_module

CASES = os.path.join(ROOT, "tests", "cases", "wake")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NAMES = {"wake_ns", "idd_op_ma", "idd_before_ua"}

STANDIN = """\
* wake stand-in: supply current follows PD through a 100 ns RC
vvdd vdd 0 dc 1.2
vpd pd 0 dc 0 pwl(0 1.2 50n 1.2 51n 0)
bdrive drive 0 v = 1.2 - v(pd)
rbias drive bias 100k
cbias bias 0 1p
bload vdd 0 i = 1m * v(bias) / 1.2 + 1n
.control
op
let idd = -i(vvdd)
wrdata wake_op.txt idd
tran 1n 1u 0 1n
let idd = -i(vvdd)
wrdata wake_tran.txt idd v(pd)
.endc
.end
"""


def run(*arguments, signoff_dir=None):
    return run_module("lizard.measure.wake", *arguments, signoff_dir=signoff_dir)


def figures(result):
    found = {name: float(value) for name, value in printed(result).items()}
    assert set(found) == NAMES, result.stdout
    return found


def wake(folder):
    return figures(run(folder))["wake_ns"]


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), folder)
    return folder


def row(values):
    return "".join(f"{value: .8e} " for value in values) + "\n"


def assert_refused(result, text):
    assert result.returncode == 1, result.stdout
    assert "wake_ns" not in result.stdout
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, message
    assert text in message, message


# Start-ups against hand values

def test_settles_at_hand_value():
    print("exponential start-up, tau 100 ns, 2 ns samples, PD half-way down at 55 ns")
    found = figures(run(os.path.join(CASES, "settles")))
    # 2% is reached at 55 + 100 ln 50 = 446.2 ns, so the first sample inside is 448 ns
    assert found["wake_ns"] == pytest.approx(393.0, abs=1e-3)
    assert found["idd_op_ma"] == pytest.approx(1.0, rel=1e-6)
    assert found["idd_before_ua"] == pytest.approx(0.001, rel=1e-6)


def test_dead_bias_never_settles():
    print("bias that stays at leakage after PD falls")
    assert wake(os.path.join(CASES, "dead_bias")) == 1e6


def test_still_rising_at_the_end():
    print("start-up too slow for the record, tau 2 us in 600 ns")
    assert wake(os.path.join(CASES, "still_rising")) == 1e6


@pytest.mark.parametrize("name, expected", [("inside_band", 99.0), ("outside_band", 1e6)])
def test_band_edge_at_the_last_sample(name, expected):
    print(f"final current 1.9% or 2.1% above the .op current: {name}")
    # Inside: 0.98 is crossed at 55 + 30 ln(1.019 / 0.039) = 152.9 ns, first sample 154 ns
    assert wake(os.path.join(CASES, name)) == pytest.approx(expected, abs=1e-3)


def test_overshoot_counts_the_last_exit():
    print("overshoot to +10% that returns within 2% at 361 ns, first entry at 99 ns")
    assert wake(os.path.join(CASES, "overshoot")) == pytest.approx(361.0, abs=1e-3)


def test_no_exit_after_the_fall(tmp_path):
    print("current already at the .op value from the first sample after the fall")
    lines = []
    for step in range(101):
        time_ns = 2.0 * step
        pd = 1.2 if time_ns < 50 else max(0.0, 1.2 * (60 - time_ns) / 10)
        current = 1e-9 if time_ns < 55 else 1e-3
        lines.append(row([time_ns * 1e-9, current, time_ns * 1e-9, pd]))
    (tmp_path / "wake_op.txt").write_text(row([1.2, 1e-3]))
    (tmp_path / "wake_tran.txt").write_text("".join(lines))
    assert wake(tmp_path) == pytest.approx(1.0, abs=1e-3)


# Dead operating point

def test_dead_op():
    print(".op current equal to the leakage")
    result = run(os.path.join(CASES, "dead_op"))
    assert figures(result)["wake_ns"] == 1e6
    assert any(line.startswith("wake:") and "dead" in line for line in result.stdout.splitlines())


def test_negative_op(tmp_path):
    print(".op current below zero")
    folder = copy_case("settles", tmp_path)
    (folder / "wake_op.txt").write_text(row([1.08, -1e-3]))
    assert wake(folder) == 1e6


# Records that cannot be measured

@pytest.mark.parametrize("name, missing, text", [
    ("settles", "wake_op.txt", "no such file"),
    ("settles", "wake_tran.txt", "no such file"),
    ("garbled", None, ":101: 2 fields"),
    ("no_fall", None, "never falls"),
])
def test_refuses_bad_case(tmp_path, name, missing, text):
    print(f"{name} case, missing {missing}: exit 1 and no figure")
    folder = copy_case(name, tmp_path)
    if missing:
        os.remove(folder / missing)
    assert_refused(run(folder), text)


def set_field(lines, index, column, text):
    fields = lines[index].split()
    fields[column] = text
    lines[index] = " " + "  ".join(fields) + " \n"
    return lines


def nan_current(lines):
    return set_field(lines, 150, 1, "nan")


def step_back(lines):
    lines[30], lines[31] = lines[31], lines[30]
    return lines


def low_start(lines):
    return [line.replace(" 1.08000000e+00 \n", " 0.00000000e+00 \n") for line in lines]


@pytest.mark.parametrize("label, edit, text", [
    ("NaN current", nan_current, "not finite"),
    ("time going back", step_back, "time goes back"),
    ("one sample", lambda lines: lines[:1], "need at least 2"),
    ("PD low from the start", low_start, "not high"),
    ("time columns that differ", lambda lines: set_field(lines, 20, 2, "9.99000000e-01"), "time columns differ"),
    ("empty record", lambda lines: [], "empty file"),
    ("text in a number column", lambda lines: set_field(lines, 5, 0, "1.00000000x-08"), "is not a number"),
])
def test_refuses_bad_record(tmp_path, label, edit, text):
    print(f"transient record with {label}: exit 1 and no figure")
    folder = copy_case("settles", tmp_path)
    path = folder / "wake_tran.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(edit(lines)))
    assert_refused(run(folder), text)


def test_refuses_two_op_rows(tmp_path):
    print("operating-point file with two rows")
    folder = copy_case("settles", tmp_path)
    (folder / "wake_op.txt").write_text(row([1.08, 1e-3]) * 2)
    assert_refused(run(folder), "2 rows")


# Command line

def test_folder_from_signoff_dir():
    print("run folder taken from SIGNOFF_DIR")
    result = run(signoff_dir=os.path.join(CASES, "settles"))
    assert figures(result)["wake_ns"] == pytest.approx(393.0, abs=1e-3)


def test_argument_overrides_signoff_dir():
    print("run folder argument taking precedence over SIGNOFF_DIR")
    result = run(os.path.join(CASES, "settles"), signoff_dir=os.path.join(CASES, "garbled"))
    assert figures(result)["wake_ns"] == pytest.approx(393.0, abs=1e-3)


def test_no_folder():
    print("neither a folder argument nor SIGNOFF_DIR")
    assert_refused(run(), "no run folder")


def test_two_folders():
    print("two folder arguments")
    assert_refused(run(CASES, CASES), "too many arguments")


# End to end through ngspice

def test_ngspice_standin(tmp_path):
    print("ngspice stand-in: op with PD low, tran from PD high, 100 ns RC start-up")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "wake.sp").write_text(STANDIN)
    result = subprocess.run(["ngspice", "-b", "wake.sp"], capture_output=True, text=True,
                            cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    # Check that op took the dc value and tran the pwl start
    op_fields = (tmp_path / "wake_op.txt").read_text().split()
    assert float(op_fields[1]) == pytest.approx(1e-3, rel=1e-4)
    first = (tmp_path / "wake_tran.txt").read_text().splitlines()[0].split()
    assert float(first[3]) == pytest.approx(1.2)
    assert float(first[1]) == pytest.approx(1e-9, rel=1e-3)

    # Compare with RC ln 50 from the PD half-way point at 50.5 ns, within one 1 ns step
    found = figures(run(tmp_path))
    expected = 100 * math.log(50)
    assert expected - 0.1 <= found["wake_ns"] <= expected + 1.1, found
    assert found["idd_op_ma"] == pytest.approx(1.0, rel=1e-4)
