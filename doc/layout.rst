Layout
======

The receiver front end will be drawn as three cells, ``balun_lna``, ``passive_mixer`` and ``lna_bias``, placed and routed in the top cell ``rx_frontend``. Seven nodes carry the gain margin: ``RFIN``, M1's gate ``G1``, M2's gate ``G2``, the LNA outputs ``LNAP`` and ``LNAN``, and the mixer inputs after the coupling capacitors, ``RFP`` and ``RFN``. The drawn block adds more to these nodes than its wires, because MIM plates, dummy fingers and the devices' own wiring come with every cell. Before any cell is drawn, the layout estimate below measures what the layout will add to each node and runs the rows with it.

Layout estimate
---------------

The estimate adds up, for each of the seven nodes, the capacitance that the drawn block will put there beyond the schematic's devices. Each part comes from a named source.

.. list-table:: Parts of the estimate
   :header-rows: 1

   * - part
     - source
   * - MIM bottom plate
     - the Metal5 plate, which encloses the MIM by 0.6 um (MIM.c), priced with the Metal5 area and perimeter coefficients of the nominal variant of the kit's Magic extraction rules (7.136 aF/um² and 27.527 aF/um). The kit's LVS deck connects the second terminal of ``cap_cmim`` to Metal5, so the plate faces the instance's second node. The capacitance between a MIM's own two plates is left out, because it only adds to the MIM's value.
   * - M1 and M2 wiring
     - the wiring capacitors of an extracted pair of the device's width and finger count that the floorplan names (``pair_lna_m1_w5`` is two devices of 4 fingers of 5 um, M1's 40 um, and ``pair_lna_m2`` two of 24 fingers of 2.5 um, M2's 120 um), with the two drains and the two gates of each pair joined into one node. A pair draws a track for each drain and each gate, so this is an upper figure for a single device of the same size.
   * - quad wiring
     - the wiring capacitors on ``RFP`` and ``RFN`` of the extracted quad that the floorplan names, once for the I quad and once for the Q quad. The quad draws an even finger count, so a schematic switch of an odd count is priced with the nearest quad it can draw (the first sizing's 10 um switch in 5 fingers of 2 um with 4 fingers of 2.5 um).
   * - devices beyond the schematic's
     - the extracted cell's devices against the schematic's devices they stand for (with the schematic's dummies of that cell, where it holds them), both simulated by ngspice with every terminal at the block's operating level at ss, wcs, 0 °C and 1.08 V, the worst gain point. The difference holds the dummy fingers on the node that the schematic lacks, the finger split and the drawn diffusion areas.
   * - routes
     - the extracted route cells per um, ``diff_route_bare`` (Metal3 pair, 100 um), ``diff_route_m2`` (the same over a Metal2 shield) and ``diff_route_spaced`` (the bare pair spaced 2 um), times the length that the floorplan gives. Two nets that swing in antiphase count their coupling twice. A single net counts one net of the pair with its partner at AC ground.

Couplings between a cell's nets (a drain to its gate, a switch's RF wire to its IF wire) are counted as if the other net were at AC ground. The device parts are taken at one point and added at every point as fixed capacitors. Note that the extracted dummy fingers carry ``as=0``, so the kit's MOS wrapper recomputes their diffusion areas from its defaults (``../shared/sg13g2-notes.md``). The device parts therefore hold what post-layout simulation will show, which is more than is drawn. On ``switch_quad`` each dummy finger simulates as 4.2 fF on its RF net at ss, wcs, 0 °C (the one-finger run of ``tests/test_estimate.py``).

Running it
~~~~~~~~~~

You run the estimate with ``make estimate``. It draws the layouts and netlists, extracts every cell that the floorplan names with ``signoff extract signoff/prims.toml``, and runs ``studies/layout_estimate.py``. The script writes the per-node table, adds each node's total as a grounded capacitor inside the subcircuit that holds the node, in a copy of ``build/netlists/rx_frontend.spice``, and runs ``ac`` and ``noise`` at the 20 judged points (five corners, 0 and 85 °C, 1.08 and 1.32 V) and ``tran`` at the worst gain point, on the schematic and on the copy. It prints each row's worst figure and its point for both. The results go into ``build/estimate/``: ``estimate.md``, ``estimate.spice``, the run folders and ``rx_frontend.toml``, a copy of the sign-off configuration that points at ``estimate.spice``. With that copy you can run any bench on the estimate, for example ``signoff sim build/estimate/rx_frontend.toml tran --schematic --samples 40 --corner tt``. ``JOBS=N`` sets how many ngspice runs go at once, each on one thread. The whole run takes about 25 s with three jobs.

The floorplan is an input, a file of ``studies/floorplans/``, so that a placement can be tried without new code. ``make estimate`` reads ``block.toml``, the floorplan of today's sizing. ``make estimate ESTIMATE='--floorplan studies/floorplans/first.toml'`` reads another, ``ESTIMATE='--cell quad=switch_quad_vss'`` swaps one cell for the run without editing the file, and ``--out`` sends the run to another folder.

.. list-table:: Floorplan inputs
   :header-rows: 1

   * - key
     - meaning
   * - ``cells.m1``, ``cells.m2``
     - extracted cells that stand for M1 and M2
   * - ``cells.quad``
     - extracted cell that stands for each of the two quads
   * - ``[[route]]``
     - ``nets`` (one node, or two), ``cell`` (the route cell that prices it), ``length_um``, and ``antiphase`` for a pair whose nets swing against each other

.. list-table:: Floorplans
   :header-rows: 1

   * - file
     - cells
     - routes
   * - ``first.toml``
     - ``pair_lna_m1``, ``pair_lna_m2``, ``switch_quad`` (dummies on the RF nets)
     - ``LNAP``/``LNAN`` 50 um bare, ``RFP``/``RFN`` 40 um over the Metal2 shield, ``RFIN``, ``G1`` and ``G2`` 20 um each
   * - ``compact.toml``
     - ``pair_lna_m1``, ``pair_lna_m2``, ``switch_quad_vss``
     - the quads against the Crf MIMs, ``RFP``/``RFN`` 20 um and ``LNAP``/``LNAN`` 50 um, both on Metal3 spaced 2 um (``diff_route_spaced``), ``RFIN``, ``G1`` and ``G2`` 20 um each
   * - ``block.toml``
     - ``pair_lna_m1_w5``, ``pair_lna_m2``, ``switch_quad_vss_8``
     - as ``compact.toml``

The route lengths are those of the floorplan in ``../shared/architecture.md`` (the LNA in the centre, the Crf MIMs and the quads to the east, about 300 um by 250 um), read as distances, not measured on a drawing. A spaced pair has a quarter of the tight pair's capacitance in antiphase: 0.083 fF/um against 0.323 fF/um a net (``diff_route_spaced`` and ``diff_route_bare`` extracted, ``make estimate`` of 2026-12-23).

First estimate
~~~~~~~~~~~~~~

The schematic before the sizing below, in the first floorplan with the quad of that time (``switch_quad``, whose dummy fingers are tied to the RF nets), gave the parts below (``make estimate``, 2026-12-23, on that schematic; attempt L0 of ``make layout-attempts`` runs it again). The rate of each node is the fall of the worst gain over the 20 points per fF added at that node alone, from ``make caps`` of the same day on that schematic (20 fF at each node). The cost is the rate times the node's total, which adds up linearly only as a guide.

.. list-table:: Estimate per node, first sizing
   :header-rows: 1

   * - node
     - parts, fF
     - total fF
     - rate dB/fF
     - cost dB
   * - ``RFIN``
     - M1 source wiring 15.17, M1 dummy fingers and devices 14.27, route 3.60
     - 33.05
     - 0.0000
     - 0.00
   * - ``G1``
     - CB plate 5.54, M1 gate wiring 4.12, M1 devices -0.07, route 3.60
     - 13.20
     - 0.0188
     - 0.25
   * - ``G2``
     - CC plate 20.32, M2 gate wiring 11.44, M2 devices 0.46, route 3.60
     - 35.82
     - 0.0019
     - 0.07
   * - ``LNAP``
     - M1 drain wiring 13.34, M1 devices 2.92, route 16.13
     - 32.39
     - 0.0327
     - 1.06
   * - ``LNAN``
     - M2 drain wiring 37.91, M2 devices 10.32, route 16.13
     - 64.36
     - 0.0184
     - 1.18
   * - ``RFP``
     - Crf plate 13.97, quad wiring 2 x 5.05, quad dummy fingers and devices 2 x 17.12, route 18.93
     - 77.24
     - 0.0316
     - 2.44
   * - ``RFN``
     - Crf plate 13.97, quad wiring 2 x 5.05, quad dummy fingers and devices 2 x 17.12, route 18.93
     - 77.24
     - 0.0177
     - 1.37

``RFIN`` costs no gain, since the port drives it, and its total stayed inside the S11 budget: that schematic held 395.8 fF there with M1's boost opened (``make caps``, tt, 27 °C), so the node reached 428.9 fF against 440 fF. The coupling MIM's bottom plate faces ``G2``, not ``RFIN``, which is where the rate is lowest.

.. list-table:: Rows with the first estimate (``make estimate``, 2026-12-23)
   :header-rows: 1

   * - row
     - limit
     - schematic
     - with the estimate
     - margin
   * - ``lna_gain``
     - 13 dB min
     - 15.83 dB (ss, wcs, 0 °C, 1.08 V)
     - 10.38 dB (ss, wcs, 0 °C, 1.08 V)
     - -2.62 dB
   * - ``s11``
     - -10 dB max
     - -12.04 dB (ff, bcs, 0 °C, 1.32 V)
     - -13.85 dB (ff, bcs, 0 °C, 1.32 V)
     - 3.85 dB
   * - ``lna_nf``
     - 5.5 dB max
     - 4.18 dB (ss, wcs, 85 °C, 1.08 V)
     - 4.27 dB (ss, wcs, 85 °C, 1.08 V)
     - 1.23 dB
   * - ``conversion_gain``, at the worst gain point only
     - 10 dB min
     - 17.01 dB
     - 10.91 dB
     - 0.91 dB

The gain row missed by 2.62 dB with the first sizing. The rates alone predict a fall of 6.4 dB where the simulation gives 5.45 dB, so the parts add up a little better than linearly here. ``RFP`` carries the largest cost, and two thirds of it is the quads' dummy fingers and the shielded route. The conversion gain is judged here at the worst gain point, not at the five ``tran`` corners of its row. With the estimate, ``ac`` reads 12.12 dB at 4.5 GHz at that point and the receiver with the mixer switching 12.21 dB, so the fitted termination still reads under the switching gain.

Quad dummies on VSS
~~~~~~~~~~~~~~~~~~~

On the same schematic, with the quad's dummy fingers tied to VSS across a diffusion break (``switch_quad_vss``, ``doc/prims.rst``), each quad adds 4.12 fF of wiring and 1.02 fF of devices to each RF net, so ``RFP`` and ``RFN`` fall from 77.24 fF to 43.18 fF and nothing else moves (``make estimate ESTIMATE='--cell quad=switch_quad_vss --out build/estimate_vss'``, 2026-12-23).

.. list-table:: Rows with the quad's dummies on VSS
   :header-rows: 1

   * - row
     - with the estimate
     - margin
   * - ``lna_gain``
     - 11.57 dB (ss, wcs, 0 °C, 1.08 V)
     - -1.43 dB
   * - ``s11``
     - -13.81 dB (ff, bcs, 0 °C, 1.32 V)
     - 3.81 dB
   * - ``lna_nf``
     - 4.29 dB (ss, wcs, 85 °C, 1.08 V)
     - 1.21 dB
   * - ``conversion_gain``, at the worst gain point only
     - 12.28 dB
     - 2.28 dB

The tie alone gains 1.19 dB and leaves the gain row 1.43 dB short, so the other levers of the parasitic budget had to be used together, as the attempts below record.

Sizing attempts
---------------

Each attempt changes the schematic, where the sizes live, and names a floorplan. ``make layout-attempts`` runs ``studies/layout_attempts.py``, which for every attempt applies its changes to the drawn netlist, calibrates the fitted termination of ``ac`` and ``noise`` again for that sizing (``studies/calibrate_termination.py`` into the attempt's folder), builds the estimate with the attempt's floorplan, and runs ``ac`` and ``noise`` at the 20 judged points, ``tran`` at the five corners and ``dc`` at every point of the current rows, on the schematic and with the estimate. It then holds ``ac`` against the receiver with the mixer switching at the schematic's worst gain point, as ``make ac-bound`` does. Each attempt's figures go into ``build/layout_attempts/NAME/figures.txt``, and the table below is written from those files alone (``doc/layout_attempts.rst``, generated, never edited by hand). The attempts are changes to today's drawn schematic, so the first sizing is itself a set of changes (``FIRST`` in ``studies/lna_attempts.py``). The run of 2026-12-23 took 12 minutes on eight jobs.

.. include:: layout_attempts.rst

The levers gave, on the gain row with the estimate:

- The compact floorplan (L1) gained 2.38 dB. The quad's dummies on VSS took 34 fF off each RF net, and spacing the ``LNAP``/``LNAN`` and ``RFP``/``RFN`` pairs 2 um apart cut their antiphase coupling, which was most of each route's capacitance, by three quarters.
- Switches in the even finger count that the quad draws (L2) cost 0.04 dB, and a Crf of 28 um instead of 36 um (L3) gained 0.33 dB, because its Metal5 plate falls from 14.0 to 9.3 fF and its reactance stays small against the mixer's input.
- 8 um switches (L4) gained 0.14 dB, or 0.45 dB once the quad is drawn at the same size (L6 against L5), and cost 1.0 dB of IIP3 on the schematic (-7.68 to -8.69 dBm from L3 to L4).
- M1 and M2 in fingers of 5 um (L5) gained 0.64 dB, because half as many drain diffusions and strips take ``LNAP`` from 20.4 to 16.6 fF and ``LNAN`` from 52.4 to 42.0 fF. M2's wider fingers moved the worst gain point to ss, wcs, 85 °C, where the termination, calibrated at its own worst point (ff, bcs, 85 °C), reads up to 1.0 dB under the switching gain, outside the 0.5 dB window that ``make ac-bound`` and its test hold (L5 and L6). They also raised the worst supply current from 4.93 to 5.23 mA, because M2's bias diode (``XM2R``) keeps its 2.1 um finger. M2 therefore went back to fingers of 2.5 um (L7), which kept the window and the current and left 0.89 dB on the gain row.
- The dummies that the layout draws, put into the schematic (L8), change nothing but where their capacitance is counted. M1's four dummy fingers on ``RFIN`` move from the estimate to the schematic.

Today's sizing
--------------

Today's schematic is attempt L8: M1 is 40 um in 8 fingers of 5 um, M2 120 um in 48 fingers of 2.5 um, the switches 8 um in 4 fingers of 2 um, and Crf 28 um by 28 um. ``XMD1`` (M1's row-end dummies, 20 um in 4 fingers on ``RFIN``), ``XMD2`` (M2's, on VSS) and ``XMDI`` and ``XMDQ`` (each quad's, on VSS) stand for the dummies that the layout draws. The layout will use ``switch_quad_vss_8`` for each quad (``doc/prims.rst``), and the routes of ``block.toml``. The termination was calibrated again for it (``make calibrate``, 2026-12-23), and ``ac`` reads 0.02, 0.26 and 0.39 dB under the switching gain at 3.1, 4.5 and 5 GHz at the worst gain point, ss, wcs, 0 °C, 1.08 V (``make ac-bound``, 2026-12-23).

.. list-table:: Rows of today's sizing (``signoff run signoff/rx_frontend.toml`` on the schematic and ``make estimate``, 2026-12-23)
   :header-rows: 1

   * - row
     - limit
     - schematic
     - with the estimate
     - margin with the estimate
     - margin asked
   * - ``lna_gain``
     - 13 dB min
     - 16.54 dB (ss, wcs, 0 °C, 1.08 V)
     - 13.89 dB (ss, wcs, 0 °C, 1.08 V)
     - 0.89 dB
     - 0.5 dB
   * - ``s11``
     - -10 dB max
     - -11.81 dB (ff, bcs, 0 °C, 1.32 V)
     - -13.26 dB (ff, bcs, 0 °C, 1.32 V)
     - 3.26 dB
     - 0.5 dB
   * - ``lna_nf``
     - 5.5 dB max
     - 4.21 dB (ss, wcs, 85 °C, 1.08 V)
     - 4.34 dB (ss, wcs, 85 °C, 1.08 V)
     - 1.16 dB
     - 0.5 dB
   * - ``conversion_gain``, five corners
     - 10 dB min
     - 17.34 dB (ss)
     - 14.61 dB (ss)
     - 4.61 dB
     - 1 dB
   * - ``active_current``
     - 6 mA max
     - 4.96 mA (ff, bcs, 85 °C, 1.2 V)
     - the same
     - 1.04 mA
     -
   * - ``powerdown_current``
     - 2 uA max
     - 0.80 uA (ff, bcs, 85 °C, 1.32 V)
     - the same
     - 1.20 uA
     -
   * - ``startup``
     - 1000 ns max
     - 677 ns (ss, 0 °C, 1.08 V)
     - not run, the estimate adds no DC path
     -
     -

The AC figures in this table were made with the termination calibrated on the schematic. Since the mixer was drawn, the termination is calibrated on the splice of both drawn cells (``doc/mixer.rst``), and the schematic then reads 16.91 dB, -12.02 dB and 4.22 dB on the three AC rows at the same points (``signoff run signoff/rx_frontend.toml``, later on 2026-12-23). The figures with the estimate are those of attempt L8 (``make layout-attempts``), which ``make estimate`` repeats for the AC rows. The currents do not depend on capacitance, so they are the schematic's.

The stretch rows gate nothing, and they are recorded here because two levers moved them. The 8 um switches and M1's wider fingers cost IIP3 1.14 dB on the schematic (-7.88 dBm with the first sizing, attempt L0) and the worst IIP2 sample 4.35 dB (32.09 dBm in ``signoff run`` of 2026-12-22).

.. list-table:: Stretch rows of today's sizing
   :header-rows: 1

   * - row
     - limit
     - schematic
     - with the estimate
   * - ``iip3``
     - -10 dBm min
     - -9.02 dBm (ss)
     - -7.07 dBm (ss)
   * - ``iip2_mc``, 40 mismatch samples at tt
     - 20 dBm min
     - 27.74 dBm (sample 29)
     - 30.60 dBm (sample 29)
   * - ``lo_rf_feedthrough``
     - -50 dB max
     - -91.23 dB (ff)
     - -99.67 dB (ff)

The schematic's figures come from ``signoff run signoff/rx_frontend.toml`` and the estimate's IIP3 and feedthrough from attempt L8, all of 2026-12-23. The estimate's IIP2 comes from ``signoff sim build/estimate/rx_frontend.toml tran --schematic --samples 40 --corner tt`` after ``make estimate`` of the same day, 40 samples from 30.60 to 72.84 dBm. The estimate lowers the LNA's gain, so it raises the intercepts referred to the input.

Layout budget
-------------

The estimate of today's sizing is the budget that the cells drawn next are held against (``make estimate``, 2026-12-23, floorplan ``block.toml``). Each node's extracted capacitance beyond the schematic's devices must stay at or under its total, or the node is mended before the block is assembled. The rates are those of ``make caps`` on today's schematic (2026-12-23, 20 fF at one node at a time, worst gain over the 20 points).

.. list-table:: Layout budget per node
   :header-rows: 1

   * - node
     - parts, fF
     - budget fF
     - rate dB/fF
     - cost dB
   * - ``RFIN``
     - M1 source wiring 12.12, M1 devices 1.08, route 3.60
     - 16.8
     - 0.0000
     - 0.00
   * - ``G1``
     - CB plate 5.54, M1 gate wiring 2.70, M1 devices -1.01, route 3.60
     - 10.8
     - 0.0190
     - 0.21
   * - ``G2``
     - CC plate 20.32, M2 gate wiring 11.44, M2 devices 0.46, route 3.60
     - 35.8
     - 0.0019
     - 0.07
   * - ``LNAP``
     - M1 drain wiring 9.63, M1 devices 2.79, route 4.15
     - 16.6
     - 0.0345
     - 0.57
   * - ``LNAN``
     - M2 drain wiring 37.91, M2 devices 10.32, route 4.15
     - 52.4
     - 0.0187
     - 0.98
   * - ``RFP``
     - Crf plate 9.30, quad wiring 2 x 3.67, quad devices 2 x -0.15, route 1.66
     - 18.0
     - 0.0328
     - 0.59
   * - ``RFN``
     - Crf plate 9.30, quad wiring 2 x 3.67, quad devices 2 x -0.15, route 1.66
     - 18.0
     - 0.0177
     - 0.32

The costs add up to 2.73 dB, and the simulation with all seven nodes loaded gives 2.65 dB (16.54 to 13.89 dB). ``LNAN`` is the largest, and most of it is M2's drain wiring and diffusions as the pair primitive draws them. A single row of M2, which the LNA layout draws, needs fewer tracks than the pair that prices it, so the budget there is expected to hold.

``RFIN`` costs no gain but carries the S11 budget. The schematic holds 428.3 fF there with M1's boost opened (``make caps``, tt, 27 °C, 2026-12-23), 30 fF more than the first sizing, because M1's wider fingers and its dummy fingers on ``RFIN`` are now in the schematic. With the estimate the node reaches 445.1 fF, 5 fF over the 440 fF of the architecture's S11 budget. The ``s11`` row itself keeps 3.26 dB with the estimate, because the boost cancels most of the susceptance at ``RFIN``, so nothing fails. ``XMD1`` alone puts 27.0 fF on ``RFIN`` at tt, 27 °C with the node at 0.3 V (a one-device ngspice run, 2026-12-23), so M1's dummies tied to VSS across a diffusion break, as the quads' are, would bring the node back under 440 fF. That was not done in the LNA layout, for the reason given under Open at the LNA below.

Balun LNA
---------

``designs/rx_frontend/layout/balun_lna.py`` draws the cell ``balun_lna`` from its own netlist, ``build/netlists/balun_lna.spice``, which ``make netlists`` writes beside ``passive_mixer.spice`` and ``lna_bias.spice``. ``make gds`` runs it after the primitives. The script reads every device of the subcircuit, checks its model and nets against what it draws, and takes every size from the netlist, so a size changed in the schematic moves the layout with it. It stops with exit status 2 and a message that names the device when the netlist holds a device it does not place, misses one it places, or gives a size it cannot draw (an odd finger count, a finger off the 5 nm grid, ``XM4`` that is not a whole number of ``XM3``'s units, dummies that are not the rows' four end fingers, a bent or too small rppd, a MIM outside one device's area). Every shape comes from ``lizard.device``, ``lizard.block`` and the primitives. No kit PCell or kit cell is placed.

.. figure:: balun_lna.png

   ``balun_lna`` as drawn, implants and wells hidden, 108.5 um by 69.4 um (``make picture``, which runs ``studies/layout_picture.py`` with KLayout's Python and the kit's layer colours; the PNG is generated and committed with its generator).

The placement follows the floorplan of ``../shared/architecture.md``, with M1 at the input on the west.

.. list-table:: Placement
   :header-rows: 1

   * - region
     - contents
   * - centre
     - M1 (west) and M2 (east) as RF rows in one p-tap ring, drains up, source and gate buses down
   * - above the ring
     - R3 over M1 and R4 over M2, each a vertical rppd strip, then M3 and M4 as one ``mirror`` row (1:4, 16 fingers of 2.5 um a unit, ``diode=False``) in one n-tap ring
   * - west
     - the coupling MIM ``XCC`` (45 um), its top plate led east onto M1's source bus, and R_S above its lead
   * - south
     - ``XRB1`` and ``XRG`` (0.5 um by 40 um) as two horizontal lanes under the ring, their gate ends west, then the boost MIM ``XCB`` (20 um)
   * - east edge
     - the ports ``LNAP`` (Metal4), ``LNAN`` (Metal3) and ``VB2`` (Metal4), at the mixer's side

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - place
   * - ``RFIN``
     - Metal3
     - on ``XCC``'s top-plate lead, west of the ring
   * - ``LNAP``, ``LNAN``
     - Metal4, Metal3
     - east edge
   * - ``VB1``, ``VBCS``
     - Metal4
     - far ends of ``XRB1`` and ``XRG``
   * - ``VB2``
     - Metal4
     - east edge
   * - ``VDD``
     - Metal4
     - the plate over the load row and its ring
   * - ``VSS``
     - Metal4
     - the plate over M2, tied to the p-tap ring

M1 and M2 are drawn by ``lizard.block.rf_row``, not by the primitive's unit row. Each source strip carries a Metal2 strap with a Via1 at every 0.41 um of its length, down to a Metal3 source bus with four Via2 a strap. Drain strips stay on Metal1 up to a Metal3 drain bus, which keeps each drain's wiring away from its sources. One poly bar joins every active gate under the row, with a contact at every diffusion between them, and Metal2 stubs take it down to a Metal3 gate bus. The reason is the via resistance. The kit's Magic extraction rules give 9 Ohm for each Via1 to Via4 cut (``ihp-sg13g2-extract.tech``, nominal variant), and a row of the primitive's kind has one Via1 a strip on each track and one contact on each gate pair. The first drawing, with the primitive's rows and single-cut stacks, held 12.6 Ohm in one extracted resistor between the ``RFIN`` port and ``XCC``'s top plate, through one Via3 and one TopVia1 (``signoff extract`` of that drawing, 2026-12-23). The MIM leads are drawn with 3 x 3 TopVia1 and 4 x 4 Via4 for the same reason, and M2's gate bus is strapped on Metal4 over its length.

Signed off alone
~~~~~~~~~~~~~~~~

``signoff/rx_frontend.toml`` lists ``balun_lna`` as a cell with its GDS, its own netlist as the schematic and ``parasitics = "rc"``. ``signoff run signoff/rx_frontend.toml`` in ``.ci/run`` on a fresh clone (2026-12-23) passed ``drc:balun_lna``, ``lvs:balun_lna`` (13 devices and 8 ports match) and ``pex:balun_lna`` (250.3 fF and 1,409 resistors of wiring), and ended SIGNOFF OPEN on the rows that wait for the block. The cell's area is 7,532 um².

The splice
~~~~~~~~~~

``make splice`` extracts ``balun_lna`` with ``signoff extract``, writes the estimate's netlist (``studies/layout_estimate.py --parts-only``) and runs ``studies/splice.py``. The script replaces the LNA's subcircuit in ``build/netlists/rx_frontend.spice`` with the extracted one, so the mixer and the bias stay schematics, and writes ``build/splice/``. It is a study, not a sign-off.

Each node's extracted capacitance is the sum of every wiring capacitor on any piece of the net (to ground and coupling, other nets counted as AC ground, as the estimate counts them). The devices beyond the schematic's are the extracted devices against the schematic's at ss, wcs, 0 °C, 1.08 V with every wire resistor shorted, because a wire's resistance in series with a MIM of some pF would read as a loss of capacitance. ``G1`` and ``G2`` are brought out as ports of a copy of the extracted cell for that run.

.. list-table:: LNA nodes against the layout budget (``make splice``, 2026-12-23)
   :header-rows: 1

   * - node
     - wiring fF
     - devices fF
     - total fF
     - budget fF
   * - ``RFIN``
     - 26.94
     - 3.01
     - 29.95
     - 16.8
   * - ``G1``
     - 16.63
     - -1.18
     - 15.44
     - 10.8
   * - ``G2``
     - 69.84
     - 1.23
     - 71.07
     - 35.8
   * - ``LNAP``
     - 12.50
     - 1.37
     - 13.87
     - 16.6
   * - ``LNAN``
     - 32.55
     - 7.85
     - 40.40
     - 52.4

The budgets of ``LNAP`` and ``LNAN`` hold 4.15 fF each for the route to the Crf MIMs, and the cell's wires to its east edge already run most of that way. Three nodes stand over their budget, each for a reason:

- ``RFIN`` is 13.2 fF over, on the wide source bus and the MIM lead that keep M1's source and ``XCC`` close to the port (its wires' resistance costs 0.09 dB of gain, table below). The node costs no gain, and ``s11`` keeps 4.62 dB in the splice.
- ``G2`` is 35.3 fF over, on the gate stubs beside M2's source straps and the Metal4 strap over the gate bus. Its rate is 0.0019 dB/fF, so the excess costs about 0.07 dB, and NF moves only from 439 fF at ``G2``.
- ``G1`` is 4.6 fF over, which costs about 0.09 dB at 0.019 dB/fF. Most of it is the coupling of M1's gate stubs and bus to its source, 4.7 fF.

By the rates, ``LNAP`` and ``LNAN`` under their budgets give back about 0.33 dB, so the five nodes together cost less than the budget allowed.

.. list-table:: Rows on the spliced netlists, worst of the 20 judged points (``make splice`` with the termination calibrated on the splice, 2026-12-23)
   :header-rows: 1

   * - row
     - limit
     - schematic
     - with the estimate
     - LNA spliced
     - LNA spliced, the mixer's estimate
     - mixer spliced
     - both spliced
   * - ``lna_gain``
     - 13 dB min
     - 16.91 dB
     - 14.28 dB
     - 14.63 dB
     - 13.79 dB
     - 15.50 dB
     - 13.32 dB
   * - ``s11``
     - -10 dB max
     - -12.02 dB
     - -13.34 dB
     - -14.62 dB
     - -14.81 dB
     - -12.29 dB
     - -15.00 dB
   * - ``lna_nf``
     - 5.5 dB max
     - 4.22 dB
     - 4.35 dB
     - 4.76 dB
     - 4.73 dB
     - 4.20 dB
     - 4.72 dB
   * - ``conversion_gain``, at the worst gain point
     - 10 dB min
     - 17.28 dB
     - 14.40 dB
     - 14.92 dB
     - 13.96 dB
     - 15.26 dB
     - 13.10 dB

Every worst point is that of the schematic: ss, wcs, 0 °C, 1.08 V for the gains, ff, bcs, 0 °C, 1.32 V for S11 and ss, wcs, 85 °C, 1.08 V for NF. The termination of ``ac`` and ``noise`` is the one calibrated on the splice of both cells (``doc/mixer.rst``), so every column runs with the same termination. The fourth column puts the estimate's ``RFP`` and ``RFN`` parts back into the mixer, which is what the block could expect from a mixer drawn to its budget: the gain row kept 0.79 dB there. The drawn mixer costs 0.47 dB more (the last column), and the gain row keeps 0.32 dB with both cells extracted, short of the 0.5 dB that the sizing asked for. The estimate priced capacitance only. The wires' resistance, which it did not hold, costs much of the rest, as the table below shows for the LNA.

.. list-table:: Wires of the extracted LNA taken apart, the LNA spliced alone (``make splice``, 2026-12-23)
   :header-rows: 1

   * - change to the extracted LNA
     - gain dB (ss, wcs, 0 °C, 1.08 V)
     - NF dB (ss, wcs, 85 °C, 1.08 V)
   * - none
     - 14.63
     - 4.76
   * - every wire resistor shorted
     - 15.09
     - 4.51
   * - every wiring capacitor removed
     - 16.19
     - 4.49
   * - ``RFIN`` wires shorted
     - 14.72
     - 4.72
   * - ``G1`` wires shorted
     - 14.68
     - 4.75
   * - ``G2`` wires shorted
     - 14.72
     - 4.62
   * - ``LNAP`` wires shorted
     - 14.70
     - 4.75
   * - ``LNAN`` wires shorted
     - 14.68
     - 4.73
   * - ``VSS`` wires shorted
     - 14.75
     - 4.72
   * - ``VDD`` wires shorted
     - 14.63
     - 4.75

The wires' resistance costs 0.46 dB of gain and 0.25 dB of NF, spread over the nets, and their capacitance 1.56 dB. No one net holds more than 0.12 dB of gain. ``G2``'s resistance costs the most NF, because it is in series with the CS stage's input and is not cancelled. What is left is mostly contacts and vias inside the rows (17 Ohm a diffusion contact, 9 Ohm a via), which the finger width sets.

Drawings tried
~~~~~~~~~~~~~~

Each drawing was signed off for DRC and LVS with a copy of the configuration and run through ``studies/splice.py`` on 2026-12-23. The figures are those of the LNA spliced alone, with the termination calibrated on the schematic at the time, so they compare with each other and not with the table above.

.. list-table:: Drawings of the LNA
   :header-rows: 1

   * - drawing
     - ``lna_gain``
     - ``lna_nf``
   * - M1 and M2 as the primitive's unit rows (``lizard.device.unit_row``), stacks and MIM leads of one or two cuts
     - 12.82 dB
     - 5.81 dB
   * - RF rows with Metal2 on every strip, many-cut stacks, MIM leads of 3 x 3 TopVia1, ``LNAP`` and ``LNAN`` out on TopMetal1
     - 13.45 dB
     - 4.87 dB
   * - the same with the drains on Metal1 only, taller source and gate buses, and M2's gate bus strapped on Metal4
     - 14.15 dB
     - 4.72 dB
   * - today's: ``LNAP`` and ``LNAN`` out on 0.6 um Metal4 and Metal3 in place of TopMetal1 and its stacks
     - 14.25 dB
     - 4.74 dB

The first drawing failed both rows, NF by 0.31 dB. With Metal2 on the drain strips too, ``LNAN`` held 53.5 fF of wiring, and with the drains on Metal1 alone and the taller buses 35.5 fF, so the drains stay on Metal1.

Open at the LNA
~~~~~~~~~~~~~~~

- The gain row keeps 0.32 dB with both cells extracted, under the 0.5 dB asked (see the mixer below).
- ``RFIN`` now holds about 13 fF more than the estimate, so it stands further over the architecture's 440 fF S11 budget than the 445.1 fF above. M1's dummy fingers stay on ``RFIN`` (``XMD1``), as the RF row draws them sharing M1's outer source diffusions. Tying them to VSS across a diffusion break would take 27 fF off the node but was not done, because ``s11`` keeps 4.62 dB in the splice and the gain does not depend on the node.

Passive mixer
-------------

``designs/rx_frontend/layout/passive_mixer.py`` draws ``passive_mixer`` from ``build/netlists/passive_mixer.spice`` in the same way, with ``make gds``. It checks every device's model and nets, takes the switch size from the netlist (one size for all eight, an even finger count, the dummies the quad draws), and refuses a netlist it cannot draw with exit status 2 and the device's name. The pairs (the two Crf, the two RB, the four C_IF and the four R_IF) must be of one size each, because the layout draws them mirrored.

.. figure:: passive_mixer.png

   ``passive_mixer`` as drawn, implants and wells hidden, 143.2 um by 64.1 um (``make picture``, generated).

.. list-table:: Placement
   :header-rows: 1

   * - region
     - contents
   * - centre
     - the I quad (west) and the Q quad (east), each ``switch_quad`` with four fingers of 2 um a switch and its dummies on VSS across a diffusion break (as ``switch_quad_vss_8``), in one p-tap ``guard_ring``
   * - west
     - ``XCRFP`` above the x axis and ``XCRFN`` below it, mirrored, their top plates led west to ``LNAP`` and ``LNAN``
   * - north and south of the ring
     - the RF links on Metal5, ``RFP`` north and ``RFN`` south, from each Crf's bottom plate to both quads and on to ``XRBP`` and ``XRBN``
   * - north
     - the four IF lines on Metal4, then the row of C_IF MIMs above them
   * - east
     - the four R_IF strips at the ends of the IF lines, and the ``VB`` bus on Metal3 down the east side
   * - south
     - the two LO pairs, one under each quad, entering from the south

The Q quad is the I quad mirrored about the x axis, with its RF and IF ports in swapped roles, which the schematic's switches allow (``XSQ1`` to ``XSQ4`` are the same four switches). ``RFP`` then meets the upper row of the I quad and the lower row of the Q quad, and ``RFN`` the other two, so the quad primitive's own difference between its rows, the LO crossover, falls equally on both RF nets. Each RF bus is taken out through the quad's centre column, which holds no IF metal.

Each LO pair is one shielded ``diff_route`` on Metal3, 0.3 um wide at a 2.4 um pitch, over a Metal2 shield with side shields on VSS, 6.9 um long for both pairs, from its ports, which face the south with nothing drawn below them, to 0.8 um under the ring. The pitch puts each net 1.2 um from the quad's centre, over its LO track, and a Metal4 stub takes it up to the track. Each IF net leaves its quad half at the outer top corner, runs in on Metal4 to 1.2 um from the quad's centre, and turns east at a level of its own. The east net of a pair turns 2.4 um higher and starts 2.4 um nearer the port, so the two nets are drawn equally long.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - metal
     - place
   * - ``LNAP``, ``LNAN``
     - Metal4
     - the Crf top-plate leads, west edge
   * - ``LOIP``, ``LOIN``, ``LOQP``, ``LOQN``
     - Metal3
     - the south ends of the LO pairs, the I pair under the I quad and the Q pair under the Q quad, open to the south edge
   * - ``IFIP``, ``IFIN``, ``IFQP``, ``IFQN``
     - Metal4
     - the east ends of the IF lines, where the R_IF strips begin
   * - ``VB``
     - Metal3
     - the bus on the east side
   * - ``VSS``
     - Metal1
     - the quads' p-tap ring

``signoff run signoff/rx_frontend.toml`` of 2026-12-23 passed ``drc:passive_mixer``, ``lvs:passive_mixer`` and ``pex:passive_mixer``. The cell's area is 9,183 um².

Layout checks
~~~~~~~~~~~~~

``make layout-checks`` runs the project's two layout checks on what ``signoff run`` has just judged, and ``make test`` runs it after both ``signoff run`` calls, so a miss fails CI. The ring check (``make ring-check``, ``python -m lizard.measure.ring``) reads ``build/gds/passive_mixer.gds`` and passes only if the ring cell ``mix_ring_ring`` is one closed loop on Activ and on Metal1 whose hole holds every gate of ``mix_quads``. The match check (``make match-check``, ``python -m lizard.measure.capmatch``) reads the netlist that ``signoff``'s PEX wrote, ``build/signoff/rx_frontend/netlists/passive_mixer.spice``, sums every wiring capacitor on each net's pieces, and passes only if each pair agrees within 5 % of its mean. ``LNAP`` and ``LNAN`` are printed and not judged. The checks judge the mixer now, and will judge the top cell once it exists.

.. list-table:: Layout checks on the mixer (``make layout-checks`` after ``signoff run``, 2026-12-23)
   :header-rows: 1

   * - check
     - figure
     - limit
   * - ring around the quads
     - one closed loop on Activ and Metal1, 48 gate shapes inside
     - one loop
   * - ``RFP`` / ``RFN``
     - 24.33 / 24.85 fF, 2.12 %
     - 5 %
   * - ``LOIP`` / ``LOIN``
     - 4.182 / 4.182 fF, 0.012 %
     - 5 %
   * - ``LOQP`` / ``LOQN``
     - 4.182 / 4.180 fF, 0.045 %
     - 5 %
   * - ``IFIP`` / ``IFIN``
     - 15.04 / 15.03 fF, 0.095 %
     - 5 %
   * - ``IFQP`` / ``IFQN``
     - 14.33 / 14.49 fF, 1.12 %
     - 5 %
   * - ``LNAP`` / ``LNAN``, not judged
     - 8.082 / 8.086 fF, 0.047 %
     -

Each check has the fault that it must catch, a ``[[fault]]`` of ``signoff/rx_frontend.toml`` whose patch is applied to a copy of the project, and ``signoff run`` of 2026-12-23 judged both as caught. ``ring_gap`` (``tests/faults/ring_gap.patch``) deletes the west side of the quads' ring in the mixer's layout script, and ``make ring-check`` then finds no hole on either layer. ``lo_shield_cut`` (``tests/faults/lo_shield_cut.patch``) removes the bottom shield under ``LOIP``'s half of the I pair and the side shield along ``LOIP``, and the fault's command extracts the copy before ``make match-check``. ``LOIP`` then falls to 3.701 fF against ``LOIN``'s 4.157 fF, 11.60 % apart, where the clean mixer's pair is 0.012 % apart (``tests/test_mixer_layout.py``, 2026-12-23). ``tests/test_mixer_layout.py`` applies both patches to copies of the script and runs the checks on what they draw.

The mixer in the splice
~~~~~~~~~~~~~~~~~~~~~~~

``make splice`` also splices the extracted mixer, alone and with the extracted LNA, and holds ``RFP`` and ``RFN`` against their budget in the same way (inner nets ``rfp`` and ``rfn`` of the extracted cell).

.. list-table:: Mixer nodes against the layout budget (``make splice``, 2026-12-23)
   :header-rows: 1

   * - node
     - wiring fF
     - devices fF
     - total fF
     - budget fF
   * - ``RFP``
     - 24.33
     - -0.50
     - 23.83
     - 18.0
   * - ``RFN``
     - 24.85
     - -0.50
     - 24.35
     - 18.0

Both nodes stand over their budget, ``RFP`` by 5.8 fF and ``RFN`` by 6.4 fF, which costs about 0.19 and 0.11 dB at their rates. Two parts make the excess. The Crf MIM's top-plate lead and the TopMetal1 over its plate margin couple 2.67 fF to each node from ``LNAP`` and ``LNAN``, a capacitance in parallel with Crf that the estimate left out as part of the MIM. The Metal5 RF links, 1 um wide, run about 24 um from each Crf to both quads and on to the RB strips, where the estimate priced a 20 um route. The rows table above gives the result: the drawn mixer takes the gain row from 16.91 to 15.50 dB alone, and to 13.32 dB with the drawn LNA, where the mixer's estimate gave 13.79 dB. The RF nodes were not mended in this drawing. A narrower link and the RB strips moved to the link's near end are the levers that remain before the block is assembled.


Open at the mixer
~~~~~~~~~~~~~~~~~

- ``RFP`` and ``RFN`` stand 5.8 and 6.4 fF over their budget, as above, and are not mended yet.
- With both cells extracted the gain row keeps 0.32 dB, under the 0.5 dB that the sizing asked for.
- The IF ports sit at the east ends of the IF lines, where the R_IF strips begin, 44 um short of the cell's east edge, which the strips and the ``VB`` bus take up.
- The termination now stands for the extracted mixer, so on the schematic ``ac`` reads 0.71 dB under the switching gain at 3.1 GHz, outside the 0.5 dB window. ``tests/test_tran.py`` keeps that case as a listed miss and holds the bound on the splice.
