Balun LNA
=========

The LNA is the noise-cancelling balun of "Contribution to the design of CSS-UWB receiver for medical applications in the WBAN network" (chapter 2, section 4.3), redrawn for 1.2 V with a gm-boosted common-gate stage. M1 is the common-gate stage, with its source at ``RFIN`` and its DC current returned to VSS through the rppd resistor R_S. M2 is the common-source stage, AC-coupled from ``RFIN`` through a MIM capacitor and biased from ``VBCS`` through a 21 kOhm rppd resistor. Each load is an rppd resistor in series with a triode PMOS whose gate is ``VB2``.

M1's gate is driven from ``LNAN``, the CS stage's inverted and amplified copy of the input, through the MIM capacitor CB, and takes its DC level from ``VB1`` through the rppd resistor RB1. The gate then moves by V(G1)/V(RFIN), about -3.4 at 100 MHz, so M1's source sees gm1·(1 - V(G1)/V(RFIN)) and the match needs half of M1's former width and current. The spare current and headroom go to the loads and to M2, and the reactive part of the boost cancels most of the susceptance at ``RFIN`` (see the budgets below). M2 is three times as wide as M1 and carries 3.6 times its current, and the resistors carry 75 % or more of each load's small-signal resistance.

.. list-table:: Devices of ``balun_lna.sch``
   :header-rows: 1

   * - device
     - size
     - value at tt, 27 °C, 1.2 V
     - role
   * - M1
     - sg13_lv_nmos, 40 um / 0.13 um, 8 fingers of 5 um
     - 0.73 mA, gm1 + gmb1 8.6 mS
     - common gate
   * - M2
     - sg13_lv_nmos, 120 um / 0.13 um, 48 fingers
     - 2.66 mA
     - common source
   * - ``XMD1``
     - sg13_lv_nmos, 20 um / 0.13 um, 4 fingers, drain and source on ``RFIN``, gate and body on VSS
     -
     - M1's row-end dummies
   * - ``XMD2``
     - sg13_lv_nmos, 10 um / 0.13 um, 4 fingers, every terminal on VSS
     -
     - M2's row-end dummies
   * - R_S (``XRS``)
     - rppd 4 um by 5.6 um
     - 380 Ohm, input level 0.277 V
     - return of M1's current
   * - R3, R4
     - rppd 2 um by 4 um and 3 um by 2.4 um
     - 552 and 231 Ohm
     - resistive part of each load
   * - M3, M4
     - sg13_lv_pmos, 40 um and 160 um / 0.13 um
     - 166 and 39 Ohm
     - triode part of each load, gate at ``VB2``
   * - ``XCC``
     - cap_cmim 45 um by 45 um, about 3 pF
     -
     - coupling to M2's gate
   * - ``XRG``
     - rppd 0.5 um by 40 um, about 21 kOhm
     -
     - M2's gate bias from ``VBCS``
   * - ``XCB``
     - cap_cmim 20 um by 20 um, about 0.6 pF
     -
     - boost, ``LNAN`` to M1's gate
   * - ``XRB1``
     - rppd 0.5 um by 40 um, about 21 kOhm
     -
     - M1's gate bias from ``VB1``

The dummies are drawn by the layout, so the schematic holds them too. ``XMD1`` adds its drain and source capacitance to ``RFIN`` (see the budgets below).

The replica that sets ``VB1`` (``XM1R``) is one finger of 2.5 um and stands on 32 times the first R_S. M1 is 16 times its width and R_S is twice the first, so the replica sets M1's current through the width ratio. M1's fingers are 5 um, though, while the replica's one finger stays at 2.5 um, so the replica no longer matches M1 finger for finger (see the bias notes). The load copy of the replica loop is scaled to the load by the same 16.

The values in the table come from ``make sweep`` of 2026-12-23, the loads' resistances included. The rows on the schematic (``signoff run signoff/rx_frontend.toml``, 2026-12-23), worst of the four temperature and supply points at each corner:

