Design review table
===================

This table follows each finding of the design review of the first release to the test or run that covers it. A finding stays open until the part it guards exists and the named test or run has passed. Rows SR1 to SR3 are the cases of a second review, found by reading the architecture and the specification. None of them has been simulated yet, because the parts they concern are not built.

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
     - ``s11`` and ``lna_nf`` rows on the schematic at every corner, and the ``RFIN`` capacitance table in ``doc/lna.rst``
     - open
   * - DR2
     - A constant-gm reference raises the current 1.2 to 1.4 times from 27 °C to 85 °C and 1.2 times more at the bcs rppd corner, so a 5.2 mA tt budget reaches 7.4 to 8.2 mA at ff, bcs, 85 °C.
     - blocks active_current
     - the current is budgeted at its worst point after a bias-only sweep; about 4.2 mA at tt with a constant-gm reference
     - ``active_current`` row at 0 °C and 85 °C at every corner, and the bias sweep in ``doc/bias.rst``
     - open
   * - DR3
     - A replica loop that holds a fixed drop across the PMOS loads lets the load saturate at ss, wcs, 0 °C (S11 -5.4 to -9.4 dB) and loses 2 to 3 dB of gain at 85 °C.
     - blocks lna_gain, s11, conversion_gain
     - the loop forces the replica's VSD to I_rep·R_L with an rppd R_L
     - ``lna_gain`` and ``s11`` rows at every corner, and the loop's phase margin at every corner
     - open
   * - DR4
     - A noise bench that leaves the 50 Ohm port at 85 °C prints about 0.6 dB less than the NF referred to 290 K.
     - misleads lna_nf
     - the port resistor's noise stays at 290 K
     - a test of the noise bench on a resistive attenuator at 85 °C against its hand-calculated NF
     - open
   * - DR5
     - With gm1 set against rppd, the wcs corner lowers gm1 by 10 %, and with about 380 fF at ``RFIN`` S11 at 5 GHz reaches -9.8 to -9.9 dB at ss, wcs, 85 °C.
     - blocks s11
     - the input conductance is centred near 22 mS
     - ``s11`` row at ss, wcs, 85 °C
     - open
   * - DR6
     - The M1 fault patched only the schematic while the layout drew M1 itself, so LVS failed; with a forced current, half W1 keeps 0.75 of gm1 and is caught by at most 0.4 dB.
     - breaks the faults check
     - sizes live only in the schematic and the layout script reads the netlist; M1 is voltage-biased from a replica
     - the ``m1_half_width`` ``[[fault]]`` entry with its catch margin
     - open
   * - DR7
     - Under the IF-short fault, a deck that probes inner nets is void, and the shorted IF gives log10(0), a crash rather than a catch.
     - breaks the faults check
     - ``LNAP`` and ``LNAN`` are ports; gating decks probe ports only; the FFT floors amplitudes at 1 nV
     - a unit test of the FFT script on an all-zero record, and the ``if_short`` ``[[fault]]`` entry
     - open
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
     - ``powerdown_current`` and ``startup`` rows at every corner, temperature and supply
     - open
   * - DR10
     - At 60 s a tran run, the tran rows and the IF-short fault need about 50 core-minutes, which does not fit CI.
     - breaks CI's time limit
     - one coherent 20 ns two-tone record of at most 25 s; a time budget for each CI step
     - the timing of the first extracted tran run, recorded in ``doc/flow.rst``
     - open
   * - SR1
     - The ``wake`` figure measures settling to the transient's own last value. A bias that never starts stays at leakage, settles at once and passes the 1000 ns row.
     - blocks startup
     - ``wake_ns`` measures settling to within 2 % of the conducting supply current found by ``.op`` at the same corner, temperature and supply, and a record that never reaches it is a failure; a test feeds the post-processing a dead-bias waveform
     - the ``wake`` bench and its test, under the locked row ``rx_frontend:spec:startup``
     - open
   * - SR2
     - A triode load at VSD = 0.63 V with 0.68 V of overdrive has a small-signal resistance about seven times its DC V/I (β(Vov - V) against β(Vov - V/2)), so a loop that fixes V/I does not set the gain, and 70 uA of current error moves the drain by about 0.2 V.
     - blocks lna_gain, s11
     - most of each load current runs in rppd resistors, with M3 and M4 as a parallel trim deep in triode; the bias sweep is repeated with real loads at 1.08 V before the bias scheme is fixed
     - the bias sweep in ``doc/bias.rst`` and the ``lna_gain`` and ``s11`` rows, under ``rx_frontend:spec:lna_gain/schematic``
     - open
   * - SR3
     - The test that lets ``ac``'s gain read 0.5 dB above the switching gain, at 4.5 GHz only, passes an LNA at 12.5 dB at 5 GHz while the 13 dB row reads 13.0 dB.
     - blocks lna_gain
     - ``ac``'s gain may not exceed the switching gain at all, compared at 3.1, 4.5 and 5 GHz at the worst gain corner; where it reads higher, its termination is made heavier
     - the ``ac`` and ``tran`` comparison test, under ``unbuilt:bench:ac`` and ``unbuilt:bench:tran``
     - open

The primitives' matching rows were not a finding of the review. They are met on the extracted ``pair_nmos_abba`` at tt, ss and ff, as ``doc/prims.rst`` records.
