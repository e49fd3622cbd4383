#!/usr/bin/env python3
# Balun LNA layout

import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))

from lizard import block  # noqa: E402
from lizard.block import LayoutError, on_grid, pad_at, place, via_stack, wire  # noqa: E402
from lizard.device import box, label, layer, new_layout  # noqa: E402
from lizard.prims.guard_ring import guard_ring  # noqa: E402
from lizard.prims.mirror import mirror  # noqa: E402
from lizard.tech import GRID, RULES  # noqa: E402

CELL = "balun_lna"
PORTS = ["RFIN", "LNAP", "LNAN", "VB1", "VBCS", "VB2", "VDD", "VSS"]

# dummy fingers at each end of the M1 and M2 rows
DUMMIES = 2

# width of the LNA's signal wires whose resistance hardly matters (LNAP, LNAN, G1)
EXIT = 600

# every device the layout places: model and nets, in the netlist's terminal order
EXPECTED = {
    "M1": ("sg13_lv_nmos", ["LNAP", "G1", "RFIN", "VSS"]),
    "M2": ("sg13_lv_nmos", ["LNAN", "G2", "VSS", "VSS"]),
    "M3": ("sg13_lv_pmos", ["A3", "VB2", "VDD", "VDD"]),
    "M4": ("sg13_lv_pmos", ["A4", "VB2", "VDD", "VDD"]),
    "MD1": ("sg13_lv_nmos", ["RFIN", "VSS", "RFIN", "VSS"]),
    "MD2": ("sg13_lv_nmos", ["VSS", "VSS", "VSS", "VSS"]),
    "R3": ("rppd", ["LNAP", "A3", "VSS"]),
    "R4": ("rppd", ["LNAN", "A4", "VSS"]),
    "RS": ("rppd", ["RFIN", "VSS", "VSS"]),
    "RG": ("rppd", ["G2", "VBCS", "VSS"]),
    "RB1": ("rppd", ["VB1", "G1", "VSS"]),
    "CC": ("cap_cmim", ["RFIN", "G2"]),
    "CB": ("cap_cmim", ["LNAN", "G1"]),
}


@dataclass
class Sizes:
    """Drawable sizes of every device, nm."""

    m1: tuple       # finger, l, fingers
    m2: tuple
    loads: tuple    # finger, l, fingers of M3, ratio of M4 to M3
    resistors: dict  # name: (w, l)
    caps: dict       # name: (w, l)