.. list-table:: AC rows on the schematic
   :header-rows: 1

   * - corner
     - gain min, dB (at least 13)
     - S11 max, dB (at most -10)
     - NF max, dB (at most 5.5)
   * - tt
     - 16.96 (85 °C, 1.08 V)
     - -13.36 (0 °C, 1.32 V)
     - 4.14 (85 °C, 1.08 V)
   * - ss, wcs
     - 16.54 (0 °C, 1.08 V)
     - -14.25 (0 °C, 1.32 V)
     - 4.21 (85 °C, 1.08 V)
   * - ff, bcs
     - 17.16 (85 °C, 1.08 V)
     - -11.81 (0 °C, 1.32 V)
     - 4.09 (85 °C, 1.08 V)
   * - sf
     - 17.04 (85 °C, 1.08 V)
     - -12.93 (0 °C, 1.32 V)
     - 4.14 (85 °C, 1.08 V)
   * - fs
     - 16.98 (85 °C, 1.08 V)
     - -13.35 (0 °C, 1.32 V)
     - 4.12 (85 °C, 1.08 V)

The supply current is 4.96 mA at ff, bcs, 85 °C, 1.2 V (the same run) and 3.66 mA at tt, 27 °C, 1.2 V (``make sweep``). The gain is judged with the calibrated termination of the mixer notes, which reads 0.02 to 0.39 dB under the gain with the mixer switching at the worst gain point (``make ac-bound``, 2026-12-23).

Sizing attempts
---------------

The attempts below were made on the schematic before the layout estimate, and they are kept as the record of how the LNA reached its topology. ``make attempts`` runs ``studies/lna_attempts.py``, which now applies each attempt's sizes to that earlier schematic (the dict ``FIRST`` in the script), so attempt 9 is the schematic before the layout estimate and not today's drawn one. The attempts that led from it to today's sizing are in ``doc/layout.rst``.

For each attempt the script fits the termination again with the thesis's coefficients, as the sizing was done before the calibration of the mixer notes, and runs the ``ac``, ``noise`` and ``dc`` testbenches at the five corners, both temperatures and both supplies, and the current at ff, bcs, 85 °C, 1.2 V. The run of 2026-12-22, on the schematic before the layout estimate, gave:

