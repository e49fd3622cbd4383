Bias of the receiver front end
==============================

Every current in ``rx_frontend`` comes from one constant-gm reference, a beta multiplier whose K device (``XMN2``, four times ``XMN1``) stands on the rppd resistor ``XRREF``. It gives 23.9 uA at tt, 27 °C and 1.2 V. PMOS mirrors of twice that current feed the replicas of M1 and M2, NMOS mirrors of twice that current sink the load copy and the R_L branch, and a PMOS mirror of the same current biases the OTA's tail.

.. list-table:: Bias nodes
   :header-rows: 1

   * - node
     - set by
     - drives
   * - ``VB1``
     - a one-finger replica of M1 (1/32 of its width) standing on 32 times R_S and fed with 48 uA
     - M1's gate, decoupled by 7.4 pF
   * - ``VBCS``
     - a diode-connected replica of M2, 2.8 um wide
     - M2's gate through a 20 kOhm rppd resistor
   * - ``VB2``
     - the replica loop
     - the gates of M3 and M4, decoupled to ``VDD`` by 2 pF
   * - ``VB``
     - an rppd divider of 200 squares to 50 squares
     - the IF outputs and the RF side of the switches, about 0.3 V

M1 is driven by a voltage, so a change of its width changes its current and its transconductance together. The replica's source resistor is 32 times R_S, so M1's source, which is ``RFIN``, sits at the replica's source level (0.27 V at tt).

Replica loop
------------

The loop holds the DC resistance of a copy of the load, not its drop. The copy is one finger of M3 in series with an rppd of 32 times R3, and an NMOS mirror sinks 48 uA through it. A second branch sinks the same current through R_L, an rppd of 1.22 times the copy's resistor. The OTA compares the two branches and drives ``VB2`` until the copy's drop equals the drop across R_L, so the PMOS in the copy carries the difference, about a fifth of the load. Both branches pass through an equal rppd (``XRXC``, ``XRXR``) below their comparison nodes. This lowers the OTA's input level by about 0.15 V so that its PMOS input pair keeps its tail in saturation at 1.08 V.

The OTA is a five-transistor stage with a PMOS input pair (16 um / 1 um) and an NMOS mirror (8 um / 2 um). Its output floor and ceiling are taken as the lowest and highest output at which its DC gain is at least half its peak. They are measured with the OTA alone at the tail bias and input level that it sees in the loop at each point. The loop is broken at the OTA's positive input by a 1 MH inductor, and a 1 F capacitor drives that input from the AC source, which leaves the DC point unchanged.

``PD`` high turns the reference off through ``XMCN`` and ``XMCP``, pulls ``VB1`` and ``VBCS`` to VSS, pulls ``VB2`` to VDD inside the OTA and opens the VB divider. The start-up branch pulls the reference's PMOS gate down only while ``NB`` is low, and it is gated by ``PD`` at both its pull-up and its pull-down. A test runs the ``dc`` bench on a copy whose start-up ignores ``PD`` and checks that it draws more than 2 uA, which is finding DR9.

Sweep
-----

You run the sweep with ``make sweep``, which calls ``python3 benches/bias_sweep.py`` on ``build/netlists/rx_frontend.spice``. It simulates 135 points: the five MOS corners, the typ, bcs and wcs corners of rppd and MIM together, 0, 27 and 85 °C and 1.08, 1.2 and 1.32 V. Every point has the real loads, R_S and the first-cut mixer. It writes ``build/sweep/bias_sweep.csv`` and ``bias_sweep.md``, and takes about 30 s on two cores. The figures below come from the run of 2026-12-22 on the schematic as committed with this document.

.. list-table:: Supply current at 1.2 V, mA
   :header-rows: 1

   * - MOS corner
     - passives
     - 0 °C
     - 27 °C
     - 85 °C
   * - tt
     - typ
     - 3.388
     - 3.680
     - 4.307
   * - tt
     - bcs
     - 3.841
     - 4.170
     - 4.848
   * - tt
     - wcs
     - 3.027
     - 3.289
     - 3.862
   * - ss
     - wcs
     - 2.876
     - 3.134
     - 3.689
   * - ff
     - typ
     - 3.543
     - 3.842
     - 4.493
   * - ff
     - bcs
     - 4.011
     - 4.349
     - 5.064
   * - sf
     - typ
     - 3.378
     - 3.670
     - 4.283
   * - fs
     - typ
     - 3.395
     - 3.688
     - 4.326

