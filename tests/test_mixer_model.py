# 25% passive mixer LTI model against the thesis and hand calculations

import math

import pytest

from lizard.sizing import mixer as model
from lizard.sizing.mixer import ALPHA, SERIES, UP, Mixer, MixerError

EXACT = 1e-9
PI_PRINTED = 3.14         # the thesis's printed decimals follow from its formulas with pi = 3.14


def hand_mixer(**changes):
    values = dict(r_on=40.0, c_rf=2e-12, r_if=10e3, c_if=200e-15, r_lna=250.0, phi=math.pi / 4)
    values.update(changes)
    return Mixer(**values)


def degrees(value):
    return math.radians(value)


# Constants

def test_constants_are_the_printed_formulas():
    print("UP, SERIES and ALPHA against the formulas of eq. 3.31, 3.32 and 3.39")
    assert UP == pytest.approx((math.pi + 2) / (math.sqrt(2) * math.pi ** 2), rel=EXACT)
    assert SERIES == pytest.approx(math.sqrt(2) * math.pi / 4, rel=EXACT)
    assert ALPHA == pytest.approx(2 / math.pi ** 2 + 4 / math.pi ** 3, rel=EXACT)
    # 3.36 equals 3.38 only if alpha = UP / SERIES, which the two formulas give exactly
    assert ALPHA == pytest.approx(UP / SERIES, rel=EXACT)


def test_printed_decimals_come_from_pi_3_14():
    print("the thesis's 0.3686, 1.11 and 0.33205 are its formulas with pi = 3.14")
    pi = PI_PRINTED
    assert round((pi + 2) / (math.sqrt(2) * pi ** 2), 4) == 0.3686
    assert round(math.sqrt(2) * pi / 4, 2) == 1.11
    assert round(2 / pi ** 2 + 4 / pi ** 3, 5) == 0.33205


def test_series_to_printed_digits():
    print(f"SERIES = {SERIES:.6f} against the printed 1.11 (and 1.1107)")
    assert round(SERIES, 2) == 1.11
    assert round(SERIES, 4) == 1.1107


def test_exact_constants_to_five_digits():
    print(f"UP = {UP:.6f}, ALPHA = {ALPHA:.6f}, worked with math.pi")
    assert round(UP, 5) == 0.36837
    assert round(ALPHA, 5) == 0.33165


# Hand calculation of eq. 3.46

def test_hand_input_impedance():
    print("Z_in of eq. 3.46 at 4.5 GHz, phi 45 deg, against a hand calculation")
    # w = 2 pi 4.5 GHz = 28.274e9 rad/s
    # 1 / (w C_rf) = 1 / (28.274e9 * 2 pF) = 17.684 ohm
    # Z_RF = r_lna + r_on - j 17.684 = 290 - j 17.684 ohm
    # UP = (pi + 2) / (sqrt(2) pi^2) = 0.368369, cos 45 = 0.707107, cos - UP = 0.338738
    # Z = UP / (cos - UP) * Z_RF = 1.087475 * Z_RF = 315.368 - j 19.231 ohm          (3.40)
    # IF = 4.5 - 4 = 0.5 GHz, R_IF C_IF w_IF = 10k * 200 fF * 3.1416e9 = 2 pi = 6.2832
    # Z_IF = 10k / (1 + j 6.2832) = 10k (1 - j 6.2832) / 40.478 = 247.045 - j 1552.231 ohm
    # alpha = 2 / pi^2 + 4 / pi^3 = 0.331649, alpha Z_IF = 81.932 - j 514.795 ohm
    # Z || alpha Z_IF = (15938.85 - j 163925.32) / (397.300 - j 534.026) = 211.888 - j 127.792 ohm
    # Z_in = r_on - j 17.684 + 211.888 - j 127.792 = 251.888 - j 145.476 ohm
    # 0.1 % is 0.29 ohm: a factor of 2 anywhere, or +j 17.684 for -j 17.684 (35 ohm), is far outside
    expected = complex(251.888, -145.476)
    value = complex(model.z_in(hand_mixer(), 4.5e9))
    print(f"z_in = {value:.4f}, hand {expected}")
    assert abs(value / expected - 1) < 1e-3


# Consistency of the model

@pytest.mark.parametrize("phi_deg", [30, 45, 60])
def test_current_ratio_matches_input_impedance_at_zero_if(phi_deg):
    print(f"V_RF / I_int (3.36) less r_lna against Z_in (3.45) at f = f_LO, phi {phi_deg} deg")
    mixer = hand_mixer(phi=degrees(phi_deg))
    current = complex(model.input_current(mixer, mixer.f_lo, v_rf=1.0))
    ratio = 1 / current - mixer.r_lna
    value = complex(model.z_in(mixer, mixer.f_lo))
    print(f"ratio {ratio:.4f}, z_in {value:.4f}")
    assert abs(ratio / value - 1) < EXACT