.. list-table:: Attempts, worst figure of each row and its point
   :header-rows: 1

   * - attempt
     - sizes
     - gain min, dB
     - S11 max, dB
     - NF max, dB
     - mA, ff/bcs/85/1.2
     - mA, tt
   * - 1
     - first cut of the previous issue: n = 1.5, R3 2 x 2.4 um, R4 3 x 2.4 um, switches 16 um, C_IF 10 x 10 um, R_IF 0.5 x 20 um
     - 11.25 (ss/wcs/0/1.08)
     - -10.64 (ff/bcs/85/1.32)
     - 4.83 (ss/wcs/85/1.08)
     - 5.06
     - 3.68
   * - 2
     - 1 with C_IF 5 x 5 um
     - 12.36 (ss/wcs/0/1.08)
     - -10.47 (ff/bcs/85/1.32)
     - 4.80 (ss/wcs/85/1.08)
     - 5.06
     - 3.68
   * - 2a
     - 2 with the reference's PMOS mirror twice as wide
     - 12.53 (ff/bcs/85/1.08)
     - -9.78 (ff/bcs/85/1.08)
     - 4.76 (ff/bcs/85/1.08)
     - 5.25
     - 3.80
   * - 3
     - 2 with switches 10 um and R_IF 0.5 x 40 um
     - 13.28 (ss/wcs/0/1.08)
     - -10.26 (ff/bcs/85/1.32)
     - 4.77 (ss/wcs/85/1.08)
     - 5.06
     - 3.68
   * - 4
     - 3 with n = 1.25 (M2 and M4 100 um, R4 3 x 3.2 um) at M2's current
     - 13.54 (ss/wcs/85/1.08)
     - -10.86 (ff/bcs/85/1.32)
     - 4.87 (ff/bcs/85/1.08)
     - 4.86
     - 3.58
   * - 5
     - 4 with R3 2 x 2.2 um
     - 13.46 (ss/wcs/0/1.08)
     - -11.12 (ff/bcs/85/1.32)
     - 4.91 (ss/wcs/85/1.08)
     - 4.88
     - 3.59
   * - 5a
     - 5 with M2's current raised 20 %
     - 13.10 (ff/bcs/85/1.08)
     - -11.02 (ff/bcs/85/1.32)
     - 4.91 (ff/bcs/85/1.08)
     - 5.19
     - 3.88
   * - 6
     - 5 with M2 and M4 90 um (n = 1.125)
     - 13.48 (ss/wcs/85/1.08)
     - -11.50 (ff/bcs/85/1.32)
     - 5.00 (ff/bcs/85/1.08)
     - 4.88
     - 3.59
   * - 7
     - 6 with M4 back at 120 um and the coupling MIM 40 x 40 um
     - 13.35 (ss/wcs/0/1.08)
     - -11.60 (ff/bcs/85/1.32)
     - 4.94 (ff/bcs/85/1.08)
     - 4.93
     - 3.63
   * - 7+
     - 7 with 50 fF more on ``RFIN``, ``LNAP`` and ``LNAN``
     - 12.12 (ss/wcs/0/1.08)
     - -10.64 (ff/bcs/85/1.32)
     - 5.03 (ff/bcs/85/1.08)
     - 4.93
     - 3.63
   * - 8
     - gm-boosted CG: M1 40 um driven from ``LNAN``, R_S 4 x 5.6 um, M3 40 um, R3 2 x 3.6 um, M2 120 um, M4 160 um, R4 3 x 2.4 um, load copy unchanged
     - 15.41 (ss/wcs/0/1.08)
     - -12.74 (ff/bcs/0/1.32)
     - 4.28 (ss/wcs/85/1.08)
     - 4.94
     - 3.64
   * - 9
     - 8 with R3 2 x 4 um, the load copy scaled to it and the coupling MIM 45 x 45 um (the schematic before the layout estimate)
     - 15.61 (ss/wcs/0/1.08)
     - -12.55 (ff/bcs/0/1.32)
     - 4.20 (ss/wcs/85/1.08)
     - 4.93
     - 3.63
   * - 9+
     - 9 with 50 fF more on ``RFIN``, ``LNAP`` and ``LNAN``
     - 13.45 (ss/wcs/0/1.08)
     - -12.92 (ff/bcs/0/1.32)
     - 4.23 (ss/wcs/85/1.08)
     - 4.93
     - 3.63
   * - 9m
     - 9 with the first-cut mixer of 1
     - 12.45 (ss/wcs/0/1.08)
     - -12.43 (ff/bcs/0/1.32)
     - 4.19 (ss/wcs/85/1.08)
     - 4.93
     - 3.63

The plain CG stage met the three rows on the schematic from attempt 4 on, but only just, and attempt 7+ shows that 50 fF of layout on each node (the bottom-plate and route allowances below) took its gain to 12.12 dB. The gain is set at 5 GHz by the load resistance against the output capacitance, and the match holds gm1 near 20 mS, so the plain stage had no more to give. Attempt 2a widened the reference's PMOS mirror to give the low supply more current, and moved the worst gain and S11 to ff, 85 °C, 1.08 V, where S11 failed. Attempt 5a gave M2 more current and lost gain at the same point. The gm boost halves M1, so the current and headroom it frees go into R3 and M2, and it keeps the rows with the allowances in place (9+). The mixer's first-cut sizes cost 3.2 dB of gain (9m).

The boost closes a loop from ``RFIN`` through M2, ``LNAN`` and CB to M1's source. A test drives ``RFIN`` with a 10 mV step at ff, bcs, 0 °C, 1.32 V and ss, wcs, 85 °C, 1.08 V. After 6 ns, with the slow drift of the coupling capacitors taken out, the differential output moves by less than 0.1 % of the step, so the loop does not ring. On today's schematic the residual is 7.5 uV of an 86.3 mV step and 7.1 uV of 92.1 mV, about 0.01 % (``tests/test_rx_frontend.py::test_boost_loop_settles``, 2026-12-23).

Equations
---------

