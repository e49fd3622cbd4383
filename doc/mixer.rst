Passive mixer
=============

The mixer is the 25% double-balanced voltage-mode passive mixer of "Contribution to the design of CSS-UWB receiver for medical applications in the WBAN network" (chapter 3, section 4). Each LNA output reaches the switches through a MIM coupling capacitor Crf and is biased at ``VB`` through an rppd resistor. The I and Q quads are NMOS switches driven by four non-overlapping 25% LO phases, so only one channel conducts at a time. Each IF node is loaded by a MIM capacitor C_IF and returned to ``VB`` through R_IF.

.. list-table:: Ports of ``passive_mixer.sch``
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``LNAP``, ``LNAN``
     - input
     - LNA outputs
   * - ``LOIP``, ``LOQP``, ``LOIN``, ``LOQN``
     - input
     - 25% LO phases, in the order I+, Q+, I-, Q-
   * - ``IFIP``, ``IFIN``, ``IFQP``, ``IFQN``
     - output
     - IF outputs, biased at ``VB``
   * - ``VB``, ``VSS``
     - supply
     - IF bias (about 0.3 V) and ground

.. list-table:: Devices
   :header-rows: 1

   * - device
     - size
     - value at tt, 27 °C
   * - switches (8)
     - sg13_lv_nmos, 10 um / 0.13 um, 5 fingers
     - 129.5 Ohm on, gate at 1.2 V, source at 0.3 V
   * - Crf (2)
     - cap_cmim 36 um by 36 um
     - 1.95 pF
   * - C_IF (4)
     - cap_cmim 5 um by 5 um
     - 38.3 fF, 88.3 fF with the 50 fF load of the next stage
   * - R_IF (4)
     - rppd 0.5 um by 40 um
     - 20.5 kOhm
   * - RF-side bias (2)
     - rppd 0.5 um by 40 um
     - 20.5 kOhm

The first cut had 16 um switches, 10 um by 10 um C_IF and 0.5 um by 20 um R_IF. The smaller switches and C_IF and the larger R_IF lighten the load on the LNA by 3.2 dB at the worst gain corner (attempts 9 and 9m in the LNA notes).

LTI model
---------

``lizard/sizing/mixer.py`` holds the thesis's time-domain analysis and its LTI equivalent. ``Mixer`` takes the switch on-resistance, Crf, R_IF, C_IF, the LNA output resistance of one side, f_LO and the phase φ between the RF input and the LO. φ = 45° weights I and Q alike, as the thesis does.

.. list-table:: Functions
   :header-rows: 1

   * - function
     - thesis
     - gives
   * - ``v_m``, ``baseband_average``
     - 3.17, 3.19, 3.20
     - peak and LO-period average of an IF node
   * - ``up_converted``, ``input_current``
     - 3.31, 3.35
     - fundamental sent back to the RF side and the current it leaves
   * - ``shunt``
     - 3.40 (φ up to 45°), 3.41
     - shunt impedance Z, about 1.09 Z_RF at 45°
   * - ``z_in``
     - 3.46
     - R_on + 1/(jωCrf) + Z ∥ αZ_IF, with α = 2/π² + 4/π³
   * - ``conversion_gain``
     - 3.19
     - differential IF over the LNA's open-circuit differential voltage

The thesis prints UP = 0.3686, 1.11 and α = 0.33205, which come from π = 3.14. The module keeps the exact values (0.36837, 1.1107, 0.33165), because only they give α = UP/1.1107, which makes equations 3.36 and 3.38 the same impedance. A test checks that identity at f = f_LO and a hand calculation of ``z_in`` at 4.5 GHz.

Z_in is the impedance of one side to the differential ground, since every term of Z_RF (R_LNA, R_on, Crf) belongs to one side. The IF of an RF frequency is |f - 4 GHz|, so Z_IF passes through R_IF at 4 GHz. With the values above the model gives, at tt:

