# Matched MOS pair

from dataclasses import dataclass

import klayout.db as kdb

from lizard import device
from lizard.device import TRACK, box, label, strip, via1
from lizard.netlist import Mos, Subckt
from lizard.prims.base import PrimError, check_kit, length_nm
from lizard.tech import DEVICES, KIT, RULES

R = RULES

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]

# Metal2 track spacing and the clear space between Activ and the first track
TRACK_SPACE = 250
TRACK_CLEAR = 300

# end tap column width
TAP_WIDTH = 440

# narrowest finger that holds a contact with its Activ enclosure
WMIN_CONTACTED = R["Cnt.a"] + 2 * R["Cnt.c"]


@dataclass
class PairSpec:
    dev: str
    w: int
    l: int
    nf: int
    rows: list
    dummies: int
    kit: str

    @property
    def letters(self):
        return "".join(self.rows)


def check_pair(dev, w, l, nf, pattern, dummies, kit=KIT):
    """Validate pair arguments (um for w and l) and return a PairSpec in nm."""
    check_kit(kit)
    if dev not in DEVICES:
        raise PrimError(f"dev: unknown device {dev!r}; known devices are {', '.join(sorted(DEVICES))}")
    facts = DEVICES[dev]
    w_nm, l_nm = length_nm("w", w), length_nm("l", l)
    lmin = facts["lmin"]
    if l_nm < lmin:
        raise PrimError(f"l: {l} um is under the minimum length {lmin / 1000:g} um of {dev} ({facts['lrule']})")
    if l_nm % 10:
        raise PrimError(f"l: {l} um must be a multiple of 10 nm so that the gate centre lies on the grid")
    wmin = max(facts["wmin"], WMIN_CONTACTED)
    if w_nm < wmin:
        raise PrimError(f"w: {w} um is under the minimum finger width {wmin / 1000:g} um "
                        f"(one contact with its Activ enclosure, Cnt.a + 2 Cnt.c)")
    if not isinstance(dummies, int) or dummies < 0:
        raise PrimError(f"dummies: {dummies} must be a whole number of fingers, 0 or more")
    if not isinstance(nf, int) or nf < 2 or nf % 2:
        raise PrimError(f"nf: {nf} must be an even number of fingers, 2 or more (units of two fingers share a drain)")

    rows = pattern.split("/") if isinstance(pattern, str) else []
    if not rows or any(not row for row in rows) or len(rows) > 2:
        raise PrimError(f"pattern: {pattern!r} must be one row, or two rows split by '/'")
    if any(set(row) - {"A", "B"} for row in rows):
        raise PrimError(f"pattern: {pattern!r} may hold only the letters A and B")
    letters = "".join(rows)
    if letters.count("A") != letters.count("B"):
        raise PrimError(f"pattern: {pattern!r} must hold as many A as B")
    if len(rows) == 2 and len(rows[0]) != len(rows[1]):
        raise PrimError(f"pattern: the two rows of {pattern!r} must be equally long")
    units = nf // 2
    per_pattern = letters.count("A")
    if units % per_pattern:
        raise PrimError(f"nf: {nf} fingers ({units} units of two) cannot be divided evenly by the pattern "
                        f"{pattern!r}, which places {per_pattern} units of each device")
    repeat = units // per_pattern
    return PairSpec(dev, w_nm, l_nm, nf, [row * repeat for row in rows], dummies, kit)


