# Balun LNA equations against hand calculations

import math
import os
import subprocess
import sys

import pytest

from lizard.sizing.lna import (OperatingPoint, SizingError, a_cg, a_cs, a_lna, a_lna_thesis, cancellation_error,
                               check, compare, gate_divider, gate_ratio, main, read_point, scaled, worst, z_in,
                               z_in_cg)
from tests.conftest import ROOT

EXACT = 1e-9
GOOD = os.path.join(ROOT, "tests", "cases", "lna", "hand_point.txt")
BOOSTED = os.path.join(ROOT, "tests", "cases", "lna", "tt_point.txt")


def hand_point(**changes):
    # R_load3 = 150 + 250 = 400 ohm, R_load4 = 100 + 100 = 200 ohm, ro1 = 1k, ro2 = 800
    values = dict(gm1=20e-3, gmb1=2e-3, gds1=1e-3, gm2=30e-3, gds2=1.25e-3, gds3=4e-3, gds4=10e-3,
                  r3=150.0, r4=100.0, rs=200.0)
    values.update(changes)
    return OperatingPoint(**values)


def test_hand_common_gate_gain():
    print("A_CG (2.18, 2.22) against hand values")
    # 400 * (1 + 22m * 1k) / (400 + 1k) = 9200 / 1400 = 46/7
    assert a_cg(20e-3, 2e-3, 1e3, 400.0) == pytest.approx(46 / 7, rel=EXACT)
    # gmb1 = 0 gives 2.22: 400 * 21 / 1400 = 6
    assert a_cg(20e-3, 0.0, 1e3, 400.0) == pytest.approx(6.0, rel=EXACT)
    # omega C13 = 3.5 mS makes the imaginary part 3.5m * 1k * 400 = 1400, so 9200 / (1400 + 1400j) = (23/7)(1 - j)
    value = a_cg(20e-3, 2e-3, 1e3, 400.0, c13=350e-15, omega=1e10)
    assert isinstance(value, complex)
    assert value.real == pytest.approx(23 / 7, rel=EXACT)
    assert value.imag == pytest.approx(-23 / 7, rel=EXACT)


def test_hand_common_source_gain():
    print("A_CS (2.23) against a hand value")
    # -30m * (800 * 200 / 1000) = -30m * 160 = -4.8
    assert a_cs(30e-3, 800.0, 200.0) == pytest.approx(-4.8, rel=EXACT)


def test_hand_thesis_lna_gain():
    print("A_LNA (2.24) against a hand value")
    # 2 * 20m * 1k * 400 / 1400 = 80/7
    assert a_lna_thesis(20e-3, 1e3, 400.0) == pytest.approx(80 / 7, rel=EXACT)


def test_hand_common_gate_input_impedance():
    print("Z_inCG (2.34, 2.32) against hand values")
    # (1k + 400) / (1k * 22m + 1) = 1400/23
    value = z_in_cg(20e-3, 2e-3, 1e3, 400.0)
    assert isinstance(value, float) and value == pytest.approx(1400 / 23, rel=EXACT)
    assert isinstance(z_in_cg(20e-3, 2e-3, 1e3, 400.0, omega=1e10), float)

    # omega C2 = 1 mS, omega C3 = 3.5 mS, in mS:
    # 1/Z = 1j + 23 * (2.5 + 3.5j) / (3.5 + 3.5j) = 1j + 23 * (6 + 1j) / 7 = (138 + 30j) / 7
    # Z = 7000 * (138 - 30j) / (138^2 + 30^2) = 7000 * (138 - 30j) / 19944 ohm
    value = z_in_cg(20e-3, 2e-3, 1e3, 400.0, c2=100e-15, c3=350e-15, omega=1e10)
    assert isinstance(value, complex)
    assert value.real == pytest.approx(7000 * 138 / 19944, rel=EXACT)
    assert value.imag == pytest.approx(-7000 * 30 / 19944, rel=EXACT)


