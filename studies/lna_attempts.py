# LNA sizing attempts at every corner

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lizard import rows as benches  # noqa: E402
from lizard.sizes import SizeError as AttemptError, modify  # noqa: E402
from lizard.measure import band  # noqa: E402
from lizard.sizing import termination  # noqa: E402
from lizard.spice import JUDGED, SpiceError  # noqa: E402

WORST_CURRENT = ("ff", "bcs", 85, 1.2)
TYPICAL = ("tt", "typ", 27, 1.2)
SWITCHES = ("XSI1", "XSI2", "XSI3", "XSI4", "XSQ1", "XSQ2", "XSQ3", "XSQ4")
IF_CAPS = ("XCI1", "XCI2", "XCQ1", "XCQ2")
IF_RESISTORS = ("XRI1", "XRI2", "XRQ1", "XRQ2")


def each(instances, values, subckt="passive_mixer"):
    return {(subckt, instance): values for instance in instances}


# The schematic these attempts were made on, the one before the layout estimate, as changes to the drawn one
FIRST = {**each(SWITCHES, "w=10u ng=5"), **each(("XCRFP", "XCRFN"), "w=36u l=36u"), ("balun_lna", "XM1"): "ng=16",
         ("balun_lna", "XMD1"): "", ("balun_lna", "XMD2"): "", ("passive_mixer", "XMDI"): "",
         ("passive_mixer", "XMDQ"): ""}

# Sizes of each attempt, as changes to that schematic
FIRST_MIXER = {**each(SWITCHES, "w=16u ng=8"), **each(IF_CAPS, "w=10u l=10u"), **each(IF_RESISTORS, "l=20u")}
PLAIN_CG = {("balun_lna", "XM1"): "line XM1 LNAP VB1 RFIN VSS sg13_lv_nmos w=80u l=0.13u ng=32 m=1",
            ("balun_lna", "XCB"): "", ("balun_lna", "XRB1"): "", ("balun_lna", "XRS"): "l=2.8u",
            ("balun_lna", "XM3"): "w=80u ng=32", ("lna_bias", "XR3C"): "l=19.2u", ("lna_bias", "XRL"): "l=23.5u"}
FIRST_LNA = {**PLAIN_CG, ("balun_lna", "XM2"): "w=120u ng=48", ("balun_lna", "XM4"): "w=120u ng=48",
             ("lna_bias", "XM2R"): "w=2.8u", ("balun_lna", "XR3"): "l=2.4u", ("balun_lna", "XR4"): "l=2.4u"}
SMALL_IF_CAP = each(IF_CAPS, "w=5u l=5u")
WIDE_REFERENCE = {("lna_bias", "XMP1"): "w=32u ng=4", ("lna_bias", "XMP2"): "w=32u ng=4",
                  ("lna_bias", "XMO1"): "w=64u ng=8", ("lna_bias", "XMO2"): "w=64u ng=8",
                  ("ota", "XMT"): "w=32u ng=4"}
N_125 = {**PLAIN_CG, ("balun_lna", "XM2"): "w=100u ng=40", ("balun_lna", "XM4"): "w=100u ng=40",
         ("lna_bias", "XM2R"): "w=2.33u", ("balun_lna", "XR4"): "l=3.2u"}
R3_22 = {("balun_lna", "XR3"): "l=2.2u"}
N_1125 = {**PLAIN_CG, **R3_22, ("balun_lna", "XM2"): "w=90u ng=36", ("balun_lna", "XR4"): "l=3.2u"}
ALLOWANCES = "Callow RFIN GND 50f\nCallowp LNAP GND 50f\nCallown LNAN GND 50f"

