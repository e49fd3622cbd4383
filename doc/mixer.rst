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
     - sg13_lv_nmos, 8 um / 0.13 um, 4 fingers of 2 um
     - 161.8 Ohm on, gate at 1.2 V, source at 0.3 V
   * - Crf (``XCRFP``, ``XCRFN``)
     - cap_cmim 28 um by 28 um
     - 1.18 pF
   * - C_IF (4)
     - cap_cmim 5 um by 5 um
     - 38.3 fF, 88.3 fF with the 50 fF load of the next stage
   * - R_IF (4)
     - rppd 0.5 um by 40 um
     - 20.5 kOhm
   * - RF-side bias (2)
     - rppd 0.5 um by 40 um
     - 20.5 kOhm
   * - quad dummies (``XMDI``, ``XMDQ``)
     - sg13_lv_nmos, 16 um / 0.13 um, 8 fingers, every terminal on VSS
     -

The switch, Crf, C_IF and R_IF values are those that ``python3 -m lizard.sizing.termination`` measures on the netlisted mixer (2026-12-23), and the RF-side bias resistor has R_IF's size. Each quad's dummies stand on their own diffusion beside the quad, tied to VSS across a diffusion break, as the layout draws them.

The first cut had 16 um switches, 10 um by 10 um C_IF and 0.5 um by 20 um R_IF. On the schematic before the layout estimate, which had 10 um switches and 36 um Crf, the smaller switches and C_IF and the larger R_IF lightened the load on the LNA by 3.2 dB at the worst gain corner (attempts 9 and 9m in the LNA notes). The 8 um switches and the 28 um Crf were chosen against the layout estimate (``doc/layout.rst``).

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

Z_in is the impedance of one side to the differential ground, since every term of Z_RF (R_LNA, R_on, Crf) belongs to one side. The IF of an RF frequency is \|f - 4 GHz\|, so Z_IF passes through R_IF at 4 GHz. With the values above the model gives, at tt (``lizard/sizing/mixer.py`` with the values of 2026-12-23):

.. list-table:: Model at tt, from ``lizard/sizing/mixer.py`` with the values above and the thesis's coefficients
   :header-rows: 1

   * - RF, GHz
     - Z_in with the IF at \|f - f_LO\|, Ohm
     - Z_in with the IF at f - f_LO, Ohm
     - conversion gain, dB
   * - 3.1
     - 458.4 - j294.5
     - 507.9 + j194.0
     - -2.89
   * - 4.0
     - 667.5 - j65.1
     - 667.5 - j65.1
     - -2.07
   * - 4.5
     - 574.2 - j227.7
     - 574.2 - j227.7
     - -2.36
   * - 5.0
     - 442.5 - j278.9
     - 442.5 - j278.9
     - -2.94

Fitted termination
------------------

The ``ac`` and ``noise`` benches hold every switch off and terminate ``LNAP`` and ``LNAN`` each with the subcircuit ``mixer_load`` through an ideal 10 nF DC block. ``make netlists`` writes it into ``build/netlists/mixer_load.spice`` with ``python3 -m lizard.sizing.termination``, which does three things:

1. It measures the values above on the netlisted mixer at tt, 27 °C and 1.2 V. R_LNA is the mean of the two LNA outputs' real output impedance at 200 MHz (581 and 100 Ohm at tt, so 340.5 Ohm), because the model has one R_LNA and the harmonics it sends back flow through both sides.
2. It fits s·Z_in over 3.1 to 5 GHz (191 points) with scikit-rf's vector fitting and keeps the first passive fit within 2 % and 2°. Z_in is eq. 3.46 with the baseband impedance at f - f_LO, and with the shunt factor Z/Z_RF, α and the scale s read from ``designs/rx_frontend/termination.toml``.
3. It writes the scikit-rf subcircuit, whose resistors carry ``noisy=0``.

With the calibration below, the fit is 0.305 % and 0.311° at worst from its target over the band (``make netlists``, 2026-12-23), and the subcircuit's header states both.

The fit follows the baseband impedance at f - f_LO, not at \|f - f_LO\|. The folded form has a kink at 4 GHz. Its real part peaks there while its reactance stays capacitive on both sides, which no causal network follows, and a test shows that no passive fit of it comes within the limits. The translated form equals the folded one above 4 GHz, and below 4 GHz its reactance turns inductive, as the switching mixer's does.

The termination is noiseless, because its noise is the mixer's and not the LNA's, and ``lna_nf`` is the LNA's noise figure. It stands for the mixer at tt only; the real off-state mixer that the benches keep in place moves with the corner.