def test_general_input_impedance_tends_to_dc_form():
    print("Z_inCG (2.32) at a low frequency against 2.34")
    value = z_in_cg(20e-3, 2e-3, 1e3, 400.0, c2=100e-15, c3=350e-15, omega=1e3)
    assert value.real == pytest.approx(1400 / 23, rel=1e-9)
    assert abs(value.imag) < 1e-6 * abs(value)


def test_hand_generalised_point():
    print("generalised Z_in, A_LNA and cancellation error against hand values")
    point = hand_point()
    assert point.load3 == pytest.approx(400.0, rel=EXACT)
    assert point.load4 == pytest.approx(200.0, rel=EXACT)
    # 1400/23 || 200 = 280000 / (1400 + 4600) = 140/3
    assert z_in(point) == pytest.approx(140 / 3, rel=EXACT)
    # 46/7 + 4.8 = 398/35
    assert a_lna(point) == pytest.approx(398 / 35, rel=EXACT)
    # 30m * 200 / (20m * 400) - 1 = 6/8 - 1
    assert cancellation_error(point) == pytest.approx(-0.25, rel=EXACT)


def test_coupling_scales_common_source_only():
    print("the coupling capacitor's divider scales the CS term and leaves Z_in alone")
    point = hand_point(m2_coupling=0.5)
    # 46/7 + 0.5 * 4.8
    assert a_lna(point) == pytest.approx(46 / 7 + 2.4, rel=EXACT)
    assert z_in(point) == pytest.approx(140 / 3, rel=EXACT)


def gate_network(**changes):
    # omega = 1e9 rad/s, so 1 pF is 1 mS
    values = dict(cb=600e-15, rb1=20e3, cgg1=50e-15, cgs1=15e-15, cgd1=35e-15, frequency=1e9 / (2 * math.pi))
    values.update(changes)
    return hand_point(**values)


def test_hand_gate_ratio():
    print("V(G1)/V(RFIN) from CB, M1's gate capacitance and RB1 against a hand value")
    # In mS, with A_CS = -4.8 and A_CG = 46/7 - (40/7) g:
    # drive = j (0.6 * -4.8 + 0.015 + 0.035 * 46/7) = -2.635j
    # load = 0.05 + j (0.6 + 0.05 + 0.035 * 40/7) = 0.05 + 0.85j
    # g = -2.635j (0.05 - 0.85j) / 0.725 = (-2.23975 - 0.13175j) / 0.725
    point = gate_network()
    expected = complex(-2.23975, -0.13175) / 0.725
    assert gate_ratio(point) == pytest.approx(expected, rel=EXACT)
    assert gate_divider(point) == pytest.approx(expected / -4.8, rel=EXACT)


def test_hand_gate_ratio_capacitive_divider():
    print("V(G1)/V(RFIN) with RB1 open and the gate capacitance to ground: CB / (CB + Cgg) times A_CS")
    point = gate_network(rb1=math.inf, cgs1=0.0, cgd1=0.0)
    # 600 / 650 * -4.8 = -4.4308
    assert gate_ratio(point) == pytest.approx(-4.8 * 12 / 13, rel=EXACT)


def test_gate_still_without_network_or_at_dc():
    print("no CB, or DC, leaves M1's gate at AC ground")
    assert gate_ratio(hand_point()) == 0.0
    assert gate_ratio(gate_network(frequency=0.0)) == 0.0
    assert z_in(gate_network(frequency=0.0)) == pytest.approx(140 / 3, rel=EXACT)


