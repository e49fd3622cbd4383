# Errors, kit check and output files of the primitives

import os
import tempfile

import klayout.db as kdb

from lizard.tech import KIT, nm


class PrimError(ValueError):
    """A primitive argument that breaks a rule."""


def check_kit(kit):
    if kit == KIT:
        return
    root = os.environ.get("PDK_ROOT")
    where = os.path.join(root, kit) if root else None
    if where is None or not os.path.isdir(where):
        place = f"no {where}" if where else "PDK_ROOT is not set"
        raise PrimError(f"kit: {kit!r} is not on this machine ({place}); the generators draw {KIT}")
    raise PrimError(f"kit: {kit!r} is not supported; the generators draw {KIT}")


def length_nm(argument, value):
    """A length in um as nm on the grid, or a PrimError naming the argument."""
    try:
        return nm(float(value))
    except (TypeError, ValueError) as error:
        raise PrimError(f"{argument}: {error}") from None


def check_out(folder):
    """Make sure the output folder exists and takes a file, or raise."""
    if os.path.exists(folder) and not os.path.isdir(folder):
        raise PrimError(f"out: {folder} exists and is not a folder")
    try:
        os.makedirs(folder, exist_ok=True)
        with tempfile.NamedTemporaryFile(dir=folder, prefix=".probe"):
            pass
    except OSError as error:
        raise PrimError(f"out: {folder} cannot be written ({error.strerror})") from None


def write_cell(cell, circuit, folder, name=None):
    """Write NAME.gds and NAME.spice, both or neither; return their paths."""
    name = name or cell.name
    targets = [os.path.join(folder, f"{name}.gds"), os.path.join(folder, f"{name}.spice")]
    temps = [f"{target}.part" for target in targets]
    try:
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(cell.cell_index())
        cell.layout().write(temps[0], options)
        with open(temps[1], "w") as handle:
            handle.write(circuit.deck())
        for temp, target in zip(temps, targets):
            os.replace(temp, target)
    finally:
        for temp in temps:
            if os.path.exists(temp):
                os.remove(temp)
    return targets