.. list-table:: Model at tt, from ``lizard/sizing/mixer.py`` with the values above and the thesis's coefficients
   :header-rows: 1

   * - RF, GHz
     - Z_in with the IF at \|f - f_LO\|, Ohm
     - Z_in with the IF at f - f_LO, Ohm
     - conversion gain, dB
   * - 3.1
     - 428.9 - j256.8
     - 459.9 + j193.7
     - -2.72
   * - 4.0
     - 605.0 - j39.6
     - 605.0 - j39.6
     - -2.05
   * - 4.5
     - 530.1 - j192.1
     - 530.1 - j192.1
     - -2.28
   * - 5.0
     - 411.7 - j250.2
     - 411.7 - j250.2
     - -2.78

Fitted termination
------------------

The ``ac`` and ``noise`` benches hold every switch off and terminate ``LNAP`` and ``LNAN`` each with the subcircuit ``mixer_load`` through an ideal 10 nF DC block. ``make netlists`` writes it into ``build/netlists/mixer_load.spice`` with ``python3 -m lizard.sizing.termination``, which does three things:

1. It measures the values above on the netlisted mixer at tt, 27 °C and 1.2 V. R_LNA is the mean of the two LNA outputs' real output impedance at 200 MHz (581 and 100 Ohm at tt, so 340.7 Ohm), because the model has one R_LNA and the harmonics it sends back flow through both sides.
2. It fits s·Z_in over 3.1 to 5 GHz (191 points) with scikit-rf's vector fitting and keeps the first passive fit within 2 % and 2°. Z_in is eq. 3.46 with the baseband impedance at f - f_LO, and with the shunt factor Z/Z_RF, α and the scale s read from ``designs/rx_frontend/termination.toml``.
3. It writes the scikit-rf subcircuit, whose resistors carry ``noisy=0``.

With the calibration below, the fit is 1.71 % and 1.07° at worst from its target over the band (``make netlists``, 2026-12-22), and the subcircuit's header states both.

The fit follows the baseband impedance at f - f_LO, not at \|f - f_LO\|. The folded form has a kink at 4 GHz. Its real part peaks there while its reactance stays capacitive on both sides, which no causal network follows, and a test shows that no passive fit of it comes within the limits. The translated form equals the folded one above 4 GHz, and below 4 GHz its reactance turns inductive, as the switching mixer's does.

The termination is noiseless, because its noise is the mixer's and not the LNA's, and ``lna_nf`` is the LNA's noise figure. It stands for the mixer at tt only; the real off-state mixer that the benches keep in place moves with the corner.

Calibration against the switching mixer
---------------------------------------

With the thesis's coefficients the termination loaded the LNA far more than the mixer it stands for, and ``ac`` read 2.41, 1.21 and 0.66 dB under the switching gain at 3.1, 4.5 and 5 GHz at the worst gain point (``python3 studies/ac_bound.py`` with the thesis's coefficients and the ``tran`` bench at 2 ps steps, 2026-12-22). ``make calibrate`` (``python3 studies/calibrate_termination.py``) therefore fits the model to the drawn mixer and writes ``designs/rx_frontend/termination.toml``:

1. It drives the mixer alone from two sources of opposite sign through R_LNA, with ideal 25 % LO pulses at 4 GHz (10 ps edges), 0.3 V at ``VB`` and 50 fF on each IF output, at twenty frequencies from 3.1 to 5 GHz. It takes the fundamental at ``LNAP`` from a 20 ns record after 20 ns of settling (``lizard/sizing/switching.py``).
2. It adds the admittance of the mixer with its switches off, which the benches keep in place, to the model, and fits Z/Z_RF and α by least squares on the logarithm of the impedance ratio.
3. It finds the worst gain point of ``ac`` and runs the receiver there with the mixer switching and one small tone at 3.1, 4.5 and 5 GHz.
4. It halves the range of s until ``ac`` reads at least 0.02 dB under the switching gain at all three frequencies.

.. list-table:: Calibration (``make calibrate``, 2026-12-22)
   :header-rows: 1

   * - coefficient
     - thesis
     - fitted
   * - Z/Z_RF
     - 1.087 (eq. 3.40 at 45°)
     - 3.506
   * - α
     - 0.3316 (eq. 3.39)
     - 0.416
   * - s
     -
     - 0.7552