def test_boosted_gate_scales_common_gate_only():
    print("the predicted boost raises gm1 in Z_in and A_CG, and leaves A_CS alone")
    point = gate_network()
    boost = 1 - complex(-2.23975, -0.13175) / 0.725
    # Z_inCG = (1 + 1m * 400) / (1m + 20m * boost + 2m), || 200 ohm
    common_gate = 1.4 / (3e-3 + 20e-3 * boost)
    assert z_in(point) == pytest.approx(common_gate * 200 / (common_gate + 200), rel=EXACT)
    assert abs(z_in(point)) < 140 / 3 / 2
    # A_CG = (20m * boost + 2m + 1m) / (1m + 2.5m), A_CS = 4.8 as before
    assert a_lna(point) == pytest.approx((20e-3 * boost + 3e-3) / 3.5e-3 + 4.8, rel=EXACT)
    assert abs(a_lna(point)) > 2 * 46 / 7 + 4.8


def test_input_impedance_with_source_resistor():
    print("Z_in with R_S in parallel against a hand value")
    # Z_inCG = (1k + 400) / 21 = 66.667 ohm, || 100 ohm = 6666.7 / 166.67 = 40 ohm
    point = hand_point(gmb1=0.0, rs=100.0)
    assert z_in(point) == pytest.approx(40.0, rel=EXACT)
    assert z_in(hand_point(gmb1=0.0, rs=math.inf)) == pytest.approx(200 / 3, rel=EXACT)


def test_unit_scale_reproduces_thesis_forms():
    print("n = 1 with R_S open: generalised forms against 2.18, 2.23 and 2.34")
    point = scaled(hand_point(rs=math.inf), 1)
    ro1 = 1 / point.gds1
    common_gate = a_cg(point.gm1, point.gmb1, ro1, point.load3)
    common_source = a_cs(point.gm2, 1 / point.gds2, point.load4)
    assert point.gm2 == point.gm1 and point.load4 == point.load3
    assert a_lna(point) == pytest.approx(common_gate - common_source, rel=1e-12)
    assert z_in(point) == pytest.approx(z_in_cg(point.gm1, point.gmb1, ro1, point.load3), rel=1e-12)
    assert cancellation_error(point) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("gain_ro", [10, 100, 1000, 10000])
def test_unit_scale_approaches_thesis_gain(gain_ro):
    print(f"n = 1, PMOS-only loads, gm*ro = {gain_ro}: generalised gain against 2.24")
    ro_nmos, ro_pmos = 2e3, 500.0
    point = OperatingPoint(gm1=gain_ro / ro_nmos, gmb1=0.0, gds1=1 / ro_nmos, gm2=0.0, gds2=0.0, gds3=1 / ro_pmos,
                           gds4=0.0, r3=0.0, r4=0.0, rs=math.inf)
    point = scaled(point, 1)
    thesis = a_lna_thesis(point.gm1, ro_nmos, ro_pmos)
    # The CG stage adds ro3 / (ro1 + ro3) over 2.24, a share of 1 / (2 gm ro1)
    assert a_lna(point) / thesis - 1 == pytest.approx(1 / (2 * gain_ro), rel=1e-6)


def test_double_scale_cancels():
    print("n = 2 with scaled loads and ideal devices: cancellation met")
    point = scaled(hand_point(gmb1=0.0, gds1=0.0), 2)
    # gm2 = 40 mS, R_load4 = 75 + 125 = 200 ohm against gm1 = 20 mS, R_load3 = 400 ohm
    assert point.gm2 == pytest.approx(40e-3) and point.load4 == pytest.approx(200.0)
    assert cancellation_error(point) == pytest.approx(0.0, abs=1e-12)
    # Equal and opposite stage gains of 8, so 16 differential
    assert a_lna(point) == pytest.approx(16.0, rel=EXACT)


def test_double_scale_broken():
    print("n = 2 with R4 raised to 100 ohm: cancellation missed")
    point = scaled(hand_point(gmb1=0.0, gds1=0.0), 2)
    point.r4 = 100.0
    # 40m * 225 / 8 - 1 = 1/8
    assert cancellation_error(point) == pytest.approx(0.125, rel=EXACT)


