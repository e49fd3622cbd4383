# Mixer load study: python3 studies/mixer_study.py

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard import spice  # noqa: E402
from lizard.sizing import mixer as model  # noqa: E402
from lizard.sizing import termination  # noqa: E402
from lizard.sizing.switching import (RECORD, SETTLE, VB, StudyError, division_db, impedance,  # noqa: E402
                                     mixer_load, record_length)

FREQUENCIES = (3.1e9, 4.5e9, 5.0e9)


def label(frequency):
    return f"{frequency / 1e9:g}".replace(".", "p")


def ohms(z):
    return f"{z.real:.1f}{z.imag:+.1f}j"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 studies/mixer_study.py",
                                     description="Compare the mixer's LTI input impedance with a switching run.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "mixer_study"))
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = handle.read()

        # Measure the model's values from the drawn mixer
        print(f"mixer study: measuring the mixer values in {args.out}")
        values = termination.measure(netlist, os.path.join(args.out, "values"), vb=VB)
        mixer = termination.mixer_from(values)
        print("mixer study: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))

        # Run the switching mixer at each frequency
        record = record_length((*FREQUENCIES, mixer.f_lo), RECORD)
        load = mixer_load(f_lo=mixer.f_lo)
        print(f"mixer study: VB from an ideal {VB:g} V source, r_lna {mixer.r_lna:.1f} ohm on each side "
              f"(mean of both sides), {SETTLE * 1e9:g} ns to settle, {record * 1e9:g} ns record")

        def run(frequency):
            folder = os.path.join(args.out, f"f{label(frequency)}")
            print(f"mixer study: switching run at {frequency / 1e9:g} GHz in {folder}", flush=True)
            return impedance(folder, netlist, frequency, mixer.r_lna, load, record=record, f_lo=mixer.f_lo,
                             title=f"passive_mixer switching at {frequency / 1e9:g} GHz")

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            switching = list(pool.map(run, FREQUENCIES))
    except (OSError, spice.SpiceError, termination.FitError, model.MixerError, StudyError) as error:
        print(f"mixer study: error: {error}", file=sys.stderr)
        return 1

    # Print the figures
    r_lna = mixer.r_lna
    print(f"vb_v = {VB:g}")
    print(f"r_lna_ohm = {r_lna:.2f}")
    print(f"settle_ns = {SETTLE * 1e9:g}")
    print(f"record_ns = {record * 1e9:g}")
    rows = []
    for frequency, (positive, negative, drift) in zip(FREQUENCIES, switching):
        tag = label(frequency)
        signed = complex(model.z_in(mixer, frequency, signed=True))
        folded = complex(model.z_in(mixer, frequency))
        division = {name: division_db(z, r_lna) for name, z in
                    (("switching", positive), ("signed", signed), ("folded", folded))}
        for name, z in (("switching", positive), ("switching_n", negative), ("signed", signed), ("folded", folded)):
            print(f"z_{name}_re_{tag}_ohm = {z.real:.2f}")
            print(f"z_{name}_im_{tag}_ohm = {z.imag:.2f}")
        for name, value in division.items():
            print(f"division_{name}_{tag}_db = {value:.3f}")
        print(f"signed_minus_switching_{tag}_db = {division['signed'] - division['switching']:.3f}")
        print(f"folded_minus_switching_{tag}_db = {division['folded'] - division['switching']:.3f}")
        print(f"half_record_change_{tag} = {drift:.2e}")
        rows.append((frequency, positive, signed, folded, division))

    # Tabulate, a negative difference meaning the model loads the LNA more
    lines = [
        "| f, GHz | switching Z, ohm | signed model Z, ohm | folded model Z, ohm | switching division, dB "
        "| signed model - switching, dB | folded model - switching, dB |",
        "|---|---|---|---|---|---|---|",
    ]
    for frequency, positive, signed, folded, division in rows:
        lines.append(f"| {frequency / 1e9:g} | {ohms(positive)} | {ohms(signed)} | {ohms(folded)} "
                     f"| {division['switching']:.2f} | {division['signed'] - division['switching']:+.2f} "
                     f"| {division['folded'] - division['switching']:+.2f} |")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(args.out, "mixer_study.md"), "w") as handle:
        handle.write(text)
    print(text)
    for frequency, positive, signed, folded, division in rows:
        for name in ("signed", "folded"):
            difference = division[name] - division["switching"]
            weight = "heavier" if difference < 0 else "lighter"
            print(f"mixer study: at {frequency / 1e9:g} GHz the {name} model is {abs(difference):.2f} dB {weight} "
                  f"than the switching mixer")
    return 0


if __name__ == "__main__":
    sys.exit(main())
