# Splice of the extracted LNA with the mixer and bias schematics

import os

import pytest

from tests.conftest import ROOT, load_study

splice = load_study("splice")

CASES = os.path.join(ROOT, "tests", "cases", "splice")
EXTRACTED = os.path.join(CASES, "extracted.spice")
SCHEMATIC = os.path.join(CASES, "schematic.spice")


def text(path):
    with open(path) as handle:
        return handle.read()


def test_splice_replaces_the_cell_only():
    print("splicing the case netlists")
    joined = splice.splice(text(SCHEMATIC), text(EXTRACTED))
    assert "XM1 LNAP G1 RFIN VSS" not in joined
    assert "Rw0 LNAP LNAP__label2xt1 2.5" in joined
    assert ".subckt passive_mixer LNAP LNAN VSS\nXCRFP" in joined
    assert joined.count(".subckt balun_lna") == 1
    assert joined.index(".subckt rx_frontend") < joined.index(".subckt balun_lna") < joined.index(".subckt passive_mixer")


def test_splice_refuses_other_ports():
    extracted = text(EXTRACTED).replace(".subckt balun_lna RFIN LNAP LNAN", ".subckt balun_lna RFIN LNAN LNAP")
    with pytest.raises(splice.SpliceError, match="extracted ports"):
        splice.splice(text(SCHEMATIC), extracted)


@pytest.mark.parametrize("which", ["schematic", "extracted"])
def test_splice_refuses_a_missing_or_doubled_cell(which):
    schematic, extracted = text(SCHEMATIC), text(EXTRACTED)
    if which == "schematic":
        schematic = schematic.replace(".subckt balun_lna", ".subckt lna_other")
    else:
        extracted = extracted + extracted
    with pytest.raises(splice.SpliceError, match="subcircuits balun_lna, one expected"):
        splice.splice(schematic, extracted)


def test_node_capacitance_against_a_hand_sum():
    """LNAP: 3.02149 fF to VSS on one piece, 4.22901 fF to RFIN on another, 0.07661 fF to LNAN."""
    found = splice.wiring(EXTRACTED)
    hand = (3.02149 + 4.22901 + 0.07661) * 1e-15
    assert found["LNAP"] == pytest.approx(hand, rel=1e-9, abs=0)

    # inner nets by their extracted names, with a coupling between them counted on both
    assert found["G1"] == pytest.approx(1.75e-15, rel=1e-9, abs=0)
    assert found["G2"] == pytest.approx(20.25e-15, rel=1e-9, abs=0)