COMPARISONS = [
    ("14.9 % high", 100.0, 114.9, True),
    ("14.9 % low", 100.0, 85.1, True),
    ("15.1 % high", 100.0, 115.1, False),
    ("15.1 % low", 100.0, 84.9, False),
    ("exactly 15 % high", 100.0, 115.0, True),
    ("exactly 15 % low", 100.0, 85.0, True),
    ("14.9 % on a negative value", -100.0, -114.9, True),
    ("15.1 % on a negative value", -100.0, -84.9, False),
]


@pytest.mark.parametrize("case, simulated, calculated, passed", COMPARISONS, ids=[c[0] for c in COMPARISONS])
def test_compare_limit(case, simulated, calculated, passed):
    print(f"compare: {case}")
    result, error = compare(simulated, calculated)
    assert result is passed
    assert error == pytest.approx(abs(calculated - simulated) / 100.0, rel=EXACT)


def with_simulated(tmp_path, zin, gain):
    lines = [line for line in open(GOOD).read().splitlines() if not line.startswith("sim_")]
    path = tmp_path / "point.txt"
    path.write_text("\n".join(lines + [f"sim_zin_ohm = {zin!r}", f"sim_gain = {gain!r}"]) + "\n")
    return str(path)


# Calculated Z_in = 140/3 ohm and gain = 398/35; simulated values are set to miss them by a chosen share
CHECKS = [
    ("Z_in worse, past the limit", 0.20, 0.05, "zin", False),
    ("gain worse, past the limit", 0.05, 0.20, "gain", False),
    ("Z_in worse, inside the limit", 0.12, 0.05, "zin", True),
    ("gain worse, inside the limit", 0.05, 0.12, "gain", True),
]


@pytest.mark.parametrize("case, zin_miss, gain_miss, name, passed", CHECKS, ids=[c[0] for c in CHECKS])
def test_check_reports_worst(tmp_path, capsys, case, zin_miss, gain_miss, name, passed):
    print(f"check: {case}")
    path = with_simulated(tmp_path, (140 / 3) / (1 + zin_miss), (398 / 35) / (1 - gain_miss))
    rows = check(path)
    errors = {row.name: row.error for row in rows}
    assert errors["zin"] == pytest.approx(zin_miss, rel=1e-9)
    assert errors["gain"] == pytest.approx(gain_miss, rel=1e-9)
    assert worst(rows).name == name and worst(rows).passed is passed

    status = main(["check", path])
    output = capsys.readouterr().out
    assert status == (0 if passed else 1)
    assert f"zin_error_pct = {100 * zin_miss:.3f}" in output
    assert f"gain_error_pct = {100 * gain_miss:.3f}" in output
    assert output.rstrip().endswith(f"lna equations: {'PASS' if passed else 'FAIL'}")


# Calculated values on the committed tt point, which the misses below are taken from
def boosted_with_simulated(tmp_path, zin_miss, gain_miss, gate_miss):
    point = read_point(BOOSTED)
    values = {"sim_zin_ohm": abs(z_in(point)) / (1 + zin_miss), "sim_gain": abs(a_lna(point)) / (1 - gain_miss),
              "m1_gate": gate_ratio(point).real / (1 + gate_miss)}
    lines = [line for line in open(BOOSTED).read().splitlines() if line.partition(" =")[0] not in values]
    path = tmp_path / "point.txt"
    path.write_text("\n".join(lines + [f"{name} = {value!r}" for name, value in values.items()]) + "\n")
    return str(path)


BOOSTED_CHECKS = [
    ("m1_gate worse than Z_in, past the limit", 0.05, 0.02, 0.20, "m1_gate", False),
    ("Z_in worse than m1_gate, past the limit", 0.20, 0.02, 0.05, "zin", False),
    ("gain worse than m1_gate, inside the limit", 0.02, 0.12, 0.05, "gain", True),
    ("m1_gate worse than gain, inside the limit", 0.02, 0.05, 0.12, "m1_gate", True),
]


@pytest.mark.parametrize("case, zin_miss, gain_miss, gate_miss, name, passed", BOOSTED_CHECKS,
                         ids=[c[0] for c in BOOSTED_CHECKS])
