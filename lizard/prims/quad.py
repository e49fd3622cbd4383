# Mixer switch quad

from dataclasses import dataclass

import klayout.db as kdb

from lizard import device
from lizard.device import STRIP, TAP_WIDTH, TRACK, TRACK_SPACE, box, label, strip, via1, via2
from lizard.netlist import Mos, Subckt
from lizard.prims.base import PrimError, check_kit
from lizard.prims.pair import check_mos
from lizard.tech import GRID, KIT, RULES, up

R = RULES

DEV = "sg13_lv_nmos"
PORTS = ["LOP", "LON", "RFP", "RFN", "IFP", "IFN", "B"]

# switch name, LO, RF and IF net
SWITCHES = [
    ("M1", "LOP", "RFP", "IFP"),
    ("M2", "LOP", "RFN", "IFN"),
    ("M3", "LON", "RFP", "IFN"),
    ("M4", "LON", "RFN", "IFP"),
]

# wiring sizes in nm: RF bus on Metal1, IF bus, strap and strips on Metal2
RF_BUS = 600
IF_BUS = 1000
IF_STRAP = 1000
IF_STRIP = 300

# x of the LO crossover legs, either side of the centre
CROSS = 300

# what the dummy fingers are tied to
TIES = ("rf", "vss", "none")


@dataclass
class QuadSpec:
    w: int
    l: int
    nf: int
    dummies: int
    tie: str = "rf"


@dataclass
class RowPlaces:
    """Where the top cell finds the row's wiring, in row-cell nm."""

    mirror_y: int      # centre of the body bus, the line the lower row is mirrored about
    track_y: int       # LO track centre
    rf_y: int          # RF bus centre
    strap_x: int       # centre of the left IF strap (the right one is at -strap_x)


def check_quad(w, l, nf, dummies=None, kit=KIT, tie="rf"):
    """Validate the arguments (um for w and l) and return a QuadSpec in nm.

    dummies left as None takes 2, or 0 with the tie 'none'."""
    check_kit(kit)
    if tie not in TIES:
        raise PrimError(f"dummy_tie: {tie!r} is not a tie; use one of {', '.join(TIES)}")
    if dummies is None:
        dummies = 0 if tie == "none" else 2
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 2 or nf % 2:
        raise PrimError(f"nf: {nf} must be an even number of fingers, 2 or more, so that each switch "
                        "begins and ends on an RF diffusion and the two switches of a row share the middle one")
    w_nm, l_nm = check_mos(DEV, w, l, nf, dummies, kit)
    if tie == "none" and dummies:
        raise PrimError(f"dummies: {dummies} dummy fingers cannot be drawn with dummy_tie 'none'; "
                        "give 0 or leave dummies out")
    return QuadSpec(w_nm, l_nm, nf, dummies, tie)


