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

.. list-table:: Model at tt (``python3 -m lizard.sizing.termination``, 2026-12-22)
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
2. It fits Z_in over 3.1 to 5 GHz (191 points) with scikit-rf's vector fitting, two complex pole pairs, and checks that the fit is passive.
3. It writes the scikit-rf subcircuit, whose resistors carry ``noisy=0``.

The fit follows Z_in with the baseband impedance taken at f - f_LO, not at \|f - f_LO\|. The folded form has a kink at 4 GHz. Its real part peaks there while its reactance stays capacitive on both sides, which no causal network follows. The same fit of it does not come out passive, which a test shows. The translated form is a causal impedance. It equals the folded form above 4 GHz, where ``gain_min_db`` is taken, and below 4 GHz its reactance turns inductive, as the switching mixer's does (see below). At 3.1 GHz it loads the LNA more heavily than the folded form, by 0.15 dB in the division below.

.. list-table:: Fit error over 3.1 to 5 GHz (``make netlists``, 2026-12-22)
   :header-rows: 1

   * - against
     - magnitude
     - phase
   * - Z_in with the IF at f - f_LO, the fitted impedance
     - 1.18 %
     - 0.79°
   * - Z_in with the IF at \|f - f_LO\|
     - 1.36 %
     - 54.5°, below 4 GHz only

The termination is noiseless, because its noise is the mixer's and not the LNA's, and ``lna_nf`` is the LNA's noise figure. It stands for the mixer at tt only; the real off-state mixer that the benches keep in place moves with the corner.

Against the switching mixer
---------------------------

``python3 benches/mixer_study.py`` (``make mixer-study``) drives the drawn mixer alone from two sources of opposite sign through R_LNA, with ideal 25% LO pulses at 4 GHz (10 ps edges), 0.3 V at ``VB`` and 50 fF on each IF output. It takes the fundamental at ``LNAP`` from a 20 ns record after 20 ns of settling and compares the impedance with the model. The division is |Z/(Z + R_LNA)| of one side.

.. list-table:: Switching mixer against the model at tt (``make mixer-study``, 2026-12-22)
   :header-rows: 1

   * - RF, GHz
     - switching Z, Ohm
     - switching division, dB
     - model division with the IF at f - f_LO, dB
     - model with the IF at \|f - f_LO\|, dB
   * - 3.1
     - 789.0 + j179.7
     - -3.01
     - -4.36
     - -4.21
   * - 4.5
     - 176.8 - j590.2
     - -2.10
     - -3.98
     - -3.98
   * - 5.0
     - 105.6 - j423.8
     - -2.98
     - -4.33
     - -4.33

The model loads the LNA 1.2 to 1.9 dB more than the switching mixer at every point, in either form. Its shunt term Z (about 1.09 Z_RF at 45°) is too small for this double-balanced mixer. The ``ac`` gain therefore reads below the gain with the mixer switching. The test planned with the ``tran`` bench holds ``ac`` at or below the switching gain and within 0.5 dB of it at 3.1, 4.5 and 5 GHz. With this termination it will fail on the low side, and the termination will have to be made lighter, which the plan's rule (make it heavier where ``ac`` reads higher) does not cover.
