# Switching mixer driven from the LNA's output resistance

import math
import os

import numpy as np

from lizard import spice
from lizard.sizing import mixer as model

IF_LOAD = 50e-15          # the testbench's load on each IF output
VB = 0.3
AMPLITUDE = 10e-3
STEP = 0.5e-12

# Settle for about ten R_IF C_IF time constants of the IF nodes before the record
SETTLE = 20e-9
RECORD = 20e-9
EDGE = 10e-12
PROBES = ("v(lnap)", "v(srcp)", "v(lnan)", "v(srcn)")

BENCH = """
Vsp srcp 0 sin(0 {amplitude} {frequency})
Vsn srcn 0 sin(0 {negative} {frequency})
Rlp srcp lnap {r_lna}
Rln srcn lnan {r_lna}
{load}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} {start} {step}
linearize {probes}
wrdata record.txt {probes}
.endc
.end
"""

MIXER = """
Vvb vb 0 {vb}
Vloip loip 0 pulse(0 {{vdd}} 0 {edge} {edge} {width} {period})
Vloqp loqp 0 pulse(0 {{vdd}} {quarter} {edge} {edge} {width} {period})
Vloin loin 0 pulse(0 {{vdd}} {half} {edge} {edge} {width} {period})
Vloqn loqn 0 pulse(0 {{vdd}} {three_quarters} {edge} {edge} {width} {period})
X1 lnap lnan loip loqp loin loqn ifip ifin ifqp ifqn vb 0 passive_mixer
Cip ifip 0 {if_load}
Cin ifin 0 {if_load}
Cqp ifqp 0 {if_load}
Cqn ifqn 0 {if_load}
"""


class StudyError(RuntimeError):
    """A record or run the study cannot use."""


def common_period(frequencies):
    """Shortest time holding whole periods of every frequency; each must be a whole number of hertz."""
    hertz = [round(frequency) for frequency in frequencies]
    if any(value <= 0 or abs(value - frequency) > 1e-3 for value, frequency in zip(hertz, frequencies)):
        raise StudyError(f"frequencies {frequencies} are not whole numbers of hertz above zero")
    return 1 / math.gcd(*hertz)


def record_length(frequencies, minimum):
    period = common_period(frequencies)
    return period * math.ceil(minimum / period - 1e-9)


def phasor(time, values, frequency, other=()):
    """Fundamental phasor P of values at frequency, v(t) = |P| cos(2 pi f t + arg P).

    The samples must be uniform and span whole periods of frequency and of every
    frequency in other, with the closing sample left out."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 4:
        raise StudyError("a record needs matching time and value columns of at least 4 samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StudyError("the record holds a value that is not finite")

    # Rebuild the grid from its ends to shed the file's rounding
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > 1e-3 * step:
        raise StudyError("the record's time step is not uniform")
    grid = time[0] + step * np.arange(len(time))
    span = step * len(time)

    # Refuse a tone that the record does not hold whole
    for tone in (frequency, *other):
        cycles = tone * span
        if round(cycles) < 1 or abs(cycles - round(cycles)) > 1e-5:
            raise StudyError(f"a record of {span * 1e9:.6g} ns holds {cycles:.4f} periods of {tone / 1e9:g} GHz")

    return 2 * np.mean(values * np.exp(-2j * math.pi * frequency * grid))


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    if header != ["time", *names]:
        raise StudyError(f"{path}: columns {header}, expected time and {', '.join(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise StudyError(f"{path}: a row is short or holds something that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 4 or table.shape[1] != len(header):
        raise StudyError(f"{path}: fewer than 4 whole rows")
    return {name: table[:, index] for index, name in enumerate(header)}


def mixer_load(vb=VB, f_lo=model.F_LO, edge=EDGE):
    """passive_mixer with four 25 % LO phases, I+, Q+, I-, Q-, and the testbench's IF load."""
    # Shorten each pulse by one edge so it is a quarter period wide at half swing
    period = 1 / f_lo
    return MIXER.format(vb=vb, edge=edge, width=period / 4 - edge, period=period, quarter=period / 4,
                        half=period / 2, three_quarters=3 * period / 4, if_load=IF_LOAD)


