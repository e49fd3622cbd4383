# Capacitance match of net pairs in an extracted netlist

import argparse
import os
import re
import sys

from lizard.measure.layout import MeasureError

# a resistor this large ties a floating node, it is not a wire
TIE_OHM = 1e9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)

# element letters read and not counted
DEVICES = "xmdqj"
DIRECTIVES = (".subckt", ".ends", ".end")


def value(text, where):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"{where}: {text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def lines_of(path):
    """Logical lines of a netlist with their line numbers, continuations joined."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    logical = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not logical:
                    raise MeasureError(f"{path}:{number}: a continuation line with nothing before it")
                logical[-1] = (logical[-1][0], logical[-1][1] + " " + text[1:])
                continue
            logical.append((number, text))
    return logical


class Netlist:
    """Capacitors and wire resistors of one extracted subcircuit."""

    def __init__(self, path):
        self.path = path
        self.capacitors = []
        self.parent = {}
        subcircuits = 0
        for number, text in lines_of(path):
            where = f"{path}:{number}"
            fields = text.split()
            head = fields[0].lower()
            if head.startswith("."):
                if head not in DIRECTIVES:
                    raise MeasureError(f"{where}: the directive {fields[0]} is not read by this check")
                subcircuits += head == ".subckt"
                continue
            if head[0] == "c":
                self.capacitors.append(self.element(fields, where))
            elif head[0] == "r":
                first, second, ohm = self.element(fields, where)
                self.node(first), self.node(second)
                if ohm < TIE_OHM:
                    self.join(first, second)
            elif head[0] in DEVICES:
                continue
            else:
                raise MeasureError(f"{where}: cannot read {text[:60]!r}")
        if subcircuits > 1:
            raise MeasureError(f"{path}: holds {subcircuits} subcircuits; the check reads one")
        if not self.capacitors:
            raise MeasureError(f"{path}: holds no capacitor")
        for first, second, _ in self.capacitors:
            self.node(first), self.node(second)

        # pieces that extraction names NET__something belong to NET
        for node in list(self.parent):
            if "__" in node:
                self.join(node, node.split("__")[0])

    @staticmethod
    def element(fields, where):
        if len(fields) < 4:
            raise MeasureError(f"{where}: {fields[0]} needs two nodes and a value")
        amount = fields[3].split("=")[-1]
        return fields[1], fields[2], value(amount, where)

    def node(self, name):
        self.parent.setdefault(name, name)

    def find(self, name):
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.node(first), self.node(second)
        self.parent[self.find(first)] = self.find(second)

    def net(self, name):
        """The root of a named net, or a MeasureError when it is absent."""
        if name not in self.parent:
            raise MeasureError(f"{self.path}: no net {name}")
        return self.find(name)

    def total(self, name):
        """Every capacitance on a net's pieces, F; a capacitor inside the net does not count."""
        root = self.net(name)
        total = 0.0
        for first, second, farad in self.capacitors:
            inside = (self.find(first) == root) + (self.find(second) == root)
            if inside == 1:
                total += farad
        if total <= 0:
            raise MeasureError(f"{self.path}: net {name} has no capacitance")
        return total


def match(netlist, first, second):
    """Return (C first, C second, difference over mean in %) of two nets."""
    if netlist.net(first) == netlist.net(second):
        raise MeasureError(f"{first} and {second} are one net in {netlist.path}; name two nets")
    a, b = netlist.total(first), netlist.total(second)
    return a, b, 100 * abs(a - b) / ((a + b) / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lizard.measure.capmatch",
                                     description="Check that net pairs of an extracted netlist match in capacitance.")
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", required=True, metavar=("A", "B"))
    parser.add_argument("--limit", type=float, default=5.0, help="largest difference over the mean, %%")
    parser.add_argument("--show", nargs=2, action="append", default=[], metavar=("A", "B"),
                        help="a pair printed beside the others and not judged")
    args = parser.parse_args(argv)
    try:
        netlist = Netlist(args.netlist)
        results = [(first, second, *match(netlist, first, second)) for first, second in args.pair]
        shown = [(first, second, *match(netlist, first, second)) for first, second in args.show]
    except MeasureError as error:
        print(f"ERROR {error}")
        return 2
    passed = True
    for first, second, a, b, difference in results:
        ok = difference <= args.limit
        passed = passed and ok
        print(f"{first} {a * 1e15:.4f} fF, {second} {b * 1e15:.4f} fF, "
              f"difference {difference:.3f} % (at most {args.limit:g} %) {'pass' if ok else 'FAIL'}")
    for first, second, a, b, difference in shown:
        print(f"{first} {a * 1e15:.4f} fF, {second} {b * 1e15:.4f} fF, difference {difference:.3f} % (not judged)")
    print("PASS" if passed else "FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
