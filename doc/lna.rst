Balun LNA
=========

The LNA is the noise-cancelling balun of "Contribution to the design of CSS-UWB receiver for medical applications in the WBAN network" (chapter 2, section 4.3), redrawn for 1.2 V. M1 is the common-gate stage, with its source at ``RFIN`` and its DC current returned to VSS through the rppd resistor R_S. M2 is the common-source stage, AC-coupled from ``RFIN`` through a MIM capacitor and biased through a 20 kOhm rppd resistor. M2 is scaled n = 1.5 times M1, and its load is scaled to match. Each load is an rppd resistor in series with a triode PMOS whose gate is ``VB2``.

.. list-table:: Devices of ``balun_lna.sch``
   :header-rows: 1

   * - device
     - size
     - role
   * - M1
     - sg13_lv_nmos, 80 um / 0.13 um, 32 fingers
     - common gate
   * - M2
     - sg13_lv_nmos, 120 um / 0.13 um, 48 fingers
     - common source
   * - R_S (``XRS``)
     - rppd 4 um by 2.8 um, 199 Ohm at tt
     - return of M1's current, sets the input level
   * - R3, R4
     - rppd 2 um by 2.4 um and 3 um by 2.4 um, 345 and 230 Ohm at tt
     - resistive part of each load
   * - M3, M4
     - sg13_lv_pmos, 80 um and 120 um / 0.13 um
     - triode part of each load, gate at ``VB2``
   * - ``XCC``
     - cap_cmim 45 um by 45 um, about 3 pF
     - coupling to M2's gate
   * - ``XRG``
     - rppd 0.5 um by 40 um, about 21 kOhm
     - M2's gate bias from ``VBCS``

Equations
---------

``lizard/sizing/lna.py`` holds the thesis's forms: A_CG of equation 2.18 (2.22 without gmb and capacitance), A_CS of 2.23, A_LNA of 2.24 and Z_inCG of 2.32 and 2.34. The converted text of 2.30 to 2.33 drops a factor 1/r_o1 on the middle term, and the code keeps it, because 2.34 follows only with it. The text before 2.19 also prints r_o3 where 2.23 has r_o4.

For the drawn circuit the module generalises them. The load resistance r_o3 becomes R3 + 1/gds3, and r_o4 becomes R4 + 1/gds4. Z_in is Z_inCG in parallel with R_S. M2 may be n times M1 with its load n times smaller, so the cancellation condition is gm2·R4 = gm1·R3 and the gain is A_CG + |A_CS|. With n = 1, R_S open and no coupling loss, the generalised forms reproduce 2.18, 2.23 and 2.34 exactly, which a test checks. M2's gate sees ``RFIN`` through the coupling capacitor, which forms a divider with M2's gate and Miller capacitance. The CS term is multiplied by that divider's ratio, V(G2)/V(RFIN), which the bench reads from the same run.

``make lna-check`` runs ``benches/lna_op.py`` at three corners. It reads gm, gmb and gds of M1 to M4 and the resistances of R3, R4 and R_S from a schematic ``.op``. It then compares the equations with the simulated input impedance and differential gain at 100 MHz, where every capacitance except the coupling one is negligible. Agreement within 15 % passes. The run of 2026-12-22 gave:

.. list-table:: Equations against the schematic
   :header-rows: 1

   * - corner
     - Z_in simulated, calculated
     - error
     - gain simulated, calculated
     - error
     - V(G2)/V(RFIN)
   * - tt, typ, 27 °C, 1.2 V
     - 60.37, 59.70 Ohm
     - 1.12 %
     - 8.924, 9.158
     - 2.62 %
     - 0.89
   * - ss, wcs, 85 °C, 1.08 V
     - 70.48, 70.02 Ohm
     - 0.66 %
     - 8.408, 8.600
     - 2.28 %
     - 0.89
   * - ff, bcs, 85 °C, 1.2 V
     - 66.47, 66.10 Ohm
     - 0.57 %
     - 7.582, 7.739
     - 2.07 %
     - 0.89

Without the coupling ratio the equations read about 8 % above the simulated gain at tt. The first schematic decoupled ``VB1`` with 2 pF, and M1's gate then followed ``RFIN`` by 10 % above 30 MHz, which cost a tenth of gm1. ``VB1`` is now decoupled with 7.4 pF.

Capacitance budgets
-------------------

``make caps`` runs ``benches/node_caps.py``. It reads the capacitance at a node of the schematic at 4 GHz from the imaginary part of its admittance, with an AC current source on the node, at tt, 27 °C and 1.2 V. A contribution is the drop when its coupling MIM is cut to 1 um by 1 um. R_S's own capacitance comes from the rppd model's area and perimeter terms. The MIM bottom plate and the route are allowances, 20 fF and 30 fF, until the layout is extracted. The run of 2026-12-22 gave:

.. list-table:: Capacitance at ``RFIN``, aimed at 350 fF and at most 440 fF
   :header-rows: 1

   * - contribution
     - fF
   * - M2 branch: coupling MIM, M2's gate with its Miller part, bias resistor
     - 276.4
   * - M1's source and the rest of the simulated node
     - 172.3
   * - R_S, one end
     - 0.9
   * - simulated total
     - 449.5
   * - coupling MIM bottom plate, allowance
     - 20
   * - route, allowance
     - 30
   * - total
     - 499.5

.. list-table:: Capacitance on each LNA output beyond the LNA's own devices, budget 100 fF
   :header-rows: 1

   * - contribution
     - ``LNAP`` fF
     - ``LNAN`` fF
   * - mixer through Crf, switches off
     - 41.1
     - 41.1
   * - Crf bottom plate, allowance
     - 20
     - 20
   * - route, allowance
     - 30
     - 30
   * - total
     - 91.1
     - 91.1
   * - the LNA's own devices, outside the budget
     - 63.7
     - 120.8

The ``RFIN`` budget is not met. The schematic alone holds 449.5 fF, above the 440 fF limit before any layout, and with the allowances the node reaches 499.5 fF. M2's gate with its Miller part is the largest term, so the next step is a smaller n or a gm-boosted CG stage, which needs about half of M1's width for the same match. The quick ``.ac`` at tt already reads S11 of -10.4 dB at 5 GHz. The output budgets hold with the switches off, and the switching mixer's load is the subject of the ``ac`` bench.
