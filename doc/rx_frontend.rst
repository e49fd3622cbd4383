Receiver front end
==================

``rx_frontend`` is the 3.1 to 5 GHz receiver front end: a noise-cancelling balun LNA, its bias with power down, and a first-cut double-balanced 25 % passive mixer with I and Q switch quads. It runs from 1.08 to 1.32 V. The block exists as an xschem schematic so far. The layout, the AC benches and the switching mixer come later, and ``signoff/pending`` lists each of them.

The bias is described in ``doc/bias.rst`` and the LNA, its equations and its capacitance budgets in ``doc/lna.rst``.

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
     - I and Q IF outputs, returned to VB (about 0.3 V) through 10 kOhm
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
     - M1 (CG) with R_S, M2 (CS) with its coupling MIM and bias resistor, loads R3 with M3 and R4 with M4
   * - ``lna_bias.sch``
     - constant-gm reference with its gated start-up, power-down clamps, replicas of M1 and M2, the load copy with R_L and its OTA loop, the VB divider and decoupling
   * - ``ota.sch``
     - the single-stage PMOS-input OTA of the replica loop (``XOTA``)
   * - ``passive_mixer.sch``
     - Crf on each LNA output, the I and Q switch quads, C_IF and R_B on each IF output

``make netlists`` writes ``build/netlists/rx_frontend.spice`` and the testbench decks in ``build/benches/``. It needs ``PDK_ROOT``, and the Makefile sets ``PDK=ihp-sg13g2`` and creates ``$HOME/.xschem`` first.

Testbenches
-----------

The testbenches are xschem schematics in ``benches/``. Each feeds the block from ``{vdd}``, holds every LO phase at VSS, puts 50 fF on each IF output and reaches ``RFIN`` through an ideal 100 pF block, and each probes ports of ``rx_frontend`` only.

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
   * - ``ac_quick``
     - ``.ac`` 3.1 to 5 GHz at tt, switches off and no fitted termination, for design work only
     - ``quick_gain_min_db``, ``quick_gain_5g_db``, ``quick_s11_max_db``

``wake_ns`` is the time from ``PD`` crossing half its starting level until the supply current stays within 2 % of the current that ``.op`` finds at the same corner, temperature and supply. A record that ends outside that band prints 1e6, and so does a run whose ``.op`` current is not ten times the powered-down current, because such an ``.op`` found the dead state.

Results on the schematic
------------------------

These rows come from ``signoff run signoff/rx_frontend.toml`` of 2026-12-22 on the schematic as committed with this document. The ff corner uses the bcs resistor and MIM corner and ss the wcs one.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - ``active_current``
     - 6 mA
     - 5.06 mA
     - ff, 85 °C, 1.2 V
   * - ``powerdown_current``
     - 2 uA
     - 0.83 uA
     - ff, 85 °C, 1.32 V
   * - ``startup``
     - 1000 ns
     - 577 ns
     - ss, 0 °C, 1.08 V

At tt, 27 °C and 1.2 V the block draws 3.68 mA. ``make quick-ac`` (``signoff sim`` of ``ac_quick`` at tt, 2026-12-22) prints a gain of 16.96 dB at 5 GHz and S11 of -10.41 dB at worst over the band. That bench leaves the LNA lightly loaded by the off switches, so its gain is not the ``lna_gain`` row, which needs the fitted termination of the ``ac`` bench.
