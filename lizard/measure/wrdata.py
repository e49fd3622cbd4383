# ngspice wrdata files

import os
import re

import numpy as np

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_rows(path, columns, error=RuntimeError):
    """The rows of a wrdata file, each exactly `columns` finite numbers; anything else raises `error`."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise error(f"{path}: empty file")
    rows = []
    for number, line in enumerate(text.rstrip().split("\n"), 1):
        fields = line.split()
        if len(fields) != columns:
            raise error(f"{path}:{number}: {len(fields)} fields, expected {columns}: {line.strip()!r}")
        for field in fields:
            if field.lstrip("+-").lower() in ("nan", "inf", "infinity"):
                raise error(f"{path}:{number}: value {field} is not finite")
            if not NUMBER.fullmatch(field):
                raise error(f"{path}:{number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    return np.array(rows)
