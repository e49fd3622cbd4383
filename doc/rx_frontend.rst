Receiver front end
==================

``rx_frontend`` is the 3.1 to 5 GHz receiver front end: a noise-cancelling balun LNA with a gm-boosted common-gate stage, its bias with power down, and a double-balanced 25 % passive mixer with I and Q switch quads. It runs from 1.08 to 1.32 V. The balun LNA and the passive mixer are drawn, each clean in DRC and LVS (``doc/layout.rst``), and the bias cell and the top cell are not. The top cell and the faults ``m1_half_width`` and ``if_short`` come later, and ``signoff/pending`` lists each of them.

The bias is described in ``doc/bias.rst``, the LNA, its sizing attempts, its noise and its capacitance budgets in ``doc/lna.rst``, and the mixer with its LTI model and fitted termination in ``doc/mixer.rst``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``RFIN``
     - input
     - single-ended RF input for a 50 Ohm source, DC-coupled to M1's source at about 0.28 V, so the source must be DC-blocked off chip
   * - ``LOIP``, ``LOQP``, ``LOIN``, ``LOQN``
     - input
     - 25 % LO phases I+, Q+, I-, Q-, 0 to VDD; held at VSS the switches are off
   * - ``IFIP``, ``IFIN``, ``IFQP``, ``IFQN``
     - output
     - I and Q IF outputs, returned to VB (about 0.3 V) through 20 kOhm
   * - ``LNAP``, ``LNAN``
     - output
     - CG and CS drains, for observation only; leave them open in use
   * - ``PD``
     - input
     - power down, active high
   * - ``VDD``, ``VSS``
     - supply
     - 1.2 V nominal; VSS is also the substrate

Schematics
----------

The schematics are in ``designs/rx_frontend/`` and use the kit's symbols only. Device sizes live in the schematics and nowhere else.

.. list-table::
   :header-rows: 1

   * - schematic
     - contents
   * - ``rx_frontend.sch``
     - the top level, with instances ``XBIAS``, ``XLNA`` and ``XMIX``
   * - ``balun_lna.sch``
     - M1 (CG) with R_S and its boost from ``LNAN``, M2 (CS) with its coupling MIM and bias resistor, loads R3 with M3 and R4 with M4
   * - ``lna_bias.sch``
     - constant-gm reference with its gated start-up, power-down clamps, replicas of M1 and M2, the load copy with R_L and its OTA loop, the VB divider and decoupling
   * - ``ota.sch``
     - the single-stage PMOS-input OTA of the replica loop (``XOTA``)
   * - ``passive_mixer.sch``
     - Crf on each LNA output, the I and Q switch quads, C_IF and R_B on each IF output

``make netlists`` writes ``build/netlists/rx_frontend.spice`` and the testbench decks in ``build/benches/``. It needs ``PDK_ROOT``, and the Makefile sets ``PDK=ihp-sg13g2`` and creates ``$HOME/.xschem`` first.

Testbenches
-----------

The testbenches are xschem schematics in ``benches/``. Each feeds the block from ``{vdd}``, holds every LO phase at VSS, puts 50 fF on each IF output and reaches ``RFIN`` through an ideal DC block (100 pF in ``dc`` and ``wake``, 10 nF in ``ac`` and ``noise``), and each probes ports of ``rx_frontend`` and its own source nodes only. ``ac`` and ``noise`` also terminate ``LNAP`` and ``LNAN`` each with ``mixer_load`` through an ideal 10 nF block. ``mixer_load`` is the passive network fitted to the switching mixer's LTI input impedance, which ``make netlists`` writes and ``signoff/rx_frontend.toml`` includes (``doc/mixer.rst``).

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - figures
   * - ``dc``
     - ``.op`` of two copies, one with ``PD`` low and one with ``PD`` high, each on its own supply source
     - ``idd_active_ma``, ``idd_pd_ua``
   * - ``wake``
     - ``.op`` with ``PD`` low, then a 3 us ``.tran`` in which ``PD`` falls at 50 ns
     - ``wake_ns``, from ``python3 -m lizard.measure.wake``
   * - ``ac``
     - ``.ac`` 1 to 10 GHz in 50 MHz steps from a 50 Ohm port
     - ``gain_min_db``, ``s11_max_db`` (3.1 to 5 GHz), ``gain_3g1_db``, ``gain_4g5_db``, ``gain_5g_db``, from ``python3 -m lizard.measure.band ac``
   * - ``noise``
     - ``.noise`` 3.1 to 5 GHz in 50 MHz steps, output ``V(LNAP, LNAN)``
     - ``nf_max_db``, from ``python3 -m lizard.measure.band noise``
   * - ``tran``
     - ``.tran`` of 30 ns at 4 ps with the mixer switching: ideal 25 % LO pulses at 4 GHz (0 to VDD, 10 ps edges, 62.5 ps wide at half swing, I+, Q+, I-, Q-), two tones of 20 mV EMF (-30 dBm each) at 4.50 and 4.55 GHz, one 20 ns record after 10 ns
     - ``cg_db``, ``lna_gain_db``, ``iip3_dbm``, ``iip2_dbm``, ``lo_rf_db``, ``rf_if_db``, ``pin_dbm``, from ``python3 -m lizard.measure.fft tran``
   * - ``compress``
     - the ``tran`` bench with one tone at 4.5 GHz, ten runs from -40 to -5 dBm
     - ``p1db_dbm``, ``gain_small_db``, from ``python3 -m lizard.measure.fft compress``