# name, sizes, changes to the schematic above, extra testbench lines
ATTEMPTS = [
    ("1", "first cut of the previous issue: n = 1.5, R3 2 x 2.4 um, R4 3 x 2.4 um, switches 16 um, "
          "C_IF 10 x 10 um, R_IF 0.5 x 20 um", {**FIRST_MIXER, **FIRST_LNA}, ""),
    ("2", "1 with C_IF 5 x 5 um", {**FIRST_MIXER, **FIRST_LNA, **SMALL_IF_CAP}, ""),
    ("2a", "2 with the reference's PMOS mirror twice as wide",
     {**FIRST_MIXER, **FIRST_LNA, **SMALL_IF_CAP, **WIDE_REFERENCE}, ""),
    ("3", "2 with switches 10 um (ng 5) and R_IF 0.5 x 40 um", FIRST_LNA, ""),
    ("4", "3 with n = 1.25 (M2 and M4 100 um, R4 3 x 3.2 um) at M2's current", {**FIRST_LNA, **N_125}, ""),
    ("5", "4 with R3 2 x 2.2 um", {**N_125, **R3_22}, ""),
    ("5a", "5 with M2's current raised 20 % (M2R 1.95 um)", {**N_125, **R3_22, ("lna_bias", "XM2R"): "w=1.95u"}, ""),
    ("6", "5 with M2 and M4 90 um (n = 1.125)", {**N_1125, ("balun_lna", "XM4"): "w=90u ng=36"}, ""),
    ("7", "6 with M4 back at 120 um and the coupling MIM 40 x 40 um",
     {**N_1125, ("balun_lna", "XM4"): "w=120u ng=48", ("balun_lna", "XCC"): "w=40u l=40u"}, ""),
    ("7+", "7 with 50 fF more on RFIN, LNAP and LNAN, the bottom-plate and route allowances",
     {**N_1125, ("balun_lna", "XM4"): "w=120u ng=48", ("balun_lna", "XCC"): "w=40u l=40u"}, ALLOWANCES),
    ("8", "gm-boosted CG: M1 40 um driven from LNAN through a 20 x 20 um MIM, R_S 4 x 5.6 um, M3 40 um, "
          "R3 2 x 3.6 um, M2 120 um (M2R 2.1 um), M4 160 um, R4 3 x 2.4 um, load copy unchanged",
     {("balun_lna", "XR3"): "l=3.6u", ("lna_bias", "XR3C"): "l=19.2u", ("lna_bias", "XRL"): "l=23.5u",
      ("balun_lna", "XCC"): "w=40u l=40u"}, ""),
    ("9", "8 with R3 2 x 4 um, the load copy scaled to it (R3C 0.5 x 16 um, R_L 0.5 x 20.3 um) and the "
          "coupling MIM 45 x 45 um, the drawn schematic before the layout estimate", {}, ""),
    ("9+", "9 with the allowances of 7+", {}, ALLOWANCES),
    ("9m", "9 with the first-cut mixer of 1", FIRST_MIXER, ""),
]


def attempt(name, changes, extra, base, out, jobs):
    """Worst figure of each row, with its point, for one set of sizes."""
    folder = os.path.join(out, f"attempt_{name}")
    netlist = modify(base, {**FIRST, **changes})
    values = termination.measure(netlist, os.path.join(folder, "termination"))
    mixer = termination.mixer_from(values)
    load_path = os.path.join(folder, "mixer_load.spice")
    termination.write(termination.fit(mixer), mixer, values, load_path)

    # Run both benches at every point and the current at two
    tasks = [(bench, point) for bench in ("ac", "noise") for point in JUDGED]
    tasks += [("dc", WORST_CURRENT), ("dc", TYPICAL)]
    with ThreadPoolExecutor(jobs) as pool:
        futures = {task: pool.submit(benches.run, os.path.join(folder, task[0] + "_" + "_".join(map(str, task[1]))),
                                     netlist, *task, includes=[os.path.abspath(load_path)],
                                     extra=extra if task[0] != "dc" else "") for task in tasks}
        results = {task: future.result() for task, future in futures.items()}

    def worst(bench, figure, sense):
        return benches.worst({point: results[(bench, point)] for point in JUDGED}, figure, sense)

    return {"gain": worst("ac", "gain_min_db", "least"), "s11": worst("ac", "s11_max_db", "greatest"),
            "nf": worst("noise", "nf_max_db", "greatest"),
            "idd_worst": results[("dc", WORST_CURRENT)]["idd_active_ma"],
            "idd_tt": results[("dc", TYPICAL)]["idd_active_ma"],
            "r_on": values["r_on"], "r_lna": mixer.r_lna}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rerun the recorded LNA sizing attempts at every corner.")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "netlists", "rx_frontend.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "attempts"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", help="comma-separated attempt names")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            base = handle.read()
    except OSError as error:
        print(f"attempts: {args.netlist}: {error.strerror}", file=sys.stderr)
        return 1
    chosen = [item for item in ATTEMPTS if not args.only or item[0] in args.only.split(",")]

    rows = ["| attempt | sizes | gain min dB | S11 max dB | NF max dB | mA at ff/bcs/85/1.2 | mA at tt |",
            "|---|---|---|---|---|---|---|"]
    for name, text, changes, extra in chosen:
        print(f"attempts: {name}: {text}")
        try:
            result = attempt(name, changes, extra, base, args.out, args.jobs)
        except (SpiceError, AttemptError, termination.FitError, band.BandError) as error:
            print(f"attempts: {name}: {error}", file=sys.stderr)
            return 1
        cells = [f"{result[row][0]:.2f} ({benches.label(result[row][1])})" for row in ("gain", "s11", "nf")]
        rows.append(f"| {name} | {text} | " + " | ".join(cells)
                    + f" | {result['idd_worst']:.2f} | {result['idd_tt']:.2f} |")
        print(rows[-1])

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "attempts.md"), "w") as handle:
        handle.write("\n".join(rows) + "\n")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
