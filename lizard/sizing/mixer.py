# 25% passive mixer: time-domain analysis and LTI equivalent

import math
from dataclasses import dataclass

import numpy as np

# Thesis forms, from "Contribution to the design of CSS-UWB receiver for
# medical applications in the WBAN network", chapter 3, sections 4.3 to 4.6

# The thesis prints these as 0.3686, 1.11 and 0.33205, worked with pi = 3.14.
# The exact values are kept, since only they give ALPHA = UP / SERIES, which
# makes eq. 3.36 and eq. 3.38 the same impedance.
UP = (math.pi + 2) / (math.sqrt(2) * math.pi ** 2)    # eq. 3.31
SERIES = math.sqrt(2) * math.pi / 4                    # eq. 3.31
ALPHA = 2 / math.pi ** 2 + 4 / math.pi ** 3            # eq. 3.39
F_LO = 4e9


class MixerError(ValueError):
    """Mixer values that the model cannot use."""


@dataclass
class Mixer:
    r_on: float           # switch on-resistance, ohm
    c_rf: float           # coupling capacitor, F
    r_if: float           # IF resistance to VB, ohm
    c_if: float           # IF capacitance to ground, F
    r_lna: float          # LNA output resistance of one side, ohm
    f_lo: float = F_LO
    phi: float = math.pi / 4  # input phase against the LO; 45 degrees weights I and Q alike

    def __post_init__(self):
        for name in ("r_on", "c_rf", "r_if", "c_if", "r_lna", "f_lo"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise MixerError(f"{name} = {value!r} must be a finite number above zero")
        if not 0 <= self.phi <= math.pi / 2:
            raise MixerError(f"phi = {self.phi!r} lies outside 0 to pi/2")


def omega(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MixerError("every frequency must be finite and above zero")
    return 2 * math.pi * frequency


def z_rf(mixer, frequency):
    """Series path of one side, LNA output through Crf and the switch (after eq. 3.13)."""
    return mixer.r_lna + mixer.r_on + 1 / (1j * omega(frequency) * mixer.c_rf)


def f_if(mixer, frequency, signed=False):
    """IF of an RF frequency, |f - f_LO|, or f - f_LO when signed."""
    omega(frequency)
    offset = np.asarray(frequency, dtype=float) - mixer.f_lo
    return offset if signed else np.abs(offset)


def z_if(mixer, frequency, signed=False):
    """R_IF || C_IF at the IF of an RF frequency (after eq. 3.46)."""
    return mixer.r_if / (1 + 1j * mixer.r_if * mixer.c_if * 2 * math.pi * f_if(mixer, frequency, signed))


def droop(mixer):
    """1 - T_LO / (8 tau), the discharge of C_IF during an off quarter (eq. 3.16)."""
    tau = mixer.r_if * mixer.c_if
    value = 1 - 1 / (mixer.f_lo * 8 * tau)
    if value <= 0:
        raise MixerError(f"R_IF C_IF = {tau:.3g} s is too short against the LO period")
    return value


def phase_weight(mixer, channel="I"):
    """cos(phi) for the I channel, sin(phi) for Q."""
    if channel == "I":
        return math.cos(mixer.phi)
    if channel == "Q":
        return math.sin(mixer.phi)
    raise MixerError(f"channel {channel!r} is neither I nor Q")


def active_weight(mixer):
    """Weight of the channel the LTI model follows: I up to 45 degrees (eq. 3.40), Q above (eq. 3.41)."""
    return phase_weight(mixer, "I" if mixer.phi <= math.pi / 4 else "Q")


def v_m(mixer, frequency, amplitude=1.0, channel="I"):
    """Peak baseband voltage V_M of eq. 3.17, for a differential LNA voltage of 2 * amplitude."""
    weight = phase_weight(mixer, channel)
    held = droop(mixer)
    return mixer.r_if * amplitude * weight / (mixer.r_if * weight + SERIES * held * z_rf(mixer, frequency))


def baseband_average(mixer, frequency, amplitude=1.0, channel="I"):
    """Average over an LO period of one IF node, eq. 3.19 (I) and 3.20 (Q)."""
    return (droop(mixer) / 2 + 1 / math.pi) * v_m(mixer, frequency, amplitude, channel)


def up_converted(mixer, frequency, v_rf=1.0):
    """Fundamental of the voltage sent back to the RF side, eq. 3.31 (T_LO << 8 tau)."""
    weight = active_weight(mixer)
    return UP * mixer.r_if * v_rf / (mixer.r_if * weight + SERIES * z_rf(mixer, frequency))


def input_current(mixer, frequency, v_rf=1.0):
    """Fundamental current into the mixer, eq. 3.35."""
    return (v_rf - up_converted(mixer, frequency, v_rf)) / z_rf(mixer, frequency)


def shunt_factor(mixer):
    """Z / Z_RF of eq. 3.40 (phi up to 45 degrees) or 3.41, about 1.09 at 45 degrees."""
    weight = active_weight(mixer)
    return UP / (weight - UP)


def shunt(mixer, frequency):
    """Shunt impedance Z of the LTI equivalent, eq. 3.40 or 3.41."""
    return shunt_factor(mixer) * z_rf(mixer, frequency)


def parallel(first, second):
    return first * second / (first + second)


def z_in(mixer, frequency, signed=False, factor=None, alpha=ALPHA):
    """Input impedance of one side, eq. 3.46: R_on + 1/(j w Crf) + Z || alpha Z_IF.

    With signed=True the baseband impedance is taken at f - f_LO, so below the LO
    its reactance turns inductive, as a translated impedance does. The folded
    |f - f_LO| form has a kink at f_LO that no causal network can follow.
    factor and alpha replace the thesis's Z / Z_RF and alpha where they are
    fitted to a switching run."""
    series = mixer.r_on + 1 / (1j * omega(frequency) * mixer.c_rf)
    parallel_shunt = shunt(mixer, frequency) if factor is None else factor * z_rf(mixer, frequency)
    return series + parallel(parallel_shunt, alpha * z_if(mixer, frequency, signed))


def conversion_gain(mixer, frequency):
    """Differential IF over the LNA's open-circuit differential voltage, eq. 3.19 with Z_IF for R_IF."""
    weight = active_weight(mixer)
    load = z_if(mixer, frequency)
    return (0.5 + 1 / math.pi) * weight * load / (load * weight + SERIES * z_rf(mixer, frequency))
