# SPICE subcircuits of drawn cells

from dataclasses import dataclass, field


def um(value_nm):
    """nm to a SPICE length in um, without trailing zeros."""
    text = f"{value_nm / 1000:.4f}".rstrip("0").rstrip(".")
    return f"{text}u"


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: int          # total width, nm
    l: int          # nm
    ng: int         # fingers

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={um(self.w)} l={um(self.l)} ng={self.ng} m=1")


@dataclass
class Instance:
    name: str
    nets: list
    subckt: "Subckt"

    def line(self):
        return f"X{self.name} {' '.join(self.nets)} {self.subckt.name}"


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    title: str = ""

    def add(self, device):
        self.devices.append(device)
        return device

    def spice(self):
        lines = []
        if self.title:
            lines.append(f"* {self.title}")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [device.line() for device in self.devices]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def children(self):
        """Subcircuits this one instantiates, deepest first, each once."""
        found = []
        for device in self.devices:
            if isinstance(device, Instance):
                for child in device.subckt.children() + [device.subckt]:
                    if child not in found:
                        found.append(child)
        return found

    def deck(self):
        """This subcircuit with every subcircuit it uses."""
        return "\n".join(child.spice() for child in self.children() + [self])
