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
     - the wiring capacitors of the extracted ``pair_lna_m1`` (two devices of 8 fingers of 2.5 um, M1's 40 um) and ``pair_lna_m2`` (two of 24 fingers, M2's 120 um), with the two drains and the two gates of each pair joined into one node. A pair draws a track for each drain and each gate, so this is an upper figure for a single device of the same size.
   * - quad wiring
     - the wiring capacitors on ``RFP`` and ``RFN`` of the extracted quad that the floorplan names, once for the I quad and once for the Q quad. The quad draws the schematic's 10 um switch (5 fingers of 2 um) as 4 fingers of 2.5 um, the nearest size it can draw.
   * - devices beyond the schematic's
     - the extracted cell's devices against the schematic's devices they stand for, both simulated by ngspice with every terminal at the block's operating level at ss, wcs, 0 °C and 1.08 V, the worst gain point. The difference holds the dummy fingers on the node, the finger split and the drawn diffusion areas.
   * - routes
     - the extracted route cells per um, ``diff_route_bare`` (Metal3 pair, 100 um) and ``diff_route_m2`` (the same over a Metal2 shield), times the length that the floorplan gives. Two nets that swing in antiphase count their coupling twice. A single net counts one net of the pair with its partner at AC ground.

Couplings between a cell's nets (a drain to its gate, a switch's RF wire to its IF wire) are counted as if the other net were at AC ground. The device parts are taken at one point and added at every point as fixed capacitors. Note that the extracted dummy fingers carry ``as=0``, so the kit's MOS wrapper recomputes their diffusion areas from its defaults (``../shared/sg13g2-notes.md``). The device parts therefore hold what post-layout simulation will show, which is more than is drawn. On ``switch_quad`` each dummy finger simulates as 4.2 fF on its RF net at ss, wcs, 0 °C (the one-finger run of ``tests/test_estimate.py``).

Running it
~~~~~~~~~~

You run the estimate with ``make estimate``. It draws the layouts and netlists, extracts every cell that the floorplan names with ``signoff extract signoff/prims.toml``, and runs ``studies/layout_estimate.py``. The script writes the per-node table, adds each node's total as a grounded capacitor inside the subcircuit that holds the node, in a copy of ``build/netlists/rx_frontend.spice``, and runs ``ac`` and ``noise`` at the 20 judged points (five corners, 0 and 85 °C, 1.08 and 1.32 V) and ``tran`` at the worst gain point, on the schematic and on the copy. It prints each row's worst figure and its point for both. The results go into ``build/estimate/`` (``estimate.md``, ``estimate.spice`` and the run folders). ``JOBS=N`` sets how many ngspice runs go at once, each on one thread. The whole run takes about 25 s with three jobs.

The floorplan is an input, ``studies/floorplan.toml``, so that a placement can be tried without new code. ``make estimate ESTIMATE='--cell quad=switch_quad_vss'`` swaps one cell for the run without editing the file, and ``--out`` sends the run to another folder.

.. list-table:: Floorplan inputs
   :header-rows: 1

   * - key
     - meaning
     - today
   * - ``cells.m1``, ``cells.m2``
     - extracted cells that stand for M1 and M2
     - ``pair_lna_m1``, ``pair_lna_m2``
   * - ``cells.quad``
     - extracted cell that stands for each of the two quads
     - ``switch_quad`` (dummies on the RF nets)
   * - ``[[route]]``
     - ``nets`` (one node, or two), ``cell`` (the route cell that prices it), ``length_um``, and ``antiphase`` for a pair whose nets swing against each other
     - ``LNAP``/``LNAN`` 50 um bare, ``RFP``/``RFN`` 40 um over the Metal2 shield, ``RFIN``, ``G1`` and ``G2`` 20 um each

The route lengths are those of the floorplan in ``../shared/architecture.md`` (the LNA in the centre, the Crf MIMs and the quads to the east, about 300 um by 250 um), read as distances, not measured on a drawing.

Today's sizing
~~~~~~~~~~~~~~

The schematic as committed with this document, with today's quad (``switch_quad``, whose dummy fingers are tied to the RF nets), gave the parts below (``make estimate``, 2026-12-23). The rate of each node is the fall of the worst gain over the 20 points per fF added at that node alone, from ``make caps`` of the same day (20 fF at each node). The cost is the rate times the node's total, which adds up linearly only as a guide.

.. list-table:: Estimate per node, today's sizing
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

``RFIN`` costs no gain, since the port drives it, and its total stays inside the S11 budget: the schematic holds 395.8 fF there with M1's boost opened (``make caps``, tt, 27 °C), so the node reaches 428.9 fF against 440 fF. The coupling MIM's bottom plate faces ``G2``, not ``RFIN``, which is where the rate is lowest.

.. list-table:: Rows with today's estimate (``make estimate``, 2026-12-23)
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

The gain row misses by 2.62 dB with today's sizing. The rates alone predict a fall of 6.4 dB where the simulation gives 5.45 dB, so the parts add up a little better than linearly here. ``RFP`` carries the largest cost, and two thirds of it is the quads' dummy fingers and the shielded route. The conversion gain is judged here at the worst gain point, not at the five ``tran`` corners of its row. With the estimate, ``ac`` reads 12.12 dB at 4.5 GHz at that point and the receiver with the mixer switching 12.21 dB, so the fitted termination still reads under the switching gain.

Quad dummies on VSS
~~~~~~~~~~~~~~~~~~~

With the quad's dummy fingers tied to VSS across a diffusion break (``switch_quad_vss``, ``doc/prims.rst``), each quad adds 4.12 fF of wiring and 1.02 fF of devices to each RF net, so ``RFP`` and ``RFN`` fall from 77.24 fF to 43.18 fF and nothing else moves (``make estimate ESTIMATE='--cell quad=switch_quad_vss --out build/estimate_vss'``, 2026-12-23).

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

The tie alone gains 1.19 dB and leaves the gain row 1.43 dB short, so the other levers of the parasitic budget (the ``RFP``/``RFN`` route without a shield, the ``LNAP``/``LNAN`` pair spaced, a smaller Crf, the current headroom) must be used together. The sizing that closes the rows is the subject of the next step, and every attempt will be recorded here.