The worst-to-typical ratio is 5.064 / 3.680 = 1.376, at ff, bcs, 85 °C. The tt budget is therefore 6 / 1.376 = 4.36 mA, and the drawn block uses 3.68 mA of it. The highest current anywhere is 5.49 mA at ff, bcs, 85 °C and 1.32 V.

.. list-table:: Named points
   :header-rows: 1

   * - point
     - Iref uA
     - I1 mA
     - I2 mA
     - gm1 + gmb1 mS
     - input V
     - M1 VDS - VDSAT V
     - load 3 V/I, ss Ohm
     - PMOS share
     - PMOS ss / V/I
     - VB2 V
     - above floor V
     - below ceiling V
     - PM deg
   * - tt, typ, 27 °C, 1.2 V
     - 23.93
     - 1.339
     - 2.067
     - 16.12
     - 0.266
     - 0.205
     - 407.9, 424.1
     - 0.186
     - 1.26
     - 0.428
     - 0.268
     - 0.369
     - 91.5
   * - ff, bcs, 85 °C, 1.2 V
     - 34.85
     - 1.819
     - 2.859
     - 17.69
     - 0.331
     - -0.027
     - 369.3, 384.7
     - 0.180
     - 1.28
     - 0.481
     - 0.281
     - 0.095
     - 94.3
   * - ss, wcs, 85 °C, 1.08 V
     - 23.64
     - 1.167
     - 1.859
     - 13.92
     - 0.255
     - 0.110
     - 452.2, 471.7
     - 0.198
     - 1.26
     - 0.277
     - 0.095
     - 0.386
     - 91.9
   * - ss, typ, 0 °C, 1.08 V
     - 19.48
     - 1.065
     - 1.617
     - 14.47
     - 0.212
     - 0.270
     - 413.5, 429.6
     - 0.198
     - 1.23
     - 0.253
     - 0.122
     - 0.593
     - 90.7
   * - ss, typ, 85 °C, 1.08 V
     - 26.90
     - 1.271
     - 2.084
     - 14.71
     - 0.254
     - 0.107
     - 415.0, 431.4
     - 0.196
     - 1.24
     - 0.253
     - 0.065
     - 0.397
     - 92.7
   * - fs, typ, 0 °C, 1.08 V
     - 20.08
     - 1.124
     - 1.732
     - 14.79
     - 0.223
     - 0.226
     - 410.8, 426.4
     - 0.192
     - 1.24
     - 0.283
     - 0.147
     - 0.524
     - 90.8
   * - fs, typ, 85 °C, 1.08 V
     - 27.52
     - 1.394
     - 2.204
     - 15.32
     - 0.279
     - 0.018
     - 413.0, 430.4
     - 0.195
     - 1.26
     - 0.285
     - 0.098
     - 0.326
     - 93.5
   * - sf, typ, 0 °C, 1.32 V
     - 23.03
     - 1.323
     - 2.073
     - 16.42
     - 0.263
     - 0.355
     - 404.1, 419.2
     - 0.178
     - 1.25
     - 0.576
     - 0.426
     - 0.336
     - 90.8

The PMOS share is the PMOS's small-signal resistance over the whole load's, and "PMOS ss / V/I" is its small-signal resistance over its own DC V/I. Over all 135 points the sweep gives:

.. list-table:: Extremes of the sweep
   :header-rows: 1

   * - figure
     - value
     - at
   * - highest PMOS share, loads 3 and 4
     - 0.200, 0.207
     - ss, wcs, 27 °C, 1.08 V and ss, bcs, 85 °C, 1.08 V
   * - highest PMOS small-signal over V/I, loads 3 and 4
     - 1.32, 1.36
     - sf, wcs, 85 °C, 1.32 V
   * - highest VSD of M3 and M4 at ss, 85 °C, 1.08 V
     - 0.087 V, 0.102 V
     - wcs and bcs passives
   * - lowest VB2 above the OTA floor
     - 0.032 V
     - ss, bcs, 85 °C, 1.08 V (floor 0.195 V)
   * - lowest VB2 below the OTA ceiling
     - 0.030 V
     - ff, wcs, 85 °C, 1.32 V
   * - top of VB2's range, sf, 0 °C, 1.32 V
     - 0.551 to 0.597 V, 0.33 to 0.35 V below the ceiling
     - all three passive corners
   * - lowest loop phase margin
     - 89.8°
     - ss, wcs, 0 °C, 1.2 V, at 3.2 MHz
   * - loop gain at 10 Hz
     - 6.5 to 14.0
     - 
   * - gm1 + gmb1
     - 13.42 to 19.0 mS
     - ss, wcs, 0 °C, 1.08 V and ff, bcs, 85 °C, 1.32 V
   * - input level
     - 0.207 to 0.360 V
     - 
   * - VB
     - 0.276 to 0.339 V
     - 

