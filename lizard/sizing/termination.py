# Fitted termination standing for the switching mixer

import argparse
import math
import os
import re
import sys
import tempfile
import warnings

import numpy as np

from lizard import spice
from lizard.sizing import mixer as model
from lizard.sizing.switching import IF_LOAD

BAND = (3.1e9, 5.0e9)
POINTS = 191
Z0 = 100.0
POLES = ((0, 2), (1, 2), (0, 3), (1, 1))     # real and complex pole pairs, tried in turn
MAX_MAGNITUDE_ERROR = 0.02
MAX_PHASE_ERROR_DEG = 2.0
PROBE_FREQUENCY = 200e6   # LNA output resistance
NAME = "mixer_load"
CALIBRATION = os.path.join("designs", "rx_frontend", "termination.toml")
CALIBRATION_KEYS = ("factor", "alpha", "scale")

MEASURE = """
Vvdd vdd 0 {{vdd}}
Vpd pd 0 0
Vlo lo 0 0
Rpp srcp 0 50
Cpp srcp rfinp 10n
Xp rfinp lo lo lo lo ipp ipn iqp iqn lnapp lnanp pd vdd 0 rx_frontend
Ipp 0 lnapp dc 0 ac 1
Rpn srcn 0 50
Cpn srcn rfinn 10n
Xn rfinn lo lo lo lo inp inn iqp2 iqn2 lnapn lnann pd vdd 0 rx_frontend
Ipn 0 lnann dc 0 ac 1
{if_loads}
Xsw swd swg sws 0 {switch}
Vswg swg 0 {{vdd}}
Vsws sws 0 {vb}
Vswd swd 0 {vb_step}
Xcrf crf 0 {coupling}
Vcrf crf 0 dc 0 ac 1
Xcif cif 0 {if_cap}
Vcif cif 0 dc 0 ac 1
Xrif rif 0 0 {if_res}
Vrif rif 0 1
.control
op
let r_on = {step} / abs(i(vswd))
let r_if = 1 / abs(i(vrif))
echo r_on = $&r_on
echo r_if = $&r_if
ac lin 1 {probe} {probe}
let r_lna_p = real(v(lnapp))
let r_lna_n = real(v(lnann))
echo r_lna_p = $&r_lna_p
echo r_lna_n = $&r_lna_n
ac lin 1 4e9 4e9
let c_rf = abs(imag(i(vcrf))) / (2 * pi * 4e9)
let c_if = abs(imag(i(vcif))) / (2 * pi * 4e9)
echo c_rf = $&c_rf
echo c_if = $&c_if
.endc
.end
"""


class FitError(RuntimeError):
    """A termination that cannot be measured, fitted or written."""


# Read the mixer's devices from its netlist

def subcircuit(netlist, name):
    block = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S | re.I)
    if block is None:
        raise FitError(f"no subcircuit {name}")
    return block.group(0)


def device(block, first_node, model_name):
    """Model and parameters of the first instance whose first node and model match."""
    for line in block.splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0][0] in "Xx" and fields[1].upper() == first_node:
            for index, field in enumerate(fields):
                if field == model_name:
                    return " ".join(fields[index:])
    raise FitError(f"passive_mixer has no {model_name} on {first_node}")


def measure(netlist, folder, vb=0.3, step=1e-3):
    """Switch on-resistance, Crf, C_IF, R_IF and the LNA output resistance at tt, 27 C, 1.2 V."""
    block = subcircuit(netlist, "passive_mixer")
    text = MEASURE.format(
        switch=device(block, "IFIP", "sg13_lv_nmos"), coupling=device(block, "LNAP", "cap_cmim"),
        if_cap=device(block, "IFIP", "cap_cmim"), if_res=device(block, "IFIP", "rppd"),
        vb=vb, vb_step=vb + step, step=step, probe=PROBE_FREQUENCY,
        if_loads="\n".join(f"C{node} {node} 0 {IF_LOAD:g}"
                           for node in ("ipp", "ipn", "iqp", "iqn", "inp", "inn", "iqp2", "iqn2")))
    spice.prepare(folder, netlist)
    deck = "\n".join([spice.header("mixer values", "tt", "typ", 27, 1.2), ".include rx_frontend.spice", text])
    output = spice.simulate(folder, "values.sp", deck)
    values = spice.figures(output, ["r_on", "r_if", "r_lna_p", "r_lna_n", "c_rf", "c_if"])
    for name, value in values.items():
        if value <= 0:
            raise FitError(f"{name} = {value:g} is not above zero")
    return values


def mixer_from(values):
    """The LTI model's values, with the testbench's IF load added to C_IF."""
    return model.Mixer(r_on=values["r_on"], c_rf=values["c_rf"], r_if=values["r_if"],
                       c_if=values["c_if"] + IF_LOAD, r_lna=0.5 * (values["r_lna_p"] + values["r_lna_n"]))


# Fit and check

def frequencies():
    return np.linspace(BAND[0], BAND[1], POINTS)


def errors(fitted, target):
    """Worst relative magnitude error and worst phase error in degrees."""
    magnitude = np.abs(np.abs(fitted) / np.abs(target) - 1)
    phase = np.abs(np.angle(fitted / target, deg=True))
    return float(magnitude.max()), float(phase.max())


def read_calibration(path):
    """Shunt factor, alpha and impedance scale fitted to the switching mixer."""
    import tomllib

    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    if sorted(values) != sorted(CALIBRATION_KEYS):
        raise FitError(f"{path}: keys {sorted(values)}, expected {', '.join(CALIBRATION_KEYS)}")
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise FitError(f"{path}: {name} = {value!r} must be a number above zero")
    return values