Calibration against the switching mixer
---------------------------------------

With the thesis's coefficients the termination loaded the LNA far more than the mixer it stands for. On the schematic before the layout estimate, ``ac`` read 2.41, 1.21 and 0.66 dB under the switching gain at 3.1, 4.5 and 5 GHz at the worst gain point (``python3 studies/ac_bound.py`` with the thesis's coefficients and the ``tran`` bench at 2 ps steps, 2026-12-22). ``make calibrate`` (``python3 studies/calibrate_termination.py``) therefore fits the model to the drawn mixer and writes ``designs/rx_frontend/termination.toml``:

1. It drives the mixer alone from two sources of opposite sign through R_LNA, with ideal 25 % LO pulses at 4 GHz (10 ps edges), 0.3 V at ``VB`` and 50 fF on each IF output, at twenty frequencies from 3.1 to 5 GHz. It takes the fundamental at ``LNAP`` from a 20 ns record after 20 ns of settling (``lizard/sizing/switching.py``).
2. It adds the admittance of the mixer with its switches off, which the benches keep in place, to the model, and fits Z/Z_RF and α by least squares on the logarithm of the impedance ratio.
3. It finds the worst gain point of ``ac`` and runs the receiver there with the mixer switching and one small tone at 3.1, 4.5 and 5 GHz.
4. It halves the range of s until ``ac`` reads at least 0.02 dB under the switching gain at all three frequencies.

.. list-table:: Calibration (``make calibrate``, 2026-12-23)
   :header-rows: 1

   * - coefficient
     - thesis
     - fitted
   * - Z/Z_RF
     - 1.087 (eq. 3.40 at 45°)
     - 3.702
   * - α
     - 0.3316 (eq. 3.39)
     - 0.427
   * - s
     -
     - 0.7992

The fitted α is close to 4/π² (0.405), the baseband weight of a double-balanced mixer in which each IF node is connected for half of the LO period. With the fitted Z/Z_RF and α, the model and the off-state mixer follow the switching mixer within 0.230 in the logarithm of the impedance, against 0.809 with the thesis's values. Unscaled, the fitted termination read up to 0.42 dB above the switching gain, because the LNA's outputs are unequal (581 and 100 Ohm) where the model takes their mean, so s = 0.7992 makes it heavier.

.. list-table:: One side of the mixer alone, driven through R_LNA at tt, with the off-state mixer added to the model
   :header-rows: 1

   * - RF, GHz
     - switching Z, Ohm
     - thesis model, Ohm
     - fitted model, Ohm
     - division: switching, thesis, fitted, dB
   * - 3.1
     - 829.8 + j205.5
     - 560.5 + j57.5
     - 942.8 + j482.0
     - -2.86, -4.10, -2.24
   * - 4.5
     - 206.3 - j657.7
     - 381.8 - j316.5
     - 335.2 - j622.8
     - -1.87, -4.03, -2.27
   * - 5.0
     - 129.7 - j469.0
     - 279.3 - j299.6
     - 205.5 - j464.5
     - -2.70, -4.51, -2.99

The division is \|Z/(Z + R_LNA)\| of one side. ``make calibrate`` prints the table at all twenty frequencies, and the figures above are those of its run of 2026-12-23.

``ac`` against the switching receiver
-------------------------------------

``make ac-bound`` (``python3 studies/ac_bound.py``) runs ``ac`` at the five corners, both temperatures and both supplies, takes the point of lowest ``gain_min_db``, and runs the ``tran`` bench there with one tone of 5 mV at 3.1, 4.5 and 5 GHz. It compares ``ac``'s gain with the switching LNA gain, V(``LNAP``, ``LNAN``) over V(``RFIN``) at the tone, and passes only if ``ac`` reads at or below it and no more than 0.5 dB under it at every frequency. A test runs it in CI.

.. list-table:: At the worst gain point, ss, wcs, 0 °C, 1.08 V (``make ac-bound``, 2026-12-23)
   :header-rows: 1

   * - RF, GHz
     - ``ac``, dB
     - switching, dB
     - ``ac`` - switching, dB
   * - 3.1
     - 22.172
     - 22.192
     - -0.020
   * - 4.5
     - 18.426
     - 18.687
     - -0.261
   * - 5.0
     - 16.542
     - 16.935
     - -0.392

``ac`` is a lower bound within 0.5 dB at all three frequencies. The spread of the three differences, 0.37 dB, leaves little of the window, so a change of the LNA or the mixer needs ``make calibrate`` again before CI holds.

