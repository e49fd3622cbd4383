# Bias sweep and capacitance budget scripts


import pytest

from tests.conftest import load_study


sweep = load_study("bias_sweep")
caps = load_study("node_caps")

NETLIST = """* small
.subckt lna_bias PD VB1 VBCS VB2 VB VDD VSS
XMN1 NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XOTA CA RA VB2 NP PDB VDD VSS ota
.ends
.subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS
XRS RFIN VSS VSS rppd w=4u l=2.8u b=0 m=1
XCC RFIN G2 cap_cmim w=45u l=45u m=1
.ends
"""


def test_loop_is_opened_at_the_ota_input():
    print("the sweep opens the replica loop at the OTA's positive input only")
    opened, net = sweep.broken_loop(NETLIST)
    assert net == "ca"
    assert "XOTA CA_brk RA VB2 NP PDB VDD VSS ota" in opened
    assert "Lbrk CA CA_brk 1e6" in opened
    assert "XMN1 NB NB VSS VSS" in opened and "XRS RFIN VSS VSS rppd" in opened


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("lna_bias", "other_bias"), "no lna_bias"),
    (NETLIST.replace("XOTA", "XAMP"), "no instance XOTA"),
])
def test_loop_break_refuses(text, message):
    print(f"the loop break refuses a netlist with {message}")
    with pytest.raises(sweep.SweepError, match=message):
        sweep.broken_loop(text)


def row(process, temp, vdd, idd, margin):
    values = {name: 1.0 for name in sweep.NAMES_OP}
    values.update(process=process, passive="typ", temp=temp, vdd=vdd, idd_ma=idd, m1_margin_v=margin)
    for name in ("loop_dc", "phase_margin_deg", "crossing_mhz", "ota_floor_v", "ota_ceiling_v", "load3_ss_ohm",
                 "load4_ss_ohm", "pmos3_share", "pmos4_share", "pmos3_ratio", "pmos4_ratio", "vb2_above_floor_v",
                 "vb2_below_ceiling_v"):
        values[name] = 1.0
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_worst_in_either_order(order):
    print(f"the summary finds the highest current and lowest margin, rows in order {order}")
    rows = [row("tt", 27, 1.2, 4.0, 0.2), row("ff", 85, 1.2, 5.5, 0.05), row("ss", 0, 1.08, 3.0, -0.01)][::order]
    text = sweep.summary(rows)
    assert "Highest at 1.2 V: 5.500 mA at ff, typ, 85 C, 1.2 V" in text
    assert "Worst-to-typical ratio: 1.375" in text
    assert "| lowest M1 VDS - VDSAT, V | -0.01 | ss, typ, 0 C, 1.08 V |" in text


def test_rppd_end_capacitance_by_hand():
    print("rppd end capacitance against a hand calculation")
    # area 0.5 (2.8 + 0.86) 4 = 7.32 um2 at 90 aF, perimeter 2.8 + 0.86 + 4 = 7.66 um at 25 aF
    assert caps.rppd_end_ff(4e-6, 2.8e-6) == pytest.approx(7.32 * 0.090 + 7.66 * 0.025, rel=1e-9)


def test_shrink_cuts_one_capacitor():
    print("the budget cuts exactly the named MIM capacitor")
    cut = caps.shrink(NETLIST, "balun_lna", "XCC")
    assert "XCC RFIN G2 cap_cmim w=1u l=1u m=1" in cut
    assert cut.replace("w=1u l=1u", "w=45u l=45u") == NETLIST


@pytest.mark.parametrize("subckt, instance", [("balun_lna", "XCRF"), ("passive_mixer", "XCRFP")])
def test_budget_refuses_missing_element(subckt, instance):
    print(f"a budget line for {subckt}/{instance} that is not in the netlist fails")
    with pytest.raises(caps.BudgetError):
        caps.shrink(NETLIST, subckt, instance)


