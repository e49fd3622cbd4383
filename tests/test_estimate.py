# Layout estimate of the RF nodes

import os
import re
import shutil
import subprocess

import pytest

from lizard import estimate, rows
from lizard.spice import SpiceError, figures, prepare, simulate
from tests.conftest import ROOT, load_study
from tests.test_route_caps import extracted

study = load_study("layout_estimate")
NETLIST = os.path.join(ROOT, "build", "netlists", "rx_frontend.spice")
POINT = ("ss", "wcs", 0, 1.08)
QUAD_PORTS = {"LOP": "LOIP", "LON": "LOIN", "RFP": "RFP", "RFN": "RFN", "IFP": "IFIP", "IFN": "IFIN", "B": "VSS"}


def netlist():
    assert os.path.isfile(NETLIST), "run make netlists first"
    with open(NETLIST) as handle:
        return handle.read()


def extracted_caps(path):
    """Every capacitor line of an extracted netlist as (node, node, F), read apart from the estimate's reader."""
    found = []
    for line in open(path):
        match = re.match(r"^C\S+ (\S+) (\S+) ([0-9.eE+-]+)\s*$", line)
        if match:
            found.append((match.group(1), match.group(2), float(match.group(3))))
    assert found, path
    return found


def test_mim_plate_by_hand():
    print("a 36 um MIM's Metal5 plate, 0.6 um larger on every side, from the kit's coefficients")
    area_cap, perimeter_cap = estimate.plate_coefficients()
    assert (area_cap, perimeter_cap) == (7.136, 27.527)
    side = 36 + 2 * 0.6
    by_hand = (side * side * 7.136 + 4 * side * 27.527) * 1e-18
    assert estimate.plate_farad(36, 36, (area_cap, perimeter_cap)) == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert by_hand == pytest.approx(13.97e-15, rel=1e-3, abs=0)


def test_plates_face_the_metal5_side():
    print("each MIM's plate lands on its second node, the one the kit's LVS deck puts on Metal5")
    assert estimate.bottom_terminal() == 1
    parts = estimate.mim_plates(netlist(), estimate.plate_coefficients(), 1)
    assert sorted((part.node, part.name.split()[0]) for part in parts) == [
        ("G1", "XCB"), ("G2", "XCC"), ("RFN", "XCRFN"), ("RFP", "XCRFP")]

    # the other side puts the boost and coupling plates on LNAN and RFIN
    swapped = estimate.mim_plates(netlist(), estimate.plate_coefficients(), 0)
    assert sorted(part.node for part in swapped) == ["LNAN", "RFIN"]


def garbled_tech(tmp_path, old, new):
    source = estimate.kit_path(estimate.MAGIC_TECH)
    text = open(source).read()
    assert old in text
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new, message", [
    ("defaultareacap     allm5 metal5 7.136", "defaultareacap     allm5 metal5 7.1x36", "is not one positive"),
    ("defaultperimeter   allm5 metal5 27.527", "defaultperimeter   allm5 metal5 -27.527", "is not one positive"),
    ("defaultperimeter   allm5 metal5 27.527", "defaultperimeter   allm5 metal5 27.527 3", "is not one positive"),
    ("defaultareacap     allm5 metal5 7.136", "", "0 lines of defaultareacap"),
])
def test_garbled_coefficient_fails(tmp_path, old, new, message):
    print(f"a garbled Metal5 coefficient fails: {new!r}")
    with pytest.raises(estimate.EstimateError, match=message):
        estimate.plate_coefficients(garbled_tech(tmp_path, old, new))


def test_missing_kit_files_fail(tmp_path):
    print("a missing extraction rule file or LVS deck fails with its path")
    with pytest.raises(estimate.EstimateError, match="no such file"):
        estimate.plate_coefficients(str(tmp_path / "absent.tech"))
    with pytest.raises(estimate.EstimateError, match="no such file"):
        estimate.bottom_terminal(str(tmp_path))


def test_lvs_deck_without_the_metal5_plate_fails(tmp_path):
    print("an LVS deck that connects no cap_cmim layer to Metal5 leaves the plate's side undecided")
    source = estimate.kit_path(estimate.LVS_DECKS)
    for name in ("custom_mim_extractor.lvs", "cap_connections.lvs"):
        shutil.copy(os.path.join(source, name), tmp_path / name)
    path = tmp_path / "cap_connections.lvs"
    path.write_text(path.read_text().replace("connect(cmim_btm, metal5_con)", "connect(cmim_btm, metal4_con)"))
    with pytest.raises(estimate.EstimateError, match="0 cap_cmim layers to Metal5"):
        estimate.bottom_terminal(str(tmp_path))