``wake_ns`` is the time from ``PD`` crossing half its starting level until the supply current stays within 2 % of the current that ``.op`` finds at the same corner, temperature and supply. A record that ends outside that band prints 1e6, and so does a run whose ``.op`` current is not ten times the powered-down current, because such an ``.op`` found the dead state.

The gain is the thesis's A_LNA, V(``LNAP``, ``LNAN``) over V(``RFIN``), and S11 is 2·V(port side of the block)/V(source) - 1. The port resistor of ``noise`` carries ``noisy=0``, and ``band.py`` adds its noise at 290 K: NF = 10 log10(1 + S_in / (4 k 290 K 50 Ohm)), where S_in is the input-referred density. The port's noise therefore stays at 290 K whatever the simulation temperature (DR4). A test runs the bench with a resistive attenuator in place of the block at 85 °C and 27 °C and matches the hand-calculated NF within 0.02 dB, and the same test with the port left noisy at the simulation temperature (a planted patch) misses it by 2.3 dB. Only ``s11_max_db`` is listed in ``as_printed``, because it meets its lone maximum by being negative.

``fft.py`` takes each tone from the exact bin of a rectangular-window DFT of a record that holds a whole number of periods of every tone (all are multiples of 50 MHz, so 20 ns suffices), and floors every amplitude at 1 nV. ``cg_db`` is the differential I-channel IF at 0.5 GHz over V(``RFIN``) at 4.5 GHz. IIP3 takes the larger of the IF products at 0.45 and 0.6 GHz, IIP2 the IF product at 50 MHz, and both are referred to the available power of one tone. ``lo_rf_db`` is the 4 GHz component at ``RFIN`` over that of the ``LOIP`` drive. A record that is not coherent, short, missing or garbled is an error, never a figure.

Results on the schematic
------------------------

These rows come from ``signoff run signoff/rx_frontend.toml`` of 2026-12-23 on the schematic as committed with this document, sized so that the rows still hold once the layout's capacitance is added (``doc/layout.rst``). The ff corner uses the bcs resistor and MIM corner and ss the wcs one. The ``ac``, ``noise``, ``dc`` and ``wake`` rows hold at 0 and 85 °C and at both supplies at every corner; the ``tran`` rows are judged at the five corners as the limits file pairs them (ss at 85 °C and 1.08 V, ff at 0 °C and 1.32 V).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - ``lna_gain``
     - 13 dB min
     - 16.54 dB
     - ss, 0 °C, 1.08 V
   * - ``s11``
     - -10 dB max
     - -11.81 dB
     - ff, 0 °C, 1.32 V
   * - ``lna_nf``
     - 5.5 dB max
     - 4.21 dB
     - ss, 85 °C, 1.08 V
   * - ``conversion_gain``
     - 10 dB min
     - 17.34 dB
     - ss
   * - ``active_current``
     - 6 mA
     - 4.96 mA
     - ff, 85 °C, 1.2 V
   * - ``powerdown_current``
     - 2 uA
     - 0.80 uA
     - ff, 85 °C, 1.32 V
   * - ``startup``
     - 1000 ns
     - 677 ns
     - ss, 0 °C, 1.08 V
   * - ``iip3`` (stretch)
     - -10 dBm min
     - -9.02 dBm
     - ss
   * - ``iip2_mc`` (stretch)
     - 20 dBm min, 40 samples
     - 27.74 dBm
     - tt, sample 29
   * - ``lo_rf_feedthrough`` (stretch)
     - -50 dB max
     - -91.23 dB
     - ff

``conversion_gain`` reads 19.03, 17.34, 20.41, 17.74 and 17.72 dB at tt, ss, ff, sf and fs, and IIP3 -5.95, -9.02, -3.75, -8.62 and -8.24 dBm, in the same run. At tt, 27 °C and 1.2 V the block draws 3.66 mA (``make sweep``, 2026-12-23), and ``signoff sim signoff/rx_frontend.toml compress --corner tt --schematic`` (2026-12-23) gives P-1dB of -17.93 dBm at the input with 19.19 dB of small-signal conversion gain. ``ac``'s gain is held against the switching LNA gain in ``doc/mixer.rst``.

``s11`` comes from ``ac``, with ``mixer_load`` in place of the mixer. With the schematic's own mixer switching, S11 fails the -10 dB limit at 3.1 GHz at ff, 0 °C and 1.32 V, and no bench judges that case. ``doc/layout.rst`` gives the rows after extraction.