``lizard/sizing/lna.py`` holds the thesis's forms: A_CG of equation 2.18 (2.22 without gmb and capacitance), A_CS of 2.23, A_LNA of 2.24 and Z_inCG of 2.32 and 2.34. The converted text of 2.30 to 2.33 drops a factor 1/r_o1 on the middle term, and the code keeps it, because 2.34 follows only with it. The text before 2.19 also prints r_o3 where 2.23 has r_o4.

For the drawn circuit the module generalises them. The load resistance r_o3 becomes R3 + 1/gds3, and r_o4 becomes R4 + 1/gds4. Z_in is Z_inCG in parallel with R_S. M2 may be n times M1 with its load n times smaller, so the gain is A_CG + \|A_CS\|. M2's gate sees ``RFIN`` through the coupling capacitor, so the CS term is multiplied by V(G2)/V(RFIN). M1's gate moves by V(G1)/V(RFIN), so gm1 becomes gm1·(1 - V(G1)/V(RFIN)) in Z_inCG and A_CG. With n = 1, R_S open, no coupling loss and no boost, the generalised forms reproduce 2.18, 2.23 and 2.34 exactly, which a test checks.

``make lna-check`` runs ``studies/lna_op.py`` at three corners and compares the equations with the schematic at 100 MHz, with the LNA outputs unloaded. From a ``.op`` it reads gm, gmb and gds of M1 to M4, the resistances of R3, R4, R_S and RB1, the capacitance of CB and M1's gate capacitances. PSP reports the overlap capacitances apart from cgg, cgs and cgd, so the study adds them. From an AC run it reads V(G2)/V(RFIN), which scales A_CS, and the simulated input impedance, differential gain and V(G1)/V(RFIN).

The boost is computed, not measured. A_CS with the measured V(G2)/V(RFIN) gives V(LNAN)/V(RFIN), and V(G1)/V(RFIN) follows from the currents into G1 through CB from ``LNAN``, through RB1 to ``VB1`` (taken as AC ground) and through M1's gate capacitance to ``RFIN``, ``LNAP`` and VSS. The part returned to ``LNAP`` must be kept, because ``LNAP`` swings further than ``LNAN`` and in antiphase to it. With it, V(G1)/V(LNAN) comes to 0.77 to 0.82 at the three corners. CB against the whole gate capacitance would give 0.91 to 0.93 and overstate the boost. A_CG rises with the boost, so the gate ratio is solved together with it. Z_in and the gain are then computed with gm1·(1 - V(G1)/V(RFIN)). The simulated V(G1)/V(RFIN) is used only as a check of the prediction, against its real part. Agreement within 15 % on each of the three figures passes. ``make lna-check``, 2026-12-23, gave:

.. list-table:: Equations against the schematic
   :header-rows: 1

   * - corner
     - Z_in simulated, predicted
     - error
     - gain simulated, predicted
     - error
     - V(G1)/V(RFIN) simulated, predicted
     - error
   * - tt, typ, 27 °C, 1.2 V
     - 34.83, 34.83 Ohm
     - 0.001 %
     - 22.41, 23.12
     - 3.19 %
     - -3.416, -3.469
     - 1.55 %
   * - ss, wcs, 85 °C, 1.08 V
     - 42.72, 42.80 Ohm
     - 0.18 %
     - 20.34, 20.96
     - 3.06 %
     - -3.311, -3.360
     - 1.47 %
   * - ff, bcs, 85 °C, 1.2 V
     - 41.38, 41.60 Ohm
     - 0.55 %
     - 17.26, 17.70
     - 2.59 %
     - -2.934, -2.981
     - 1.60 %

At 100 MHz with the outputs unloaded, A_CS and with it the boost are larger than in the band, so Z_in sits below 50 Ohm there. In the band, with the mixer's load, S11 reads -14.88 dB or better at tt, 27 °C, 1.2 V (``signoff sim signoff/rx_frontend.toml ac --corner tt --schematic --at temp=27 --at vdd=1.2``, 2026-12-23).

Noise
-----

``make noise-shares`` runs ``studies/noise_shares.py`` on the ``noise`` testbench at one frequency and lists each device's share of the output noise power, the 50 Ohm source at 290 K included. Its figure agrees with ``nf_max_db`` of the same point. At the worst NF point, ss, wcs, 85 °C, 1.08 V, at 5 GHz (``make noise-shares``, 2026-12-23, NF 4.21 dB):

