#!/usr/bin/env python3
# Passive mixer layout

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))

from lizard import block  # noqa: E402
from lizard.block import LayoutError, on_grid, pad_at, place, via_stack, wire  # noqa: E402
from lizard.device import box, label, new_layout  # noqa: E402
from lizard.prims.base import PrimError  # noqa: E402
from lizard.prims.guard_ring import guard_ring  # noqa: E402
from lizard.prims.quad import switch_quad  # noqa: E402
from lizard.prims.route import diff_route  # noqa: E402
from lizard.tech import GRID, RULES  # noqa: E402

CELL = "passive_mixer"
PORTS = ["LNAP", "LNAN", "LOIP", "LOQP", "LOIN", "LOQN", "IFIP", "IFIN", "IFQP", "IFQN", "VB", "VSS"]

# dummy fingers at each row end of a quad, on Activ islands tied to VSS
DUMMIES = 2

# each quad's switches as the quad primitive names them: (LO, RF, IF) of M1 to M4
QUAD_SWITCHES = [("LOP", "RFP", "IFP"), ("LOP", "RFN", "IFN"), ("LON", "RFP", "IFN"), ("LON", "RFN", "IFP")]

# the quads' nets: the Q quad is the I quad mirrored about the x axis, so its RF and IF ports swap roles
QUADS = {
    "I": {"LOP": "LOIP", "LON": "LOIN", "RFP": "RFP", "RFN": "RFN", "IFP": "IFIP", "IFN": "IFIN"},
    "Q": {"LOP": "LOQP", "LON": "LOQN", "RFP": "RFN", "RFN": "RFP", "IFP": "IFQN", "IFN": "IFQP"},
}

EXPECTED = {
    "CRFP": ("cap_cmim", ["LNAP", "RFP"]),
    "CRFN": ("cap_cmim", ["LNAN", "RFN"]),
    "RBP": ("rppd", ["RFP", "VB", "VSS"]),
    "RBN": ("rppd", ["RFN", "VB", "VSS"]),
    "CI1": ("cap_cmim", ["IFIP", "VSS"]),
    "CI2": ("cap_cmim", ["IFIN", "VSS"]),
    "CQ1": ("cap_cmim", ["IFQP", "VSS"]),
    "CQ2": ("cap_cmim", ["IFQN", "VSS"]),
    "RI1": ("rppd", ["IFIP", "VB", "VSS"]),
    "RI2": ("rppd", ["IFIN", "VB", "VSS"]),
    "RQ1": ("rppd", ["IFQP", "VB", "VSS"]),
    "RQ2": ("rppd", ["IFQN", "VB", "VSS"]),
    "MDI": ("sg13_lv_nmos", ["VSS", "VSS", "VSS", "VSS"]),
    "MDQ": ("sg13_lv_nmos", ["VSS", "VSS", "VSS", "VSS"]),
}
SWITCHES = {"I": ["SI1", "SI2", "SI3", "SI4"], "Q": ["SQ1", "SQ2", "SQ3", "SQ4"]}

# IF loads and bias resistors, by net
IF_LOADS = {"IFIP": ("CI1", "RI1"), "IFIN": ("CI2", "RI2"), "IFQP": ("CQ1", "RQ1"), "IFQN": ("CQ2", "RQ2")}

# LO route: track width and space, um
LO_WIDTH = 0.3
LO_SPACE = 2.1


def nm_of(device, key):
    value = device.nm(key)
    if value % GRID:
        raise LayoutError(f"X{device.name}: {key}={value / 1000:g}u is not on the {GRID} nm grid")
    return value


