# Devices of one subcircuit in an xschem netlist

import re
from dataclasses import dataclass, field

# terminal count of each kit device that the cell layouts draw
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    """A netlist that cannot be read, or a device line that cannot be understood."""


@dataclass
class Device:
    name: str
    model: str
    nets: list
    params: dict = field(default_factory=dict)

    def nm(self, key):
        """A length parameter in nm, or a NetlistError naming the device."""
        if key not in self.params:
            raise NetlistError(f"{self.name}: no {key}= on the line")
        return int(round(self.params[key] * 1e9))

    def count(self, key, default=None):
        if key not in self.params:
            if default is None:
                raise NetlistError(f"{self.name}: no {key}= on the line")
            return default
        value = self.params[key]
        if value != int(value):
            raise NetlistError(f"{self.name}: {key}={value:g} is not a whole number")
        return int(value)


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[unpmk]?)", text.lower())
    if match is None:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Ports and devices of subcircuit `name` in the netlist at `path`."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            ports, inside = fields[2:], True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            return ports, devices
        if keyword.startswith("."):
            raise NetlistError(f"{path}: {fields[0]} inside {name} is not read")
        devices.append(parse_device(line, path))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {name}")
    raise NetlistError(f"{path}: subcircuit {name} has no .ends")


def parse_device(line, path):
    fields = line.split()
    name = fields[0]
    positional = [item for item in fields[1:] if "=" not in item]
    assigned = [item for item in fields[1:] if "=" in item]
    if not name.upper().startswith("X") or not positional:
        raise NetlistError(f"{path}: {name}: only kit devices (X lines) are read, got {line!r}")
    model = positional[-1]
    if model not in TERMINALS:
        raise NetlistError(f"{path}: {name}: {model} is not a device that the cell layouts draw "
                           f"({', '.join(sorted(TERMINALS))})")
    nets = positional[:-1]
    if len(nets) != TERMINALS[model]:
        raise NetlistError(f"{path}: {name}: {len(nets)} terminals for {model}, {TERMINALS[model]} expected")
    params = {}
    for item in assigned:
        key, _, value = item.partition("=")
        if not key or not value:
            raise NetlistError(f"{path}: {name}: {item!r} is not key=value")
        params[key.lower()] = number(value, f"{path}: {name}: {key}")
    return Device(name[1:], model, nets, params)
