Receiver front end
==================

``rx_frontend`` is the 3.1 to 5 GHz receiver front end: a noise-cancelling balun LNA with a gm-boosted common-gate stage, its bias with power down, and a double-balanced 25 % passive mixer with I and Q switch quads. It runs from 1.08 to 1.32 V. The block exists as an xschem schematic so far. The layout, the switching-mixer benches and the faults come later, and ``signoff/pending`` lists each of them.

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
     - single-ended RF input for a 50 Ohm source, DC-coupled to M1's source at about 0.27 V, so the source must be DC-blocked off chip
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

The testbenches are xschem schematics in ``benches/``. Each feeds the block from ``{vdd}``, holds every LO phase at VSS, puts 50 fF on each IF output and reaches ``RFIN`` through an ideal DC block (100 pF in ``dc`` and ``wake``, 10 nF in ``ac`` and ``noise``), and each probes ports of ``rx_frontend`` only. ``ac`` and ``noise`` also terminate ``LNAP`` and ``LNAN`` each with ``mixer_load`` through an ideal 10 nF block. ``mixer_load`` is the passive network fitted to the switching mixer's LTI input impedance, which ``make netlists`` writes and ``signoff/rx_frontend.toml`` includes (``doc/mixer.rst``).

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

``wake_ns`` is the time from ``PD`` crossing half its starting level until the supply current stays within 2 % of the current that ``.op`` finds at the same corner, temperature and supply. A record that ends outside that band prints 1e6, and so does a run whose ``.op`` current is not ten times the powered-down current, because such an ``.op`` found the dead state.

The gain is the thesis's A_LNA, V(``LNAP``, ``LNAN``) over V(``RFIN``), and S11 is 2·V(port side of the block)/V(source) - 1. The port resistor of ``noise`` carries ``noisy=0``, and ``band.py`` adds its noise at 290 K: NF = 10 log10(1 + S_in / (4 k 290 K 50 Ohm)), where S_in is the input-referred density. The port's noise therefore stays at 290 K whatever the simulation temperature (DR4). A test runs the bench with a resistive attenuator in place of the block at 85 °C and 27 °C and matches the hand-calculated NF within 0.02 dB, and the same test with the port left noisy at the simulation temperature (a planted patch) misses it by 2.3 dB. Only ``s11_max_db`` is listed in ``as_printed``, because it meets its lone maximum by being negative.

Results on the schematic
------------------------

These rows come from ``signoff run signoff/rx_frontend.toml`` of 2026-12-22 on the schematic as committed with this document. The ff corner uses the bcs resistor and MIM corner and ss the wcs one. Each row holds at 0 and 85 °C and at both supplies at every corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - ``lna_gain``
     - 13 dB min
     - 15.61 dB
     - ss, 0 °C, 1.08 V
   * - ``s11``
     - -10 dB max
     - -12.55 dB
     - ff, 0 °C, 1.32 V
   * - ``lna_nf``
     - 5.5 dB max
     - 4.20 dB
     - ss, 85 °C, 1.08 V
   * - ``active_current``
     - 6 mA
     - 4.93 mA
     - ff, 85 °C, 1.2 V
   * - ``powerdown_current``
     - 2 uA
     - 0.79 uA
     - ff, 85 °C, 1.32 V
   * - ``startup``
     - 1000 ns
     - 679 ns
     - ss, 0 °C, 1.08 V

At tt, 27 °C and 1.2 V the block draws 3.63 mA. The gain at 3.1, 4.5 and 5 GHz is printed for the comparison with the switching mixer, which comes with the ``tran`` bench. The fitted termination loads the LNA 1.2 to 1.9 dB more than the switching mixer (``doc/mixer.rst``), so that comparison will read ``ac`` low.