.. list-table:: Shares of the output noise power
   :header-rows: 1

   * - device
     - share
   * - source, 50 Ohm at 290 K
     - 37.9 %
   * - M2
     - 34.3 %
   * - R_S
     - 5.6 %
   * - M1
     - 5.4 %
   * - R4
     - 5.1 %
   * - R3
     - 4.9 %
   * - M3
     - 3.9 %
   * - M4
     - 2.3 %
   * - 68 other devices, the dummies among them
     - 0.5 %

The PMOS loads give 6.2 % between them and their rppd resistors 10.0 %, so the rppd's three quarters of each load keep the PMOS's excess drain noise small. M2's noise is not cancelled and is the largest device term. M1's noise, which the CS path cancels, is left at 5.4 %.

Capacitance budgets
-------------------

``make caps`` runs ``studies/node_caps.py``. It reads the capacitance at a node of the schematic at 4 GHz from the imaginary part of its admittance, with an AC current source on the node, at tt, 27 °C and 1.2 V. At ``RFIN`` it couples M1's gate to VSS in place of ``LNAN`` first, because through the boost M1 adds a susceptance of its own and the budget is for the devices' capacitance. A contribution is the drop when its coupling MIM is cut to 1 um by 1 um. R_S's own capacitance comes from the rppd model's area and perimeter terms. The MIM bottom plate and the route are still printed as allowances of 20 fF and 30 fF, although the layout estimate (``doc/layout.rst``) has replaced them. The run of 2026-12-23 on today's schematic gave:

.. list-table:: Capacitance at ``RFIN``, aimed at 350 fF and at most 440 fF
   :header-rows: 1

   * - contribution
     - fF
   * - M2 branch: coupling MIM, M2's gate with its Miller part, bias resistor
     - 312.6
   * - M1's source, its row-end dummies ``XMD1`` and the rest of the simulated node
     - 114.3
   * - R_S, one end
     - 1.4
   * - simulated total
     - 428.3
   * - coupling MIM bottom plate and route, allowances
     - 50
   * - total with the allowances
     - 478.3
   * - effective value with the boost in place, not in the budget
     - 57.7

.. list-table:: Capacitance on each LNA output beyond the LNA's own devices, budget 100 fF
   :header-rows: 1

   * - contribution
     - ``LNAP`` fF
     - ``LNAN`` fF
   * - mixer through Crf, switches off
     - 22.8
     - 22.8
   * - Crf bottom plate, allowance
     - 20
     - 20
   * - route, allowance
     - 30
     - 30
   * - total
     - 72.8
     - 72.8
   * - the LNA's own devices, outside the budget
     - 40.1
     - 28.9

The schematic alone now holds 428.3 fF at ``RFIN``, M1's row-end dummies included, which leaves 11.7 fF under the 440 fF limit for the layout. The allowances would take the node to 478.3 fF, but they put a MIM bottom plate on ``RFIN``, while the kit's LVS deck puts the coupling MIM's Metal5 plate on its second node, ``G2``. What the drawn layout adds at ``RFIN`` is priced by the layout estimate in ``doc/layout.rst``. With the boost in place the susceptance at ``RFIN`` largely cancels at 4 GHz, so the node behaves as 57.7 fF. On the schematic before the layout estimate this cancellation gave S11 about 1 dB over the plain stage at the worst corner (attempts 7 and 9). The value on ``LNAN`` for the LNA's own devices is an effective one, because CB ties the node to M1's gate.

``make caps`` also gives each node's rate: the fall of the worst gain over the 20 judged points per fF added at that node alone (20 fF, ``ac`` with the fitted termination). The run of 2026-12-23 on today's schematic gave 0.0345 dB/fF at ``LNAP``, 0.0328 at ``RFP``, 0.0190 at ``G1``, 0.0187 at ``LNAN``, 0.0177 at ``RFN``, 0.0019 at ``G2`` and none at ``RFIN``, every worst point at ss, wcs, 0 °C, 1.08 V, from 16.54 dB with no capacitance added. ``doc/layout.rst`` uses them.
