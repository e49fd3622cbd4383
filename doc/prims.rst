Layout primitives
=================

The primitives are drawn with ``klayout.db`` on a 1 nm database unit and a 5 nm grid. Each call returns a ``klayout.db.Cell`` and the SPICE subcircuit that LVS compares it with. Widths and lengths are given in micrometres, the width is per finger, and ``nf`` counts the fingers of one device. The returned cell keeps its layout alive, so you can pass it straight to another primitive.

Matched pair
------------

``pair`` draws two matched devices A and B in one row, or in two rows stacked about a shared body tap. The fingers are grouped in units of two that share a drain, and the units follow the pattern, which is repeated along the row until each device has ``nf`` fingers. Neighbouring units share their source diffusion. Dummy fingers at both ends have their gates on the body and their diffusions on the source, so they are off.

You can draw a pair from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice`` and prints both paths::

    python -m lizard.prims pair --dev sg13_lv_nmos --w 2 --l 0.13 --nf 8 \
        --pattern ABBA --dummies 2 --name pair_nmos_abba --out build/gds

From Python, ``pair(dev, w, l, nf, pattern, dummies, name)`` returns the cell and the subcircuit, and ``write_cell(cell, circuit, folder)`` writes both files.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``DA``, ``DB``
     - Metal2
     - drains, each on its own track above the row
   * - ``GA``, ``GB``
     - Metal2
     - gates, each on its own track below the row
   * - ``S``
     - Metal2
     - common source, on a track on each side of the drain tracks
   * - ``B``
     - Metal1
     - body tap (p-tap for NMOS, n-tap in the NWell for PMOS) along both ends and under the gate tracks

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--dev``
     - ``sg13_lv_nmos``
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
   * - ``--w``
     - 2
     - at least 0.30 um, so that a finger holds a contact with its Activ enclosure (Cnt.a plus twice Cnt.c)
   * - ``--l``
     - 0.13
     - at least 0.13 um (Gat.a1, Gat.a2), in steps of 10 nm
   * - ``--nf``
     - 8
     - even; ``nf/2`` units must divide evenly by the units of A in the pattern
   * - ``--pattern``
     - ``ABBA``
     - letters A and B only, as many of each; ``ABBA/BAAB`` gives two rows of equal length
   * - ``--dummies``
     - 2
     - dummy fingers at each end, 0 or more
   * - ``--name``
     - ``pair``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written or overwritten. Both files are written to temporary names first, so you never get one without the other.

Drawing
~~~~~~~

Each diffusion has a full column of contacts under a Metal1 strip 210 nm wide, which also takes a Via1. The source and drain strips rise to four Metal2 tracks of equal length above the row, in the order S, DA, DB, S from the row up. Every drain strip ends over the upper drain track, so each drain track is crossed by the other device's strips and by every source strip, and each drain track has one source track and one drain track beside it. Under the row, the two fingers of a unit are joined by a poly bar with one contact, and a Metal1 stub runs down over both gate tracks, taking a via only on its own.

The body tap runs down both ends of the row and along the bottom under the gate tracks. The tap along the bottom matters for the drain capacitance match. With taps only at the row ends, Magic's extraction put a chain of well resistance under the row, the units in the middle of the row saw more body resistance than the ones at the ends, and the two drains differed by 0.67 % at tt (a ``signoff sim signoff/prims.toml pair`` run on the first layout, which had a Metal1 bus without a tap).

For a two-row pattern, the second row is the first mirrored about the shared body tap. Metal3 straps at both ends join each net's tracks in the two rows. Every strap runs the full height, and the straps stand in the same order at both ends.

Matching
~~~~~~~~

The locked rows judge ``pair_nmos_abba`` on its extracted netlist with wire resistance (``parasitics = "rc"``). The bench ``benches/pair.sp`` measures the drain currents with both gates and drains at 0.6 V and the sources and body at 0 V. It measures each drain's capacitance as the imaginary part of the drain admittance at 1 GHz, with the other nodes at AC ground, both gates and drains at VDD/2 and one drain driven in each of two copies. Note that this capacitance includes the gate and body resistance times the device's transconductance, so it is sensitive to how gate and body are wired. ``benches/pair_pmos.sp`` measures ``pair_pmos_abba`` in the same way, with source and well at VDD and the bias given as VSG and VSD.

