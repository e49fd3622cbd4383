# Balun LNA small-signal equations

import argparse
import math
import sys
from collections import namedtuple
from dataclasses import dataclass, replace

TOLERANCE = 0.15

POSITIVE_KEYS = ("m1_gm", "m1_gds", "m2_gm", "m2_gds", "m3_gds", "m4_gds", "r3", "r4", "rs")
SIMULATED_KEYS = ("sim_zin_ohm", "sim_gain")
GATE_KEYS = ("cb", "rb1", "m1_cgg", "m1_cgs", "m1_cgd", "ac_frequency")
OPTIONAL_KEYS = ("m2_coupling", "m1_gate")

Row = namedtuple("Row", "name simulated calculated error passed")


class SizingError(ValueError):
    """An operating point that cannot be used."""


# Thesis forms, from "Contribution to the design of CSS-UWB receiver for
# medical applications in the WBAN network", chapter 2, section 4.3.1

def a_cg(gm1, gmb1, ro1, ro3, c13=0.0, omega=0.0):
    """Common-gate gain V(out+)/V(in), eq. 2.18."""
    numerator = ro3 * (1 + (gm1 + gmb1) * ro1)
    if omega * c13 == 0:
        return numerator / (ro3 + ro1)
    return numerator / (ro3 + ro1 + 1j * omega * c13 * ro1 * ro3)


def a_cs(gm2, ro2, ro4):
    """Common-source gain V(out-)/V(in), eq. 2.23 (negative)."""
    # R_o is r_o2 || r_o4 as in 2.23, where the text before 2.19 prints r_o3
    return -gm2 * ro2 * ro4 / (ro2 + ro4)


def a_lna_thesis(gm1, ro_nmos, ro_pmos):
    """Differential gain with matched stages and large gm*ro, eq. 2.24."""
    return 2 * gm1 * ro_nmos * ro_pmos / (ro_nmos + ro_pmos)


def z_in_cg(gm1, gmb1, ro1, ro3, c2=0.0, c3=0.0, omega=0.0):
    """Common-gate input impedance, eq. 2.32, or 2.34 without capacitance."""
    if omega == 0 or (c2 == 0 and c3 == 0):
        return (ro1 + ro3) / (ro1 * (gm1 + gmb1) + 1)

    # The printed 2.30 to 2.33 drop the 1/r_o1 on the middle term, which leaves
    # them inconsistent in units. It is kept here, since 2.34 only follows with it.
    forward = gm1 + gmb1 + 1 / ro1
    drain = (ro1 + ro3) / (ro1 * ro3) + 1j * omega * c3
    admittance = 1j * omega * c2 - forward / (ro1 * drain) + 1 / ro1 + gm1 + gmb1
    return 1 / admittance


# Generalise to the drawn circuit

@dataclass
class OperatingPoint:
    gm1: float        # S
    gmb1: float
    gds1: float
    gm2: float
    gds2: float
    gds3: float       # triode PMOS loads
    gds4: float
    r3: float         # rppd resistors in series with M3 and M4, ohm
    r4: float
    rs: float         # RFIN to ground, may be math.inf
    sim_zin_ohm: float | None = None
    sim_gain: float | None = None
    sim_m1_gate: float | None = None  # real part of V(G1) / V(RFIN)
    m2_coupling: float = 1.0  # V(gate of M2) / V(RFIN) through the coupling capacitor

    # M1's gate network, with cb = 0 for a gate at AC ground
    cb: float = 0.0           # LNAN to G1, F
    rb1: float = math.inf     # VB1 to G1, ohm
    cgg1: float = 0.0         # G1 to every node, overlaps included
    cgs1: float = 0.0         # G1 to RFIN
    cgd1: float = 0.0         # G1 to LNAP
    frequency: float = 0.0    # Hz

    @property
    def load3(self):
        return self.r3 + 1 / self.gds3

    @property
    def load4(self):
        return self.r4 + 1 / self.gds4


def scaled(point, n):
    """The point with its CS side rebuilt as n times the CG side."""
    return replace(point, gm2=n * point.gm1, gds2=n * point.gds1, gds4=n * point.gds3, r4=point.r3 / n,
                   sim_zin_ohm=None, sim_gain=None, sim_m1_gate=None)


def common_source_gain(point):
    """V(LNAN) / V(RFIN), negative."""
    return -point.m2_coupling * point.gm2 / (point.gds2 + 1 / point.load4)


def common_gate_gain(point, gate):
    """V(LNAP) / V(RFIN) with M1's gate at gate times V(RFIN)."""
    return (point.gm1 * (1 - gate) + point.gmb1 + point.gds1) / (point.gds1 + 1 / point.load3)


def gate_ratio(point):
    """V(G1) / V(RFIN), complex: CB drives the gate from LNAN against M1's gate capacitance and RB1."""
    omega = 2 * math.pi * point.frequency
    if point.cb == 0 or omega == 0:
        return 0.0

    # Sum the currents into G1. Keep cgd1's return to LNAP, which swings against LNAN and cuts
    # the boost by about a seventh. A_CG rises with the boost, so that term is solved with the gate.
    still = common_gate_gain(point, 0.0)
    slope = still - common_gate_gain(point, 1.0)
    drive = 1j * omega * (point.cb * common_source_gain(point) + point.cgs1 + point.cgd1 * still)
    load = 1j * omega * (point.cb + point.cgg1 + point.cgd1 * slope) + 1 / point.rb1
    return drive / load


def gate_divider(point):
    """V(G1) / V(LNAN), complex."""
    return gate_ratio(point) / common_source_gain(point)


def boosted_gm1(point):
    """gm1 as the source sees it: vgs = (V(G1) / V(RFIN) - 1) v_in."""
    return point.gm1 * (1 - gate_ratio(point))