def test_route_per_um_against_its_extracted_cell():
    print("50 um of the bare route pair in antiphase against its 100 um extracted cell, summed by hand")
    path = extracted("diff_route_bare")
    caps = extracted_caps(path)
    mutual = sum(farad for first, second, farad in caps if {first, second} == {"A1", "B1"})
    ground = sum(farad for first, second, farad in caps if first == "A1" and second == "untied_substrate")
    assert mutual > 0 and ground > 0
    figures_ = estimate.route_figures(path, os.path.join(ROOT, "build", "gds", "diff_route_bare.gds"),
                                      "diff_route_bare")
    assert figures_.length_um == pytest.approx(100.0)

    # antiphase counts the coupling twice, a lone net once
    pair = estimate.route_parts({"nets": ["LNAP", "LNAN"], "length_um": 50, "antiphase": True}, figures_)
    assert [part.node for part in pair] == ["LNAP", "LNAN"]
    assert pair[0].farad == pytest.approx((ground + 2 * mutual) / 100 * 50, rel=1e-6, abs=0)
    single = estimate.route_parts({"nets": ["G1"], "length_um": 20}, figures_)
    assert single[0].farad == pytest.approx((ground + mutual) / 100 * 20, rel=1e-6, abs=0)


@pytest.mark.parametrize("route, message", [
    ({"nets": ["LNAP", "LNAN"], "length_um": 0}, "must be above zero"),
    ({"nets": ["LNAP", "IFIP"], "length_um": 10}, "one or two of the nodes"),
    ({"nets": ["RFP", "RFN", "RFIN"], "length_um": 10}, "one or two of the nodes"),
])
def test_route_inputs_refused(route, message):
    print(f"a floorplan route that cannot be priced: {route}")
    with pytest.raises(estimate.EstimateError, match=message):
        estimate.route_parts(route, estimate.RouteFigures("cell", 100, 1e-17, 1e-16))


def test_quad_rf_capacitance_by_hand(tmp_path):
    print("one switch_quad's added capacitance on RFP: its wiring capacitors and four dummy fingers")
    path = extracted("switch_quad")
    caps = extracted_caps(path)

    def on_rfp(node):
        return node == "RFP" or node.startswith("RFP__")

    wiring_by_hand = sum(farad for first, second, farad in caps if on_rfp(first) != on_rfp(second))
    dummies = [line for line in open(path) if re.match(r"^X\S+ RFP\S* B\S* RFP\S* B\S* ", line)]
    assert len(dummies) == 4

    # one dummy finger alone, a second simulation at the same levels
    levels = {net: 0.3 for net in estimate.LEVELS}
    fields = dummies[0].split()
    prepare(str(tmp_path / "one"), " ".join(["X1", "RFP", "VSS", "RFP", "VSS"] + fields[5:]) + "\n")
    deck = estimate.capacitance_deck(POINT, ".include rx_frontend.spice", {"RFP", "VSS"}, levels, "RFP")
    finger = figures(simulate(str(tmp_path / "one"), "cap.sp", deck), ["c_ff"])["c_ff"] * 1e-15
    by_hand = wiring_by_hand + 4 * finger

    # the quad's own four switches, without its dummies, stand for the schematic
    own = open(os.path.join(ROOT, "build", "gds", "switch_quad.spice")).read()
    lines = [line.replace(" LOP ", " LOIP ").replace(" LON ", " LOIN ").replace(" IFP ", " IFIP ")
             .replace(" IFN ", " IFIN ").replace(" B ", " VSS ") for line in own.splitlines()
             if re.match(r"^XM\d ", line)]
    assert len(lines) == 4
    devices = estimate.device_parts(str(tmp_path / "quad"), path, "switch_quad", QUAD_PORTS, lines, levels, POINT)
    wired = estimate.wiring(path, QUAD_PORTS)
    total = wired["RFP"] + devices["RFP"]
    print(f"estimate {total * 1e15:.2f} fF, by hand {by_hand * 1e15:.2f} fF "
          f"({wiring_by_hand * 1e15:.2f} fF wiring, 4 x {finger * 1e15:.2f} fF)")
    assert wired["RFP"] == pytest.approx(wiring_by_hand, rel=1e-6, abs=0)
    # the finger split and the drawn diffusions move the switches by about 1 fF against the model
    assert total == pytest.approx(by_hand, rel=0.1, abs=0)


def test_node_the_netlist_does_not_hold():
    print("a node missing from its subcircuit, or not an RF node, fails with its name")
    text = netlist()
    block = estimate.subcircuit(text, "balun_lna").group(0)
    without_g1 = "\n".join(line for line in block.splitlines() if " G1 " not in f" {line} ")
    with pytest.raises(estimate.EstimateError, match="balun_lna holds no node G1"):
        estimate.with_estimate(text.replace(block, without_g1), {"G1": 1e-15})
    with pytest.raises(estimate.EstimateError, match="IFIP is not one of the nodes"):
        estimate.with_estimate(text, {"IFIP": 1e-15})
    with pytest.raises(estimate.EstimateError, match="no subcircuit passive_mixer"):
        estimate.with_estimate(text.replace(".subckt passive_mixer", ".subckt other_mixer"), {"RFP": 1e-15})