def test_boosted_check_reports_worst(tmp_path, capsys, case, zin_miss, gain_miss, gate_miss, name, passed):
    print(f"boosted check: {case}")
    path = boosted_with_simulated(tmp_path, zin_miss, gain_miss, gate_miss)
    rows = check(path)
    errors = {row.name: row.error for row in rows}
    assert errors == pytest.approx({"zin": zin_miss, "gain": gain_miss, "m1_gate": gate_miss}, rel=1e-9)
    assert worst(rows).name == name and worst(rows).passed is passed

    status = main(["check", path])
    output = capsys.readouterr().out
    assert status == (0 if passed else 1)
    assert f"m1_gate_error_pct = {100 * gate_miss:.3f}" in output
    assert output.rstrip().endswith(f"lna equations: {'PASS' if passed else 'FAIL'}")


def test_check_boosted_file(capsys):
    print("command line on the committed tt point: predicted m1_gate beside the simulated one")
    rows = {row.name: row for row in check(BOOSTED)}
    assert rows["m1_gate"].simulated == -3.44652
    assert rows["m1_gate"].calculated == pytest.approx(-3.50139, rel=1e-5)
    assert all(row.passed for row in rows.values())
    assert main(["check", BOOSTED]) == 0
    output = capsys.readouterr().out
    assert "m1_gate: simulated -3.44652, calculated -3.50139" in output
    assert output.rstrip().endswith("lna equations: PASS")


def test_read_good_file():
    print("reading the committed hand point")
    point = read_point(GOOD)
    assert point == hand_point(sim_zin_ohm=48.0, sim_gain=11.0)


def test_check_good_file(capsys):
    print("command line on the committed hand point")
    assert main(["check", GOOD]) == 0
    output = capsys.readouterr().out
    # |46.667 - 48| / 48 and |11.371 - 11| / 11
    assert "zin_error_pct = 2.778" in output and "gain_error_pct = 3.377" in output
    assert output.rstrip().endswith("lna equations: PASS")


def edited(tmp_path, old=None, new=None, extra=None):
    text = open(GOOD).read()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    if extra is not None:
        text += extra + "\n"
    path = tmp_path / "point.txt"
    path.write_text(text)
    return str(path)


BAD = [
    ("missing key", "m2_gds = 1.25e-3\n", "", None, "missing m2_gds"),
    ("unknown key", None, None, "m5_gds = 1e-3", "unknown name 'm5_gds'"),
    ("garbled line", None, None, "m1_gm 20e-3", "expected name = value"),
    ("empty value", "r3 = 150", "r3 =", None, "expected name = value"),
    ("non-numeric value", "r3 = 150", "r3 = 150ohm", None, "is not a number"),
    ("NaN", "m1_gm = 20e-3", "m1_gm = nan", None, "is not finite"),
    ("infinite", "rs = 200", "rs = inf", None, "is not finite"),
    ("duplicated key", None, None, "r4 = 100", "r4 is given twice"),
    ("zero gds", "m3_gds = 4e-3", "m3_gds = 0", None, "m3_gds = 0 must be greater than zero"),
    ("negative resistance", "r4 = 100", "r4 = -100", None, "must be greater than zero"),
    ("negative gmb", "m1_gmb = 2e-3", "m1_gmb = -2e-3", None, "m1_gmb = -2e-3 is negative"),
    ("zero simulated gain", "sim_gain = 11.0", "sim_gain = 0", None, "must be greater than zero"),
    ("zero coupling", None, None, "m2_coupling = 0", "m2_coupling = 0 must be greater than zero"),
    ("gate following the source", None, None, "m1_gate = 1", "m1_gate = 1 leaves M1 no gate-source signal"),
]


@pytest.mark.parametrize("case, old, new, extra, message", BAD, ids=[c[0] for c in BAD])
def test_read_bad_file(tmp_path, case, old, new, extra, message):
    print(f"bad point file: {case}")
    with pytest.raises(SizingError, match=message):
        read_point(edited(tmp_path, old, new, extra))


