Bias of the receiver front end
==============================

Every current in ``rx_frontend`` comes from one constant-gm reference, a beta multiplier whose K device (``XMN2``, four times ``XMN1``) stands on the rppd resistor ``XRREF``. It gives 23.9 uA at tt, 27 °C and 1.2 V. PMOS mirrors of twice that current feed the replicas of M1 and M2, NMOS mirrors of twice that current sink the load copy and the R_L branch, and a PMOS mirror of the same current biases the OTA's tail.

.. list-table:: Bias nodes
   :header-rows: 1

   * - node
     - set by
     - drives
   * - ``VB1``
     - ``XM1R``, one finger of 2.5 um (1/16 of M1's width), standing on 16 times R_S and fed with 48 uA
     - M1's gate through a 21 kOhm rppd resistor, decoupled by 7.4 pF; the gate's signal comes from ``LNAN`` (gm boost)
   * - ``VBCS``
     - a diode-connected replica of M2, 2.8 um wide
     - M2's gate through a 20 kOhm rppd resistor
   * - ``VB2``
     - the replica loop
     - the gates of M3 and M4, decoupled to ``VDD`` by 2 pF
   * - ``VB``
     - an rppd divider of 200 squares to 50 squares
     - the IF outputs and the RF side of the switches, about 0.3 V

M1 is driven by a voltage, so a change of its width changes its current and its transconductance together. The replica's source resistor is 16 times R_S, so M1's source, which is ``RFIN``, sits near the replica's source level, at 0.277 V at tt. The replica is still 1/16 of M1's width, but it is one finger of 2.5 um while M1 is drawn in 8 fingers of 5 um, so the two no longer share a finger width. At the same ``VB1`` M1's 5 um fingers carry more current than the 2.5 um fingers of the schematic before the layout estimate: 0.728 mA at tt against 0.702 mA (``make sweep`` of 2026-12-23 and 2026-12-22).

Replica loop
------------

The loop holds the DC resistance of a copy of the load, not its drop. The copy is one finger of M3 (1/16 of it) in series with an rppd of 16 times R3, and an NMOS mirror sinks 48 uA through it. A second branch sinks the same current through R_L, an rppd of 1.27 times the copy's resistor. The OTA compares the two branches and drives ``VB2`` until the copy's drop equals the drop across R_L, so the PMOS in the copy carries the difference, about a fifth of the load. Both branches pass through an equal rppd (``XRXC``, ``XRXR``) below their comparison nodes. This lowers the OTA's input level by about 0.15 V so that its PMOS input pair keeps its tail in saturation at 1.08 V.

The OTA is a five-transistor stage with a PMOS input pair (16 um / 1 um) and an NMOS mirror (8 um / 2 um). Its output floor and ceiling are taken as the lowest and highest output at which its DC gain is at least half its peak. They are measured with the OTA alone at the tail bias and input level that it sees in the loop at each point. The loop is broken at the OTA's positive input by a 1 MH inductor, and a 1 F capacitor drives that input from the AC source, which leaves the DC point unchanged.

``PD`` high turns the reference off through ``XMCN`` and ``XMCP``, pulls ``VB1`` and ``VBCS`` to VSS, pulls ``VB2`` to VDD inside the OTA and opens the VB divider. The start-up branch pulls the reference's PMOS gate down only while ``NB`` is low, and it is gated by ``PD`` at both its pull-up and its pull-down. A test runs the ``dc`` bench on a copy whose start-up ignores ``PD`` and checks that it draws more than 2 uA, which is finding DR9.

Sweep
-----

You run the sweep with ``make sweep``, which calls ``python3 studies/bias_sweep.py`` on ``build/netlists/rx_frontend.spice``. It simulates 135 points: the five MOS corners, the typ, bcs and wcs corners of rppd and MIM together, 0, 27 and 85 °C and 1.08, 1.2 and 1.32 V. Every point has the real loads, R_S and the mixer with its switches off. It writes ``build/sweep/bias_sweep.csv`` and ``bias_sweep.md``, and takes about 45 s on two cores. The figures below come from the run of 2026-12-23 on the schematic as committed with this document.

.. list-table:: Supply current at 1.2 V, mA
   :header-rows: 1

   * - MOS corner
     - passives
     - 0 °C
     - 27 °C
     - 85 °C
   * - tt
     - typ
     - 3.391
     - 3.660
     - 4.237
   * - tt
     - bcs
     - 3.845
     - 4.150
     - 4.785
   * - tt
     - wcs
     - 3.029
     - 3.270
     - 3.792
   * - ss
     - wcs
     - 2.900
     - 3.140
     - 3.655
   * - ff
     - typ
     - 3.528
     - 3.801
     - 4.391
   * - ff
     - bcs
     - 3.995
     - 4.304
     - 4.958
   * - sf
     - typ
     - 3.391
     - 3.661
     - 4.233
   * - fs
     - typ
     - 3.392
     - 3.661
     - 4.244

The worst-to-typical ratio is 4.958 / 3.660 = 1.355, at ff, bcs, 85 °C. The tt budget is therefore 6 / 1.355 = 4.43 mA, and the drawn block uses 3.66 mA of it. The highest current anywhere is 5.37 mA at ff, bcs, 85 °C and 1.32 V.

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
     - 0.728
     - 2.657
     - 8.62
     - 0.277
     - 0.246
     - 679.7, 717.7
     - 0.231
     - 1.30
     - 0.427
     - 0.267
     - 0.422
     - 89.9
   * - ff, bcs, 85 °C, 1.2 V
     - 34.85
     - 0.991
     - 3.579
     - 9.73
     - 0.344
     - 0.024
     - 615.1, 653.3
     - 0.229
     - 1.34
     - 0.483
     - 0.281
     - 0.152
     - 91.1
   * - ss, wcs, 85 °C, 1.08 V
     - 23.64
     - 0.634
     - 2.393
     - 7.44
     - 0.267
     - 0.145
     - 757.8, 802.4
     - 0.242
     - 1.30
     - 0.274
     - 0.092
     - 0.440
     - 90.3
   * - ss, typ, 0 °C, 1.08 V
     - 19.48
     - 0.584
     - 2.131
     - 7.79
     - 0.221
     - 0.297
     - 689.3, 726.2
     - 0.242
     - 1.27
     - 0.250
     - 0.124
     - 0.635
     - 91.0
   * - ss, typ, 85 °C, 1.08 V
     - 26.90
     - 0.693
     - 2.680
     - 7.88
     - 0.266
     - 0.143
     - 693.2, 730.5
     - 0.239
     - 1.27
     - 0.250
     - 0.062
     - 0.452
     - 90.9
   * - fs, typ, 0 °C, 1.08 V
     - 20.08
     - 0.613
     - 2.241
     - 7.94
     - 0.232
     - 0.259
     - 684.1, 720.1
     - 0.235
     - 1.27
     - 0.281
     - 0.149
     - 0.568
     - 90.3
   * - fs, typ, 85 °C, 1.08 V
     - 27.52
     - 0.758
     - 2.786
     - 8.28
     - 0.291
     - 0.060
     - 689.9, 730.0
     - 0.239
     - 1.30
     - 0.283
     - 0.095
     - 0.380
     - 91.3
   * - sf, typ, 0 °C, 1.32 V
     - 23.03
     - 0.720
     - 2.690
     - 8.79
     - 0.273
     - 0.394
     - 671.9, 707.9
     - 0.222
     - 1.30
     - 0.576
     - 0.426
     - 0.389
     - 89.4
   * - ff, bcs, 85 °C, 1.08 V
     - 33.07
     - 0.876
     - 3.265
     - 9.02
     - 0.304
     - 0.018
     - 617.7, 653.1
     - 0.229
     - 1.31
     - 0.376
     - 0.180
     - 0.194
     - 91.8

The PMOS share is the PMOS's small-signal resistance over the whole load's, and "PMOS ss / V/I" is its small-signal resistance over its own DC V/I. Over all 135 points the sweep gives:

.. list-table:: Extremes of the sweep
   :header-rows: 1

   * - figure
     - value
     - at
   * - highest PMOS share, loads 3 and 4
     - 0.245, 0.156
     - ss, wcs, 27 °C, 1.08 V and ss, bcs, 85 °C, 1.08 V
   * - highest PMOS small-signal over V/I, loads 3 and 4
     - 1.39, 1.32
     - ff, wcs, 85 °C, 1.32 V
   * - highest VSD of M3 and M4 at ss, 85 °C, 1.08 V
     - 0.095 V, 0.095 V
     - bcs passives
   * - lowest VB2 above the OTA floor
     - 0.027 V
     - ss, bcs, 85 °C, 1.08 V (floor 0.194 V)
   * - lowest VB2 below the OTA ceiling
     - 0.092 V
     - ff, wcs, 85 °C, 1.32 V
   * - top of VB2's range, sf, 0 °C, 1.32 V
     - 0.551 to 0.597 V, 0.38 to 0.40 V below the ceiling
     - all three passive corners
   * - lowest loop phase margin
     - 88.8°
     - ss, wcs, 0 °C, 1.32 V, at 3.5 MHz
   * - loop gain at 10 Hz
     - 7.6 to 15.7
     -
   * - gm1 + gmb1
     - 7.22 to 10.34 mS
     - ss, wcs, 0 °C, 1.08 V and ff, bcs, 85 °C, 1.32 V
   * - input level
     - 0.217 to 0.373 V
     -
   * - VB
     - 0.276 to 0.339 V
     -
   * - lowest M1 and M2 VDS - VDSAT
     - 0.018 V, 0.075 V
     - ff, bcs, 85 °C, 1.08 V

gm1 + gmb1 is M1's own. The gm boost multiplies it by 1 - V(G1)/V(RFIN) at the input, so the match is set by the product (see the LNA notes).

At ss, 85 °C and 1.08 V, M1 stays in saturation with 0.142 to 0.145 V to spare, the loads stay deep in triode (VSD at most 0.095 V, small-signal resistance at most 1.30 times the V/I) and VB2 stays 27 to 92 mV above the OTA's floor of 0.18 to 0.19 V. At ss and fs at 0 °C the margin above the floor is at least 95 mV. At the top of its range (sf, 0 °C, 1.32 V), VB2 reaches 0.60 V with 0.38 V left below the ceiling.

The loop gain is low, 7.6 at worst, because the triode PMOS is a weak actuator: a change of VB2 moves the copy's drop only by VSD over the overdrive. The copy's drop is about 0.5 V, so the OTA's systematic offset of a few millivolts moves the held load resistance by about 1 %.

M1 stays in saturation at every point. The least margin is 18 mV at ff, bcs, 85 °C and 1.08 V, where the constant-gm reference raises I1 to 0.876 mA. It was 44 mV at 0.85 mA on the schematic before the layout estimate (``make sweep``, 2026-12-22). The 5 um fingers carry more current at the same ``VB1``, and the extra current drops more across the load and R_S. In the plain CG stage of the previous issue M1 carried twice the current through a load of half the resistance, and it left saturation by up to 27 mV at ff and 85 °C. The boosted stage drops the same voltage across its load at half the current, and R_S doubles with M1's input level held, so the margin comes from the load's lower share of the headroom. ``tests/test_rx_frontend.py::test_m1_saturated_everywhere`` now passes.

Choice of reference
-------------------

``make reference-study`` (``python3 studies/reference_study.py``) repeats the sweep with the drawn reference and with two ideal references in its place, which bound what a real one could do. The ideal ones replace the K device, so the reference's PMOS diode carries either a fixed 23.93 uA or 0.4 V over an rppd of 64 um by 1 um. Neither is part of the block. The run of 2026-12-23 gave:

.. list-table:: Reference study over 135 points
   :header-rows: 1

   * - reference
     - tt mA
     - worst at 1.2 V mA
     - ratio
     - lowest M1 VDS - VDSAT V
     - gm1 + gmb1 mS
     - lowest CG gain, M1 alone
     - Z_in Ohm at low frequency, M1 alone
   * - constant-gm, drawn
     - 3.660
     - 4.958
     - 1.355
     - 0.018
     - 7.22 to 10.34
     - 3.85
     - 94.3 to 131.5
   * - fixed current, ideal
     - 3.675
     - 3.876
     - 1.055
     - 0.063
     - 7.47 to 9.16
     - 4.00
     - 96.1 to 129.7
   * - voltage over rppd, ideal voltage
     - 3.707
     - 4.175
     - 1.126
     - 0.114
     - 7.27 to 9.85
     - 4.07
     - 93.5 to 129.1

The CG gain and Z_in columns are those of M1 alone, from its gm, gds, load and R_S, without the gm boost, which multiplies gm1 by about 4 at low frequency. They compare the references with each other, not with 50 Ohm.

The constant-gm reference is kept for this release. It is the only one of the three that is drawn from real devices, it meets ``active_current`` with 1.04 mA to spare (``signoff run signoff/rx_frontend.toml``, 2026-12-23), and it holds gm1 + gmb1 against temperature at typical process (8.34, 8.62 and 8.87 mS at 0, 27 and 85 °C and 1.2 V, while I1 rises from 0.67 to 0.85 mA, ``make sweep``). The study shows its cost: it raises the current 1.355 times at ff, bcs, 85 °C, where M1 keeps 18 mV of saturation margin against 63 and 114 mV for the ideal bounds. A reference that holds I·R instead, such as a bandgap voltage over an rppd, needs a bandgap core that starts at 1.08 V and 0 °C, where the VBE of an HBT and a PMOS drop take about 1.0 V. That core was not designed, and the rows do not need it.
