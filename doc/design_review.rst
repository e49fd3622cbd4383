Design review table
===================

This table follows each finding of the design review of the first release to the test or run that covers it. A finding stays open until the part it guards exists and the named test or run has passed. Rows SR1 to SR3 are the cases of a second review, found by reading the architecture and the specification. Rows LR1 to LR3 are the cases of the review of the load and bench changes, found with short ngspice decks on the kit's models. Rows LP1 to LP6 are the cases of the review of the layout plan, found by hand from the kit's extraction and model files and by runs on the schematic. Rows DR1 to DR5, DR9, SR1 to SR3 and LR1 to LR3 name runs of 2026-12-23 on the schematic as sized against the layout estimate, unless they say that a figure was made on the schematic before it. Row DR10 gives timings of 2026-12-22 on the schematic before the layout estimate, and rows LP1 to LP6 name their own runs. The status "schematic" means that the finding is covered on the schematic and the extracted layout does not exist yet, "estimate" that it is covered by the layout estimate before any cell is drawn, and "open" that the part it guards is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 16 6

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - A MOS sink of 96 to 210 um at ``RFIN`` adds 60 to 130 fF there, taking S11 at 5 GHz to -8.2 to -9.6 dB, and its noise takes NF to 5.5 to 5.9 dB.
     - blocks s11, lna_nf
     - M1 returns through an rppd R_S; the input level is 0.3 to 0.45 V; the ``RFIN`` capacitance is budgeted at 350 fF, 440 fF at most
     - ``s11`` (worst -11.81 dB, ff, 0 °C, 1.32 V) and ``lna_nf`` (worst 4.21 dB, ss, 85 °C, 1.08 V) met at every corner with the real R_S (``signoff run signoff/rx_frontend.toml``); the ``RFIN`` capacitance table in ``doc/lna.rst``: 428.3 fF on the schematic with M1's boost opened and its row-end dummies in place (``make caps``), 11.7 fF under 440 fF; with the 16.8 fF that the layout estimate puts there the node reaches 445.1 fF, 5 fF over, while ``s11`` keeps 3.26 dB with the estimate (``make estimate``, 2026-12-23); M1's dummies tied to VSS in the LNA layout would take the 27.0 fF of ``XMD1`` off the node (``doc/layout.rst``); on the schematic before the layout estimate, 50 fF more on ``RFIN`` and each output left S11 at -12.92 dB and NF at 4.23 dB with the thesis's termination (``make attempts`` of 2026-12-22, attempt 9+)
     - schematic
   * - DR2
     - A constant-gm reference raises the current 1.2 to 1.4 times from 27 °C to 85 °C and 1.2 times more at the bcs rppd corner, so a 5.2 mA tt budget reaches 7.4 to 8.2 mA at ff, bcs, 85 °C.
     - blocks active_current
     - the current is budgeted at its worst point after a bias-only sweep; about 4.2 mA at tt with a constant-gm reference
     - ``active_current`` met on the schematic at every corner, 0 and 85 °C (worst 4.96 mA at ff, bcs, 85 °C, ``signoff run signoff/rx_frontend.toml``), and the bias sweep in ``doc/bias.rst`` (ratio 1.355, tt budget 4.43 mA, drawn 3.66 mA, ``make sweep``)
     - schematic
   * - DR3
     - A replica loop that holds a fixed drop across the PMOS loads lets the load saturate at ss, wcs, 0 °C (S11 -5.4 to -9.4 dB) and loses 2 to 3 dB of gain at 85 °C.
     - blocks lna_gain, s11, conversion_gain
     - the loop forces the replica's VSD to I_rep·R_L with an rppd R_L
     - the replica loop holds the copy's V/I against the rppd R_L; the bias sweep gives its phase margin, at least 88.8° over 135 points (``make sweep``), and ``tests/test_rx_frontend.py`` holds 60°; ``lna_gain`` (worst 16.54 dB at ss, wcs, 0 °C, 1.08 V), ``s11`` and ``conversion_gain`` (worst 17.34 dB at ss, with the mixer switching) met at every corner on the schematic (``signoff run signoff/rx_frontend.toml``)
     - schematic
   * - DR4
     - A noise bench that leaves the 50 Ohm port at 85 °C prints about 0.6 dB less than the NF referred to 290 K.
     - misleads lna_nf
     - the port resistor's noise stays at 290 K
     - the ``noise`` bench's port carries ``noisy=0`` and ``lizard/measure/band.py`` adds its noise at 290 K; ``tests/test_noise_bench.py`` runs the bench with a resistive attenuator at 85 °C and 27 °C and matches the hand NF within 0.02 dB, and the planted ``tests/faults/noise_port_hot.patch``, which leaves the port noisy at the simulation temperature, misses it by 2.3 dB
     - covered
   * - DR5
     - With gm1 set against rppd, the wcs corner lowers gm1 by 10 %, and with about 380 fF at ``RFIN`` S11 at 5 GHz reaches -9.8 to -9.9 dB at ss, wcs, 85 °C.
     - blocks s11
     - the input conductance is centred near 22 mS
     - ``s11`` at ss, wcs, 85 °C: -20.78 dB at 1.08 V and -15.16 dB at 1.32 V, and -14.25 dB at worst over the ss corner, at 0 °C and 1.32 V (``signoff run signoff/rx_frontend.toml``); at tt, 27 °C, 1.2 V the match is centred with S11 of -14.88 dB or better over the band (``signoff sim signoff/rx_frontend.toml ac --corner tt --schematic --at temp=27 --at vdd=1.2``); with the gm boost the centring is set by gm1·(1 - V(G1)/V(RFIN)), checked against the op point within 0.6 % in Z_in by ``make lna-check``
     - schematic
   * - DR6
     - The M1 fault patched only the schematic while the layout drew M1 itself, so LVS failed; with a forced current, half W1 keeps 0.75 of gm1 and is caught by at most 0.4 dB.
     - breaks the faults check
     - sizes live only in the schematic and the layout script reads the netlist; M1 is voltage-biased from a replica
     - M1 is voltage-biased from a one-finger replica on 16·R_S, with sizes in ``balun_lna.sch`` and ``lna_bias.sch`` only; the ``m1_half_width`` ``[[fault]]`` needs the layout
     - partly covered: replica bias built; fault open
   * - DR7
     - Under the IF-short fault, a deck that probes inner nets is void, and the shorted IF gives log10(0), a crash rather than a catch.
     - breaks the faults check
     - ``LNAP`` and ``LNAN`` are ports; gating decks probe ports only; the FFT floors amplitudes at 1 nV
     - ``lizard/measure/fft.py`` floors every amplitude at 1 nV; ``tests/test_fft.py`` feeds it an all-zero IF record and gets a finite ``cg_db`` at or below 20 log10(1 nV / V(RFIN)); the ``tran`` bench probes ports and its own source nodes only; the ``if_short`` ``[[fault]]`` needs the layout
     - partly covered: FFT floor and port-only deck; fault open
   * - DR8
     - A wildcard ``rx_frontend:*`` in the locked pending list hides a met S11 that regresses while NF still fails.
     - breaks the once-met rule
     - the locked list names one key per item and holds no wildcard
     - ``signoff``'s lock check, run by ``make test`` in CI on ``signoff/prims.toml`` (no pending row outside the locked list)
     - covered
   * - DR9
     - ``PD`` clamps the reference into its zero-current state, and an ungated 1 um / 1 um start-up injector then draws about 120 uA against 2 uA.
     - blocks powerdown_current
     - the start-up branch is gated by ``PD``; the ``wake`` bench and the ``startup`` row
     - ``powerdown_current`` (worst 0.80 uA at ff, 85 °C, 1.32 V) and ``startup`` (worst 677 ns at ss, 0 °C, 1.08 V) met on the schematic at every corner, temperature and supply (``signoff run signoff/rx_frontend.toml``); ``tests/test_rx_frontend.py`` shows that an ungated start-up draws more than 2 uA
     - schematic
   * - DR10
     - At 60 s a tran run, the tran rows and the IF-short fault need about 50 core-minutes, which does not fit CI.
     - breaks CI's time limit
     - one coherent 20 ns two-tone record of at most 25 s; a time budget for each CI step
     - one ``tran`` run (30 ns at 4 ps, one 20 ns record) takes 8.9 to 9.2 s at tt on one core on the schematic; ``doc/flow.rst`` estimates 50 to 80 s on the extracted netlist and gives every CI step's budget, measured on two cores where it can be; the extracted run is not timed yet
     - partly covered: schematic timed; extracted run estimated, over its 25 s
   * - SR1
     - The ``wake`` figure measures settling to the transient's own last value. A bias that never starts stays at leakage, settles at once and passes the 1000 ns row.
     - blocks startup
     - ``wake_ns`` measures settling to within 2 % of the conducting supply current found by ``.op`` at the same corner, temperature and supply, and a record that never reaches it is a failure; a test feeds the post-processing a dead-bias waveform
     - the ``wake`` bench and ``lizard/measure/wake.py``; ``tests/test_wake.py`` feeds it a dead-bias record, one that settles after the record ends, and a dead ``.op``, and each prints 1e6; ``startup`` met on the schematic (worst 677 ns, ``signoff run signoff/rx_frontend.toml``)
     - schematic
   * - SR2
     - A triode load at VSD = 0.63 V with 0.68 V of overdrive has a small-signal resistance about seven times its DC V/I (β(Vov - V) against β(Vov - V/2)), so a loop that fixes V/I does not set the gain, and 70 uA of current error moves the drain by about 0.2 V.
     - blocks lna_gain, s11
     - the loads stay deep in triode (VSD at most about 0.25 V at the worst corner) with a series rppd carrying the rest of the drop; the bias sweep uses the real loads and reports small-signal resistance beside V/I, their ratio held within 1.5
     - the bias sweep in ``doc/bias.rst`` (``make sweep``): VSD of M3 and M4 at most 0.095 V at ss, 85 °C, 1.08 V, small-signal over V/I at most 1.39 and the PMOS at most 0.245 of each load at any of 135 points; ``tests/test_rx_frontend.py`` holds 0.12 V, 1.5 and 0.25
     - schematic
   * - SR3
     - The test that lets ``ac``'s gain read 0.5 dB above the switching gain, at 4.5 GHz only, passes an LNA at 12.5 dB at 5 GHz while the 13 dB row reads 13.0 dB.
     - blocks lna_gain
     - ``ac``'s gain may not exceed the switching gain at all, compared at 3.1, 4.5 and 5 GHz at the worst gain corner; where it reads higher, its termination is made heavier
     - ``studies/ac_bound.py`` and ``tests/test_tran.py::test_ac_is_a_tight_lower_bound``: at the worst gain point (ss, wcs, 0 °C, 1.08 V) ``ac`` reads 0.02, 0.26 and 0.39 dB under the switching gain at 3.1, 4.5 and 5 GHz (``make ac-bound``); ``lizard/measure/bound.py`` fails 0.01 dB over and 0.51 dB under, in either order of the points (``tests/test_bound.py``)
     - schematic
   * - LR1
     - The VSD at which the triode load's small-signal to DC ratio stays at 1.5 falls to 0.12 V with the gate at 0.3 V (ss, 85 °C, 1.08 V), and a single-stage OTA stops near 0.33 V, so a load sized for a gate at 0 V leaves the loop at its rail and a 20 um load carries 0.49 mA of 1.31 mA.
     - blocks lna_gain, s11, lna_nf
     - the PMOS is sized against the OTA's tested output floor plus margin and drops about 0.1 V, and a series rppd carries the rest
     - the bias sweep in ``doc/bias.rst`` (``make sweep``): VB2 at least 27 mV above the OTA's floor (0.18 to 0.19 V at 85 °C) at ss and fs, 1.08 V, and 0.38 V below its ceiling at sf, 0 °C, 1.32 V; ``lna_gain``, ``s11`` and ``lna_nf`` met at every corner on the schematic (``signoff run signoff/rx_frontend.toml``)
     - schematic
   * - LR2
     - A switch pair held on is no bound on the switching mixer's load: ``ac`` read 0.6 dB above the switching gain at 3.1 GHz and 2.0 to 2.2 dB under it at 4.5 and 5 GHz.
     - blocks lna_gain
     - ``ac`` holds every switch off and terminates ``LNAP``, ``LNAN`` with a passive network fitted to the mixer's LTI input impedance; a test holds ``ac`` at or below the switching gain and within 0.5 dB of it at 3.1, 4.5 and 5 GHz
     - ``ac`` and ``noise`` hold the switches off and terminate each output with ``mixer_load``, fitted to eq. 3.46 with Z/Z_RF and α fitted to the drawn mixer switching and its impedance scaled until ``ac`` reads under the switching gain (``make calibrate``, ``doc/mixer.rst``); with the thesis's coefficients ``ac`` read 0.66 to 2.41 dB low on the schematic before the layout estimate (2026-12-22); the comparison is the one of SR3
     - schematic
   * - LR3
     - The kit's PMOS has fnto = 1.85, and its drain noise is 1.85 to 3.3 times the thermal noise of its small-signal resistance, so PMOS-only loads took NF from 4.4-4.6 dB to 5.9-6.7 dB at ss, 85 °C, 1.08 V.
     - blocks lna_nf
     - the series rppd carries at least three quarters of each load's small-signal resistance
     - the bias sweep (PMOS share at most 0.245 at any point, ``make sweep``); ``lna_nf`` met at every corner (worst 4.21 dB, ``signoff run signoff/rx_frontend.toml``); at that point, 5 GHz, the PMOS loads give 6.2 % of the output noise power and their rppd resistors 10.0 % (``make noise-shares``, table in ``doc/lna.rst``)
     - schematic
   * - LP1
     - ``switch_quad`` ties each row's dummy fingers, both diffusions, to that row's RF net, and the schematic holds no dummies. The two quads hang 16 dummy fingers of 2.5 um on ``RFP`` and ``RFN`` together, 23 to 34 fF a node, about 1 to 1.45 dB of gain, and LVS drops shorted dummies, so nothing else sees it.
     - blocks lna_gain
     - the quad offers ``--dummy-tie rf|vss|none``; with ``vss`` the dummies stand on their own Activ across a diffusion break and are tied to the body; the layout estimate counts the dummies that stay as capacitance on their node
     - ``make estimate`` (2026-12-23, ``doc/layout.rst``): on the first sizing each ``switch_quad`` put 17.12 fF of devices beyond the schematic's on each RF net at ss, wcs, 0 °C, four dummy fingers of 4.2 fF each as post-layout simulation sees them, and ``switch_quad_vss`` 1.02 fF, which raised the gain with the estimate from 10.38 to 11.57 dB; today's sizing uses ``switch_quad_vss_8`` (-0.15 fF of devices and 3.67 fF of wiring on each RF net), clean in DRC, LVS and PEX and matched within 0.0003 % in on-resistance and 0.125 % in LO capacitance (``make characterise``); its dummies stand in the schematic as ``XMDI`` and ``XMDQ``; ``tests/test_quad.py`` checks each tie's drawn nets
     - estimate
   * - LP2
     - The wiring-only budget cannot be met: a 36 um Crf's Metal5 plate has 14 fF to the substrate, the quads' RF wiring 2 × 5 fF and M1's drain wiring at least 8 fF, so ``LNAP`` and ``RFP`` hold 32 fF before any route against 30 fF.
     - blocks the top cell and every row after extraction
     - the budget is the capacitance to AC ground and to other signal nets, without the coupling between a MIM's own plates, derived from an estimate of the fixed parts added to the schematic; the sizing changes first wherever the gain row keeps less than 0.5 dB
     - ``make estimate`` and ``make layout-attempts`` (2026-12-23, ``doc/layout.rst``): the first sizing's nodes held 13.2 to 77.2 fF and the gain row read 10.38 dB; after attempts L1 to L8 today's sizing keeps 0.89 dB on the gain row, 3.26 dB on S11, 1.16 dB on NF and 4.61 dB on conversion gain with the estimate, and its per-node totals (10.8 to 52.4 fF) are the layout budget in ``doc/layout.rst``; the cells are held against it once drawn
     - estimate
   * - LP3
     - The M1 fault's miss could not be listed: the locked pending list had no ``rx_frontend:faults:*`` key and the project may add only 'tool:' rows, so the ``[[fault]]`` entry would turn CI red for good.
     - blocks CI
     - the locked list holds a row for each of the four faults, ``m1_half_width`` with its measured figure; each fault is judged only once the item it must fail passes on the clean copy
     - the locked list holds ``rx_frontend:faults:m1_half_width``, ``if_short``, ``ring_gap`` and ``lo_shield_cut`` (``signoff lock`` passes); the rows are copied into ``signoff/pending`` when the faults are planted with the layout
     - open
   * - LP4
     - The CI budget assumed 25 s for an extracted ``tran`` run, where at least 286 fingers and about 2,300 wiring elements make it 64 s or more, so the ``tran`` rows and the IF fault take the CI table to 61.6 minutes against 60.
     - breaks CI's time limit
     - an extracted run is budgeted at 64 s; the levers are a 5 ps step with the record from 8 ns, each checked against the schematic's figures within 0.2 dB; the count of mismatch samples is never cut
     - the timed run on the spliced netlist once the LNA is drawn, and the CI table in ``doc/flow.rst``
     - partly covered: the spliced LNA's run is timed (48.0 s with KLU, 33.6 s with both levers, ``doc/flow.rst``); the block's run is open
   * - LP5
     - M1 at half width is not caught: with M1 voltage-biased from a replica, degenerated by R_S and gm-boosted, S11 at half width was -14.72 dB at worst on the schematic (ff, 0 °C, 1.32 V) against -12.04 dB for the full design.
     - the fault ``m1_half_width`` is not caught
     - the fault stays planted as specified and its miss stands in the locked pending list with its figure; the match is not made more sensitive to catch it
     - the ``faults`` check and the fault's figure after extraction, when the fault is planted with the block
     - open
   * - LP6
     - A metal short between two ports makes ``signoff`` refuse to extract the cell ("the ports DA and DB are shorted"), so an IF short drawn in the layout turns every row of the cell into an error and never counts as caught.
     - breaks the IF fault
     - the IF short is a wire between the ``IFIP`` and ``IFIN`` ports in the ``tran`` testbench; a short drawn in the layout is caught by LVS
     - the ``faults`` check on ``if_short``, when the fault is planted with the block
     - open

Faults of the layout checks
---------------------------

The mixer's two layout faults are planted as ``[[fault]]`` entries of ``signoff/rx_frontend.toml``, and ``signoff run signoff/rx_frontend.toml`` of 2026-12-23 judged both as caught.

.. list-table::
   :header-rows: 1

   * - fault
     - check
     - clean mixer
     - with the fault
     - limit
   * - ``ring_gap``, the west side of the quads' ring deleted
     - ``make ring-check``
     - one closed loop on Activ and Metal1, 48 gate shapes inside
     - no hole on either layer
     - one closed loop
   * - ``lo_shield_cut``, the bottom and side shields cut off along ``LOIP``
     - ``make match-check`` on the extracted copy
     - ``LOIP``/``LOIN`` 0.012 % apart
     - 11.60 % apart (3.701 against 4.157 fF)
     - 5 %

The shield fault is caught by 6.6 points over the limit (``tests/test_mixer_layout.py``, 2026-12-23, which applies the patch to a copy and extracts it with ``signoff extract``).

The primitives' matching rows were not a finding of the review. They are met on the extracted ``pair_nmos_abba`` at tt, ss and ff, as ``doc/prims.rst`` records.