def test_node_capacitance_of_a_garbled_netlist_fails(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(text(EXTRACTED).replace("Cw3 LNAN VSS 2e-15", "Cw3 LNAN VSS two"))
    with pytest.raises(splice.SpliceError, match="two"):
        splice.wiring(str(path))


def test_node_with_no_capacitance_fails(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(text(EXTRACTED).replace("Cw3 LNAN VSS 2e-15\n", "").replace(
        "Cw2 LNAN__label1xt25 LNAP__label2xt1 7.661e-17\n", ""))
    with pytest.raises(splice.SpliceError, match="no net LNAN"):
        splice.wiring(str(path))


def test_shorted_wires_keep_everything_else():
    shorted = splice.shorted_wires(text(EXTRACTED))
    assert "Rw0 LNAP LNAP__label2xt1 1m" in shorted and "Rw3 g2 g2__a_1 1m" in shorted
    assert "Cw5 g2__a_1 VSS 20e-15" in shorted
    assert "2.5" not in shorted.split("Rw0")[1].splitlines()[0]


def test_inner_nets_become_ports():
    found = splice.with_inner_ports(text(EXTRACTED))
    assert ".subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS g1 g2\n" in found


def test_inner_net_that_is_not_there_fails():
    with pytest.raises(splice.SpliceError, match="no net g3"):
        splice.with_inner_ports(text(EXTRACTED), inner=["g1", "g3"])


def test_budget_reads_every_node():
    budget = splice.read_budget()
    assert sorted(budget) == sorted(splice.NODES)
    assert budget["LNAP"] == pytest.approx(16.6e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("body, pattern", [
    ("[budget]\nRFIN = 1\nG1 = 1\nG2 = 1\nLNAP = 1\n", "no budget for LNAN"),
    ("[budget\nRFIN = 1\n", "budget.toml"),
    ("[other]\nRFIN = 1\n", "budget"),
])
def test_budget_garbled_or_short_fails(tmp_path, body, pattern):
    path = tmp_path / "budget.toml"
    path.write_text(body)
    with pytest.raises(splice.SpliceError, match=pattern):
        splice.read_budget(str(path))


def test_missing_budget_fails(tmp_path):
    with pytest.raises(splice.SpliceError, match="No such file"):
        splice.read_budget(str(tmp_path / "none.toml"))


def test_over_budget_just_past_and_just_under():
    budget = {node: 10e-15 for node in splice.NODES}
    wires = {node: 10e-15 for node in splice.NODES}
    devices = {node: 0.0 for node in splice.NODES}
    devices["LNAP"], devices["LNAN"] = 0.01e-15, -0.01e-15
    table = "\n".join(splice.nodes_table(wires, devices, budget))
    print(table)
    assert "| LNAP | 10.00 | 0.01 | 10.01 | 10.0 | 0.01 |" in table
    assert "| LNAN | 10.00 | -0.01 | 9.99 | 10.0 | 0.00 |" in table


def test_tran_deck_moves_the_step_and_start(monkeypatch):
    monkeypatch.setattr(splice, "bench_deck", lambda root, name: "* tran\n.control\ntran 4p 30n 10n 4p\n.endc\n")
    assert "tran 5p 28n 8n 5p" in splice.tran_deck("5p", "8n")
    assert "tran 4p 30n 10n 4p" in splice.tran_deck("4p", "10n")


def test_tran_deck_without_its_line_fails(monkeypatch):
    monkeypatch.setattr(splice, "bench_deck", lambda root, name: "* tran\n.control\ntran 2p 30n 10n 2p\n.endc\n")
    with pytest.raises(splice.SpliceError, match="no line"):
        splice.tran_deck("5p", "8n")


@pytest.mark.parametrize("moved, other", [("cg_db", "iip3_dbm"), ("iip3_dbm", "cg_db")])
def test_timing_table_takes_the_largest_move(moved, other):
    base = {"cg_db": 10.0, "lna_gain_db": 12.0, "iip3_dbm": -5.0, "iip2_dbm": 40.0, "lo_rf_db": -90.0}
    lever = dict(base)
    lever[moved] += 0.3
    lever[other] -= 0.1
    lever["iip2_dbm"] += 5.0
    timed = {("schematic", "klu", "4 ps, 10 ns"): (6.0, base), ("schematic", "klu", "5 ps, 8 ns"): (4.0, lever)}
    lines = splice.timing_table(timed, splice.TIMING_POINT)
    assert lines[-2].endswith("| 0.00 |")
    assert lines[-1].endswith("| 0.30 |")


def test_one_net_shorted_leaves_the_others():
    shorted = splice.shorted_net(text(EXTRACTED), "LNAP")
    assert "Rw0 LNAP LNAP__label2xt1 1m" in shorted
    assert "Rw1 LNAP__label2xt1 LNAP__label2xn3 1m" in shorted
    assert "Rw2 RFIN RFIN__label0xt2 0.5" in shorted
    assert "Rw3 g2 g2__a_1 3" in shorted


def test_inner_net_shorted_by_its_extracted_name():
    shorted = splice.shorted_net(text(EXTRACTED), "G2")
    assert "Rw3 g2 g2__a_1 1m" in shorted
    assert "Rw0 LNAP LNAP__label2xt1 2.5" in shorted


def test_capacitors_removed_and_nothing_else():
    stripped = splice.without_capacitors(text(EXTRACTED))
    assert "Cw" not in stripped
    assert stripped.count("Rw") == 4 and "X1 RFIN g2__a_1 cap_cmim" in stripped


def test_budget_of_the_mixer_nodes(tmp_path):
    nodes = list(splice.NODES) + list(splice.MIXER_NODES)
    budget = splice.read_budget(nodes=nodes)
    assert budget["RFP"] == pytest.approx(18.0e-15, rel=1e-9, abs=0)
    path = tmp_path / "budget.toml"
    path.write_text("[budget]\n" + "".join(f"{node} = 1\n" for node in splice.NODES))
    with pytest.raises(splice.SpliceError, match="no budget for RFP, RFN"):
        splice.read_budget(str(path), nodes)


def test_mixer_nodes_by_their_extracted_names(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text(".subckt passive_mixer LNAP LNAN VSS\nCw0 rfp__a_1 VSS 3f\nCw1 rfn VSS 2f\nCw2 rfp rfn 0.5f\n"
                    "Rw0 rfp rfp__a_1 2\n.ends passive_mixer\n")
    found = splice.wiring(str(path), splice.MIXER_NODES)
    assert found["RFP"] == pytest.approx(3.5e-15, rel=1e-9, abs=0)
    assert found["RFN"] == pytest.approx(2.5e-15, rel=1e-9, abs=0)