def impedance(folder, netlist, frequency, r_lna, load, settle=SETTLE, record=RECORD, step=STEP,
              amplitude=AMPLITUDE, f_lo=model.F_LO, title="mixer input"):
    """Input impedance of the LNAP and LNAN sides at frequency, and their change between record halves."""
    spice.prepare(folder, netlist)
    text = BENCH.format(amplitude=amplitude, negative=-amplitude, frequency=frequency, r_lna=r_lna,
                        load=load.strip(), step=step, start=settle, stop=settle + record, probes=" ".join(PROBES))
    deck = "\n".join([spice.header(title, "tt", "typ", 27, 1.2), ".include rx_frontend.spice", text])
    path = os.path.join(folder, "record.txt")
    if os.path.exists(path):
        os.remove(path)
    spice.simulate(folder, "mixer_study.sp", deck)
    columns = read_wrdata(path, PROBES)

    # Drop the closing sample, which repeats the first period's start
    time = columns["time"][:-1]
    half = len(time) // 2

    def side(node, source, part=slice(None)):
        node_phasor = phasor(time[part], columns[node][:-1][part], frequency, (f_lo,))
        source_phasor = phasor(time[part], columns[source][:-1][part], frequency, (f_lo,))
        return r_lna * node_phasor / (source_phasor - node_phasor)

    positive = side("v(lnap)", "v(srcp)")
    negative = side("v(lnan)", "v(srcn)")

    # Compare the record's halves; a record of one common period has no whole halves, so it gets NaN
    try:
        early = side("v(lnap)", "v(srcp)", slice(None, half))
        late = side("v(lnap)", "v(srcp)", slice(half, 2 * half))
        drift = abs(late - early) / abs(positive)
    except StudyError:
        drift = float("nan")
    return positive, negative, drift


def division_db(z, r_lna):
    """Voltage division of one side, |Z / (Z + r_lna)|, in dB."""
    return 20 * math.log10(abs(z / (z + r_lna)))


OFF = """
Vvb vb 0 {vb}
Vp lnap 0 dc 0 ac 1
Vn lnan 0 dc 0 ac -1
X1 lnap lnan 0 0 0 0 ifip ifin ifqp ifqn vb 0 passive_mixer
Cip ifip 0 {if_load}
Cin ifin 0 {if_load}
Cqp ifqp 0 {if_load}
Cqn ifqn 0 {if_load}
.control
ac lin {points} {start} {stop}
let admittance = -i(vp)
wrdata off.txt admittance
.endc
.end
"""


def off_admittance(folder, netlist, frequencies, vb=VB):
    """Admittance of one side of the mixer with every LO phase at VSS, at evenly spaced frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    spacing = np.diff(frequencies)
    if frequencies.size < 2 or np.any(np.abs(spacing - spacing[0]) > 1e-6 * spacing[0]):
        raise StudyError("the off-state frequencies must be evenly spaced, at least two")
    spice.prepare(folder, netlist)
    text = OFF.format(vb=vb, if_load=IF_LOAD, points=frequencies.size, start=frequencies[0], stop=frequencies[-1])
    spice.simulate(folder, "off.sp", "\n".join([spice.header("passive_mixer off", "tt", "typ", 27, 1.2),
                                               ".include rx_frontend.spice", text]))
    rows = np.loadtxt(os.path.join(folder, "off.txt"), ndmin=2)
    if rows.shape != (frequencies.size, 3) or np.max(np.abs(rows[:, 0] / frequencies - 1)) > 1e-6:
        raise StudyError(f"{folder}/off.txt does not hold the {frequencies.size} frequencies asked for")
    return rows[:, 1] + 1j * rows[:, 2]