The fitted α is close to 4/π² (0.405), the baseband weight of a double-balanced mixer in which each IF node is connected for half of the LO period. With the fitted Z/Z_RF and α, the model and the off-state mixer follow the switching mixer within 0.236 in the logarithm of the impedance, against 0.774 with the thesis's values. Unscaled, the fitted termination read up to 0.60 dB above the switching gain, because the LNA's outputs are unequal (581 and 100 Ohm) where the model takes their mean, so s = 0.7552 makes it heavier.

.. list-table:: One side of the mixer alone, driven through R_LNA at tt, with the off-state mixer added to the model
   :header-rows: 1

   * - RF, GHz
     - switching Z, Ohm
     - thesis model, Ohm
     - fitted model, Ohm
     - division: switching, thesis, fitted, dB
   * - 3.1
     - 788.6 + j179.5
     - 519.8 + j64.1
     - 924.6 + j440.2
     - -3.01, -4.34, -2.33
   * - 4.5
     - 177.0 - j589.9
     - 351.0 - j285.2
     - 307.0 - j565.3
     - -2.11, -4.37, -2.52
   * - 5.0
     - 105.6 - j423.7
     - 255.0 - j273.7
     - 185.2 - j426.3
     - -2.98, -4.87, -3.27

The division is |Z/(Z + R_LNA)| of one side. ``make calibrate`` prints the table at all twenty frequencies.

``ac`` against the switching receiver
-------------------------------------

``make ac-bound`` (``python3 studies/ac_bound.py``) runs ``ac`` at the five corners, both temperatures and both supplies, takes the point of lowest ``gain_min_db``, and runs the ``tran`` bench there with one tone of 5 mV at 3.1, 4.5 and 5 GHz. It compares ``ac``'s gain with the switching LNA gain, V(``LNAP``, ``LNAN``) over V(``RFIN``) at the tone, and passes only if ``ac`` reads at or below it and no more than 0.5 dB under it at every frequency. A test runs it in CI.

.. list-table:: At the worst gain point, ss, wcs, 0 °C, 1.08 V (``make ac-bound``, 2026-12-22)
   :header-rows: 1

   * - RF, GHz
     - ``ac``, dB
     - switching, dB
     - ``ac`` - switching, dB
   * - 3.1
     - 21.652
     - 21.677
     - -0.025
   * - 4.5
     - 17.717
     - 18.061
     - -0.344
   * - 5.0
     - 15.833
     - 16.246
     - -0.412

``ac`` is a lower bound within 0.5 dB at all three frequencies. The spread of the three differences, 0.39 dB, leaves little of the window, so a change of the LNA or the mixer needs ``make calibrate`` again before CI holds.

Predictions against the switching receiver
------------------------------------------

At tt the thesis's model predicts the mixer's input impedance 1.3 to 2.3 dB heavier in the division above than the switching mixer. The fitted model is within 0.7 dB, lighter at 3.1 GHz and heavier at 4.5 and 5 GHz. Its conversion gain, eq. 3.19 with Z_IF, is -2.28 dB at 4.5 GHz from the LNA's open-circuit differential voltage, which with the model's own Z_in is +1.70 dB from the loaded LNA output. The ``tran`` bench at tt gives ``cg_db`` - ``lna_gain_db`` = 18.72 - 19.27 = -0.55 dB from the loaded LNA output, so the thesis's conversion gain reads 2.25 dB high there. A test repeats the ``tran`` run with ideal switches of the same on-resistance in place of the NMOS switches, and the mixer's conversion agrees within 0.5 dB (-0.55 against -0.30 dB, ``tests/test_tran.py`` of 2026-12-22). That test uses ideal switches rather than an ideal multiplier, because a multiplier followed by the IF load is a current-mode mixer and reads about 6 dB under a voltage-mode one that holds its IF between samples, which would hide a factor of 2.