BAD_BOOSTED = [
    ("missing cb", "cb = 6.032e-13\n", "", "missing cb, which predicting m1_gate needs"),
    ("missing frequency", "ac_frequency = 100000000\n", "", "missing ac_frequency, which predicting m1_gate needs"),
    ("garbled cgd", "m1_cgd = 1.72466e-14", "m1_cgd = 17.2fF", "m1_cgd = '17.2fF' is not a number"),
    ("garbled line", "rb1 = 20312.6", "rb1 20312.6", "expected name = value"),
    ("negative rb1", "rb1 = 20312.6", "rb1 = -20312.6", "rb1 = -20312.6 must be greater than zero"),
    ("zero cgg", "m1_cgg = 4.95808e-14", "m1_cgg = 0", "m1_cgg = 0 must be greater than zero"),
]


@pytest.mark.parametrize("case, old, new, message", BAD_BOOSTED, ids=[c[0] for c in BAD_BOOSTED])
def test_read_bad_boosted_file(tmp_path, case, old, new, message):
    print(f"bad boosted point file: {case}")
    text = open(BOOSTED).read()
    assert old in text
    path = tmp_path / "point.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        read_point(str(path))


def test_check_needs_simulated_gate(tmp_path):
    print("check on a boosted point without m1_gate")
    text = open(BOOSTED).read()
    assert "m1_gate = -3.44652\n" in text
    path = tmp_path / "point.txt"
    path.write_text(text.replace("m1_gate = -3.44652\n", ""))
    assert read_point(str(path)).sim_m1_gate is None
    with pytest.raises(SizingError, match="missing m1_gate, which a check needs"):
        check(str(path))


def test_gate_ratio_without_network(tmp_path):
    print("m1_gate on a point without M1's gate network")
    with pytest.raises(SizingError, match="missing cb, rb1, m1_cgg, m1_cgs, m1_cgd, ac_frequency"):
        read_point(edited(tmp_path, None, None, "m1_gate = -3.4"))


def test_read_missing_file(tmp_path):
    print("point file that does not exist")
    with pytest.raises(SizingError, match="cannot be read"):
        read_point(str(tmp_path / "absent.txt"))


def test_boosted_file_read():
    print("the committed tt point is read as given")
    point = read_point(BOOSTED)
    assert point.sim_m1_gate == -3.44652 and point.m2_coupling == 0.883409
    assert (point.cb, point.rb1, point.cgg1, point.cgs1, point.cgd1, point.frequency) == (
        6.032e-13, 20312.6, 4.95808e-14, 3.09858e-14, 1.72466e-14, 1e8)


def test_zero_body_transconductance_allowed(tmp_path):
    print("m1_gmb = 0 is accepted")
    assert read_point(edited(tmp_path, "m1_gmb = 2e-3", "m1_gmb = 0")).gmb1 == 0.0


def test_check_needs_simulated_values(tmp_path):
    print("check on a point without sim_gain")
    with pytest.raises(SizingError, match="missing sim_gain"):
        check(edited(tmp_path, "sim_gain = 11.0", ""))


def test_command_line_missing_file(tmp_path, capsys):
    print("command line on a missing file")
    assert main(["check", str(tmp_path / "absent.txt")]) == 1
    captured = capsys.readouterr()
    assert "cannot be read" in captured.err and "PASS" not in captured.out


def test_command_line_as_module(tmp_path):
    print("python3 -m lizard.sizing.lna on a good and a missing file")
    command = [sys.executable, "-m", "lizard.sizing.lna", "check"]
    env = dict(os.environ, PYTHONPATH=ROOT)
    result = subprocess.run(command + [GOOD], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 0, result.stderr
    assert result.stdout.rstrip().endswith("lna equations: PASS")
    result = subprocess.run(command + [str(tmp_path / "absent.txt")], capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode == 1 and "cannot be read" in result.stderr