def test_signed_and_folded_forms():
    print("signed and |f - f_LO| baseband agree above f_LO and differ below")
    mixer = hand_mixer()
    above = 4.5e9
    assert complex(model.z_in(mixer, above, signed=True)) == pytest.approx(complex(model.z_in(mixer, above)), rel=EXACT)
    below = 3.5e9
    folded, signed = complex(model.z_if(mixer, below)), complex(model.z_if(mixer, below, signed=True))
    print(f"Z_IF at 3.5 GHz: folded {folded:.2f}, signed {signed:.2f}")
    assert folded.imag < 0 < signed.imag
    assert signed == pytest.approx(folded.conjugate(), rel=EXACT)
    folded, signed = complex(model.z_in(mixer, below)), complex(model.z_in(mixer, below, signed=True))
    print(f"Z_in at 3.5 GHz: folded {folded:.2f}, signed {signed:.2f}")
    assert abs(signed - folded) > 0.1 * abs(folded)


@pytest.mark.parametrize("phi_deg, weight", [(30, math.cos), (60, math.sin)])
def test_shunt_weight(phi_deg, weight):
    print(f"shunt Z at phi {phi_deg} deg uses {weight.__name__}, not the other")
    mixer = hand_mixer(phi=degrees(phi_deg))
    z_rf = complex(model.z_rf(mixer, 4.5e9))
    other = math.sin if weight is math.cos else math.cos
    value = complex(model.shunt(mixer, 4.5e9))
    right = UP / (weight(mixer.phi) - UP) * z_rf
    wrong = UP / (other(mixer.phi) - UP) * z_rf
    print(f"shunt {value:.2f}, {weight.__name__} form {right:.2f}, {other.__name__} form {wrong:.2f}")
    assert value == pytest.approx(right, rel=EXACT)
    assert abs(value / wrong - 1) > 0.5


def test_shunt_symmetric_about_45_degrees():
    print("shunt Z at 30 deg equals that at 60 deg, cos 30 = sin 60")
    low = complex(model.shunt(hand_mixer(phi=degrees(30)), 4.5e9))
    high = complex(model.shunt(hand_mixer(phi=degrees(60)), 4.5e9))
    assert low == pytest.approx(high, rel=EXACT)


# Invalid inputs

@pytest.mark.parametrize("name", ["r_on", "c_rf", "r_if", "c_if", "r_lna", "f_lo"])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "40"])
def test_refuses_bad_value(name, value):
    print(f"{name} = {value!r} raises MixerError")
    with pytest.raises(MixerError, match=name):
        hand_mixer(**{name: value})


@pytest.mark.parametrize("phi", [-0.01, math.pi / 2 + 0.01, float("nan")])
def test_refuses_phase_out_of_range(phi):
    print(f"phi = {phi!r} raises MixerError")
    with pytest.raises(MixerError, match="phi"):
        hand_mixer(phi=phi)


@pytest.mark.parametrize("function", [
    model.z_rf, model.z_in, model.shunt, model.input_current, model.conversion_gain, model.z_if, model.f_if,
])
@pytest.mark.parametrize("frequency", [0.0, -4.5e9])
def test_refuses_frequency_not_above_zero(function, frequency):
    print(f"{function.__name__} at {frequency:g} Hz raises MixerError")
    with pytest.raises(MixerError):
        function(hand_mixer(), frequency)


@pytest.mark.parametrize("function", [model.v_m, model.baseband_average])
@pytest.mark.parametrize("values", [
    dict(r_if=1e3, c_if=10e-15),                  # tau 10 ps against T_LO / 8 = 31.25 ps: droop -2.125
    dict(r_if=1.0, c_if=0.5, f_lo=0.25),          # tau = T_LO / 8 exactly: droop 0
])
def test_refuses_short_if_time_constant(function, values):
    print(f"{function.__name__} with {values} raises MixerError")
    mixer = hand_mixer(**values)
    with pytest.raises(MixerError, match="too short"):
        model.droop(mixer)
    with pytest.raises(MixerError, match="too short"):
        function(mixer, 4.5e9)


# Conversion gain limit

def test_conversion_gain_limit():
    print("conversion gain tends to 1/2 + 1/pi as Z_IF grows and Z_RF shrinks, phi 45 deg")
    # At f = f_LO, Z_IF = R_IF, and R_IF cos / (R_IF cos + SERIES Z_RF) -> 1 as R_IF grows and Z_RF
    # shrinks: the cos(45) of 3.19 cancels against that of its denominator. C_IF = 100 fF keeps
    # T_LO / (8 tau) at a third or less, which the form takes as small.
    limit = 0.5 + 1 / math.pi
    misses = []
    for r_if, small in ((1e3, 10.0), (1e5, 1.0), (1e7, 0.1), (1e9, 0.01)):
        mixer = Mixer(r_on=small, c_rf=1e-6, r_if=r_if, c_if=100e-15, r_lna=small)
        assert model.droop(mixer) > 0.6
        gain = complex(model.conversion_gain(mixer, mixer.f_lo))
        misses.append(abs(gain / limit - 1))
        print(f"R_IF {r_if:g}, r_on = r_lna = {small:g}: gain {gain:.8f}, miss {misses[-1]:.2e}")
    assert all(later < earlier for earlier, later in zip(misses, misses[1:]))
    assert misses[0] > 1e-2 and misses[-1] < 1e-6
