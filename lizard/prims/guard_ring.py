# Guard ring of substrate or well taps

import klayout.db as kdb

from lizard import device
from lizard.device import box, label, layer
from lizard.netlist import Instance, Subckt
from lizard.prims.base import PrimError, length_nm
from lizard.tech import RULES, TEXT

R = RULES

# ring Activ width and the clear space to the enclosed cell's outline
WIDTH = 300
SPACE = 400


def ring_contacts(cell, outer):
    """Contacts along the centre line of a ring of width WIDTH."""
    e, size, space = R["Cnt.c"], R["Cnt.a"], R["Cnt.b"]
    mid = WIDTH // 2
    for y in (outer.bottom + mid, outer.top - mid):
        device.contacts_x(cell, y, outer.left + e, outer.right - e)
    y0 = outer.bottom + e + size + space
    y1 = outer.top - e - size - space
    for x in (outer.left + mid, outer.right - mid):
        device.contacts_y(cell, x, y0, y1)


def guard_ring(cell, kind="ptap", circuit=None, net=None, space=None, name=None):
    """Enclose `cell` in a closed ring of taps; return (new cell, subckt).

    The subckt wraps `circuit`, and is None when no circuit is given.

    kind 'ptap' draws a p+ substrate ring, 'ntap' an n+ ring in an NWell that
    also covers the enclosed cell. The ring's net is `net`, by default the
    enclosed circuit's port B, else VSS (ptap) or VDD (ntap). The ring shapes
    sit in a child cell NAME_ring, which the ring check reads."""
    if kind not in ("ptap", "ntap"):
        raise PrimError(f"kind: {kind!r} must be 'ptap' or 'ntap'")
    layout = cell.layout()
    ports = list(circuit.ports) if circuit else []
    if net is None:
        net = "B" if "B" in ports else ("VSS" if kind == "ptap" else "VDD")
    gap = SPACE if space is None else length_nm("space", space)
    if gap < SPACE:
        raise PrimError(f"space: {gap / 1000:g} um is under {SPACE / 1000:g} um, the clearance that keeps "
                        "the ring's Activ, implant and Metal1 clear of the enclosed cell (Act.b, pSD.j, M1.b)")
    name = name or f"{cell.name}_{kind}"

    top = layout.create_cell(name)
    top.owner = getattr(cell, "owner", layout)
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
    ring = layout.create_cell(f"{name}_ring")
    top.insert(kdb.CellInstArray(ring.cell_index(), kdb.Trans()))

    inner = cell.bbox().enlarged(gap, gap)
    outer = inner.enlarged(WIDTH, WIDTH)
    shape = kdb.Region(outer) - kdb.Region(inner)
    for layer_name in ("Activ", "Metal1"):
        ring.shapes(layer(layout, layer_name)).insert(shape)
    ring_contacts(ring, outer)
    if kind == "ptap":
        e = R["pSD.c1"]
        implant = kdb.Region(outer.enlarged(e, e)) - kdb.Region(inner.enlarged(-e, -e))
        ring.shapes(layer(layout, "pSD")).insert(implant)
    else:
        well = outer.enlarged(R["NW.e"], R["NW.e"])
        box(ring, "NWell", well.left, well.bottom, well.right, well.top)

    # ports of the enclosed cell lifted to the top cell
    for metal in TEXT.values():
        index = layer(layout, metal)
        for text in cell.shapes(index).each():
            top.shapes(index).insert(text.text)

    centre = (outer.left + outer.right) // 2
    label(top, "Metal1", net, centre, outer.bottom + WIDTH // 2)

    if circuit is None:
        return top, None
    new_ports = ports + ([net] if net not in ports else [])
    wrapped = Subckt(name, new_ports, title=f"{name}: {cell.name} in a {kind} ring on {net}")
    wrapped.add(Instance("core", list(circuit.ports), circuit))
    return top, wrapped