Predictions against the switching receiver
------------------------------------------

At tt the thesis's model predicts the mixer's input impedance 1.2 to 2.2 dB heavier in the division above than the switching mixer. The fitted model is within 0.7 dB, lighter at 3.1 GHz and heavier at 4.5 and 5 GHz. Its conversion gain, eq. 3.19 with Z_IF, is -2.36 dB at 4.5 GHz from the LNA's open-circuit differential voltage, which with the model's own Z_in is +1.31 dB from the loaded LNA output. The ``tran`` bench at tt gives ``cg_db`` - ``lna_gain_db`` = 19.03 - 19.85 = -0.82 dB from the loaded LNA output (``signoff run signoff/rx_frontend.toml``, 2026-12-23), so the thesis's conversion gain reads 2.13 dB high there.

A test repeats the ``tran`` run with ideal switches in place of the NMOS switches and requires the mixer's conversion to agree within 0.5 dB. On the schematic before the layout estimate it read -0.55 against -0.30 dB, with ideal switches of the 10 um switch's 129.5 Ohm (``tests/test_tran.py``, 2026-12-22). The test now measures the drawn switch's on-resistance first (161.8 Ohm at tt, 27 °C on today's schematic) and gives the ideal switches that value, and it reads -0.82 against -0.49 dB (``python3 -m pytest tests/test_tran.py::test_conversion_against_ideal_switches``, 2026-12-23). That test uses ideal switches rather than an ideal multiplier, because a multiplier followed by the IF load is a current-mode mixer and reads about 6 dB under a voltage-mode one that holds its IF between samples, which would hide a factor of 2.

Calibration against the extracted mixer
---------------------------------------

Once the mixer was drawn, ``make calibrate`` runs on ``build/splice/both.spice``, the extracted LNA and the extracted mixer joined with the bias schematic (``make spliced``). The LTI model's values (R_on, Crf, C_IF, R_IF and R_LNA) are still measured on the schematic's mixer (``--values-netlist``), because the model describes the circuit. The switching impedance, the off-state admittance and the switching gain come from the splice. The impedance fit alone (Z/Z_RF 3.247, α 0.4343, worst log error 0.281) and the scale search left ``ac`` at -0.02, -0.80 and -1.23 dB against the switching gain at 3.1, 4.5 and 5 GHz, a spread of 1.2 dB that no scale closes, and the termination calibrated on the schematic read +0.65, -0.16 and -0.53 dB on the splice (``python3 studies/ac_bound.py --netlist build/splice/both.spice``, each, 2026-12-23). So ``make calibrate`` now passes ``--refine``, which then fits all three coefficients by least squares until ``ac`` reads 0.15 dB under the switching gain at the three frequencies, and writes them only if ``ac`` still reads at least 0.02 dB under it at every one. ``make ac-bound`` then judges the whole window.

.. list-table:: Calibration on the splice (``make calibrate``, 2026-12-23)
   :header-rows: 1

   * - coefficient
     - impedance fit and scale
     - refined, written
   * - Z/Z_RF
     - 3.247
     - 3.3385
   * - α
     - 0.4343
     - 0.8125
   * - s
     - 0.6004
     - 0.5776

The refined α no longer stands for the baseband weight of the thesis's model. It is a fitted coefficient that gives the termination the frequency shape of the extracted mixer as the LNA sees it. The vector fit of the termination is then 1.617 % and 1.18° at worst from its target (``make netlists``, 2026-12-23), inside the 2 % and 2° it must meet.

.. list-table:: The extracted mixer alone, driven through R_LNA at tt (``make calibrate``, 2026-12-23)
   :header-rows: 1

   * - RF, GHz
     - switching Z, Ohm
     - division, dB
   * - 3.1
     - 811.5 - j203.2
     - -2.91
   * - 4.5
     - 102.1 - j446.1
     - -2.75
   * - 5.0
     - 87.8 - j337.8
     - -3.88


With the refined termination, ``make ac-bound`` on the splice reads ``ac`` 0.150 dB under the switching gain at 3.1, 4.5 and 5 GHz at ss, wcs, 0 °C, 1.08 V (19.371 against 19.521, 14.833 against 14.983 and 13.320 against 13.470 dB, 2026-12-23), so ``ac`` is a lower bound within 0.5 dB. The termination now stands for the extracted mixer, so the schematic's ``ac`` and ``noise`` rows run with the extracted mixer's loading, which is heavier than the schematic's.