def mos_size(device):
    w, l, ng = device.nm("w"), device.nm("l"), device.count("ng", 1)
    if ng < 2 or ng % 2:
        raise LayoutError(f"X{device.name}: ng={ng}; the row is drawn in units of two fingers, so ng must be even")
    if w % ng or (w // ng) % GRID:
        raise LayoutError(f"X{device.name}: w={w / 1000:g}u in {ng} fingers is not a finger on the {GRID} nm grid")
    if l % GRID:
        raise LayoutError(f"X{device.name}: l={l / 1000:g}u is not on the {GRID} nm grid")
    return w // ng, l, ng


def read_sizes(netlist):
    """Sizes of the cell's devices, checked against what the layout places and draws."""
    found = block.read_cell(netlist, CELL, PORTS)
    block.check_devices(netlist, CELL, found, EXPECTED)

    m1, m2 = mos_size(found["M1"]), mos_size(found["M2"])
    for dummy, row in (("MD1", m1), ("MD2", m2)):
        finger, l, ng = mos_size(found[dummy])
        if (finger, l, ng) != (row[0], row[1], 2 * DUMMIES):
            raise LayoutError(f"X{dummy}: {ng} fingers of {finger / 1000:g}u, l={l / 1000:g}u, is not the "
                              f"{2 * DUMMIES} dummy fingers of {row[0] / 1000:g}u that its row draws")

    m3, m4 = mos_size(found["M3"]), mos_size(found["M4"])
    if m3[:2] != m4[:2] or m4[2] % m3[2]:
        raise LayoutError(f"XM4: {m4[2]} fingers of {m4[0] / 1000:g}u, l={m4[1] / 1000:g}u, is not a whole multiple "
                          f"of XM3's {m3[2]} fingers of {m3[0] / 1000:g}u, l={m3[1] / 1000:g}u, so the load mirror "
                          "cannot draw both in one row")

    resistors = {}
    for name in ("R3", "R4", "RS", "RG", "RB1"):
        device = found[name]
        if device.count("b", 0) != 0:
            raise LayoutError(f"X{name}: b={device.count('b')}; the layout draws straight strips (b=0)")
        w, l = device.nm("w"), device.nm("l")
        if w < RULES["Rppd.a"] or l < RULES["Rppd.e"]:
            raise LayoutError(f"X{name}: w={w / 1000:g}u l={l / 1000:g}u is under the rppd minimum "
                              f"w={RULES['Rppd.a'] / 1000:g}u (Rppd.a) or l={RULES['Rppd.e'] / 1000:g}u (Rppd.e)")
        resistors[name] = (w, l)
    caps = {}
    for name in ("CC", "CB"):
        w, l = found[name].nm("w"), found[name].nm("l")
        if min(w, l) < RULES["MIM.a"] or w * l > RULES["MIM.g"]:
            raise LayoutError(f"X{name}: {w / 1000:g} x {l / 1000:g} um is outside one MIM device, "
                              f"{RULES['MIM.a'] / 1000:g} um wide (MIM.a) to {RULES['MIM.g'] / 1e6:g} um2 (MIM.g)")
        caps[name] = (w, l)
    return Sizes(m1, m2, (m3[0], m3[1], m3[2], m4[2] // m3[2]), resistors, caps)


def metal2_tracks(cell):
    """Metal2 boxes of a row cell, bottom up."""
    index = layer(cell.layout(), "Metal2")
    return sorted((shape.box for shape in cell.shapes(index).each()), key=lambda found: found.center().y)


def track_stacks(cell, xs, y, low, high, width=1000):
    for x in xs:
        via_stack(cell, kdb.Box(on_grid(x - width // 2), y - 150, on_grid(x - width // 2) + width, y + 150), low, high)


def spread(left, right, pitch, keep_out):
    """Stack places every `pitch` nm between left and right, none within a keep-out span."""
    places = []
    x = left
    while x <= right:
        if not any(low <= x <= high for low, high in keep_out):
            places.append(on_grid(x))
        x += pitch
    return places


def bus_stacks(cell, bus, low, high, gaps=(), length=3000):
    """Via stacks along a bus, in pieces of `length` nm that keep out of the gaps."""
    x = bus.left
    while x < bus.right:
        piece = kdb.Box(x, bus.bottom, min(x + length, bus.right), bus.top)
        clear = all(piece.right <= gap_low or piece.left >= gap_high for gap_low, gap_high in gaps)
        if clear and piece.width() >= 1000:
            via_stack(cell, piece, low, high)
        x += length + 400


def draw(netlist):
    sizes = read_sizes(netlist)
    layout = new_layout()
    top = layout.create_cell(CELL)

    # M1 and M2 as RF rows in one p-tap ring
    m1 = block.rf_row(layout, "lna_m1", "sg13_lv_nmos", *sizes.m1, DUMMIES)
    m2 = block.rf_row(layout, "lna_m2", "sg13_lv_nmos", *sizes.m2, DUMMIES)
    core = layout.create_cell("lna_nmos")
    m2.x = on_grid(m1.cell.bbox().right + 1000 - m2.cell.bbox().left)
    place(core, m1.cell, 0, 0)
    place(core, m2.cell, m2.x, 0)
    nmos, _ = guard_ring(core, "ptap", net="VSS", name="lna_nmos_ring")
    place(top, nmos, 0, 0)
    ring = core.bbox().enlarged(700, 700)
    inner = core.bbox().enlarged(400, 400)
    for x0, x1 in ((inner.left, m1.taps[0].left), (m1.taps[1].right, m2.x + m2.taps[0].left),
                   (m2.x + m2.taps[1].right, inner.right)):
        box(top, "Metal1", x0, 500, x1, 1500)
    m1_drain, m1_source, m1_gate = (m1.at(found) for found in (m1.drain, m1.source, m1.gate))
    m2_drain, m2_source, m2_gate = (m2.at(found) for found in (m2.drain, m2.source, m2.gate))

    # M3 and M4 as a 1:n mirror row in one n-tap ring
    finger, l, fingers, ratio = sizes.loads
    loads, _ = mirror(ratio=(1, ratio), dev="sg13_lv_pmos", w=finger / 1000, l=l / 1000, nf=fingers,
                      dummies=DUMMIES, diode=False, name="lna_loads", layout=layout)
    pmos, _ = guard_ring(loads, "ntap", net="VDD", name="lna_loads_ring")
    tracks = metal2_tracks(loads)
    if len(tracks) != 5:
        raise LayoutError(f"XM3, XM4: the load mirror row has {len(tracks)} Metal2 tracks, five expected")

    # columns of the nets that cross the rows
    lnap_x = on_grid(m1_drain.center().x)
    lnan_x = on_grid(m2_drain.left + 4000)
    g1_x = on_grid(m1_gate.left + 700)
    g2_x = on_grid(m2_gate.left + 700)

    # R3 and R4 above the rows
    resistor_y = ring.top + 4600
    r3 = block.rppd_strip(layout, "lna_r3", *sizes.resistors["R3"])
    r4 = block.rppd_strip(layout, "lna_r4", *sizes.resistors["R4"])
    r3_x, r4_x = on_grid(lnap_x - r3.w // 2), on_grid(lnan_x - r4.w // 2)
    place(top, r3.cell, r3_x, resistor_y)
    place(top, r4.cell, r4_x, resistor_y)
    r3_low, r3_high = (pad.moved(r3_x, resistor_y) for pad in r3.pads)
    r4_low, r4_high = (pad.moved(r4_x, resistor_y) for pad in r4.pads)

    # load ring above the resistors, its NWell 2 um clear of their implants
    loads_ring = loads.bbox().enlarged(700, 700)
    clear = max(r3.outline.top, r4.outline.top) + resistor_y + 2000 + 240
    loads_x = on_grid(ring.left - loads_ring.left)
    loads_y = on_grid(clear - loads_ring.bottom)
    place(top, pmos, loads_x, loads_y)
    loads_ring = loads_ring.moved(loads_x, loads_y)
    gate, source_low, drain_ref, drain_out, source_high = (track.moved(loads_x, loads_y) for track in tracks)

    # VSS: Metal4 over M2's source bus, up the ring's east side and along its top side
    gap = (lnan_x - 1200, lnan_x + 1200)
    east_strap = kdb.Box(ring.right - 1800, m2_source.bottom, ring.right, ring.top + 1200)
    for piece in (kdb.Box(m2_source.left, m2_source.bottom, gap[0], 1200),
                  kdb.Box(gap[1], m2_source.bottom, ring.right, 1200),
                  east_strap, kdb.Box(ring.left, ring.top - 300, ring.right, ring.top + 1200)):
        box(top, "Metal4", piece.left, piece.bottom, piece.right, piece.top)
    bus_stacks(top, m2_source, "Metal3", "Metal4", [gap])
    keep = [(lnap_x - 1500, lnap_x + 1500), (lnan_x - 1500, lnan_x + 1500)]
    track_stacks(top, spread(ring.left + 800, ring.right - 800, 3000, keep), ring.top - 150, "Metal1", "Metal4")
    for y in range(east_strap.bottom + 500, ring.top - 1500, 2500):
        if y + 1500 < m2_drain.bottom - 500 or y > m2_drain.top + 500:
            via_stack(top, kdb.Box(ring.right - 300, y, ring.right, y + 1500), "Metal1", "Metal4")
    vss_top = ring.top + 1200

    # VDD: Metal4 over the load tracks and the load ring's top side
    vdd_top = loads_ring.top + 1500
    box(top, "Metal4", loads_ring.left, source_low.bottom - 150, loads_ring.right, vdd_top)
    keep_loads = [(lnap_x - 1500, lnap_x + 1500), (lnan_x - 1500, lnan_x + 1500)]
    sources = spread(source_low.left + 700, source_low.right - 700, 2500, keep_loads)
    for track in (source_low, source_high):
        track_stacks(top, sources, track.center().y, "Metal2", "Metal4")
    track_stacks(top, spread(loads_ring.left + 800, loads_ring.right - 800, 4000, keep_loads),
                 loads_ring.top - 150, "Metal1", "Metal4")

    # A3 and A4: resistor tops up to the load drains
    via_stack(top, r3_high, "Metal1", "Metal3")
    via_stack(top, r4_high, "Metal1", "Metal3")
    track_stacks(top, [lnap_x], drain_ref.center().y, "Metal2", "Metal3")
    track_stacks(top, [lnan_x], drain_out.center().y, "Metal2", "Metal3")
    wire(top, "Metal3", [(lnap_x, r3_high.center().y), (lnap_x, drain_ref.center().y)], 600)
    wire(top, "Metal3", [(lnan_x, r4_high.center().y), (lnan_x, drain_out.center().y)], 600)

    # LNAP: M1's drain bus up to R3, out east on Metal4
    lnap_y = vss_top + 600 + 500
    wire(top, "Metal3", [(lnap_x, m1_drain.center().y), (lnap_x, r3_low.center().y)], EXIT)
    via_stack(top, r3_low, "Metal1", "Metal3")
    via_stack(top, pad_at(lnap_x, lnap_y, 1000), "Metal3", "Metal4")

    # bias resistors in two lanes under the ring, their G ends west
    lanes = {}
    lane_y = ring.bottom - 2500
    for name, x in (("RB1", g1_x), ("RG", g2_x)):
        strip = block.rppd_strip(layout, f"lna_{name.lower()}", *sizes.resistors[name])
        origin = on_grid(x - (strip.pads[0].top + strip.pads[0].bottom) // 2)
        transform = kdb.Trans(3, False, origin, lane_y)
        place(top, strip.cell, origin, lane_y, 3)
        lanes[name] = [transform.trans(pad) for pad in strip.pads]
        lane_y -= 1800
    rb1_g1, rb1_vb1 = lanes["RB1"]
    rg_g2, rg_vbcs = lanes["RG"]

    # boost MIM under the lanes, its bottom plate on G1
    cb_w, cb_l = sizes.caps["CB"]
    cb_top = lane_y - 3300 - block.LEAD_PAD
    cb_left = g1_x - 1200
    cb = block.mim(layout, "lna_cb", cb_w, cb_l, "north", lnan_x - cb_left, "north", g1_x - cb_left)
    shift = (cb_left - cb.plate.left, cb_top - cb.plate.top)
    place(top, cb.cell, *shift)
    cb_lead, cb_tab = cb.top.moved(*shift), cb.bottom.moved(*shift)

    # coupling MIM west of the ring: top plate on RFIN beside M1's source bus, bottom plate on G2 below
    margin = block.R["MIM.c"]
    cc_w, cc_l = sizes.caps["CC"]
    rfin_y = m1_source.center().y
    g2_y = rfin_y - block.LEAD_PAD // 2 - 750 - block.TAB // 2
    cc_plate_right = ring.left - 1000 - block.LEAD_PAD - block.PLATE_CLEAR
    cc_shift = (on_grid(cc_plate_right - margin - cc_w), on_grid(rfin_y + 6000 - cc_l - margin))
    plate_bottom = cc_shift[1] - margin
    cc = block.mim(layout, "lna_cc", cc_w, cc_l, "east", rfin_y - plate_bottom, "east", g2_y - plate_bottom)
    place(top, cc.cell, *cc_shift)
    cc_lead, cc_tab = cc.top.moved(*cc_shift), cc.bottom.moved(*cc_shift)

    # G1: M1's gate bus, RB1 and the boost MIM's bottom plate
    via_stack(top, rb1_g1, "Metal1", "Metal3")
    wire(top, "Metal3", [(g1_x, m1_gate.bottom), (g1_x, cb_tab.center().y)], EXIT)
    via_stack(top, cb_tab, "Metal3", "Metal4")

    # G2: the coupling MIM's bottom plate, M2's gate bus strapped on Metal4, and RG
    for piece in (kdb.Box(m2_gate.left, m2_gate.bottom, gap[0], m2_gate.top),
                  kdb.Box(gap[1], m2_gate.bottom, m2_gate.right, m2_gate.top)):
        via_stack(top, piece, "Metal3", "Metal4")
    wire(top, "Metal4", [(cc_tab.center().x, cc_tab.center().y), (g2_x, cc_tab.center().y),
                         (g2_x, m2_gate.bottom)], 2000)
    via_stack(top, rg_g2, "Metal1", "Metal3")
    wire(top, "Metal3", [(g2_x, m2_gate.center().y), (g2_x, rg_g2.center().y)], 500)

    # LNAN: M2's drain bus, R4 above, the boost MIM's top plate below, out east on Metal3
    via_stack(top, kdb.Box(lnan_x - 1000, m2_drain.bottom, lnan_x + 1000, m2_drain.top), "Metal3", "Metal4")
    via_stack(top, r4_low, "Metal1", "Metal3")
    wire(top, "Metal3", [(lnan_x, m2_drain.center().y), (lnan_x, r4_low.center().y)], EXIT)
    wire(top, "Metal4", [(lnan_x, m2_drain.center().y), (lnan_x, cb_lead.center().y)], EXIT)

    # RFIN: M1's source bus west to the coupling MIM's top plate, and RS above it
    box(top, "Metal3", cc_lead.left, m1_source.bottom, m1_source.left + 500, m1_source.top)
    via_stack(top, cc_lead, "Metal3", "Metal4")
    rs = block.rppd_strip(layout, "lna_rs", *sizes.resistors["RS"])
    rs_x = on_grid(cc_lead.center().x - rs.w // 2)
    rs_y = on_grid(cc_lead.top + 1000 - rs.pads[0].bottom)
    place(top, rs.cell, rs_x, rs_y)
    rs_low, rs_high = (pad.moved(rs_x, rs_y) for pad in rs.pads)
    via_stack(top, rs_low, "Metal1", "Metal3")
    box(top, "Metal3", rs_low.left, cc_lead.top - 500, rs_low.right, rs_low.top)

    # RS to VSS along the ring's top side
    via_stack(top, rs_high, "Metal1", "Metal4")
    box(top, "Metal4", rs_high.left, ring.top - 300, ring.left + 500, min(rs_high.top, vss_top))
    box(top, "Metal4", rs_high.left, ring.top - 300, rs_high.right, rs_high.top)

    # east edge: LNAP on Metal4 and LNAN on Metal3, VB2 on Metal4
    east = on_grid(max(loads_ring.right, rb1_vb1.right, rg_vbcs.right) + 3000)
    wire(top, "Metal4", [(lnap_x, lnap_y), (east, lnap_y)], EXIT)
    lnan_y = m2_drain.center().y
    wire(top, "Metal3", [(m2_drain.right - 500, lnan_y), (east, lnan_y)], EXIT)
    vb2_x = on_grid(gate.right - 700)
    track_stacks(top, [vb2_x], gate.center().y, "Metal2", "Metal4")
    wire(top, "Metal4", [(vb2_x, gate.center().y), (east, gate.center().y)], 500)

    # bias ports on the far ends of the bias resistors
    via_stack(top, rb1_vb1, "Metal1", "Metal4")
    via_stack(top, rg_vbcs, "Metal1", "Metal4")

    # ports, labelled in the top cell only
    block.clear_texts(layout)
    places = {
        "RFIN": ("Metal3", cc_lead.center().x, cc_lead.center().y),
        "LNAP": ("Metal4", east - EXIT // 2, lnap_y),
        "LNAN": ("Metal3", east - EXIT // 2, lnan_y),
        "VB1": ("Metal4", rb1_vb1.center().x, rb1_vb1.center().y),
        "VBCS": ("Metal4", rg_vbcs.center().x, rg_vbcs.center().y),
        "VB2": ("Metal4", east - 250, gate.center().y),
        "VDD": ("Metal4", on_grid(loads_ring.center().x), on_grid(vdd_top - 750)),
        "VSS": ("Metal4", on_grid(m2_source.center().x), on_grid(m2_source.center().y)),
    }
    for net, (metal, x, y) in places.items():
        label(top, metal, net, on_grid(x), on_grid(y))
    return layout, top


def main(argv=None):
    return block.cell_main(draw, CELL, argv)


if __name__ == "__main__":
    sys.exit(main())
