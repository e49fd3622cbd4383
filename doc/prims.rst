Layout primitives
=================

The primitives are drawn with ``klayout.db`` on a 1 nm database unit and a 5 nm grid. Each call returns a ``klayout.db.Cell`` and the SPICE subcircuit that LVS compares it with. Widths and lengths are given in micrometres, the width is per finger, and ``nf`` counts the fingers of one device. The returned cell keeps its layout alive, so you can pass it straight to another primitive.

Matched pair
------------

``pair`` draws two matched devices A and B in one row, or in two rows stacked about a shared body tap. The fingers are grouped in units of two that share a drain, and the units follow the pattern, which is repeated along the row until each device has ``nf`` fingers. Neighbouring units share their source diffusion. Dummy fingers at both ends have their gates on the body and their diffusions on the source, so they are off.

You can draw a pair from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths, and then prints the distance between the gate centroids of A and B, measured on the written GDS::

    python -m lizard.prims pair --dev sg13_lv_nmos --w 2 --l 0.13 --nf 8 \
        --pattern ABBA --dummies 2 --name pair_nmos_abba --out build/gds

From Python, ``pair(dev, w, l, nf, pattern, dummies, name)`` returns the cell and the subcircuit, and ``write_cell(cell, circuit, folder)`` writes both files.

A one-row pattern is common-centroid when the units of A and the units of B have the same mean position along the drawn row, as in ``ABBA``, ``BAAB`` and ``ABBABAAB``. A row that reads the same backwards always is. A two-row pattern is common-centroid when the second row is the first read backwards, as in ``ABBA/BAAB`` or ``AB/BA``, because the second row is drawn mirrored about the shared tap. The command also draws patterns that are not, such as ``AB``, ``ABAB`` and ``ABBAAB``, but it then prints a warning on stderr with the distance (1020 nm for ``AB`` and ``ABAB`` at ``--nf 8``, 340 nm for ``ABBAAB`` at ``--nf 12``).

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
     - body tap (p-tap for NMOS, n-tap in the NWell for PMOS) along both ends and under the gate tracks, and above the tracks for tall PMOS fingers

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
     - at least 0.30 um, so that a finger holds a contact with its Activ enclosure (Cnt.a plus twice Cnt.c), and for PMOS short enough that every P+Activ lies within 20 um of a tap (LU.a)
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

Latch-up taps
~~~~~~~~~~~~~

A PMOS row must meet the kit's latch-up rule LU.a, which allows no P+Activ in the NWell to lie more than 20 um from an NWell tie. The kit deck grows the ties inside the NWell in 100 nm steps with square corners, so the distance is the larger of the x and y distances, taken inside the NWell. The generator measures it in the same way on the drawn cell (``lizard.device.tie_distance``) before it writes anything.

The end taps reach every finger of a short row, and the tap under the gate tracks reaches the lower part of a long one. Tall fingers in a long row leave their upper ends out of reach. Such a row gets a tap row of 300 nm Activ above the upper S track, joined to the end taps, which then run the full height of the row. A row that meets LU.a without it is drawn exactly as before. The extra tap row runs the full length of the row, so it does not disturb the matching. In a two-row pattern each row gets one on its outer side.

When the row still breaks LU.a with the extra tap row, the command stops with exit status 2 and writes nothing. In a long row this happens for fingers taller than about 35 um, and you should use narrower fingers and a larger ``nf`` instead. For example, the mirror ``--ratio 1:1 --dev sg13_lv_pmos --w 50 --l 10 --nf 4`` gives::

    error: w: 50 um fingers leave P+Activ 26.810 um from the nearest NWell tie even with a tie row
    above the tracks, and LU.a allows 20 um; use narrower fingers and a larger nf

The table gives the distance for PMOS pairs drawn with ``python -m lizard.prims pair --dev sg13_lv_pmos --l 2 --nf 8 --pattern ABBA --dummies 2`` at several widths, and for that mirror, measured with ``tie_distance`` on 2026-12-23. The boundaries agree with the kit deck, which passes ``--w 18.315`` without the top tap row and ``--w 35.87`` with it, and flags LU.a on ``--w 18.32`` without it and on ``--w 35.875`` with it.

.. list-table:: Farthest P+Activ from an NWell tie
   :header-rows: 1

   * - cell
     - without the top tap row, um
     - with the top tap row, um
     - result
   * - pair ``--w 18.315``
     - 19.980
     - 11.223
     - drawn without the top tap row
   * - pair ``--w 18.32``
     - 20.055
     - 11.260
     - drawn with the top tap row
   * - pair ``--w 20`` (``pair_pmos_tall``)
     - 21.665
     - 12.065
     - drawn with the top tap row
   * - pair ``--w 35.87``
     - 24.160
     - 20.000
     - drawn with the top tap row
   * - pair ``--w 35.875``
     - 24.160
     - 20.003
     - refused
   * - mirror 1:1 ``--w 50 --l 10 --nf 4``
     - 41.880
     - 26.810
     - refused

The signed-off variant ``pair_pmos_tall`` is the pair at ``--w 20`` and holds the top tap row.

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

Current mirror
--------------

``mirror`` draws a reference device and one or more outputs that share one gate net and one source ``S``. The reference is diode-connected unless you give ``--no-diode``. The ratio is given in whole units, the reference first, so ``1:4`` is a 1:4 mirror and ``1:3:2`` a reference with two outputs. Every unit has ``nf`` fingers of the same width and length, and its fingers go in pairs that share a drain, as in the pair. The units are placed so that the gate centroid of every output sits on the reference's. Dummy fingers at both ends of each row have their gates on the body and their diffusions on the source.

You can draw a mirror from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths and then prints the centroid distance of each output from the reference::

    python -m lizard.prims mirror --ratio 1:4 --dev sg13_lv_pmos --w 8 --l 2 --nf 2 \
        --dummies 2 --name mirror_pmos_1_4 --out build/gds

From Python, ``mirror(ratio, dev, w, l, nf, dummies, diode, name)`` takes the ratio as a tuple such as ``(1, 4)`` or as the string ``'1:4'`` and returns the cell and the subcircuit.

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``DR``
     - Metal2
     - reference drain, on its own track above the row; with the diode on, it is also the common gate
   * - ``D1``, ``D2``, ...
     - Metal2
     - output drains, one track each above the row, in the order of the ratio
   * - ``G``
     - Metal2
     - common gate, on a track below the row; a port only with ``--no-diode``
   * - ``S``
     - Metal2
     - common source, on a track on each side of the drain tracks
   * - ``B``
     - Metal1
     - body tap (p-tap for NMOS, n-tap in the NWell for PMOS) along both ends and under the gate track, and above the tracks for tall PMOS fingers

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--ratio``
     - ``1:4``
     - two or more whole unit counts of 1 or more, split by ``:``; a ratio with two or more odd counts needs ``nf`` a multiple of 4
   * - ``--dev``
     - ``sg13_lv_pmos``
     - ``sg13_lv_nmos`` or ``sg13_lv_pmos``
   * - ``--w``
     - 8
     - finger width, at least 0.30 um (Cnt.a plus twice Cnt.c), and for PMOS short enough that every P+Activ lies within 20 um of a tap (LU.a)
   * - ``--l``
     - 2
     - at least 0.13 um (Gat.a1, Gat.a2), in steps of 10 nm
   * - ``--nf``
     - 2
     - fingers of one unit, even
   * - ``--dummies``
     - 2
     - dummy fingers at each end of each row, 0 or more
   * - ``--no-diode``
     - off
     - leaves the reference drain apart from ``G``, for mirrors whose gate is driven from outside
   * - ``--name``
     - ``mirror``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written. A ratio that cannot be centred is refused with the reason, for example::

    error: ratio: 1:3 has two odd unit counts, so no one-row palindrome centres it, and two rows
    need each unit split into two halves of whole finger pairs, which takes nf a multiple of 4 (nf is 2)

