# Capacitance match check on hand-written netlists

import os

import pytest

from lizard.measure import capmatch
from lizard.measure.layout import MeasureError
from tests.conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases", "capmatch")


def case(name):
    return os.path.join(CASES, f"{name}.spice")


@pytest.mark.parametrize("name, passed", [("apart_4p9", True), ("apart_5p1", False)])
@pytest.mark.parametrize("order", [("P", "N"), ("N", "P")], ids=["larger first", "larger second"])
def test_limit_edges(capsys, name, passed, order):
    print(f"{name} with the nets in the order {order} against the 5 % limit")
    status = capmatch.main([case(name), "--pair", *order, "--limit", "5"])
    output = capsys.readouterr().out
    print(output)
    assert status == (0 if passed else 1)
    assert output.splitlines()[-1] == ("PASS" if passed else "FAIL")


def test_hand_values():
    print("the figure against a hand calculation: 102.6 and 97.5 fF")
    first, second, difference = capmatch.match(capmatch.Netlist(case("apart_5p1")), "P", "N")
    assert first == pytest.approx(102.6e-15, rel=1e-9, abs=0) and second == pytest.approx(97.5e-15, rel=1e-9, abs=0)
    assert difference == pytest.approx(100 * 5.1 / 100.05)


def test_pieces_summed_whole():
    print("a net in three pieces joined by wire resistors is summed whole, less a capacitor inside it")
    netlist = capmatch.Netlist(case("pieces"))
    assert netlist.total("P") == pytest.approx(60e-15, rel=1e-9, abs=0)
    assert netlist.total("P__2") == pytest.approx(60e-15, rel=1e-9, abs=0)
    assert capmatch.match(netlist, "P", "N")[2] == pytest.approx(0)


def test_coupling_counts_on_both():
    print("a capacitor between the pair counts on both nets")
    first, second, _ = capmatch.match(capmatch.Netlist(case("coupling")), "P", "N")
    assert first == pytest.approx(14e-15, rel=1e-9, abs=0) and second == pytest.approx(16e-15, rel=1e-9, abs=0)


def test_two_ends_of_one_net():
    print("A1 and A2 joined by a tie are one net, and a pair of them is refused")
    netlist = capmatch.Netlist(case("tied"))
    first, second, _ = capmatch.match(netlist, "A2", "B1")
    assert first == pytest.approx(1.88e-15, rel=1e-9, abs=0) and second == pytest.approx(1.88e-15, rel=1e-9, abs=0)
    with pytest.raises(MeasureError, match="one net"):
        capmatch.match(netlist, "A1", "A2")
    assert capmatch.main([case("tied"), "--pair", "A1", "A2"]) == 2


def test_same_name_twice():
    print("a pair naming the same net twice")
    assert capmatch.main([case("apart_4p9"), "--pair", "P", "P"]) == 2


@pytest.mark.parametrize("name, pair, message", [
    ("apart_4p9", ("P", "X"), "no net X"),
    ("garbled", ("P", "N"), "cannot read"),
    ("empty", ("P", "N"), "holds no capacitor"),
    ("missing", ("P", "N"), "no such file"),
])
def test_errors(capsys, name, pair, message):
    print(f"{name} with the pair {pair}")
    status = capmatch.main([case(name), "--pair", *pair])
    output = capsys.readouterr().out
    print(output)
    assert status == 2 and message in output


def test_garbled_value_and_net_without_capacitance(tmp_path):
    print("a capacitor value that is not a number, and a net with no capacitance")
    bad = tmp_path / "value.spice"
    bad.write_text("* bad value\nCP P SH tenf\nCN N SH 1f\n")
    assert capmatch.main([str(bad), "--pair", "P", "N"]) == 2
    bare = tmp_path / "bare.spice"
    bare.write_text("* N has only a wire\nCP P SH 1f\nRN N N2 5\n")
    assert capmatch.main([str(bare), "--pair", "P", "N"]) == 2


@pytest.mark.parametrize("text, farad", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3pF", 3e-12), ("1meg", 1e6),
                                         ("4M", 4e-3), (".5u", 0.5e-6)])
def test_values(text, farad):
    print(f"SPICE number {text}")
    assert capmatch.value(text, "here") == pytest.approx(farad, rel=1e-9, abs=0)