def test_estimate_lands_in_the_subcircuits():
    print("each total becomes one grounded capacitor inside the subcircuit that holds its node")
    changed = estimate.with_estimate(netlist(), {"G1": 12.5e-15, "RFP": 3e-15})
    lna = estimate.subcircuit(changed, "balun_lna").group(0)
    mixer = estimate.subcircuit(changed, "passive_mixer").group(0)
    assert "Cest_g1 G1 VSS 12.5000f" in lna and "Cest_rfp" not in lna
    assert "Cest_rfp RFP VSS 3.0000f" in mixer


def test_missing_extracted_netlist_fails(tmp_path):
    print("a cell that was not extracted fails with the command that extracts it")
    with pytest.raises(estimate.EstimateError, match="signoff extract signoff/prims.toml no_such_cell"):
        study.extracted("no_such_cell")
    with pytest.raises(estimate.EstimateError, match="no such file"):
        estimate.wiring(str(tmp_path / "absent.spice"), QUAD_PORTS)


def test_floorplan_inputs(tmp_path):
    print("the committed floorplan reads, and one without its cells or with a bad route fails")
    cells, routes = study.read_floorplan(study.FLOORPLAN)
    assert set(cells) >= {"m1", "m2", "quad"} and routes
    bad = tmp_path / "plan.toml"
    bad.write_text('[cells]\nm1 = "pair_lna_m1"\n')
    with pytest.raises(estimate.EstimateError, match="has no m2, quad"):
        study.read_floorplan(str(bad))
    bad.write_text('[cells]\nm1 = "a"\nm2 = "b"\nquad = "c"\n[[route]]\nnets = ["G1"]\n')
    with pytest.raises(estimate.EstimateError, match="needs nets, cell and length_um"):
        study.read_floorplan(str(bad))
    bad.write_text("[cells\n")
    with pytest.raises(estimate.EstimateError):
        study.read_floorplan(str(bad))


def test_cell_overrides():
    print("a cell override replaces the floorplan's cell, and an unknown key fails with the option's name")
    cells, _ = study.read_floorplan(study.FLOORPLAN, ["quad=switch_quad_vss"])
    assert cells["quad"] == "switch_quad_vss"
    for override in ("ring=guard_ring_ptap", "quad=", "quad"):
        with pytest.raises(estimate.EstimateError, match="cell: "):
            study.read_floorplan(study.FLOORPLAN, [override])


@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_both_orders(order):
    print(f"the worst gain, S11 and NF over two points whose values differ, order {order}")
    low = ("ss", "wcs", 0, 1.08)
    high = ("ff", "bcs", 85, 1.32)
    values = {low: {"gain_min_db": 13.2, "s11_max_db": -11.0}, high: {"gain_min_db": 14.9, "s11_max_db": -12.5}}
    results = dict(list(values.items())[::1 if order == 0 else -1])
    assert rows.worst(results, "gain_min_db", "least") == (13.2, low)
    assert rows.worst(results, "s11_max_db", "greatest") == (-11.0, low)
    assert rows.worst(results, "gain_min_db", "greatest") == (14.9, high)


def test_worst_refuses_a_missing_figure():
    print("a point without the figure, no point at all and an unknown sense each fail")
    point = ("tt", "typ", 0, 1.08)
    with pytest.raises(SpiceError, match="no figure nf_max_db at tt/typ/0/1.08"):
        rows.worst({point: {"gain_min_db": 14}}, "nf_max_db", "greatest")
    with pytest.raises(SpiceError, match="no result"):
        rows.worst({}, "gain_min_db", "least")
    with pytest.raises(ValueError, match="sense"):
        rows.worst({point: {"gain_min_db": 14}}, "gain_min_db", "lowest")


def test_rows_against_signoff_sim():
    print("the estimate's own runner against signoff sim on the same netlist with the estimate, tt, 0 C, 1.08 V")
    folder = os.path.join(ROOT, "build", "tests", "estimate_sim")
    os.makedirs(folder, exist_ok=True)
    changed = estimate.with_estimate(netlist(), {"LNAP": 20e-15, "RFP": 15e-15, "G1": 10e-15})
    with open(os.path.join(folder, "rx_frontend.spice"), "w") as handle:
        handle.write(changed)
    config = study.write_config(os.path.join(folder, "rx_frontend.spice"), os.path.join(folder, "rx_frontend.toml"))

    result = subprocess.run(["signoff", "sim", config, "ac", "--schematic", "--corner", "tt"],
                            capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^ac tt temp=0 vdd=1.08: gain_min_db=(\S+), .*s11_max_db=(\S+),", result.stdout, re.M)
    assert match, result.stdout
    load = os.path.join(ROOT, "build", "netlists", "mixer_load.spice")
    own = rows.run(os.path.join(folder, "own"), changed, "ac", ("tt", "typ", 0, 1.08), includes=[load])
    print(f"gain {own['gain_min_db']:.3f} against {match.group(1)} dB, S11 {own['s11_max_db']:.3f} against "
          f"{match.group(2)} dB")
    assert own["gain_min_db"] == pytest.approx(float(match.group(1)), abs=0.01)
    assert own["s11_max_db"] == pytest.approx(float(match.group(2)), abs=0.01)
