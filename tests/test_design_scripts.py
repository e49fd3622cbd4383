# Sizing attempts, noise shares and the RFIN budget with the boost open

import math

import pytest

from lizard.measure import band
from tests.conftest import load_study

attempts = load_study("lna_attempts")
shares = load_study("noise_shares")
caps = load_study("node_caps")

NETLIST = """* small
.subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS
XM1 LNAP G1 RFIN VSS sg13_lv_nmos w=40u l=0.13u ng=16 m=1
XRB1 VB1 G1 VSS rppd w=0.5u l=40u m=1 b=0
XCB LNAN G1 cap_cmim w=20u l=20u m=1
XM2 LNAN G2 VSS VSS sg13_lv_nmos w=120u l=0.13u ng=48 m=1
.ends
"""


# Attempt netlists

def test_attempt_changes_parameters():
    print("an attempt replaces w and ng of one instance and nothing else")
    changed = attempts.modify(NETLIST, {("balun_lna", "XM2"): "w=90u ng=36"})
    assert "XM2 LNAN G2 VSS VSS sg13_lv_nmos w=90u l=0.13u ng=36 m=1" in changed
    assert "XM1 LNAP G1 RFIN VSS sg13_lv_nmos w=40u l=0.13u ng=16 m=1" in changed


def test_attempt_replaces_and_drops_lines():
    print("an attempt rewires M1 to VB1 and drops the boost capacitor and resistor")
    changed = attempts.modify(NETLIST, {
        ("balun_lna", "XM1"): "line XM1 LNAP VB1 RFIN VSS sg13_lv_nmos w=80u l=0.13u ng=32 m=1",
        ("balun_lna", "XCB"): "", ("balun_lna", "XRB1"): ""})
    assert "XM1 LNAP VB1 RFIN VSS sg13_lv_nmos w=80u" in changed
    assert "XCB" not in changed and "XRB1" not in changed
    assert changed.count("\n") == NETLIST.count("\n") - 2


@pytest.mark.parametrize("changes, message", [
    ({("other", "XM1"): "w=1u"}, "no subcircuit other"),
    ({("balun_lna", "XM9"): "w=1u"}, "no instance XM9"),
    ({("balun_lna", "XM1"): "nf=2"}, "no single nf"),
])
def test_attempt_refuses(changes, message):
    print(f"an attempt that names what is not there: {message}")
    with pytest.raises(attempts.AttemptError, match=message):
        attempts.modify(NETLIST, changes)


def test_every_recorded_attempt_applies_to_the_drawn_netlist():
    print("each recorded attempt's changes find their instances in the drawn schematic's netlist")
    with open(attempts.os.path.join(attempts.ROOT, "build", "netlists", "rx_frontend.spice")) as handle:
        netlist = handle.read()
    for name, _, changes, _ in attempts.ATTEMPTS:
        assert attempts.modify(netlist, changes) != netlist or not changes, name


# Budget with the boost open

def test_boost_opened_at_the_capacitor():
    print("the RFIN budget couples M1's gate to VSS instead of LNAN")
    opened = caps.boost_open(NETLIST)
    assert "XCB VSS G1 cap_cmim w=20u l=20u m=1" in opened
    assert "XCB LNAN" not in opened


def test_boost_opening_refuses_a_netlist_without_it():
    print("a netlist without XCB from LNAN is refused")
    with pytest.raises(caps.BudgetError, match="no boost capacitor"):
        caps.boost_open(NETLIST.replace("XCB LNAN", "XCB LNAP"))


# Noise shares

PORT = 4 * band.BOLTZMANN * band.T0 * band.PORT_OHM


def values(first=3e-9, second=1e-9, gain=2.0):
    """A one-point noise run: two devices, one with a sub-generator, output gain `gain` from the port."""
    total = math.sqrt(first ** 2 + second ** 2)
    return {
        "onoise_spectrum": total,
        "inoise_spectrum": total / gain,
        "onoise_n.x1.xlna.xm2.nsg13_lv_nmos": first,
        "onoise_n.x1.xlna.xm2.nsg13_lv_nmos_idid": 0.9 * first,
        "onoise_r.x1.xlna.xrs.nr1": second,
        "onoise_r.x1.xlna.xrs.nr1_thermal": second,
    }


@pytest.mark.parametrize("first, second", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_shares_by_hand(first, second):
    print(f"devices at {first:g} and {second:g} V/sqrt(Hz) and the port at 290 K, largest first")
    table = shares.shares(values(first, second))
    source = PORT * 4
    whole = first ** 2 + second ** 2 + source
    assert table["xlna.xm2"] == pytest.approx(first ** 2 / whole, rel=1e-12)
    assert table["xlna.xrs"] == pytest.approx(second ** 2 / whole, rel=1e-12)
    assert table["source (port at 290 K)"] == pytest.approx(source / whole, rel=1e-12)
    assert sum(table.values()) == pytest.approx(1.0, rel=1e-12)
    assert list(table)[0] == ("xlna.xm2" if first > second else "xlna.xrs")


def test_shares_refuse_generators_that_miss_the_total():
    print("device totals that do not add up to the output noise are refused")
    broken = values()
    broken["onoise_spectrum"] *= 1.1
    with pytest.raises(shares.SharesError, match="add up"):
        shares.shares(broken)


def test_read_refuses_missing_and_garbled_output():
    print("a run without the totals, or with a garbled value, is refused")
    with pytest.raises(shares.SharesError, match="no onoise_spectrum"):
        shares.read("inoise_spectrum = 1e-9\n")
    with pytest.raises(shares.SharesError, match="not a number"):
        shares.read("onoise_spectrum = 1e-9x\ninoise_spectrum = 1e-9\n")
    found = shares.read("onoise_spectrum = 2e-9\ninoise_spectrum = 1e-9\nfrequency = 5e9\n")
    assert found == {"onoise_spectrum": 2e-9, "inoise_spectrum": 1e-9}


def test_deck_keeps_one_frequency():
    print("the shares deck runs the noise bench at one frequency with every generator kept")
    bench = "X1 a b c\n.control\nnoise v(lnap, lnan) vsrc lin 39 3.1e9 5e9\nsetplot noise1\n.endc\n.end\n"
    deck = shares.deck(bench, 5e9)
    assert "noise v(lnap, lnan) vsrc lin 1 5e+09 5e+09 1" in deck
    assert "lin 39" not in deck
    with pytest.raises(shares.SharesError, match="no control block"):
        shares.deck(bench.replace("noise v(lnap, lnan)", "ac"), 5e9)