def read_sizes(netlist):
    """Sizes of the cell's devices, checked against what the layout places and draws."""
    found = block.read_cell(netlist, CELL, PORTS)
    expected = dict(EXPECTED)

    # each quad draws four switches; which schematic name is which does not matter
    for quad, names in SWITCHES.items():
        nets = QUADS[quad]
        drawn = sorted([nets[intermediate], nets[lo], nets[rf], "VSS"] for lo, rf, intermediate in QUAD_SWITCHES)
        given = sorted([net.upper() for net in found[name].nets] for name in names if name in found)
        if given != drawn:
            raise LayoutError(f"X{names[0]} to X{names[-1]}: the {quad} switches on {given} are not the quad's "
                              f"{drawn}")
        for name in names:
            expected[name] = ("sg13_lv_nmos", [net.upper() for net in found[name].nets])
    block.check_devices(netlist, CELL, found, expected)

    # switches: one size, an even finger count that the quad draws
    sizes = {(nm_of(found[name], "w"), nm_of(found[name], "l"), found[name].count("ng", 1))
             for names in SWITCHES.values() for name in names}
    if len(sizes) != 1:
        raise LayoutError(f"XSI1 to XSQ4: the switches differ in size ({len(sizes)} sizes); a quad draws one")
    w, l, ng = sizes.pop()
    if ng % 2 or w % ng or (w // ng) % GRID:
        raise LayoutError(f"XSI1: w={w / 1000:g}u in ng={ng} fingers is not a quad's even count of fingers "
                          f"on the {GRID} nm grid")
    finger = w // ng
    for name in ("MDI", "MDQ"):
        dummy = (nm_of(found[name], "w"), nm_of(found[name], "l"), found[name].count("ng", 1))
        if dummy != (4 * DUMMIES * finger, l, 4 * DUMMIES):
            raise LayoutError(f"X{name}: {dummy[2]} fingers, w={dummy[0] / 1000:g}u, is not the quad's "
                              f"{4 * DUMMIES} dummy fingers of {finger / 1000:g}u")

    resistors, caps = {}, {}
    for name, device in found.items():
        if device.model == "rppd":
            if device.count("b", 0) != 0:
                raise LayoutError(f"X{name}: b={device.count('b')}; the layout draws straight strips (b=0)")
            w_r, l_r = nm_of(device, "w"), nm_of(device, "l")
            if w_r < RULES["Rppd.a"] or l_r < RULES["Rppd.e"]:
                raise LayoutError(f"X{name}: w={w_r / 1000:g}u l={l_r / 1000:g}u is under the rppd minimum")
            resistors[name] = (w_r, l_r)
        elif device.model == "cap_cmim":
            w_c, l_c = nm_of(device, "w"), nm_of(device, "l")
            if min(w_c, l_c) < RULES["MIM.a"] or w_c * l_c > RULES["MIM.g"]:
                raise LayoutError(f"X{name}: {w_c / 1000:g} x {l_c / 1000:g} um is outside one MIM device")
            caps[name] = (w_c, l_c)
    for first, second in (("CRFP", "CRFN"), ("RBP", "RBN"), ("CI1", "CI2"), ("CQ1", "CQ2"), ("CI1", "CQ1"),
                          ("RI1", "RI2"), ("RQ1", "RQ2"), ("RI1", "RQ1")):
        table = caps if first in caps else resistors
        if table[first] != table[second]:
            raise LayoutError(f"X{second}: its size differs from X{first}'s; the layout draws the pairs mirrored")
    return finger, l, ng, resistors, caps


def draw(netlist):
    finger, l, ng, resistors, caps = read_sizes(netlist)
    layout = new_layout()
    top = layout.create_cell(CELL)

    # the quads, I west and Q east, Q mirrored about the x axis, in one p-tap ring
    try:
        quad, _ = switch_quad(w=finger / 1000, l=l / 1000, nf=ng, dummies=DUMMIES, name="mix_quad",
                              layout=layout, dummy_tie="vss")
    except PrimError as error:
        raise LayoutError(f"XSI1: {error}") from None
    half = quad.bbox().right
    quad_x = half + 1000
    core = layout.create_cell("mix_quads")
    core.insert(kdb.CellInstArray(quad.cell_index(), kdb.Trans(-quad_x, 0)))
    core.insert(kdb.CellInstArray(quad.cell_index(), kdb.Trans(kdb.Trans.M0, quad_x, 0)))
    ring_cell, _ = guard_ring(core, "ptap", net="VSS", name="mix_ring")
    place(top, ring_cell, 0, 0)
    ring = core.bbox().enlarged(700, 700)
    centres = {"I": -quad_x, "Q": quad_x}
    block.clear_texts(layout)

    # quad frames tied to the ring on Metal1 at the body bus
    frame = 4370
    for x0, x1 in ((ring.left + 300, -quad_x - frame), (-quad_x + frame, quad_x - frame),
                   (quad_x + frame, ring.right - 300)):
        box(top, "Metal1", x0, -150, x1, 150)

    # RF: each bus through its quad's centre column to Metal5 links north (RFP) and south (RFN)
    rf_y = ring.top + 1700
    rf_exit = 3835
    for x in centres.values():
        for sign in (1, -1):
            via_stack(top, kdb.Box(x - 150, sign * rf_exit - 250, x + 150, sign * rf_exit + 250), "Metal1", "Metal3")
            via_stack(top, pad_at(x, sign * rf_y, 1000), "Metal3", "Metal5")
            wire(top, "Metal3", [(x, sign * rf_exit), (x, sign * rf_y)], 300)

    # Crf MIMs west, mirrored about the x axis; bottom plates on the RF links, top plates out west
    crf_w, crf_l = caps["CRFP"]
    margin = RULES["MIM.c"]
    plate_right = ring.left - 3000
    plate_low = 1500
    leads = {}
    bias_x = centres["Q"] + 4500
    for name, sign in (("CRFP", 1), ("CRFN", -1)):
        mim = block.mim(layout, f"mix_{name.lower()}", crf_w, crf_l, "west", (crf_l + 2 * margin) // 2,
                        "east", rf_y - plate_low)
        shift = (plate_right - mim.plate.right, plate_low - mim.plate.bottom)
        transform = kdb.Trans(kdb.Trans.R0 if sign > 0 else kdb.Trans.M0, shift[0], sign * shift[1])
        top.insert(kdb.CellInstArray(mim.cell.cell_index(), transform))
        lead, tab = transform.trans(mim.top), transform.trans(mim.bottom)
        leads[name] = lead
        wire(top, "Metal5", [(tab.center().x, sign * rf_y), (bias_x, sign * rf_y)], 1000)

    # RB: a strip east of each link end, mirrored, its far end on the VB bus
    rb_w, rb_l = resistors["RBP"]
    rb_strips = {}
    for name, sign in (("RBP", 1), ("RBN", -1)):
        strip = block.rppd_strip(layout, f"mix_{name.lower()}", rb_w, rb_l)
        origin = on_grid(bias_x - (strip.pads[0].top + strip.pads[0].bottom) // 2)
        transform = kdb.Trans(3, False, origin, sign * rf_y + rb_w // 2)
        top.insert(kdb.CellInstArray(strip.cell.cell_index(), transform))
        near, far = (transform.trans(pad) for pad in strip.pads)
        via_stack(top, near, "Metal1", "Metal5")
        via_stack(top, far, "Metal1", "Metal4")
        rb_strips[name] = far

    # IF: a riser at each half's outer top corner, a stub in to 1.2 um either side of the quad's centre, then
    # east, the west column at the lower level. The east net's riser is longer by the levels' pitch and its
    # line shorter by the columns' spacing, the same 2.4 um, so the two nets are drawn equally long.
    pitch = 2400
    stub_y = ring.top + 800
    base = rf_y + 1500
    levels = {"IFQN": base, "IFQP": base + pitch, "IFIP": base + pitch + 6000, "IFIN": base + 2 * pitch + 6000}
    columns = {}
    for quad_name, x in centres.items():
        nets = QUADS[quad_name]
        for port, side in (("IFP", -1), ("IFN", 1)):
            net = nets[port]
            corner_x = x + side * (half - 400)
            corner_y = quad.bbox().top - 500
            column = x + side * pitch // 2
            columns[net] = column
            via_stack(top, pad_at(corner_x, corner_y, 600), "Metal2", "Metal3")
            wire(top, "Metal3", [(corner_x, corner_y), (corner_x, stub_y)], 300)
            via_stack(top, pad_at(corner_x, stub_y, 600), "Metal3", "Metal4")
            wire(top, "Metal4", [(corner_x, stub_y), (column, stub_y)], 300)
            via_stack(top, pad_at(column, stub_y, 600), "Metal3", "Metal4")
            wire(top, "Metal3", [(column, stub_y), (column, levels[net])], 300)
            via_stack(top, pad_at(column, levels[net], 600), "Metal3", "Metal4")

    # C_IF row north of the IF lines, each lead down to its own line
    cif_w, cif_l = caps["CI1"]
    cif_pitch = cif_w + 2 * margin + 3000
    cif_left = ring.right + 2000
    cif_bottom = max(levels.values()) + 1000 + block.PLATE_CLEAR + block.LEAD_PAD
    plates = []
    for index, net in enumerate(("IFIP", "IFIN", "IFQP", "IFQN")):
        name = IF_LOADS[net][0]
        mim = block.mim(layout, f"mix_{name.lower()}", cif_w, cif_l, "south", (cif_w + 2 * margin) // 2,
                        "north", (cif_w + 2 * margin) // 2)
        shift = (cif_left + index * cif_pitch - mim.plate.left, cif_bottom - mim.plate.bottom)
        place(top, mim.cell, *shift)
        lead, tab = mim.top.moved(*shift), mim.bottom.moved(*shift)
        plates.append(tab)
        via_stack(top, pad_at(lead.center().x, lead.center().y, 600), "Metal3", "Metal4")
        wire(top, "Metal3", [(lead.center().x, lead.center().y), (lead.center().x, levels[net])], 300)
        via_stack(top, pad_at(lead.center().x, levels[net], 600), "Metal3", "Metal4")

    # C_IF bottom plates on VSS: a Metal5 bar, down to the ring's top right corner on Metal3
    bar_y = plates[0].center().y
    wire(top, "Metal5", [(plates[-1].center().x, bar_y), (ring.right - 150, bar_y)], 1000)
    via_stack(top, pad_at(ring.right - 150, bar_y, 600), "Metal3", "Metal5")
    wire(top, "Metal3", [(ring.right - 150, bar_y), (ring.right - 150, ring.top - 150)], 300)
    via_stack(top, kdb.Box(ring.right - 600, ring.top - 300, ring.right, ring.top), "Metal1", "Metal3")

    # IF lines east to the ports, then the IF bias resistors on to the VB bus
    port_x = cif_left + 4 * cif_pitch + 1000
    ri_w, ri_l = resistors["RI1"]
    vb_x = 0
    far_ends = []
    for net, y in levels.items():
        wire(top, "Metal4", [(columns[net], y), (port_x, y)], 300)
        strip = block.rppd_strip(layout, f"mix_{IF_LOADS[net][1].lower()}", ri_w, ri_l)
        origin = on_grid(port_x + 1000 - strip.pads[0].top)
        transform = kdb.Trans(3, False, origin, y + ri_w // 2)
        top.insert(kdb.CellInstArray(strip.cell.cell_index(), transform))
        near, far = (transform.trans(pad) for pad in strip.pads)
        via_stack(top, near, "Metal1", "Metal4")
        wire(top, "Metal4", [(port_x, y), (near.center().x, y)], 300)
        via_stack(top, far, "Metal1", "Metal3")
        far_ends.append(far)
        vb_x = max(vb_x, far.right + 1000)

    # VB bus on Metal3 down the east side, to the RB far ends
    vb_top = max(far.top for far in far_ends)
    vb_bottom = rb_strips["RBN"].bottom
    box(top, "Metal3", vb_x - 500, vb_bottom, vb_x + 500, vb_top)
    for far in far_ends:
        box(top, "Metal3", far.left, far.bottom, vb_x, far.top)
    for far in rb_strips.values():
        via_stack(top, pad_at(vb_x, far.center().y, 1000), "Metal3", "Metal4")
        wire(top, "Metal4", [(far.center().x, far.center().y), (vb_x, far.center().y)], 600)

    # LO pairs from the south edge, shielded, up to the ring; Metal4 stubs on to each quad's LO tracks
    lo_end = ring.bottom - 800
    lo_start = -rf_y - 6000
    lo_pairs = {"I": ("LOIN", "LOIP"), "Q": ("LOQP", "LOQN")}
    for quad_name, x in centres.items():
        west, east = lo_pairs[quad_name]
        try:
            route, _ = diff_route(a=west, b=east, path=[(x / 1000, lo_start / 1000), (x / 1000, lo_end / 1000)],
                                  layer="Metal3", width=LO_WIDTH, space=LO_SPACE, shield="M2",
                                  name=f"mix_lo_{quad_name.lower()}", layout=layout)
        except PrimError as error:
            raise LayoutError(f"LO route of the {quad_name} quad: {error}") from None
        place(top, route, 0, 0)
        track = on_grid((LO_WIDTH + LO_SPACE) * 1000 // 2)
        for side in (-1, 1):
            column = x + side * track
            via_stack(top, kdb.Box(column - 150, lo_end - 1000, column + 150, lo_end), "Metal3", "Metal4")
            wire(top, "Metal4", [(column, lo_end - 500), (column, -515)], 300)
            via_stack(top, kdb.Box(column - 300, -665, column + 300, -365), "Metal2", "Metal4")

        # shields to the ring
        for side in (-1, 1):
            shield_x = x + side * 3600
            box(top, "Metal3", shield_x - 150, lo_end - 300, shield_x + 150, ring.bottom + 300)
            via_stack(top, kdb.Box(shield_x - 300, ring.bottom, shield_x + 300, ring.bottom + 300), "Metal1", "Metal3")

    # ports, labelled in the top cell only
    block.clear_texts(layout)
    places = {
        "LNAP": ("Metal4", leads["CRFP"].center()),
        "LNAN": ("Metal4", leads["CRFN"].center()),
        "VB": ("Metal3", kdb.Point(vb_x, 0)),
        "VSS": ("Metal1", kdb.Point(0, ring.bottom + 150)),
    }
    for net, y in levels.items():
        places[net] = ("Metal4", kdb.Point(port_x, y))
    for quad_name, x in centres.items():
        west, east = lo_pairs[quad_name]
        track = on_grid((LO_WIDTH + LO_SPACE) * 1000 // 2)
        places[west] = ("Metal3", kdb.Point(x - track, lo_start + 150))
        places[east] = ("Metal3", kdb.Point(x + track, lo_start + 150))
    for net, (metal, point) in places.items():
        label(top, metal, net, on_grid(point.x), on_grid(point.y))
    return layout, top


def main(argv=None):
    return block.cell_main(draw, CELL, argv)


if __name__ == "__main__":
    sys.exit(main())