def test_rppd_size_reads_the_instance():
    print("the budget reads R_S's width and length from the netlist")
    assert caps.rppd_size(NETLIST, "balun_lna", "XRS") == pytest.approx((4e-6, 2.8e-6))
    with pytest.raises(caps.BudgetError):
        caps.rppd_size(NETLIST, "balun_lna", "XRG")


STANDIN = """* stand-in with known node capacitances
.subckt rx_frontend RFIN LOIP LOQP LOIN LOQN IFIP IFIN IFQP IFQN LNAP LNAN PD VDD VSS
C1 RFIN VSS 250f
R1 RFIN VSS 1k
C2 LNAP VSS 80f
R2 LNAP VSS 1k
C3 LNAN VSS 120f
R3 LNAN VSS 1k
R4 IFIP VSS 1k
R5 IFIN VSS 1k
R6 IFQP VSS 1k
R7 IFQN VSS 1k
.ends
"""


@pytest.mark.parametrize("node, expected", [("rfin", 250), ("lnap", 80), ("lnan", 120)])
def test_node_capacitance_against_known_capacitor(tmp_path, node, expected):
    print(f"capacitance read at {node} against a known {expected} fF")
    value = caps.node_ff(str(tmp_path), "probe.sp", STANDIN, ("tt", "typ", 27, 1.2), node)
    assert value == pytest.approx(expected, rel=1e-3)


study = load_study("reference_study")


def test_study_variant_replaces_the_k_device_once():
    print("the study swaps the reference's K device for an ideal source, and refuses a netlist without it")
    text = "XMN1 NB NB VSS VSS sg13_lv_nmos w=4u\nXMN2 NP NB NR VSS sg13_lv_nmos w=16u l=1u ng=4 m=1\n"
    assert study.variant(text, "Ifixed NP VSS 24u") == "XMN1 NB NB VSS VSS sg13_lv_nmos w=4u\nIfixed NP VSS 24u\n"
    with pytest.raises(study.StudyError):
        study.variant(text.replace("XMN2", "XMN9"), "Ifixed NP VSS 24u")


def study_row(process, temp, vdd, idd, margin, gm):
    return dict(process=process, passive="typ", temp=temp, vdd=vdd, idd_ma=str(idd), m1_margin_v=str(margin),
                gm1_ms=str(gm), gds1_ms="1", load3_ss_ohm="400", vin_v="0.25", i1_ma="1.25")


@pytest.mark.parametrize("order", [1, -1])
def test_study_figures_pick_worst_in_either_order(order):
    print(f"the study's worst current ratio and margin, rows in order {order}")
    rows = [study_row("tt", "27", "1.2", 4.0, 0.2, 16), study_row("ff", "85", "1.2", 5.0, -0.03, 18),
            study_row("ss", "85", "1.08", 3.0, 0.1, 13)][::order]
    result = study.figures_of(rows)
    assert result["ratio"] == pytest.approx(1.25)
    assert result["m1_margin_min_v"] == pytest.approx(-0.03)
    # gm 13 mS, gds 1 mS, load 400 ohm: (1 + 0.4) / 14m = 100 ohm, || 200 ohm = 66.67 ohm
    assert result["zin_max_ohm"] == pytest.approx(200 / 3)
    # (13m + 1m) / (1m + 2.5m) = 4
    assert result["a_cg_min"] == pytest.approx(4.0)


@pytest.mark.parametrize("text", ["tt,typ,27", "tt,typ,hot,1.2", "tt,typ,27,1.2,extra", ""])
def test_corner_refuses_garbled_text(text):
    print(f"a corner given as {text!r} is refused")
    from lizard.spice import SpiceError, corner
    with pytest.raises(SpiceError):
        corner(text)


def test_corner_reads_a_point():
    print("a corner reads as process, passives, temperature and supply")
    from lizard.spice import corner
    assert corner("ff,bcs,85,1.32") == ("ff", "bcs", 85.0, 1.32)