def via_column(cell, x, y0, y1):
    """A column of Via1 centred on x, spread evenly inside y0..y1; returns the via centres."""
    size, space = R["V1.a"], R["V1.b"]
    count = (y1 - y0 + space) // (size + space)
    if count < 1:
        raise ValueError(f"no Via1 fits in {y1 - y0} nm")
    used = count * size + (count - 1) * space
    first = y0 + (y1 - y0 - used) // 2 // GRID * GRID
    centres = [first + size // 2 + index * (size + space) for index in range(count)]
    for y in centres:
        via1(cell, x, y)
    return centres


def diffusion_side(nf, offset):
    """'RF', or the switch ('A' left, 'B' right) whose IF diffusion this is.

    offset counts diffusions from the left end of the first switch finger."""
    if 0 < offset < 2 * nf and offset % 2:
        return "A" if offset < nf else "B"
    return "RF"


def row_length(fingers, l):
    """Activ length of one row of contacted fingers, nm."""
    return 2 * device.outer_diffusion() + fingers * l + (fingers - 1) * device.inner_diffusion()


def place_row(cell, spec):
    """Draw the row's Activ, gates and contacts centred on x = 0; return the Row and each diffusion's side.

    A side is 'RF', 'A', 'B' or 'dummy', the last only for dummies on islands
    of their own (tie 'vss'). The Row's Activ box spans every island."""
    k, nf, w, l = spec.dummies, spec.nf, spec.w, spec.l

    # one Activ, dummies sharing the RF diffusions at the ends
    if spec.tie != "vss" or not k:
        fingers = 2 * k + 2 * nf
        row = device.mos_row(cell, DEV, w, l, fingers, x0=-row_length(fingers, l) // 2)
        return row, [diffusion_side(nf, index - k) for index in range(fingers + 1)]

    # switches in the middle, each end's dummies on an island past an Activ break
    middle = row_length(2 * nf, l)
    island = row_length(k, l)
    left = device.mos_row(cell, DEV, w, l, k, x0=-middle // 2 - R["Act.b"] - island)
    switches = device.mos_row(cell, DEV, w, l, 2 * nf, x0=-middle // 2)
    right = device.mos_row(cell, DEV, w, l, k, x0=middle // 2 + R["Act.b"])
    sides = ["dummy"] * (k + 1) + [diffusion_side(nf, index) for index in range(2 * nf + 1)] + ["dummy"] * (k + 1)
    diff_x = left.diff_x + switches.diff_x + right.diff_x
    gate_x = left.gate_x + switches.gate_x + right.gate_x
    activ = kdb.Box(left.activ.left, 0, right.activ.right, w)
    row = device.Row(DEV, w, l, diff_x, gate_x, activ, switches.strip_bottom, switches.strip_top)
    return row, sides


def draw_row(cell, spec):
    """Draw one row with its RF and IF wiring above and its LO track below; Activ bottom at y = 0.

    Switch A takes the left half and B the right half, and they share the RF
    diffusion at x = 0. The cell is symmetric about x = 0 in shapes."""
    k, nf, w, l = spec.dummies, spec.nf, spec.w, spec.l
    fingers = 2 * k + 2 * nf
    row, sides = place_row(cell, spec)

    # stretch short IF strips
    # On narrow fingers the IF strip runs past its contacts, so that one Via1 fits and M1.d holds.
    shortest = max(2 * R["V1.c1"] + R["V1.a"], up(R["M1.d"] / STRIP))
    if_strip_top = max(row.strip_top, row.strip_bottom + shortest)

    # stack the RF bus and the IF buses above the row
    rf_bottom = if_strip_top + R["M1.e"]
    rf_top = rf_bottom + RF_BUS
    if_top = rf_top + IF_BUS
    rf_x = [x for x, side in zip(row.diff_x, sides) if side == "RF"]
    box(cell, "Metal1", rf_x[0] - STRIP // 2, rf_bottom, rf_x[-1] + STRIP // 2, rf_top)

    # run RF strips into the bus and IF strips up on Metal2
    for x, side in zip(row.diff_x, sides):
        if side == "dummy":
            continue
        if side == "RF":
            strip(cell, x, row.strip_bottom, rf_top)
            continue
        strip(cell, x, row.strip_bottom, if_strip_top)
        centres = via_column(cell, x, row.strip_bottom + R["V1.c1"], if_strip_top - R["V1.c1"])
        bottom = centres[0] - R["V1.a"] // 2 - R["M2.c1"]
        box(cell, "Metal2", x - IF_STRIP // 2, bottom, x + IF_STRIP // 2, if_top)

    # contact the gates below the row
    contact_top = min(row.strip_bottom - R["M1.b"] - R["M1.c1"], -R["Cnt.e"])
    bar_top = contact_top + R["Cnt.d"]
    groups = [("dummy", 0, k - 1)] if k else []
    for unit in range(nf):
        first = k + 2 * unit
        groups.append(("A" if unit < nf // 2 else "B", first, first + 1))
    if k:
        groups.append(("dummy", fingers - k, fingers - 1))
    pads = []
    for side, first, last in groups:
        x0 = row.gate_x[first] - l // 2
        x1 = row.gate_x[last] + l // 2
        half = max((x1 - x0) // 2, R["Cnt.a"] // 2 + R["Cnt.d"])
        _, pad = device.gate_contact(cell, (x0 + x1) // 2, bar_top, half)
        pads.append((side, (x0 + x1) // 2, pad))

    # land each unit on its own LO track half
    reach = R["V1.a"] // 2 + R["V1.c1"]
    track_y = min(pad.bottom for _, _, pad in pads) - TRACK_SPACE - TRACK // 2
    stubs = {"A": [], "B": []}
    for side, x, pad in pads:
        if side == "dummy":
            continue
        strip(cell, x, track_y - reach, pad.top)
        via1(cell, x, track_y)
        stubs[side].append(x)
    end = R["V1.a"] // 2 + R["M2.c1"]
    box(cell, "Metal2", min(stubs["A"]) - end, track_y - TRACK // 2, -CROSS + TRACK // 2, track_y + TRACK // 2)
    box(cell, "Metal2", CROSS - TRACK // 2, track_y - TRACK // 2, max(stubs["B"]) + end, track_y + TRACK // 2)

    # tap the body at both ends and under the track
    bus_top = track_y - reach - R["M1.e"]
    bus_bottom = bus_top - TRACK
    tap_right = row.activ.left - R["Act.b"]
    tap_x = [(tap_right - TAP_WIDTH, tap_right), (-tap_right, -tap_right + TAP_WIDTH)]
    taps = [kdb.Box(x0, bus_bottom, x1, w) for x0, x1 in tap_x]
    taps.append(kdb.Box(tap_x[0][1], bus_bottom, tap_x[1][0], bus_top))
    for tap_box in taps:
        device.tap(cell, "ptap", tap_box.left, tap_box.bottom, tap_box.right, tap_box.top, from_bottom=True)

    # tie the dummy gates to the taps
    # On islands the bar runs on under every dummy diffusion, whose strips come down onto it.
    island_x = [x for x, side in zip(row.diff_x, sides) if side == "dummy"]
    for side, x, pad in pads:
        if side != "dummy":
            continue
        if x < 0:
            reach = max([pad.right] + [strip_x + STRIP // 2 for strip_x in island_x if strip_x < 0])
            box(cell, "Metal1", tap_x[0][1] - 10, pad.bottom, reach, pad.top)
        else:
            reach = min([pad.left] + [strip_x - STRIP // 2 for strip_x in island_x if strip_x > 0])
            box(cell, "Metal1", reach, pad.bottom, tap_x[1][0] + 10, pad.top)
        for strip_x in island_x:
            if (strip_x < 0) == (x < 0):
                strip(cell, strip_x, pad.bottom, row.strip_top)

    # carry the IF buses to straps over the end taps
    mirror_y = (bus_top + bus_bottom) // 2
    inner = max(x for x, side in zip(row.diff_x, sides) if side == "A") + IF_STRIP // 2
    box(cell, "Metal2", tap_right - IF_STRAP, rf_top, inner, if_top)
    box(cell, "Metal2", -inner, rf_top, -tap_right + IF_STRAP, if_top)
    box(cell, "Metal2", tap_right - IF_STRAP, mirror_y, tap_right, if_top)
    box(cell, "Metal2", -tap_right, mirror_y, -tap_right + IF_STRAP, if_top)

    return RowPlaces(mirror_y, track_y, (rf_bottom + rf_top) // 2, tap_right - IF_STRAP // 2)


def crossover(cell, track_y):
    """Join each LO net's two track halves across the centre.

    LOP goes from the upper left half to the lower right half on Metal3,
    over LON, which goes from the upper right half to the lower left half
    on Metal2. The two paths have the same shape."""
    half = TRACK // 2
    for metal, x in (("Metal3", -CROSS), ("Metal2", CROSS)):
        box(cell, metal, x - half, -half, x + half, track_y + half)
        box(cell, metal, -CROSS - half, -half, CROSS + half, half)
        box(cell, metal, -x - half, -track_y - half, -x + half, half)
    via2(cell, -CROSS, track_y)
    via2(cell, CROSS, -track_y)


def switch_quad(w=2.5, l=0.13, nf=4, dummies=None, name="switch_quad", kit=KIT, layout=None, dummy_tie="rf"):
    """Draw the four switches of a double-balanced passive mixer and return (cell, subckt).

    dummy_tie 'rf' puts each row's dummies on its RF net, 'vss' draws them
    on Activ islands of their own with every terminal on B, and 'none'
    leaves them out. dummies defaults to 2, or 0 with 'none'."""
    spec = check_quad(w, l, nf, dummies, kit, dummy_tie)
    layout = layout or device.new_layout()
    cell = layout.create_cell(name)
    cell.owner = layout

    # mirror the row about its body bus
    row_cell = layout.create_cell(f"{name}_row")
    places = draw_row(row_cell, spec)
    cell.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans(0, -places.mirror_y)))
    cell.insert(kdb.CellInstArray(row_cell.cell_index(), kdb.Trans(kdb.Trans.M0, 0, places.mirror_y)))
    track_y = places.track_y - places.mirror_y
    crossover(cell, track_y)

    # label the ports on the symmetry lines
    rf_y = places.rf_y - places.mirror_y
    label(cell, "Metal2", "LOP", -CROSS, track_y)
    label(cell, "Metal2", "LON", CROSS, track_y)
    label(cell, "Metal1", "RFP", 0, rf_y)
    label(cell, "Metal1", "RFN", 0, -rf_y)
    label(cell, "Metal2", "IFP", places.strap_x, 0)
    label(cell, "Metal2", "IFN", -places.strap_x, 0)
    label(cell, "Metal1", "B", 0, 0)

    ends = f"{spec.dummies} dummies each end"
    if spec.tie == "vss" and spec.dummies:
        ends += " on Activ of their own, tied to B"
    elif spec.tie != "rf":
        ends = "no dummies"
    title = (f"{name}: {DEV} mixer switch quad, w={spec.w / 1000:g} l={spec.l / 1000:g} nf={spec.nf} "
             f"per switch, {ends}")
    circuit = Subckt(name, PORTS, title=title)
    for switch, lo, rf, if_net in SWITCHES:
        circuit.add(Mos(switch, if_net, lo, rf, "B", DEV, spec.w * spec.nf, spec.l, spec.nf))
    if not spec.dummies:
        return cell, circuit

    # list each row's dummies on its own RF net, or all of them on B
    if spec.tie == "vss":
        count = 4 * spec.dummies
        circuit.add(Mos("MDUM", "B", "B", "B", "B", DEV, spec.w * count, spec.l, count))
        return cell, circuit
    count = 2 * spec.dummies
    for suffix, rf in (("P", "RFP"), ("N", "RFN")):
        circuit.add(Mos(f"MDUM{suffix}", rf, "B", rf, "B", DEV, spec.w * count, spec.l, count))
    return cell, circuit