def z_in(point):
    """Input impedance at RFIN at low frequency, Z_inCG || R_S."""
    # Written in conductances so that gds1 = 0 (ideal M1) is allowed
    gain = boosted_gm1(point) + point.gmb1
    common_gate = (1 + point.gds1 * point.load3) / (point.gds1 + gain)
    if math.isinf(point.rs):
        return common_gate
    return common_gate * point.rs / (common_gate + point.rs)


def a_lna(point):
    """Differential gain (V(LNAP) - V(LNAN)) / V(RFIN) at low frequency."""
    return common_gate_gain(point, gate_ratio(point)) - common_source_gain(point)


def cancellation_error(point):
    """Relative miss of the noise-cancelling condition gm2*R4 = gm1*R3."""
    return point.gm2 * point.load4 / (point.gm1 * point.load3) - 1


# Read operating point files

def parse_value(key, text, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {text} is not finite")
    if key == "m1_gate":
        if value >= 1:
            raise SizingError(f"{where}: m1_gate = {text} leaves M1 no gate-source signal")
    elif key == "m1_gmb":
        if value < 0:
            raise SizingError(f"{where}: m1_gmb = {text} is negative")
    elif value <= 0:
        raise SizingError(f"{where}: {key} = {text} must be greater than zero")
    return value


def read_point(path):
    """Read an operating point from lines of the form name = value (SI units)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None

    # Collect every name = value line
    values = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith(("*", "#")):
            continue
        where = f"{path}:{number}"
        name, separator, value = (part.strip() for part in text.partition("="))
        if not separator or not name or not value:
            raise SizingError(f"{where}: expected name = value, found {text!r}")
        if name not in POSITIVE_KEYS + SIMULATED_KEYS + GATE_KEYS + OPTIONAL_KEYS + ("m1_gmb",):
            raise SizingError(f"{where}: unknown name {name!r}")
        if name in values:
            raise SizingError(f"{where}: {name} is given twice")
        values[name] = parse_value(name, value, where)

    # Require the whole point
    missing = [key for key in ("m1_gm", "m1_gmb") + POSITIVE_KEYS[1:] if key not in values]
    if missing:
        raise SizingError(f"{path}: missing {', '.join(missing)}")

    # Require the whole gate network once any of it, or the gate ratio it predicts, is given
    if any(key in values for key in GATE_KEYS + ("m1_gate",)):
        missing = [key for key in GATE_KEYS if key not in values]
        if missing:
            raise SizingError(f"{path}: missing {', '.join(missing)}, which predicting m1_gate needs")

    gate = {}
    if "cb" in values:
        gate = dict(cb=values["cb"], rb1=values["rb1"], cgg1=values["m1_cgg"], cgs1=values["m1_cgs"],
                    cgd1=values["m1_cgd"], frequency=values["ac_frequency"])

    return OperatingPoint(gm1=values["m1_gm"], gmb1=values["m1_gmb"], gds1=values["m1_gds"],
                          gm2=values["m2_gm"], gds2=values["m2_gds"], gds3=values["m3_gds"],
                          gds4=values["m4_gds"], r3=values["r3"], r4=values["r4"], rs=values["rs"],
                          sim_zin_ohm=values.get("sim_zin_ohm"), sim_gain=values.get("sim_gain"),
                          sim_m1_gate=values.get("m1_gate"), m2_coupling=values.get("m2_coupling", 1.0), **gate)


# Compare simulation with the equations

def compare(simulated, calculated, tolerance=TOLERANCE):
    """Return (passed, relative error). An error of exactly the tolerance passes."""
    if simulated == 0:
        raise SizingError("a simulated value of zero leaves no relative error")
    error = abs(calculated - simulated) / abs(simulated)
    return error <= tolerance, error


def check(path, tolerance=TOLERANCE):
    """Rows of simulated against calculated Z_in, A_LNA and, on a boosted point, V(G1)/V(RFIN)."""
    point = read_point(path)
    absent = [key for key in SIMULATED_KEYS if getattr(point, key) is None]
    if point.cb and point.sim_m1_gate is None:
        absent.append("m1_gate")
    if absent:
        raise SizingError(f"{path}: missing {', '.join(absent)}, which a check needs")

    figures = [("zin", point.sim_zin_ohm, abs(z_in(point))), ("gain", point.sim_gain, abs(a_lna(point)))]
    if point.cb:
        figures.append(("m1_gate", point.sim_m1_gate, gate_ratio(point).real))
    rows = []
    for name, simulated, calculated in figures:
        passed, error = compare(simulated, calculated, tolerance)
        rows.append(Row(name, simulated, calculated, error, passed))
    return rows


def worst(rows):
    return max(rows, key=lambda row: row.error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lizard.sizing.lna",
                                     description="Compare a simulated balun LNA operating point with its hand equations.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="check one operating point file")
    checking.add_argument("file")
    checking.add_argument("--tolerance", type=float, default=TOLERANCE, help="relative, 0.15 is 15 %%")
    args = parser.parse_args(argv)

    try:
        rows = check(args.file, args.tolerance)
        point = read_point(args.file)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report each figure, then the worst
    for row in rows:
        verdict = "PASS" if row.passed else "FAIL"
        print(f"{row.name}: simulated {row.simulated:.6g}, calculated {row.calculated:.6g}, "
              f"error {100 * row.error:.3f} % {verdict}")
    if point.cb:
        print(f"gate divider V(G1)/V(LNAN): calculated {abs(gate_divider(point)):.4f}, "
              f"CB against M1's gate capacitance alone {point.cb / (point.cb + point.cgg1):.4f}")
    for row in rows:
        print(f"{row.name}_error_pct = {100 * row.error:.3f}")
    passed = worst(rows).passed
    print(f"lna equations: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
