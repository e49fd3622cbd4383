# Wake-up time after power-down

import os
import sys

import numpy as np

from lizard.measure import wrdata

BAND = 0.02             # settled: within 2% of the .op current
DEAD_RATIO = 10         # .op current must exceed ten times the powered-down current
PD_HIGH_V = 0.5         # the lowest supply is 1.08 V
NEVER_NS = 1e6          # above any limit
USAGE = "usage: python3 -m lizard.measure.wake [FOLDER] (default: $SIGNOFF_DIR)"


class WakeError(RuntimeError):
    """A record that cannot be measured."""


def read_rows(path, columns):
    return wrdata.read_rows(path, columns, WakeError)


def read_op(path):
    """Supply current at the operating point, A."""
    rows = read_rows(path, 2)
    if len(rows) != 1:
        raise WakeError(f"{path}: {len(rows)} rows, expected the one operating point")
    # The first column is the op plot's default scale (a node voltage), not a current
    return rows[0, 1]


def read_tran(path):
    """Time, supply current and PD voltage of the transient record."""
    rows = read_rows(path, 4)
    if len(rows) < 2:
        raise WakeError(f"{path}: {len(rows)} sample, need at least 2")
    time, idd, scale, pd = rows.T
    if not np.array_equal(time, scale):
        raise WakeError(f"{path}: the two time columns differ")

    # Accept ties and refuse any step back. wrdata prints nine digits, so two
    # time points close to a breakpoint can print equal.
    steps = np.flatnonzero(np.diff(time) < 0)
    if steps.size:
        row = steps[0] + 2
        raise WakeError(f"{path}:{row}: time goes back from {time[row - 2]:g} to {time[row - 1]:g} s")
    if time[-1] <= time[0]:
        raise WakeError(f"{path}: the record spans no time")
    return time, idd, pd


def fall(time, pd):
    """Index of the first sample after PD falls, and the time of the fall."""
    high = pd[0]
    if high < PD_HIGH_V:
        raise WakeError(f"PD starts at {high:.4g} V, not high")
    half = high / 2
    below = np.flatnonzero(pd <= half)
    if below.size == 0:
        raise WakeError(f"PD never falls below half its initial {high:.4g} V")
    index = below[0]

    # Interpolate the crossing of half the initial level
    t0, t1 = time[index - 1], time[index]
    v0, v1 = pd[index - 1], pd[index]
    return index, t0 + (half - v0) * (t1 - t0) / (v1 - v0)


def settle_ns(time, idd, i_op, index, t_fall):
    """Time from the fall until the current stays within the band, or NEVER_NS."""
    outside = np.abs(idd[index:] - i_op) > BAND * i_op
    if outside[-1]:
        return NEVER_NS
    exits = np.flatnonzero(outside)
    first = index if exits.size == 0 else index + exits[-1] + 1
    return (time[first] - t_fall) * 1e9


def measure(folder):
    """Return the output lines for one run folder."""
    i_op = read_op(os.path.join(folder, "wake_op.txt"))
    time, idd, pd = read_tran(os.path.join(folder, "wake_tran.txt"))
    index, t_fall = fall(time, pd)
    i_pd = float(np.mean(idd[:index]))

    # Judge against the .op current, never against the record's own end
    lines = []
    if i_op <= 0 or i_op <= DEAD_RATIO * i_pd:
        lines.append(f"wake: the .op found a dead state, {i_op:.4g} A against {i_pd:.4g} A while powered down")
        wake = NEVER_NS
    else:
        wake = settle_ns(time, idd, i_op, index, t_fall)
        if wake == NEVER_NS:
            lines.append(f"wake: supply current {idd[-1]:.4g} A at the last sample is more than "
                         f"{BAND:.0%} from the .op current {i_op:.4g} A")

    # Print the figures
    lines.append("wake_ns = 1e6" if wake == NEVER_NS else f"wake_ns = {wake:.6g}")
    lines.append(f"idd_op_ma = {i_op * 1e3:.6g}")
    lines.append(f"idd_before_ua = {i_pd * 1e6:.6g}")
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) > 1:
        print(f"wake: too many arguments; {USAGE}", file=sys.stderr)
        return 1
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"wake: no run folder; {USAGE}", file=sys.stderr)
        return 1
    try:
        lines = measure(folder)
    except WakeError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