At ss, 85 °C and 1.08 V, M1 stays in saturation with 0.107 to 0.110 V to spare, the loads stay deep in triode (VSD at most 0.102 V, small-signal resistance at most 1.26 times the V/I) and VB2 stays 32 to 95 mV above the OTA's floor of 0.18 to 0.20 V. At ss and fs at 0 °C the margin above the floor is at least 93 mV. At the top of its range (sf, 0 °C, 1.32 V), VB2 reaches 0.60 V with 0.33 V left below the ceiling.

The loop gain is low, 6.5 at worst, because the triode PMOS is a weak actuator: a change of VB2 moves the copy's drop only by VSD over the overdrive. The copy's drop is about 0.5 V, so the OTA's systematic offset of a few millivolts moves the held load resistance by about 1 %.

M1 leaves saturation at five points, all at ff and 85 °C: by 27 mV at ff, bcs, 85 °C and 1.2 V, by 26 mV at 1.08 V, and by 2 to 18 mV with the typ and wcs passives. There the constant-gm reference raises I1 to 1.6 to 1.8 mA, and I1·(R_S + R_load) leaves 0.20 V for VDS1 against a saturation voltage of 0.23 V. This is a listed miss of ``tests/test_rx_frontend.py::test_m1_saturated_everywhere``, which is marked as an expected failure, and the ``lna_gain`` and ``s11`` rows must show whether it costs gain at ff, 85 °C.

Choice of reference
-------------------

``make reference-study`` (``python3 benches/reference_study.py``) repeats the sweep with the drawn reference and with two ideal references in its place, which bound what a real one could do. The ideal ones replace the K device, so the reference's PMOS diode carries either a fixed 23.93 uA or 0.4 V over an rppd of 64 um by 1 um. Neither is part of the block. The run of 2026-12-22 gave:

.. list-table:: Reference study over 135 points
   :header-rows: 1

   * - reference
     - tt mA
     - worst at 1.2 V mA
     - ratio
     - lowest M1 VDS - VDSAT V
     - gm1 + gmb1 mS
     - lowest CG gain
     - Z_in Ohm at low frequency
   * - constant-gm, drawn
     - 3.680
     - 5.064
     - 1.376
     - -0.027
     - 13.42 to 19.00
     - 3.61
     - 51.8 to 76.0
   * - fixed current, ideal
     - 3.696
     - 3.912
     - 1.058
     - 0.020
     - 13.95 to 17.11
     - 4.20
     - 52.6 to 73.4
   * - voltage over rppd, ideal voltage
     - 3.730
     - 4.228
     - 1.133
     - 0.073
     - 13.60 to 18.42
     - 4.23
     - 51.3 to 71.2

The constant-gm reference is kept for this release. It is the only one of the three that is drawn from real devices, it meets ``active_current`` with 0.94 mA to spare, and it holds gm1 + gmb1 against temperature at typical process (15.57, 16.12 and 16.47 mS at 0, 27 and 85 °C and 1.2 V, while I1 rises from 1.23 to 1.56 mA). The study shows its cost: it raises the current 1.38 times at ff, bcs, 85 °C, which pushes M1 out of saturation there and lowers the low-frequency CG gain to 3.61 against 4.2 for either ideal bound. A reference that holds I·R instead, such as a bandgap voltage over an rppd, would keep M1 saturated at every point, but it needs a bandgap core that starts at 1.08 V and 0 °C, where the VBE of an HBT and a PMOS drop take about 1.0 V. That core was not designed. If the ``lna_gain`` row misses at ff, 85 °C, that reference is the next step.