def _row(cell, spec, letters, extend=0):
    """Draw one row with its taps and tracks; Activ bottom at y = 0.

    Tracks run `extend` nm past the outermost strips on both sides, room for
    the straps that join two rows. Returns the row, port label places and the
    track centres of each net."""
    dev, w, l, k = spec.dev, spec.w, spec.l, spec.dummies
    polarity = DEVICES[dev]["polarity"]
    tapkind = "ptap" if polarity == "n" else "ntap"
    fingers = 2 * k + 2 * len(letters)

    tap_width = TAP_WIDTH
    row_x0 = tap_width + R["Act.b"]
    row = device.mos_row(cell, dev, w, l, fingers, x0=row_x0)

    # nets of diffusions and gates
    diff_net = ["S"] * (fingers + 1)
    gate_net = ["B"] * fingers
    for index, letter in enumerate(letters):
        first = k + 2 * index
        diff_net[first + 1] = "D" + letter
        gate_net[first] = gate_net[first + 1] = "G" + letter

    # Metal2 tracks above the row: S, DA, DB, S
    centres = [w + TRACK_CLEAR + TRACK // 2 + index * (TRACK + TRACK_SPACE) for index in range(4)]
    track_of = {"S": (centres[0], centres[3]), "DA": (centres[1],), "DB": (centres[2],)}
    reach = R["V1.a"] // 2 + R["V1.c1"]
    x_left = row.diff_x[0] - R["V1.a"] // 2 - R["M2.c1"] - extend
    x_right = row.diff_x[-1] + R["V1.a"] // 2 + R["M2.c1"] + extend
    for centre in centres:
        box(cell, "Metal2", x_left, centre - TRACK // 2, x_right, centre + TRACK // 2)

    # S/D strips up to their tracks; drains all end over the upper drain track
    for x, net in zip(row.diff_x, diff_net):
        top = centres[3] + reach if net == "S" else centres[2] + reach
        strip(cell, x, row.strip_bottom, top)
        for centre in track_of[net]:
            via1(cell, x, centre)

    # gate bars, contacts and pads below the row
    contact_top = min(row.strip_bottom - R["M1.b"] - R["M1.c1"], -R["Cnt.e"])
    bar_top = contact_top + R["Cnt.d"]
    assert bar_top <= -R["Gat.d"]
    pads = []
    groups = []
    if k:
        groups.append(("B", 0, k - 1))
    for index in range(len(letters)):
        first = k + 2 * index
        groups.append((gate_net[first], first, first + 1))
    if k:
        groups.append(("B", fingers - k, fingers - 1))
    for net, first, last in groups:
        x0 = row.gate_x[first] - l // 2
        x1 = row.gate_x[last] + l // 2
        centre = (x0 + x1) // 2
        half = max((x1 - x0) // 2, R["Cnt.a"] // 2 + R["Cnt.d"])
        _, pad = device.gate_contact(cell, centre, bar_top, half)
        pads.append((net, centre, pad))

    # Metal2 gate tracks below the pads: GA, GB
    pad_bottom = min(pad.bottom for _, _, pad in pads)
    gate_centres = [pad_bottom - TRACK_SPACE - TRACK // 2 - index * (TRACK + TRACK_SPACE) for index in range(2)]
    for centre in gate_centres:
        box(cell, "Metal2", x_left, centre - TRACK // 2, x_right, centre + TRACK // 2)
    gate_track = {"GA": gate_centres[0], "GB": gate_centres[1]}
    stub_bottom = gate_centres[1] - reach
    for net, x, pad in pads:
        if net == "B":
            continue
        strip(cell, x, stub_bottom, pad.top)
        via1(cell, x, gate_track[net])

    # body taps at both ends, joined by a tap bus under the gate tracks
    bus_top = stub_bottom - R["M1.e"]
    bus_bottom = bus_top - TRACK
    tap_x = [(0, tap_width), (row.activ.right + R["Act.b"], row.activ.right + R["Act.b"] + tap_width)]
    taps = [kdb.Box(x0, bus_bottom, x1, w) for x0, x1 in tap_x]
    taps.append(kdb.Box(tap_x[0][1], bus_bottom, tap_x[1][0], bus_top))
    for tap_box in taps:
        device.tap(cell, tapkind, tap_box.left, tap_box.bottom, tap_box.right, tap_box.top, from_bottom=True)

    # dummy gate pads to the taps
    for net, x, pad in pads:
        if net != "B":
            continue
        if x < row.activ.center().x:
            box(cell, "Metal1", tap_x[0][1] - 10, pad.bottom, pad.right, pad.top)
        else:
            box(cell, "Metal1", pad.left, pad.bottom, tap_x[1][0] + 10, pad.top)

    # implants and well
    gates = kdb.Box(row.gate_x[0] - l // 2, 0, row.gate_x[-1] + l // 2, w)
    if polarity == "p":
        psd = row.activ.enlarged(R["pSD.c"], 0) + gates.enlarged(0, R["pSD.i"])
        psd = psd + kdb.Box(psd.left, bar_top - R["Cnt.a"] - 2 * R["Cnt.d"] - R["pSD.c1"], psd.right, psd.top)
        box(cell, "pSD", psd.left, psd.bottom, psd.right, psd.top)
        well = row.activ.enlarged(R["NW.c"], R["NW.c"])
        for tap_box in taps:
            well = well + tap_box.enlarged(R["NW.e"], R["NW.e"])
        well = well + kdb.Box(well.left, psd.bottom, well.right, psd.top)
        box(cell, "NWell", well.left, well.bottom, well.right, well.top)

    x_mid = (row.diff_x[0] + row.diff_x[-1]) // 2
    ports = {
        "S": ("Metal2", x_mid, centres[0]),
        "DA": ("Metal2", x_mid, centres[1]),
        "DB": ("Metal2", x_mid, centres[2]),
        "GA": ("Metal2", x_mid, gate_centres[0]),
        "GB": ("Metal2", x_mid, gate_centres[1]),
        "B": ("Metal1", x_mid, (bus_top + bus_bottom) // 2),
    }
    tracks = {"S": list(track_of["S"]), "DA": [centres[1]], "DB": [centres[2]],
              "GA": [gate_centres[0]], "GB": [gate_centres[1]]}
    return row, ports, tracks, (x_left, x_right), (bus_bottom, bus_top)


# strap order from the outside in, the same at both ends
STRAPS = ["S", "DA", "DB", "GA", "GB"]
STRAP = 300


def _straps(cell, tracks, span):
    """Metal3 straps at both ends of the tracks, one per net, all of one length."""
    pitch = STRAP + R["M3.b"]
    ys = [y for centres in tracks.values() for y in centres]
    y0 = min(ys) - R["V2.a"] // 2 - R["M3.c1"]
    y1 = max(ys) + R["V2.a"] // 2 + R["M3.c1"]
    edge = R["V2.a"] // 2 + R["V2.c1"]
    for index, net in enumerate(STRAPS):
        for x in (span[0] + edge + index * pitch, span[1] - edge - index * pitch):
            box(cell, "Metal3", x - STRAP // 2, y0, x + STRAP // 2, y1)
            for y in tracks[net]:
                device.via2(cell, x, y)


def _strap_room():
    """Track length each side that holds the straps."""
    return len(STRAPS) * (STRAP + R["M3.b"]) + R["M2.b"]


def pair(dev="sg13_lv_nmos", w=2.0, l=0.13, nf=8, pattern="ABBA", dummies=2, name="pair",
         kit=KIT, layout=None):
    """Draw a matched pair and return (cell, subckt)."""
    spec = check_pair(dev, w, l, nf, pattern, dummies, kit)
    layout = layout or device.new_layout()
    cell = layout.create_cell(name)
    cell.owner = layout
    if len(spec.rows) == 1:
        _, ports, _, _, _ = _row(cell, spec, spec.rows[0])
    else:
        # second row mirrored under the first, sharing its body bus
        extend = _strap_room()
        upper = layout.create_cell(f"{name}_row1")
        lower = layout.create_cell(f"{name}_row2")
        _, ports, tracks, span, bus = _row(upper, spec, spec.rows[0], extend)
        _, _, tracks_lower, _, _ = _row(lower, spec, spec.rows[1], extend)
        shift = bus[0] + bus[1]
        cell.insert(kdb.CellInstArray(upper.cell_index(), kdb.Trans()))
        cell.insert(kdb.CellInstArray(lower.cell_index(), kdb.Trans(kdb.Trans.M0, 0, shift)))
        for net, centres in tracks_lower.items():
            tracks[net] = tracks[net] + [shift - y for y in centres]
        _straps(cell, tracks, span)
    for text, (metal, x, y) in ports.items():
        label(cell, metal, text, x, y)

    circuit = Subckt(name, PORTS, title=f"{name}: {dev} pair, w={w} l={l} nf={nf} pattern {pattern}, {dummies} dummies each end")
    for letter in "AB":
        circuit.add(Mos(f"M{letter}", f"D{letter}", f"G{letter}", "S", "B", dev,
                        spec.w * spec.nf, spec.l, spec.nf))
    if spec.dummies:
        count = 2 * spec.dummies * len(spec.rows)
        circuit.add(Mos("MDUM", "S", "B", "S", "B", dev, spec.w * count, spec.l, count))
    return cell, circuit
