# Size changes on a netlist

import re


class SizeError(RuntimeError):
    """A change that the netlist cannot take."""


def modify(netlist, changes):
    """The netlist with changes to named instances of its subcircuits.

    changes maps (subcircuit, instance) to "key=value ..." (parameters
    replaced), "line ..." (the whole line replaced), "add ..." (a new line
    for an instance the subcircuit does not hold yet) or "" (the line dropped)."""
    for (subckt, instance), values in changes.items():
        block = re.search(rf"^\.subckt {subckt} .*?^\.ends", netlist, re.M | re.S | re.I)
        if block is None:
            raise SizeError(f"no subcircuit {subckt}")
        text = block.group(0)
        line = re.search(rf"^{instance} .*$", text, re.M)

        # add a new instance ahead of .ends
        if values.startswith("add "):
            if line is not None:
                raise SizeError(f"{subckt} already has an instance {instance}")
            added = values[len("add "):]
            if added.split()[0] != instance:
                raise SizeError(f"the added line names {added.split()[0]}, not {instance}")
            end = text.rindex("\n")
            text = text[:end] + "\n" + added + text[end:]
            netlist = netlist[:block.start()] + text + netlist[block.end():]
            continue

        if line is None:
            raise SizeError(f"{subckt} has no instance {instance}")
        changed = line.group(0)
        if not values or values.startswith("line "):
            changed = values[len("line "):]
            text = text[:line.start()] + changed + text[line.end() + (0 if changed else 1):]
            netlist = netlist[:block.start()] + text + netlist[block.end():]
            continue
        for pair in values.split():
            key, value = pair.split("=")
            changed, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", changed)
            if count != 1:
                raise SizeError(f"{instance} has no single {key}")
        text = text[:line.start()] + changed + text[line.end():]
        netlist = netlist[:block.start()] + text + netlist[block.end():]
    return netlist