.. list-table:: Measured matching, ``make characterise`` on 2026-12-22 (``signoff sim signoff/prims.toml pair`` and ``pair_pmos``)
   :header-rows: 1

   * - cell
     - corner
     - drain current, uA
     - current match, %
     - drain capacitance, fF
     - capacitance match, %
   * - ``pair_nmos_abba``
     - tt
     - 333.9
     - 0.177
     - 19.29
     - 0.020
   * - ``pair_nmos_abba``
     - ss
     - 250.2
     - 0.138
     - 19.25
     - 0.000
   * - ``pair_nmos_abba``
     - ff
     - 511.1
     - 0.243
     - 19.51
     - 0.057
   * - ``pair_pmos_abba``
     - tt
     - 208.5
     - 0.103
     - 16.52
     - 0.032
   * - ``pair_pmos_abba``
     - ss
     - 138.0
     - 0.074
     - 16.65
     - 0.025
   * - ``pair_pmos_abba``
     - ff
     - 338.6
     - 0.146
     - 16.47
     - 0.041

The limits are 0.5 % for the current and 2 % for the capacitance. Most of the current mismatch comes from the source diffusions at the row ends. With ``ABBA`` repeated, both end units belong to A, and each end source diffusion is shared with a dummy, so it carries one finger's current instead of two and drops less. A pattern that puts one device at each end cancels this. Redrawn with ``--pattern ABBABAAB``, the same bench gave 0.007 % at tt (``signoff sim signoff/prims.toml pair --corner tt`` on that layout, 2026-12-22).

The gate areas of A and B are equal and their area centroids coincide, which ``python -m lizard.measure.centroid GDS`` reports. It traces each gate to its labelled net and passes when the areas are equal and the centroids lie within 1 nm. The pytest suite runs it on every signed-off cell.

Guard ring
----------

``guard_ring(cell, kind='ptap', circuit=None, net=None, space=None, name=None)`` returns a new cell that holds the given cell and a closed ring of taps around it, with the subcircuit that wraps the given one (None when no circuit is given). The ring is 300 nm of Activ with a line of contacts along its centre and Metal1 over the whole ring. A ``ptap`` ring is p+ in the substrate. An ``ntap`` ring is n+, and its NWell covers the ring and everything inside it, so use it around PMOS devices. The ring's shapes sit in a child cell called ``NAME_ring``, which the ring check reads, and the ports of the enclosed cell are copied to the new top cell.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - description
   * - ``kind``
     - ``ptap``
     - ``ptap`` or ``ntap``
   * - ``circuit``
     - none
     - the enclosed cell's subcircuit, wrapped in the returned one
   * - ``net``
     - ``B`` if the enclosed circuit has it, else ``VSS`` (``ptap``) or ``VDD`` (``ntap``)
     - the ring's net, labelled on the ring's Metal1; a p-tap ring is the substrate, so it must be the body net of any NMOS inside
   * - ``space``
     - 0.4
     - clearance in um between the enclosed cell's outline and the ring, at least 0.4 so that Act.b, pSD.j and M1.b hold
   * - ``name``
     - ``CELL_KIND``
     - the new cell's name

The ring check ``python -m lizard.measure.ring GDS --ring NAME_ring --cell CELL`` passes only if the ring's Activ and its Metal1 are each one closed loop with one hole, and every gate of the enclosed cell lies inside that hole. A missing or unreadable file, a missing ring cell or a ring placed more than once is an error (exit status 2).

Signed-off instances
--------------------

``make gds`` runs ``designs/prims/draw.py``, and ``signoff run signoff/prims.toml`` judges DRC, LVS and extraction on every cell below (``make test``, 2026-12-22: all five pass DRC, LVS and PEX).

.. list-table::
   :header-rows: 1

   * - cell
     - drawn as
     - area, um2
   * - ``pair_nmos_abba``
     - the command line above
     - 74.9
   * - ``pair_pmos_abba``
     - the same with ``--dev sg13_lv_pmos``
     - 80.1
   * - ``pair_nmos_cross``
     - the same with ``--pattern ABBA/BAAB``
     - 146.5
   * - ``guard_ring_ptap``
     - ``pair_nmos_abba`` in a p-tap ring on ``B``
     - 103.6
   * - ``guard_ring_ntap``
     - ``pair_pmos_abba`` in an n-tap ring on ``B``
     - 119.0

The areas are the figures ``CELL.area_um2`` of that run. ``make bench`` times the command line on one core. It wrote both files in 0.24 to 0.33 s over three runs (2026-12-22).