Placement
~~~~~~~~~

When at most one device has an odd number of units, the mirror is one row and the units form a palindrome, with the odd device in the centre. The devices are interleaved, not grouped. Unit k of a device with c units is placed at the fraction (k + 1/2)/c of the row, and the units are laid down in that order. A tie between two devices goes to the one listed first in the left half of the row and to the one listed last in the right half. In units, ``1:4`` gives ``1 1 R 1 1``, ``1:4:2`` gives ``1 2 1 R 1 2 1`` and ``2:3`` gives ``1 R 1 R 1``.

When two or more devices have an odd number of units, no palindrome of whole units exists. The mirror then takes two rows about a shared body tap. Each unit is split into two halves of ``nf/2`` fingers, one half in each row, so ``nf/2`` must be even. The first row holds one half of every unit, ordered by the same rule with ties going to the device listed first. The second row is the first rotated 180 degrees about the centre of the shared tap, so every device is point-symmetric about that centre. In half units, ``1:3`` gives ``1 R 1 1`` over ``1 1 R 1``.

Drawing
~~~~~~~

The row is drawn as in the pair. The source and drain strips rise to the Metal2 tracks above the row, in the order ``S``, ``DR``, ``D1``, ... , ``S`` from the row up. Every drain strip ends over the uppermost drain track and every source strip over the upper source track, so each strip crosses every drain track and takes a via only on its own. The drain tracks therefore have equal length and equal crossings. Under the row, the two fingers of each pair are joined by a poly bar with one contact, and a Metal1 stub runs down from it to the ``G`` track. The body tap runs down both ends of the row and along the bottom under the gate track. A PMOS mirror whose fingers are too tall for LU.a gets the same tap row above its tracks as the pair, and it is refused in the same way when that is not enough (see Latch-up taps under the pair).

With the diode on, a Metal1 link joins each of the reference's drain strips to the gate pad right under it, so the reference is diode-connected at every finger pair and ``DR`` and ``G`` are one net. In a two-row mirror, Metal3 straps at both ends join each net's tracks in the two rows. Every strap runs the full height, and the straps stand in the order ``S``, ``DR``, ``D1``, ... , ``G`` from the outside in at both ends.

The subcircuit holds one device for each of ``MR``, ``M1``, ``M2``, ... with a total width of ``w*nf*count`` and ``ng = nf*count``, and one device ``MDUM`` for all the dummies. With the diode on, the gate track carries no label and the subcircuit's ports are ``DR D1 ... S B``, with every gate on ``DR``. A SPICE subcircuit cannot hold two ports on one net without an element between them, and ``signoff`` refuses a cell whose two port labels are shorted ("the ports DR and G are shorted"), so the diode-connected gate is reached through ``DR``. LVS then matches the gates to the reference drain, and a cell whose diode link is missing fails it. With ``--no-diode`` the ports are ``DR D1 ... G S B``.

The gate areas of the outputs are in the ratio of their counts. ``python -m lizard.measure.centroid GDS --by drain --nets DR D1 --ratio 1:4`` traces each gate to its drain net and passes when the areas follow the ratio and every output's centroid lies within 1 nm of the reference's.

Resistor array
--------------

``rppd_array`` draws unit strips of the kit's ``rppd`` resistor (salicide-blocked p+ poly) in one row and splits them into two halves, A and B, by a pattern such as ``ABBA``. The strips of each half are joined in series or in parallel on Metal2 tracks, dummy strips at both ends are tied to the substrate, and a p-tap ring around the array gives the resistors' third terminal its net. Use it wherever two resistors must keep a ratio: a reference resistor and its copy, the two sides of a divider, a load and its replica.

You can draw an array from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths and then the distance between the body centroids of the two halves::

    python -m lizard.prims rppd --units 4 --w 1 --l 10 --pattern ABBA \
        --dummies 1 --join series --name rppd_array_4 --out build/gds

From Python, ``rppd_array(units, w, l, pattern, dummies, join, name)`` returns the cell and the subcircuit. A pattern that is not common-centroid, such as ``AABB``, is drawn, and the command line warns that its centroids lie apart.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``A1``, ``B1``
     - Metal2
     - first end of each half, labelled at the left end of its track
   * - ``A2``, ``B2``
     - Metal2
     - second end of each half, labelled at the right end of its track
   * - ``SUB``
     - Metal1
     - the p-tap ring, which carries the resistors' substrate terminal and the dummies

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--units``
     - 4
     - strips in both halves together, 2 or more, exactly as many as the pattern has letters
   * - ``--w``
     - 1
     - strip width, at least 0.5 um (Rppd.a), on the 5 nm grid
   * - ``--l``
     - 10
     - body length, that is the SalBlock length that Magic extracts as ``l``, at least 0.5 um (Rppd.e), on the 5 nm grid
   * - ``--pattern``
     - ``ABBA``
     - one letter A or B for each strip, at least one of each; halves of unequal size only in a palindrome (``ABBBBA`` for 1:2)
   * - ``--dummies``
     - 1
     - dummy strips at each end, 0 or more
   * - ``--join``
     - ``series``
     - ``series`` or ``parallel``
   * - ``--name``
     - ``rppd_array``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written or overwritten.

Drawing
~~~~~~~

The strips are vertical GatPoly rectangles ``w`` wide, placed 0.4 um apart (0.6 um when ``w`` is over 10 um, because of M1.f beside the stubs). One SalBlock rectangle crosses all strips and sets the body length ``l``. It reaches 0.2 um past the outer strips (Sal.c). Each strip ends in a GatPoly head 0.43 um long that holds one row of contacts exactly 0.2 um from the SalBlock. Rppd.c is both a minimum and a maximum, so a second row of contacts is not allowed. One rectangle of pSD and one of EXTBlock cover all GatPoly with 0.18 um to spare (Rppd.b, Rppd.d). Magic recognises an rppd only under EXTBlock, so the layer must be drawn even though the KLayout deck finds the device without it.

Every head of an A or B strip has a Metal1 stub as wide as the strip, which runs out to the outermost Metal2 track on its side and takes a row of vias only on its own track. All stubs on one side have the same length, and every track spans all active strips. In series, a half's chain enters its leftmost strip at the top and turns at alternate ends, and each turn has a track of its own. In parallel, each half has one track above the row and one below.

The first ends are fed at the left end of their tracks and the second ends taken out at the right. A series half's current then runs along exactly one track length of Metal2 whatever the pattern, and so does the current of each strip in parallel. Note that you must connect to the ports at their labelled ends. A route that joins a track elsewhere changes the wire that each half sees. The track pieces between strips carry different shares of the current in a parallel join, and unequal halves need wire in the ratio of their resistance. The generator therefore lengthens the port tracks of one half at their outer ends, so that each half's Metal2 length, weighted by the square of the share of the current in each piece, is in proportion to its resistance (n strips in series, 1/n in parallel). The tracks are paired by distance from the strips, and the order within each pair is chosen so that the stub length up to the vias is in the same proportion.

