# Port connectivity of a cell that holds only wires

import argparse
import os
import sys

import klayout.db as kdb

from lizard.measure.layout import MeasureError, find_cell, read, trace
from lizard.tech import LAYERS, TEXT

# kit cells that signoff reads as plain wires in a schematic
TIES = ("ptap1", "ntap1")


def schematic_groups(path, name):
    """Ports of a subcircuit and the groups that its ties join."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    ports, parent, inside = None, {}, False

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for number, line in enumerate(open(path, errors="replace"), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1] == name:
            ports, inside = fields[2:], True
        elif head == ".ends":
            inside = False
        elif inside:
            models = [field for field in fields[1:] if "=" not in field]
            if head.startswith("x") and len(models) == 3 and models[2] in TIES:
                parent[find(models[0])] = find(models[1])
            else:
                raise MeasureError(f"{path}:{number}: {fields[0]} is not a tie; this check reads cells of wires only")
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {name}")
    return {port: find(port) for port in ports}


def layout_groups(gds, name):
    """Each port label of the top cell and the drawn net under it."""
    layout = read(gds)
    cell = find_cell(layout, name, gds)
    l2n, made = trace(layout, cell)
    found = {}
    for metal, text in TEXT.items():
        number, datatype = LAYERS[text]
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            label = shape.text
            point = kdb.DPoint(label.x * layout.dbu, label.y * layout.dbu)
            net = l2n.probe_net(made[metal], point)
            if net is None:
                raise MeasureError(f"{gds}: label {label.string} is not on drawn {metal}")
            if label.string in found:
                raise MeasureError(f"{gds}: label {label.string} appears twice")
            found[label.string] = net.cluster_id
    return found


def compare(wanted, drawn):
    """Lines that name every difference between two port groupings; none when they agree."""
    lines = [f"port {port} has no label in the layout" for port in wanted if port not in drawn]
    lines += [f"label {label} is not a port of the schematic" for label in drawn if label not in wanted]
    ports = [port for port in wanted if port in drawn]
    for index, first in enumerate(ports):
        for second in ports[index + 1:]:
            joined, touching = wanted[first] == wanted[second], drawn[first] == drawn[second]
            if joined and not touching:
                lines.append(f"{first} and {second} are one net in the schematic and apart in the layout (an open)")
            elif touching and not joined:
                lines.append(f"{first} and {second} are apart in the schematic and one net in the layout (a short)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizard.measure.wires",
                                     description="Compare the port connectivity of a wires-only cell with its schematic.")
    parser.add_argument("gds")
    parser.add_argument("spice")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args(argv)
    try:
        wanted = schematic_groups(args.spice, args.cell)
        drawn = layout_groups(args.gds, args.cell)
    except MeasureError as error:
        print(f"ERROR {error}")
        return 2
    lines = compare(wanted, drawn)
    for line in lines:
        print(f"FAIL {line}")
    nets = len(set(wanted.values()))
    print("PASS" if not lines else "FAIL", f"{args.cell}: {len(wanted)} ports on {nets} nets")
    return 0 if not lines else 1


if __name__ == "__main__":
    sys.exit(main())
