# ac gain against the receiver with the mixer switching

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard import rows as benches  # noqa: E402
from lizard.measure import band, bound, fft  # noqa: E402
from lizard.spice import JUDGED, SpiceError, bench_deck  # noqa: E402

SPOTS = {frequency: f"gain_{name}_db" for name, frequency in band.SPOTS.items()}
TONE_V = 5e-3
PARAMETERS = ".param rf1=4.5e9 rf2=4.55e9 tone=20m"
SECOND_TONE = "V2 S1 GND sin(0 {tone} {rf2})"


class BoundRunError(RuntimeError):
    """A bench that cannot be turned into the comparison's runs."""


def single_tone(deck, frequency):
    """The tran bench with one small tone at frequency."""
    for text in (PARAMETERS, SECOND_TONE):
        if deck.count(text) != 1:
            raise BoundRunError(f"the tran bench has no single line {text!r}")
    deck = deck.replace(PARAMETERS, f".param rf1={frequency:g} rf2=4.55e9 tone={TONE_V:g}")
    return deck.replace(SECOND_TONE, "V2 S1 GND 0")


def ac_figures(folder, netlist, load, point):
    return benches.run(folder, netlist, "ac", point, includes=[os.path.abspath(load)])


def switching_gain(folder, netlist, point, frequency):
    """LNA gain at frequency, V(LNAP, LNAN) over V(RFIN), with the mixer switching."""
    benches.run(folder, netlist, "tran", point, deck=single_tone(bench_deck(ROOT, "tran"), frequency))
    record = fft.read_record(os.path.join(folder, "tran.txt"), [frequency, fft.F_LO, abs(frequency - fft.F_LO)])
    return fft.ratio_db(fft.tone(record["time"], record["v_lna"], frequency),
                        fft.tone(record["time"], record["v_rfin"], frequency))


def label(point):
    return "_".join(str(part) for part in point)


def measure(netlist, load, out, jobs):
    """The worst gain point of ac, and ac's and the switching gains at the three spots there."""
    with ThreadPoolExecutor(jobs) as pool:
        figures = dict(zip(JUDGED, pool.map(lambda point: ac_figures(os.path.join(out, "ac_" + label(point)),
                                                                     netlist, load, point), JUDGED)))
        _, worst = benches.worst(figures, "gain_min_db", "least")
        switching = dict(zip(SPOTS, pool.map(
            lambda frequency: switching_gain(os.path.join(out, f"tran_{frequency / 1e9:g}"), netlist, worst,
                                             frequency), SPOTS)))
    ac = {frequency: figures[worst][name] for frequency, name in SPOTS.items()}
    return worst, ac, switching


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold ac's gain against the switching gain at the worst gain point.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--load", default=os.path.join(ROOT, "build", "netlists", "mixer_load.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "ac_bound"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        print(f"ac bound: ac at {len(JUDGED)} points, then the switching receiver at the worst")
        worst, ac, switching = measure(netlist, args.load, args.out, args.jobs)
        points = bound.compare(ac, switching)
    except (OSError, SpiceError, BoundRunError, band.BandError, fft.FftError, bound.BoundError) as error:
        print(f"ac bound: {error}", file=sys.stderr)
        return 1

    # Report the six gains
    print(f"worst gain point: {'/'.join(str(part) for part in worst)}")
    print("| GHz | ac dB | switching dB | ac - switching dB |")
    print("|---|---|---|---|")
    for point in points:
        print(f"| {point.frequency / 1e9:g} | {point.ac:.3f} | {point.switching:.3f} | {point.difference:+.3f} |")
    for point in points:
        print(f"{SPOTS[point.frequency].replace('gain_', 'bound_')} = {point.difference:.4f}")
    verdict = bound.passed(points)
    print(f"ac bound: {'PASS' if verdict else 'FAIL'}, ac at or below the switching gain and within "
          f"{bound.WINDOW_DB:g} dB of it")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