def target(mixer, frequency, calibration=None, signed=True):
    """The impedance the termination follows: the LTI model, with the calibration's coefficients when given."""
    if calibration is None:
        return model.z_in(mixer, frequency, signed=signed)
    return calibration["scale"] * model.z_in(mixer, frequency, signed=signed, factor=calibration["factor"],
                                             alpha=calibration["alpha"])


def fit(mixer, signed=True, calibration=None):
    """A passive vector fit of the mixer's input impedance, its baseband translated causally unless signed=False."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequency = frequencies()
    target_impedance = target(mixer, frequency, calibration, signed)
    reflection = (target_impedance - Z0) / (target_impedance + Z0)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=reflection.reshape(-1, 1, 1), z0=Z0)

    # Take the first pole count whose fit is passive and follows the target
    for real, complex_pairs in POLES:
        fitting = VectorFitting(network)
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            fitting.vector_fit(n_poles_real=real, n_poles_cmplx=complex_pairs)
            if not fitting.is_passive():
                fitting.passivity_enforce()
        if not fitting.is_passive():
            continue
        magnitude, phase = errors(response(fitting, frequency), target_impedance)
        if magnitude <= MAX_MAGNITUDE_ERROR and phase <= MAX_PHASE_ERROR_DEG:
            return fitting
    raise FitError(f"no passive fit within {100 * MAX_MAGNITUDE_ERROR:g} % and {MAX_PHASE_ERROR_DEG:g} deg "
                   f"with {', '.join(f'{real} real and {pairs} complex' for real, pairs in POLES)} poles")


def response(fitting, frequency):
    reflection = fitting.get_model_response(0, 0, frequency)
    return Z0 * (1 + reflection) / (1 - reflection)


# Write the subcircuit

def noiseless(text):
    """Every resistor of the fitted circuit without thermal noise; its noise is the mixer's, not the LNA's."""
    lines = []
    for line in text.splitlines():
        if line.startswith(("R", "r")):
            line += " noisy=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write(fitting, mixer, values, path, calibration=None):
    frequency = frequencies()
    fitted = response(fitting, frequency)
    followed = errors(fitted, target(mixer, frequency, calibration))
    folded = errors(fitted, model.z_in(mixer, frequency))
    if followed[0] > MAX_MAGNITUDE_ERROR or followed[1] > MAX_PHASE_ERROR_DEG:
        raise FitError(f"fit error {100 * followed[0]:.2f} % and {followed[1]:.2f} deg exceeds "
                       f"{100 * MAX_MAGNITUDE_ERROR:g} % and {MAX_PHASE_ERROR_DEG:g} deg")

    with tempfile.TemporaryDirectory() as scratch:
        raw = os.path.join(scratch, "fit.sp")
        fitting.write_spice_subcircuit_s(raw, fitted_model_name=NAME)
        with open(raw) as handle:
            body = handle.read()
    if f".SUBCKT {NAME} p1" not in body:
        raise FitError("scikit-rf wrote no one-port subcircuit")

    if calibration is None:
        coefficients = "* thesis coefficients: Z / Z_RF and alpha of eq. 3.40 and 3.39"
    else:
        coefficients = (f"* Z / Z_RF {calibration['factor']:.4g} (thesis {model.shunt_factor(mixer):.4g}), "
                        f"alpha {calibration['alpha']:.4g} (thesis {model.ALPHA:.4g}), "
                        f"impedance scaled by {calibration['scale']:.4g}")
    lines = [
        f"* {NAME}: one side of the switching mixer as the LNA sees it",
        "* Generated by python3 -m lizard.sizing.termination from the passive_mixer netlist; do not edit.",
        "* LTI input impedance, eq. 3.46, with the baseband translated to f - f_LO,",
        coefficients,
        f"* fitted over {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz by scikit-rf vector fitting, passive.",
        f"* r_on {values['r_on']:.4g} ohm, c_rf {values['c_rf'] * 1e15:.4g} fF, r_if {values['r_if']:.5g} ohm,",
        f"* c_if {mixer.c_if * 1e15:.4g} fF with the 50 fF load, r_lna {mixer.r_lna:.4g} ohm (tt, 27 C, 1.2 V)",
        f"* error against that impedance: {100 * followed[0]:.3f} % in magnitude, {followed[1]:.3f} deg in phase",
    ]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + noiseless(body))
    return followed, folded


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lizard.sizing.termination",
                                     description="Fit the mixer's LTI input impedance and write it as a subcircuit.")
    parser.add_argument("netlist", help="xschem netlist of rx_frontend")
    parser.add_argument("output", help="subcircuit file to write")
    parser.add_argument("--folder", default="build/termination", help="ngspice run folder")
    parser.add_argument("--calibration", default=CALIBRATION, help="coefficients fitted to the switching mixer")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        print(f"termination: measuring the mixer in {args.folder}")
        values = measure(netlist, args.folder)
        mixer = mixer_from(values)
        print("termination: " + ", ".join(f"{name} {value:.4g}" for name, value in values.items()))
        calibration = read_calibration(args.calibration)
        print(f"termination: fitting with {args.calibration}: " +
              ", ".join(f"{name} {value:.4g}" for name, value in calibration.items()))
        fitting = fit(mixer, calibration=calibration)
        followed, _ = write(fitting, mixer, values, args.output, calibration)
    except (OSError, spice.SpiceError, FitError, model.MixerError) as error:
        print(f"termination: error: {error}", file=sys.stderr)
        return 1

    print(f"termination: fit error {100 * followed[0]:.3f} % and {followed[1]:.3f} deg")
    print(f"termination: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
