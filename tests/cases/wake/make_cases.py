# Write the wake bench test cases

import math
import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
STEP_NS = 2
END_NS = 600
FALL_NS = 55            # PD ramps down from 50 to 60 ns
LEAK = 1e-9
I_OP = 1e-3
TAU_NS = 100


def row(values):
    # Match wrdata, which prints every value as "% .8e " and ends the line there
    return "".join(f"{value: .8e} " for value in values) + "\n"


def write(name, time_ns, idd, pd, i_op=I_OP, vdd=1.08):
    folder = os.path.join(HERE, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "wake_op.txt"), "w") as handle:
        handle.write(row([vdd, i_op]))
    with open(os.path.join(folder, "wake_tran.txt"), "w") as handle:
        for t, current, volts in zip(time_ns * 1e-9, idd, pd):
            handle.write(row([t, current, t, volts]))
    print(f"wrote {name}")


def pd_wave(time_ns, vdd=1.08):
    return np.interp(time_ns, [0, 50, 60, END_NS], [vdd, vdd, 0, 0])


def rising(time_ns, final, tau_ns=TAU_NS):
    after = np.clip(time_ns - FALL_NS, 0, None)
    return LEAK + (final - LEAK) * (1 - np.exp(-after / tau_ns))


def main():
    time_ns = np.arange(0, END_NS + STEP_NS, STEP_NS, dtype=float)
    pd = pd_wave(time_ns)
    after = time_ns - FALL_NS

    # Write the start-ups that settle, or never do
    write("settles", time_ns, rising(time_ns, I_OP), pd)
    write("dead_bias", time_ns, np.full_like(time_ns, LEAK), pd)
    write("still_rising", time_ns, rising(time_ns, I_OP, tau_ns=2000), pd)
    write("inside_band", time_ns, rising(time_ns, 1.019 * I_OP, tau_ns=30), pd)
    write("outside_band", time_ns, rising(time_ns, 1.021 * I_OP, tau_ns=30), pd)

    # Write an overshoot to 10% above the .op current, back within 2% 360.8 ns after the fall
    shape = np.interp(after, [0, 100, 200, 401], [0, 1, 1.1, 1])
    write("overshoot", time_ns, LEAK + (I_OP - LEAK) * shape, pd)

    # Write a dead .op and the bad records
    write("dead_op", time_ns, np.full_like(time_ns, LEAK), pd, i_op=LEAK)
    write("no_fall", time_ns, rising(time_ns, I_OP), np.full_like(time_ns, 1.08))
    write("garbled", time_ns, rising(time_ns, I_OP), pd)
    path = os.path.join(HERE, "garbled", "wake_tran.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[100] = lines[100][:24] + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    print(f"cut line 101 of {path}")

    print(f"settles: 2% after {TAU_NS * math.log(50):.3f} ns, sampled every {STEP_NS} ns")


if __name__ == "__main__":
    main()