Dummy strips have the size of the others. Both heads of each dummy are joined by Metal1 to the ring, so a dummy has all three terminals on ``SUB``. The ring is 0.3 um of p+ Activ with a line of contacts and Metal1 over it, 0.4 um outside the EXTBlock (EXTB.c asks 0.31 um from EXTBlock to the ring's pSD).

Netlist
~~~~~~~

The subcircuit lists one kit ``rppd`` for each strip, as the kit's xschem symbol writes it, with the drawn width and body length::

    XRA1 A1 JA1 SUB rppd w=1u l=10u m=1 b=0
    XRA2 A2 JA1 SUB rppd w=1u l=10u m=1 b=0
    XRD1 SUB SUB SUB rppd w=1u l=10u m=1 b=0

Inner nets of a series chain are named ``JA1``, ``JA2`` and so on, and the dummies are ``XRD1`` onwards. The LVS of ``signoff`` merges resistors in series and in parallel before it compares W and L within 1 %, and it drops devices whose ends are on one net on both sides, so the dummies may be listed or left out. They are listed so that the netlist shows what is drawn. Because LVS compares only the merged strings, the test suite compares every strip's body (GatPoly under SalBlock) with its device line.

Resistance
~~~~~~~~~~

The kit's model gives one strip of w = 1 um and l = 10 um 2.64 kOhm at tt and 27 °C (2.38 kOhm at the bcs resistor corner and 2.90 kOhm at wcs). The xschem symbol estimates 70 Ohm um / w for the two heads plus 260 Ohm per square over w + 6 nm. Each half of the extracted ``rppd_array_4`` reads 5.30 kOhm at tt (``make characterise``, below), which is two strips and about 20 Ohm of contacts, vias and wire.

Signed-off instance
~~~~~~~~~~~~~~~~~~~

``rppd_array_4`` is the command line above: four strips ``ABBA`` of w = 1 um and l = 10 um, two in series in each half, one dummy at each end. The width is twice the minimum, so the 6 nm width offset of the model and the edge roughness weigh half as much as at 0.5 um. The length keeps the heads near 3 % of a strip's resistance, and a half of 5.3 kOhm is of the order of the bias reference resistor of ``rx_frontend``. The cell is 151 um2.

Mixer switch quad
-----------------

``switch_quad`` draws the four NMOS switches of one double-balanced passive mixer channel. ``LOP`` connects ``RFP`` to ``IFP`` and ``RFN`` to ``IFN``, and ``LON`` connects ``RFP`` to ``IFN`` and ``RFN`` to ``IFP``. The switches stand in two rows that are mirror images about a shared body tap. The upper row holds M1 (``LOP``, ``RFP`` to ``IFP``) on the left and M3 (``LON``, ``RFP`` to ``IFN``) on the right. The lower row holds M4 (``LON``, ``RFN`` to ``IFP``) on the left and M2 (``LOP``, ``RFN`` to ``IFN``) on the right. Each LO net has one switch in each row, on opposite sides, so the gate centroids of ``LOP`` and ``LON`` both fall on the centre of the cell. Two rows are used because each row then carries a single RF net, which its two switches share as their middle diffusion. A one-row interleave would put RFP and RFN diffusions in the same row, and their wires would have to cross each other and the IF wires.

You can draw a quad from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths and then the distance between the gate centroids of ``LOP`` and ``LON``::

    python -m lizard.prims quad --w 2.5 --l 0.13 --nf 4 --dummies 2 \
        --name switch_quad --out build/gds

From Python, ``switch_quad(w, l, nf, dummies, name, dummy_tie)`` returns the cell and the subcircuit.

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``LOP``, ``LON``
     - Metal2
     - LO gates, labelled on the track under the upper row, 0.3 um left (``LOP``) and right (``LON``) of the centre
   * - ``RFP``, ``RFN``
     - Metal1
     - RF bus above the upper row (``RFP``) and below the lower row (``RFN``), labelled at its middle
   * - ``IFP``, ``IFN``
     - Metal2
     - IF strap at the left end (``IFP``) and the right end (``IFN``), labelled at mid-height
   * - ``B``
     - Metal1
     - body tap between the rows and down both ends, labelled at the centre of the cell; the block ties it to VSS

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--w``
     - 2.5
     - finger width, at least 0.30 um (Cnt.a plus twice Cnt.c), on the 5 nm grid
   * - ``--l``
     - 0.13
     - at least 0.13 um (Gat.a1), in steps of 10 nm
   * - ``--nf``
     - 4
     - fingers of each switch, even and 2 or more
   * - ``--dummies``
     - 2, or 0 with ``--dummy-tie none``
     - dummy fingers at each end of each row, 0 or more
   * - ``--dummy-tie``
     - ``rf``
     - what the dummies are tied to: ``rf``, ``vss`` or ``none`` (see Dummy tie); ``none`` refuses ``--dummies`` other than 0
   * - ``--name``
     - ``switch_quad``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written or overwritten.

The finger count must be even because each switch begins and ends on an RF diffusion. The two switches of a row then share the RF diffusion in the middle, and both ends of the row are RF diffusions beside the dummies. Every switch has one end of a row and one side of the middle diffusion, which is what keeps the four switches alike. The block's schematic has 10 um switches in 5 fingers, so ``switch_quad`` draws the same 10 um as 4 fingers of 2.5 um.

Drawing
~~~~~~~

The row is drawn as in the pair, with a full column of contacts and a Metal1 strip over every diffusion. The RF strips rise into a Metal1 bus 0.6 um tall that runs from the first RF strip of the row to the last. Each IF strip carries a column of Via1 over the diffusion and continues on Metal2, 0.3 um wide, across the RF bus into a Metal2 IF bus 1 um tall. The IF bus of each half runs out to a Metal2 strap 1 um wide over the end tap, and the strap runs down past the gate channel to the IF bus of the other row. The switch current therefore passes no Via2.

Under each row, the two fingers around every IF diffusion share a poly bar with one contact, and a Metal1 stub runs down to a Metal2 LO track. The track is split at the centre. In the upper row the left half is ``LOP`` and the right half ``LON``, and the lower row is mirrored, so its left half is ``LON`` and its right half ``LOP``. Every stub lands on the track half under it, and no stub crosses a track of the other LO. Dummy fingers at both ends of each row have their gates joined to the end taps by Metal1. With the default tie their diffusions are on the RF net of their row (see Dummy tie).

At the centre, ``LOP`` joins its upper-left track half to its lower-right half with a Z of Metal3, 0.3 um wide, with one Via2 at each end. ``LON`` joins its upper-right half to its lower-left half with the same Z drawn on Metal2. The two Z shapes are mirror images and cross once, over the body bus. The crossover is the only part of the cell that is not symmetric.

Every other shape is symmetric about both centre lines. The mirror about the vertical line exchanges ``LOP`` with ``LON`` and ``IFP`` with ``IFN``, and the mirror about the horizontal line exchanges ``LOP`` with ``LON`` and ``RFP`` with ``RFN``. The RF, IF and body labels sit on these lines. The four switches therefore see the same RF and IF wiring from their ports, and ``LOP`` and ``LON`` have the same gate area, the same length of metal and the same crossings with the RF, IF and body wiring. The only difference between the LO nets is that ``LOP`` crosses on Metal3 through two Via2 where ``LON`` stays on Metal2.

The body tap runs down both ends of both rows and along the middle between the two LO tracks, as in the two-row pair.

Dummy tie
~~~~~~~~~

``--dummy-tie`` (``dummy_tie`` from Python) chooses what the dummy fingers are tied to.

.. list-table:: Dummy ties
   :header-rows: 1

   * - tie
     - dummy fingers
     - dummy diffusions
     - used in
   * - ``rf`` (default)
     - share the Activ of their row, so the switches' end RF diffusions are shared with a dummy
     - on the RF net of their row
     - the signed-off ``switch_quad``
   * - ``vss``
     - on an Activ island of their own at each row end, 0.21 um (Act.b) from the switches' Activ
     - on ``B``, with the gates
     - ``switch_quad_vss`` and ``switch_quad_vss_8``, the block's quad
   * - ``none``
     - not drawn; ``--dummies`` defaults to 0, and any other count is refused
     - none
     - ``quad_none``

Use ``vss`` in the block. With the ``rf`` tie, every dummy junction lies on an RF net, where it loads the LNA. In ``rx_frontend`` the two quads put 20 um of dummy device on each of ``RFP`` and ``RFN``, which is 23 to 34 fF a node at ss and 0 °C and costs 1.0 to 1.45 dB of LNA gain. Post-layout simulation overstates even that. Magic gives an extracted dummy whose source and drain are one net ``as=0``, and the kit's MOS wrapper reads that as "not given" and recomputes both ``as`` and ``ad`` from its own defaults, so on ``switch_quad`` each RF net simulates with about 4.5 fF more than is drawn. With ``vss`` the switches' RF diffusion at each row end carries only the switch's own junction, and the dummies load ``B``, which the block ties to VSS.

With ``vss``, each island holds the dummies with a contacted diffusion on both sides of every finger. Every island strip runs down to a Metal1 bar at the level of the gate pads, which joins the dummy gate pad to the end tap. The RF bus ends over the switches' outer RF strips, so the island strips stand 0.3 um from the RF strips and end at least 0.22 um (M1.e) under the level of the bus. Each row grows by 0.51 um at each end against ``rf``, and the cell stays symmetric about both centre lines. ``none`` draws the same cell as ``--dummies 0``.

The extracted wiring capacitance of each RF net, summed by ``lizard.measure.capmatch`` from ``signoff extract signoff/prims.toml CELL``, is 5.05 fF in ``switch_quad``, 4.12 fF in ``switch_quad_vss`` and 4.32 fF in ``quad_none``, the same on ``RFP`` and ``RFN``. This excludes the junctions, which are what the tie moves. In ``switch_quad``, four dummy fingers stand on each RF net, and in the other two none do.

Netlist
~~~~~~~

The subcircuit lists one device for each switch, with the IF net as drain and the RF net as source::

    XM1 IFP LOP RFP B sg13_lv_nmos w=10u l=0.13u ng=4 m=1
    XM2 IFN LOP RFN B sg13_lv_nmos w=10u l=0.13u ng=4 m=1
    XM3 IFN LON RFP B sg13_lv_nmos w=10u l=0.13u ng=4 m=1
    XM4 IFP LON RFN B sg13_lv_nmos w=10u l=0.13u ng=4 m=1

Each switch has a total width of ``w*nf`` and ``ng = nf``. With the ``rf`` tie, the dummies of the upper row are listed as ``XMDUMP`` with every terminal but the body on ``RFP``, and those of the lower row as ``XMDUMN`` on ``RFN``, each with ``2*dummies`` fingers. With ``vss`` all dummies are one device, ``XMDUM B B B B`` with ``4*dummies`` fingers, and with ``none`` there is no dummy line. A dummy's source and drain are shorted, so LVS drops it on both sides, and only ``tests/test_quad.py`` checks the net that each dummy diffusion is drawn on.

The gate areas of ``LOP`` and ``LON`` are equal and their centroids coincide, which ``python -m lizard.measure.centroid GDS --nets LOP LON`` reports. Note that one finger moved out of place shifts the centroid of its LO net by the move divided by ``2*nf``, so with the 1 nm tolerance a 5 nm error in a single finger is seen at ``--nf 2`` but not at ``--nf 4`` (0.63 nm). This is listed as a known miss in ``tests/known_misses``.

The kit's model gives one 10 um / 0.13 um switch in 4 fingers 65.5 Ohm of on-resistance at VGS = 1.2 V, 10 mV VDS, tt and 27 °C, and 112.3 Ohm at VGS = 0.9 V (a one-line ngspice run of the device alone). The extracted ``switch_quad`` reads about 4 Ohm more per switch at tt (below), most of it in the contacts and the Via1 columns of the IF strips.

MIM capacitor array
-------------------

``cmim_array`` draws unit capacitors of the kit's ``cap_cmim`` device and splits them into two halves, A and B, with the same number of units. Each unit is a MIM rectangle on a Metal5 bottom plate, joined to a TopMetal1 top plate through Vmim cuts. With the pattern ``cc`` the units stand in two rows, and the second row is the first with A and B swapped (``ABBA/BAAB`` for eight units), so both halves have the same area and the same centroid. A ring of dummy units surrounds the array. Use it wherever two capacitors must keep a ratio, or where a capacitor must see the same surroundings as its partner, such as C_IF of the I and Q channels.

You can draw an array from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths and then the distance between the MIM centroids of the two halves, measured on the written GDS::

    python -m lizard.prims cmim --units 8 --pattern cc --w 5 --l 5 \
        --name cmim_array_8cc --out build/gds

From Python, ``cmim_array(units, pattern, w, l, dummies, name)`` returns the cell and the subcircuit.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``TA``, ``TB``
     - Metal4
     - top plates of halves A and B, labelled at the left end of their tracks
   * - ``BA``, ``BB``
     - Metal4
     - bottom plates of halves A and B, labelled at the left end of their tracks
   * - ``SH``
     - Metal5
     - the dummy ring, which carries both plates of every dummy

``SH`` is a net of its own that leaves the cell, so it is listed as a fifth port after the four plates. Tie it to VSS, as ``rx_frontend`` does. With ``--no-dummies`` the array has no ring and only the four plate ports.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--units``
     - 8
     - units in both halves together, even; with ``cc`` a multiple of 4 (4, 8, 12, ...)
   * - ``--pattern``
     - ``cc``
     - ``cc`` for two rows, or one row of the letters A and B with as many of each and the same mean place for both halves, exactly as many letters as units (``ABBA``, ``ABBAABBA``)
   * - ``--w``
     - 5
     - MIM width of a unit (along the rows), at least 1.14 um (MIM.a), on the 5 nm grid
   * - ``--l``
     - 5
     - MIM length of a unit (across the rows), with the same rule as ``--w``
   * - ``--no-dummies``
     -
     - leaves out the dummy ring and the ``SH`` port
   * - ``--name``
     - ``cmim_array``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

The area of a unit, ``w`` times ``l``, must lie between 1.3 um2 (MIM.f) and 5625 um2 (MIM.g), so no side can exceed 4934.21 um. A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written or overwritten.

Drawing
~~~~~~~

Every unit, dummy or not, has the same stack. The MIM rectangle is ``w`` by ``l``, and its Metal5 plate reaches 0.6 um past it on every side (MIM.c). TopMetal1 covers the MIM and is at least 1.64 um wide (TM1.a). Vmim cuts of 0.42 um at 0.42 um space fill the MIM, at least 0.36 um inside it (MIM.d) and 0.42 um inside the TopMetal1. Vmim is drawn in place of TopVia1 over the MIM, because an extraction that reads TopVia1 there joins the top plate to the bottom plate. The MIMs stand at least 2 um apart, which leaves 0.8 um between the Metal5 plates and 2 um between the TopMetal1 plates. Narrow units are placed further apart, so that their top-plate leads keep TM1.b from each other.

The two rows face a channel between them, 5.18 um high between the Metal5 plates. Four Metal4 tracks run across the whole array in the channel, in the order ``TA``, ``BA``, ``BB``, ``TB`` from the top. Each active unit sends two Metal5 stubs across the whole channel. The bottom-plate stub leaves the Metal5 plate directly. The top plate leaves through a TopMetal1 lead that drops through a TopVia1 onto a Metal5 pad 0.3 um outside the plate, and the top-plate stub starts at that pad. Every stub takes a Via4 only on its own track. In each column the upper unit's two stubs lie on the left and the lower unit's two on the right.

All stubs have one length and all tracks span the array, so the top join of each half is one track with ``units/2`` leads and stubs, and so is its bottom join, wherever its units stand. The halves therefore see exactly the same wire. The track order reads the same backwards with A and B swapped, so ``TA`` beside ``BA`` sees what ``TB`` beside ``BB`` sees. In every column one top stub and one bottom stub of each half stand side by side, and the stubs that meet across two columns are both top-plate stubs.

A one-row pattern is drawn with the channel under the row. Neighbouring units take their two stubs in opposite order, so two stubs of one kind face each other between units. With dummies, a dummy row lies under the channel.

Neighbouring dummies are joined by Metal5 and TopMetal1 across the gap between them, with TopVia1 in the middle of the gap and off the MIM, so both plates of every dummy are on ``SH``. Across the channel the dummies are joined by Metal5 only, and the tracks pass under it to both sides of the array. The tracks are exposed at both ends. Connect both halves at the same end to keep their wire equal.

Netlist
~~~~~~~

The subcircuit lists one ``cap_cmim`` for each unit, top plate first, as the kit's xschem symbol writes it, with the drawn MIM width and length::

    XCA1 TA BA cap_cmim w=5u l=5u m=1
    XCB1 TB BB cap_cmim w=5u l=5u m=1
    XCD1 SH SH cap_cmim w=5u l=5u m=1

The dummies are ``XCD1`` onwards. The LVS of ``signoff`` merges parallel units and compares the sum of their MIM areas within 1 %, not W and L on their own, and it drops devices whose plates are on one net. A half listed as one device of the same area, or a netlist without the dummies, would therefore pass as well. The units are listed one by one so that a simulation sees the edge term of every unit, and the test suite compares each unit's W and L with the drawn MIM.

Capacitance
~~~~~~~~~~~

The kit's model gives one unit of 5 um by 5 um 38.30 fF at tt, which is 1.5 fF/um2 over the area and 40 aF/um along the edge (a one-line ngspice run of the device alone). The extraction adds about 11.8 fF between the plates of each half of ``cmim_array_8cc``, outside the MIM devices, equally on both halves.

``cmim_array_8cc`` holds eight units of 5 um by 5 um in ``ABBA/BAAB`` with the dummy ring. The unit is the C_IF of ``rx_frontend`` (the mixer's ``CI1`` to ``CQ2`` are 5 um by 5 um ``cap_cmim``), so one unit is one C_IF of 38 fF and a half is 153 fF. The dummy ring takes most of the cell's 1301 um2. Without it the same array is 478 um2.

Differential route
------------------

``diff_route`` draws two nets, A and B, side by side along a path of Manhattan segments, so that both have the same drawn length, the same bends and the same vias. A grounded bottom shield on a lower metal runs under both nets over their whole length, and a grounded side shield runs on the route layer outside each net. Both shields are one net, ``SH``. Use it for pairs that must arrive matched, such as the LNA outputs to Crf, the LO pairs and the IF pairs of ``rx_frontend``.

You can draw a route from the command line. It writes ``DIR/NAME.gds`` and ``DIR/NAME.spice``, prints both paths and then the centre-line length of each net, measured on the written GDS::

    python -m lizard.prims route --path 0,0 40,0 40,20 0,20 --layer Metal3 --shield M2 \
        --width 0.3 --space 0.3 --name diff_route_m2 --out build/gds

The path is a list of points in um. Quote a point that starts with a minus sign with a leading space (``" -20,0"``), because the command line would otherwise read it as an option. From Python, ``diff_route(a, b, path, layer, width, space, shield, name)`` takes the path as a list of ``(x, y)`` tuples and returns the cell and the subcircuit. ``a`` and ``b`` name the nets (``A`` and ``B`` by default) and so the ports.

.. list-table:: Ports, in the order of the subcircuit
   :header-rows: 1

   * - port
     - layer
     - description
   * - ``A1``, ``A2``
     - route layer
     - first and last end of net A, labelled on its track at the first and the last point of the path
   * - ``B1``, ``B2``
     - route layer
     - the same for net B
   * - ``SH``
     - route layer
     - the shield, labelled on the left side shield at the first point; not present with ``--no-shield``

Net A starts on the left of the path, seen from the first point towards the second. Where it ends depends on the crossings. ``SH`` leaves the cell as a port of its own. Tie it to VSS.

.. list-table:: Options
   :header-rows: 1

   * - option
     - default
     - rule
   * - ``--path``
     - (required)
     - two or more points ``X,Y`` in um on the 5 nm grid, every segment along x or y, no point repeated, every bend 90 degrees, no point where the path runs straight on
   * - ``--layer``
     - ``Metal3``
     - ``Metal2``, ``Metal3`` or ``Metal4``; crossovers use the metal above
   * - ``--shield``
     - ``M2``
     - metal of the bottom shield, below the route layer: ``M1`` under Metal2, ``M1`` or ``M2`` under Metal3, ``M1`` to ``M3`` under Metal4
   * - ``--no-shield``
     -
     - draws neither the bottom shield nor the side shields, and leaves out the ``SH`` port
   * - ``--width``
     - 0.3
     - track width in um, at least 0.2 (Mn.a), or 0.21 with an ``M1`` shield so that Metal1 encloses the Via1 of the shield fence (V1.c); a multiple of 10 nm
   * - ``--space``
     - 0.3
     - space in um between the tracks and between each track and its side shield, at least 0.21 (Mn.b), 0.24 for tracks wider than 0.39 um (Mn.e), 0.6 for tracks wider than 10 um (Mn.f); a multiple of 10 nm
   * - ``--name``
     - ``diff_route``
     - a SPICE name (letters, digits, ``_``)
   * - ``--out``
     - ``.``
     - a folder that can be written; it is made if missing
   * - ``--kit``
     - ``ihp-sg13g2``
     - the only kit the generators draw

The default width and space are 0.1 um and 0.09 um above the minimum. At 0.3 um the track holds its vias with 55 nm to spare on each side, and the wider space lowers the coupling between the nets. Width and space are given in steps of 10 nm so that the track centres and the vias lie on the 5 nm grid.

A bad argument stops the command with exit status 2 and a message that names the argument and the rule, and no file is written or overwritten.

Drawing
~~~~~~~

The two tracks lie half a pitch (width plus space) either side of the path. Each side shield has the width of a track and lies one pitch further out, so every net has a neighbour one space away on both sides, the other net on one side and a shield on the other. The bottom shield is one plate that reaches from the outer edge of one side shield to the outer edge of the other, 2.1 um wide at the default sizes, and ends flush with the path at both ends. When the bottom shield lies two or more metals below the route, each side shield is drawn on every metal in between as well. Rows of vias (the fence) join the side shields to the bottom shield, at a pitch between 1 um and 2 um along every segment and at least one via pitch from each corner.

At a plain bend the inner track is two pitches shorter than the outer one. The route keeps both nets equal in two ways:

* At a crossed bend the nets swap sides at the corner. The net that comes in on the inside leaves on the outside, each net turns once, and both are exactly as long as the path. The two tracks cross once, at the inner corner.
* A crossover swaps the nets halfway along a segment. Each net jogs one pitch across, so both grow by one pitch and turn twice more, and the two jogs cross.

Where two tracks cross, one net hops over the other on the metal above the route layer (Metal4 for a Metal3 route). Its vias stand w/2 + s + 0.145 um before and after the crossing (0.595 um at the default sizes), so the hop is one pitch plus twice that distance long. Both kinds of hop have the same length of upper metal and the same vias.

The generator chooses which bends to cross and which segments take a crossover. The shortfalls of the plain bends must cancel, the number of hops must be even, and within that it takes the fewest hops and then the fewest crossovers. The hops alternate between A and B along the path, so both nets always carry the same number of vias and the same length of upper metal. An S shape needs no hop, because its inner net at the first bend is the outer net at the second. A U is crossed at both bends, and A hops at one and B at the other. A path with an odd number of bends needs one crossover on a segment long enough to hold it. The centre-line length of each net is the length of the path plus one pitch for each crossover.

A path with an odd number of bends is equal in length, bends and vias, but its two hops are of different kinds, and so the surroundings of the nets differ slightly (0.21 % in capacitance for ``diff_route_bend`` below). Use an even number of bends where the match matters.

Every segment must hold the structures at its ends. With d = (w + s)/2, a bend takes the larger of d + w/2 + s + 0.29 um and 3d + w/2 along each of its two segments, and the track between two structures must be at least the larger of w + s and 0.144 um² / w (Mn.d) long. At the default sizes this gives the shortest segments below. Segments that do not meet must keep their bands apart by at least the space and by the wide-line space of the shield metal (0.24 um on Metal2 to Metal4, Mn.e).

.. list-table:: Shortest segments at w = s = 0.3 um
   :header-rows: 1

   * - segment
     - shortest, um
   * - between two bends
     - 2.7
   * - from an end of the path to a bend
     - 1.65
   * - the whole path, when it is straight
     - 0.6
   * - with a crossover at its middle
     - 4.78

Netlist
~~~~~~~

A route holds no device. ``signoff`` refuses two port labels on one drawn net unless the schematic joins them, and it reads only the kit's tap cells ``ptap1`` and ``ntap1`` as plain wires, so the subcircuit joins the two ends of each net with a ``ptap1`` of 1 mOhm::

    * diff_route_m2: A and B side by side on Metal3 over a Metal2 shield on SH, w=0.3 s=0.3; the ptap1 ties stand for the wire of each net
    .subckt diff_route_m2 A1 A2 B1 B2 SH
    XTA A1 A2 ptap1 R=1m
    XTB B1 B2 ptap1 R=1m
    .ends diff_route_m2

The LVS of ``signoff`` then stops with "the schematic holds no device", because it judges only cells that hold a device. The route cells therefore stand in ``signoff/pending`` with a row that starts with ``tool:``, and the wires-only connectivity check below stands in for LVS on every route cell (``tests/test_drawn.py``). DRC and PEX pass. Magic extracts no wire resistance for these cells, also with ``parasitics = "rc"``, so the extracted netlist holds the wiring capacitance and a 1 mOhm tie for each net. Add the wire resistance by hand when it matters.

Capacitance
~~~~~~~~~~~

Each net's total capacitance on its extracted netlist is below. The route bench (``benches/route.sp``, under Matching) gives the same figures for ``diff_route_m2`` to five digits.

.. list-table:: Extracted route cells (``signoff extract signoff/prims.toml CELL`` and ``python -m lizard.measure.capmatch``, 2026-12-22)
   :header-rows: 1

   * - cell
     - C_A, fF
     - C_B, fF
     - difference, %
   * - ``diff_route_m2``
     - 33.086
     - 33.086
     - 0
   * - ``diff_route_bare``
     - 18.017
     - 18.017
     - 0
   * - ``diff_route_m4``
     - 37.327
     - 37.327
     - 0
   * - ``diff_route_bend``
     - 33.315
     - 33.385
     - 0.21
   * - ``diff_route_long``
     - 167.112
     - 167.112
     - 0

The cells are drawn as listed under Signed-off instances. About 43 % of each net's capacitance in ``diff_route_m2`` is to the other net (14.24 fF) and the rest to ``SH``. Without the shield the nets see 18.0 fF each, of which 3.8 fF is to the substrate.

``diff_route_m2`` is a U because its two bends turn the same way. Drawn plainly, net A would be on the inside at both bends and four pitches (2.4 um) shorter than net B, so the U shows the crossed bends and the alternating hops. An S would balance by itself and show neither.

Capacitance match check
-----------------------

``python -m lizard.measure.capmatch NETLIST --pair A B [--pair C D ...] --limit 5`` reads an extracted SPICE netlist, such as the one that ``signoff``'s pex check writes to ``build/signoff/NAME/netlists/CELL.spice``, and sums every capacitor on each named net, to ground and to other nets. A net is the named node together with every piece that extraction splits it into. Pieces are the nodes named ``NET__...`` and the nodes joined to the net through the netlist's wire resistors. A resistor of 1 GOhm or more ties a floating node and does not join pieces. A capacitor between two pieces of one net does not count, and a capacitor between the two nets of a pair counts on both. For each pair the check prints both totals and the difference over their mean, and it passes only if every pair is within the limit::

    A1 18.2107 fF, B1 18.1966 fF, difference 0.077 % (at most 5 %) pass
    PASS

The exit status is 0 when every pair passes and 1 when one does not. A missing file, a file with no capacitor, a line the check does not read, a net that is absent or has no capacitance, and a pair whose two names are one net are errors with exit status 2, and never pass. The check reads comments, ``.subckt``, ``.ends``, ``.end``, continuation lines, capacitors, resistors and devices (``X``, ``M``, ``D``, ``Q``, ``J``). Note that it sums only the extracted capacitors, not the capacitance inside devices, so it compares the wiring of two nets. ``signoff`` does not make this check.

Wires-only connectivity check
-----------------------------

``python -m lizard.measure.wires GDS SPICE --cell NAME`` stands in for LVS on a cell that holds only wires, such as a route. ``signoff``'s LVS refuses a schematic that holds no device ("the schematic holds no device"), so it cannot judge such a cell, and the route cells stand in ``signoff/pending`` with a row that says so. The check traces every label of the top cell to the drawn net under it through the metal and via stack, and reads the subcircuit's ports and the ``ptap1`` or ``ntap1`` ties that join them (``signoff`` reads those kit cells as plain wires). It passes only when every port has exactly one label and two ports share a drawn net exactly when the ties join them. It names each open and each short. A schematic that holds anything but ties, a label over empty space, a missing port label, a label that is not a port, and a missing or unreadable file fail.

Signed-off instances
--------------------

``make gds`` runs ``designs/prims/draw.py``, and ``signoff run signoff/prims.toml`` judges DRC, LVS and extraction on every cell below (``signoff run signoff/prims.toml``, 2026-12-22: all 41 pass DRC and PEX, and all but the five route cells pass LVS, which stand in ``signoff/pending`` as described under Differential route). The cells after ``diff_route_m2`` are variants over the options a designer would use. No bench measures them, but every run judges their layout, so a generator change that breaks one of them fails the sign-off.

.. list-table::
   :header-rows: 1

   * - cell
     - drawn as
     - area, um2
   * - ``pair_nmos_abba``
     - the pair command line above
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
   * - ``mirror_pmos_1_4``
     - the mirror command line above
     - 421.4
   * - ``rppd_array_4``
     - the rppd command line above
     - 150.9
   * - ``switch_quad``
     - the quad command line above
     - 97.0
   * - ``cmim_array_8cc``
     - the cmim command line above
     - 1301.1
   * - ``diff_route_m2``
     - the route command line above
     - 907.2
   * - ``mirror_nmos_1_1``
     - ``mirror --ratio 1:1 --dev sg13_lv_nmos --w 2 --l 0.5 --nf 4``
     - 132.2
   * - ``mirror_nmos_1_2``
     - ``mirror --ratio 1:2 --dev sg13_lv_nmos --w 2 --l 1 --nf 2``
     - 89.1
   * - ``mirror_pmos_2_3``
     - ``mirror --ratio 2:3 --dev sg13_lv_pmos --w 4 --l 1 --nf 2``
     - 169.2
   * - ``mirror_pmos_1_4_2``
     - ``mirror --ratio 1:4:2 --dev sg13_lv_pmos --w 4 --l 0.5 --nf 2 --no-diode``
     - 151.5
   * - ``mirror_nmos_short``
     - ``mirror --ratio 1:2 --dev sg13_lv_nmos --w 1 --l 0.13 --nf 2``
     - 32.1
   * - ``mirror_nmos_long``
     - ``mirror --ratio 1:4 --dev sg13_lv_nmos --w 1 --l 4 --nf 2``
     - 299.5
   * - ``mirror_nmos_1_3``
     - ``mirror --ratio 1:3 --dev sg13_lv_nmos --w 2 --l 0.5 --nf 4``
     - 171.6
   * - ``mirror_pmos_1_1_nd``
     - ``mirror --ratio 1:1 --dev sg13_lv_pmos --w 2 --l 0.5 --nf 8 --no-diode``
     - 171.6
   * - ``mirror_nmos_1_2_d0``
     - ``mirror --ratio 1:2 --dev sg13_lv_nmos --w 1 --l 0.2 --nf 2 --dummies 0``
     - 24.4
   * - ``rppd_par_4``
     - ``rppd --units 4 --w 1 --l 10 --pattern ABBA --join parallel``
     - 140.1
   * - ``rppd_narrow``
     - ``rppd --units 4 --w 0.5 --l 10 --pattern ABBA``
     - 104.8
   * - ``rppd_wide``
     - ``rppd --units 4 --w 4 --l 10 --pattern ABBA``
     - 427.6
   * - ``rppd_1to2``
     - ``rppd --units 6 --w 1 --l 10 --pattern ABBBBA``
     - 282.6
   * - ``rppd_1to2_par``
     - ``rppd --units 6 --w 1 --l 10 --pattern ABBBBA --join parallel``
     - 244.9
   * - ``rppd_8``
     - ``rppd --units 8 --w 1 --l 10 --pattern ABBAABBA``
     - 270.9
   * - ``rppd_dum0``
     - ``rppd --units 4 --w 1 --l 10 --pattern ABBA --dummies 0``
     - 107.9
   * - ``rppd_min``
     - ``rppd --units 4 --w 0.5 --l 0.5 --pattern ABBA``
     - 40.0
   * - ``rppd_baab_par``
     - ``rppd --units 4 --w 2 --l 4 --pattern BAAB --dummies 2 --join parallel``
     - 170.5
   * - ``pair_lna_m1``
     - ``pair --w 2.5 --l 0.13 --nf 8 --pattern ABBA --dummies 2``, M1's 40 um for the layout estimate
     - 80.0
   * - ``pair_lna_m2``
     - ``pair --w 2.5 --l 0.13 --nf 24 --pattern ABBA --dummies 2``, M2's 120 um for the layout estimate
     - 190.1
   * - ``pair_lna_m1_w5``
     - ``pair --w 5 --l 0.13 --nf 4 --pattern ABBA --dummies 2``, M1 in fingers of 5 um
     - 71.9
   * - ``pair_lna_m2_w5``
     - ``pair --w 5 --l 0.13 --nf 12 --pattern ABBA --dummies 2``, M2 in fingers of 5 um
     - 147.4
   * - ``quad_w1_nf2``
     - ``quad --w 1 --l 0.13 --nf 2``
     - 56.0
   * - ``quad_w2_nf8``
     - ``quad --w 2 --l 0.13 --nf 8``
     - 132.7
   * - ``quad_w5_l200``
     - ``quad --w 5 --l 0.2 --nf 2 --dummies 1``
     - 98.3
   * - ``quad_long``
     - ``quad --w 1.5 --l 1 --nf 6 --dummies 0``
     - 172.6
   * - ``switch_quad_vss``
     - ``quad --w 2.5 --l 0.13 --nf 4 --dummies 2 --dummy-tie vss``
     - 108.2
   * - ``quad_vss_w1_nf2``
     - ``quad --w 1 --l 0.13 --nf 2 --dummies 1 --dummy-tie vss``
     - 56.0
   * - ``quad_none``
     - ``quad --w 2.5 --l 0.13 --nf 4 --dummy-tie none``
     - 74.6
   * - ``switch_quad_vss_8``
     - ``quad --w 2 --l 0.13 --nf 4 --dummies 2 --dummy-tie vss``, the block's quad
     - 101.3
   * - ``cmim_4cc``
     - ``cmim --units 4 --pattern cc --w 5 --l 5``
     - 859.0
   * - ``cmim_16cc``
     - ``cmim --units 16 --pattern cc --w 5 --l 5``
     - 2185.3
   * - ``cmim_8cc_wide``
     - ``cmim --units 8 --pattern cc --w 10 --l 4``
     - 1963.7
   * - ``cmim_8cc_tall``
     - ``cmim --units 8 --pattern cc --w 3 --l 8 --no-dummies``
     - 500.8
   * - ``cmim_abba_min``
     - ``cmim --units 4 --pattern ABBA --w 1.14 --l 1.145``
     - 299.0
   * - ``diff_route_bare``
     - ``route --path 0,0 40,0 40,20 0,20 --layer Metal3 --no-shield``
     - 845.4
   * - ``diff_route_m4``
     - ``route --path 0,0 30,0 30,40 60,40 --layer Metal4 --shield M3``
     - 2526.0
   * - ``diff_route_bend``
     - ``route --path 0,0 50,0 50,50 --layer Metal3 --shield M2``
     - 2606.1
   * - ``diff_route_long``
     - ``route --path 0,0 500,0 --layer Metal3 --shield M2``
     - 1050.0
   * - ``diff_route_spaced``
     - ``route --path 0,0 40,0 40,20 0,20 --layer Metal3 --no-shield --space 2``
     - 933.4
   * - ``diff_route_m4_spaced``
     - ``route --path 0,0 40,0 40,20 0,20 --layer Metal4 --no-shield --space 2``
     - 933.4

The areas are the figures ``CELL.area_um2`` of that run, except for the four LNA pairs, the four quads after ``quad_long`` and the two spaced routes, which were added later. Theirs come from runs on 2026-12-23 (``signoff run signoff/prims.toml``), in which all 51 cells pass DRC and PEX, all but the seven route cells pass LVS, and every other area is unchanged. Options left out take their defaults (two dummy fingers for a mirror or a quad, none for a quad with ``--dummy-tie none``, one dummy strip and a series join for an rppd array, a dummy ring for a MIM array).

Matching
--------

The locked rows judge the pair, the mirror, the two arrays, the quad and the route on their extracted netlists at tt, ss and ff. The pair's benches are described above.

The bench ``benches/mirror.sp`` forces 24 uA into the reference of ``mirror_pmos_1_4``. That is the current of the block's reference diode, a 16 um / 2 um PMOS like this cell's reference, so the cell runs at the block's current density. A voltage-controlled source holds the output at the reference's drain voltage, and ``ratio_error_pct`` is 100 times the magnitude of I_out/(4 I_ref) − 1. The row gives only a maximum, so the bench prints the magnitude as the figure and the signed value beside it as ``ratio_error_signed_pct``. A second copy holds the output 0.3 V lower (0.3 V more VSD) and prints ``ratio_error_low_pct``, which shows the output conductance and is not judged.

The bench ``benches/rppd.sp`` drives 100 uA from the supply through each half of ``rppd_array_4`` to ground, with the substrate at ground, and compares the drops. ``ratio_error_pct`` is 100 times the magnitude of R_A/R_B − 1, and ``ratio_error_signed_pct`` is the signed value.

.. list-table:: Measured matching, ``make characterise`` on 2026-12-22 (``signoff sim signoff/prims.toml mirror`` and ``rppd``)
   :header-rows: 1

   * - cell
     - corner
     - figures
     - ratio error, %
     - ratio error, output 0.3 V lower, %
   * - ``mirror_pmos_1_4``
     - tt
     - I_out 96.006 uA, reference VSD 0.615 V
     - 0.0061
     - 0.95
   * - ``mirror_pmos_1_4``
     - ss
     - I_out 96.006 uA, reference VSD 0.656 V
     - 0.0062
     - 0.82
   * - ``mirror_pmos_1_4``
     - ff
     - I_out 96.005 uA, reference VSD 0.566 V
     - 0.0053
     - 1.09
   * - ``rppd_array_4``
     - tt
     - R_A 5300.2 Ohm, R_B 5300.2 Ohm
     - 0.0009
     -
   * - ``rppd_array_4``
     - ss
     - R_A 5870.7 Ohm, R_B 5870.6 Ohm
     - 0.0008
     -
   * - ``rppd_array_4``
     - ff
     - R_A 4769.6 Ohm, R_B 4769.6 Ohm
     - 0.0010
     -

The bench ``benches/quad.sp`` measures the four on-resistances of ``switch_quad`` in four copies of the cell. In each copy one LO input is at VDD and the other at 0 V, the driven switch's RF side is at 0 V and its IF side at 10 mV, and every other RF and IF port is at 0 V. The switch's source is at 0 V so that VGS is exactly VDD, as the row defines it. In the block the switch sees VGS = VDD − VB. ``ron_match_pct`` is 100 (largest − smallest) / mean of the four. The second switch on the same LO conducts no current because both its ends are at 0 V. The LO input capacitance is the imaginary part of one LO input's admittance at 4 GHz, with RF and IF at VB = 0.3 V (the mixer's common-mode level) and the other LO input at 0 V, all at AC ground. Each LO input is measured with its DC level at 0 V and at VDD, and the two are averaged, because the LO swings from rail to rail and a point at mid-supply would catch the switch in its transition, where the capacitance is neither the on nor the off value. ``lo_cap_match_pct`` is 100 times the magnitude of C_LOP − C_LON over their mean, and ``lo_cap_match_signed_pct`` is the signed value.

The bench ``benches/cmim.sp`` drives the bottom plate of one half of ``cmim_array_8cc`` with 1 V at 1 GHz and reads the current out of its top plate, held at AC ground, so the figure is the plate-to-plate capacitance without either plate's capacitance to the shield. Every plate sits at mid-supply and ``SH`` at 0 V. ``ratio_error_pct`` is 100 times the magnitude of C_A/C_B − 1, and ``ratio_error_signed_pct`` is the signed value.

.. list-table:: Measured matching, ``make characterise`` on 2026-12-22 (``signoff sim signoff/prims.toml quad`` and ``cmim``)
   :header-rows: 1

   * - cell
     - corner
     - figures
     - spread or ratio error, %
     - LO capacitance match, %
   * - ``switch_quad``
     - tt
     - R_on 69.66 to 69.69 Ohm, C_LOP 26.858 fF, C_LON 26.835 fF
     - 0.043
     - 0.088
   * - ``switch_quad``
     - ss
     - R_on 95.70 to 95.73 Ohm, C_LOP 25.842 fF, C_LON 25.818 fF
     - 0.031
     - 0.092
   * - ``switch_quad``
     - ff
     - R_on 59.96 to 59.99 Ohm, C_LOP 27.738 fF, C_LON 27.714 fF
     - 0.050
     - 0.084
   * - ``cmim_array_8cc``
     - tt
     - C_A 164.92 fF, C_B 164.92 fF
     - 0.0002
     -
   * - ``cmim_array_8cc``
     - ss
     - C_A 179.94 fF, C_B 179.94 fF
     - 0.0003
     -
   * - ``cmim_array_8cc``
     - ff
     - C_A 149.92 fF, C_B 149.92 fF
     - 0.0002
     -

The bench ``benches/quad_block.sp`` is ``quad.sp`` with ``switch_quad_vss_8`` in place of ``switch_quad``. That is the quad of the block's sizing, four fingers of 2 um with its dummies on VSS (``doc/layout.rst``). The locked rows name ``switch_quad`` alone, so ``signoff run`` notes the bench as not run, and ``make characterise`` runs it with ``signoff sim signoff/prims.toml quad_block`` after ``quad``. Its figures must be held against the limits of ``quad_ron_match`` (1 %) and ``quad_lo_cap_match`` (2 %) by reading them, because no row judges them.

.. list-table:: Measured matching of the block's quad, ``make characterise`` on 2026-12-23 (``signoff sim signoff/prims.toml quad_block``)
   :header-rows: 1

   * - cell
     - corner
     - figures
     - on-resistance spread, %
     - LO capacitance match, %
   * - ``switch_quad_vss_8``
     - tt
     - R_on 87.82 Ohm, C_LOP 21.942 fF, C_LON 21.916 fF
     - 0.0001
     - 0.120
   * - ``switch_quad_vss_8``
     - ss
     - R_on 121.34 Ohm, C_LOP 21.125 fF, C_LON 21.098 fF
     - 0.0000
     - 0.125
   * - ``switch_quad_vss_8``
     - ff
     - R_on 75.19 Ohm, C_LOP 22.648 fF, C_LON 22.622 fF
     - 0.0003
     - 0.115

The 10 um ``switch_quad_vss`` gave 0.0003 % and 0.094 % at worst by the same bench before the block moved to 8 um switches (``signoff sim`` of 2026-12-23). Its switches read 0.14 to 0.17 Ohm more than those of ``switch_quad``, and its four on-resistances agree to the fourth digit, where those of ``switch_quad`` spread by 0.03 Ohm.

The bench ``benches/route.sp`` drives the first end of each net of ``diff_route_m2`` with 1 V at 4 GHz, with the other net and ``SH`` at AC ground and both nets at mid-supply, and takes the net's total capacitance from the imaginary part of its admittance. ``cap_match_pct`` is 100 times the magnitude of C_A − C_B over their mean, and ``cap_match_signed_pct`` is the signed value. The capacitance match check gives the same totals from the extracted capacitors alone, which ``tests/test_route_caps.py`` compares at tt. On ``diff_route_m2`` both give 33.086 fF on each net, and on ``diff_route_bend``, whose nets differ, 33.315 and 33.385 fF with the same sign and a difference of 0.212 % from both (the bench run there by ngspice alone).

.. list-table:: Measured matching, ``make characterise`` on 2026-12-22 (``signoff sim signoff/prims.toml route``)
   :header-rows: 1

   * - cell
     - corner
     - C_A, fF
     - C_B, fF
     - capacitance match, %
   * - ``diff_route_m2``
     - tt
     - 33.086
     - 33.086
     - 0
   * - ``diff_route_m2``
     - ss
     - 33.086
     - 33.086
     - 0
   * - ``diff_route_m2``
     - ff
     - 33.086
     - 33.086
     - 0

The extraction gives the same wiring capacitance at every corner, so the three rows are equal.

The fault ``route_shield_a`` of ``signoff/prims.toml`` plants ``tests/faults/route_shield_a.patch`` in a copy of the project, which cuts the bottom shield away under net A except near the two ends of the path, and draws the cells again. On the patched ``diff_route_m2`` the bench reads C_A 31.998 fF and C_B 32.565 fF, a match of 1.757 % at tt, ss and ff against the row's 1 %, so the row catches the fault by a margin of 0.76 percentage points (``signoff run signoff/prims.toml``, 2026-12-22, faults check).

The limits are 1 % for the mirror, 0.5 % for both arrays, 1 % and 2 % for the quad's on-resistance and LO capacitance, and 1 % for the route. These figures come from the extracted nominal netlists, so they hold only the layout's systematic errors, wire resistance and the devices' surroundings. Random mismatch of the devices is not simulated here. Note that a mirror output that runs 0.3 V below the reference's drain is already about 1 % high, which is as large as the row's limit, so a block that needs the ratio must hold its output near the reference's VSD (or use a longer device).

``make bench`` times each command line on one core. Over three runs each on 2026-12-22, ``pair`` wrote both files in 0.29 to 0.38 s, ``mirror`` (``mirror_pmos_1_4``) in 0.27 to 0.35 s, ``rppd`` (``rppd_array_4``) in 0.27 to 0.30 s, ``quad`` (``switch_quad``) in 0.25 to 0.27 s, ``cmim`` (``cmim_array_8cc``) in 0.26 to 0.27 s and ``route`` (``diff_route_m2``) in 0.26 to 0.30 s, each including the centroid measurement (the lengths of both nets for the route) it prints.
