Flow and CI time
================

``.ci/run`` installs what the flow uses and runs ``make test``: pytest, then ``signoff run`` on ``signoff/prims.toml`` and ``signoff/rx_frontend.toml``, then the pending list. Each ngspice run uses one thread. The Makefile and ``.ci/run`` set ``OMP_NUM_THREADS=1`` and ``OMP_WAIT_POLICY=PASSIVE``, because every ngspice run here carries a second, OpenMP thread that otherwise spins. On two cores, two runs at once then take about five times as long each, and pytest took 41 minutes instead of under two.

Measured times
--------------

The times below were measured on a fresh clone of the commit that drew the passive mixer and calibrated the termination on the splice (2026-12-23), with ``taskset -c 0,1``, so on two cores, and an empty HOME, from what ``.ci/run`` printed. The LNA and the mixer are drawn and signed off alone, with the mixer's two faults, and the block's rows still run on the schematic, so the block's extracted steps are estimates.

.. list-table:: CI steps on two cores
   :header-rows: 1

   * - step
     - budget
     - measured or estimated
   * - setup, layouts, netlists (with the termination's fit)
     - 5 min with pytest
     - the rest of the total, about 10 s
   * - pytest
     - 5 min with the build
     - 304 s, of which about 2 minutes are the ``ac`` bound on the splice
   * - ``prims`` sign-off: DRC, LVS and PEX of 52 cells, the matching benches and the route fault
     - 5 min
     - 32 to 35 s a check, the checks side by side
   * - ``rx_frontend`` DRC, LVS, PEX
     - 8 min
     - 14, 2 and 6 s for ``balun_lna`` and ``passive_mixer``
   * - ``ac``, ``noise``, ``dc``, ``wake`` at 5 corners and 4 points, and ``tran`` at 5 corners and 40 mismatch samples
     - 25 min
     - 262 s on the schematic (one ``signoff run``)
   * - ``rx_frontend`` faults
     - 10 min
     - 9 s for ``ring_gap`` and ``lo_shield_cut``; the M1 and IF faults are not planted yet
   * - layout checks
     - 1 min
     - seconds (``make layout-checks``)

The whole ``.ci/run`` took 10 minutes 27 s on two cores (627 s between its start and its end, the same run). ``make splice``, ``make calibrate``, ``make estimate``, ``make caps`` and the other studies are not part of CI. The extracted ``tran`` run below is about 5 times the schematic's, so the 20 minutes budgeted for the ``tran`` rows are not expected to hold once the whole block is extracted, without one of the levers.

One ``tran`` run
----------------

One ``tran`` run at tt, 27 °C and 1.2 V (30 ns at a 4 ps step, one 20 ns record after 10 ns) takes 8.9 to 9.2 s on one core on the schematic (the deck that ``signoff run`` wrote, run alone under ``taskset``). In trial runs at tt outside the repository's scripts, a 2 ps step took 16 s and moved ``cg_db`` by 0.01 dB and ``iip3_dbm`` by 0.04 dB, and a 5 ns settling time left enough of the start-up in the record to move ``iip2_dbm`` by 15 dB, so the bench keeps 4 ps and 10 ns.

The extracted netlist keeps every finger as its own device. The schematic has 40 MOS instances with 230 fingers, so the device evaluations, which dominate a run of this size, grow 5.75 times, and the extracted pair of the primitives adds about 4 capacitors and 8 resistors per finger. An extracted ``tran`` run is therefore estimated at 50 to 80 s, above the 25 s a run that the CI budget assumed. The 45 runs of the ``tran`` rows (5 corners and 40 mismatch samples) then take 19 to 30 minutes on two cores, against the 20 minutes budgeted for them. The first extracted run must be timed before the layout's CI is trusted. If it is over, the record can start at 8 ns and the step can grow to 5 ps once the extracted figures are compared with these.

Extracted ``tran``
------------------

The first extracted netlist is the balun LNA spliced with the mixer and bias schematics (``make splice``, ``doc/layout.rst``). It holds the LNA's 148 fingers (dummies included) as devices of their own, 1,409 wire resistors and 127 wiring capacitors (``build/extracted/balun_lna.spice`` of the same run). ``studies/splice.py --time-tran`` runs ``tran`` at tt, 27 °C and 1.2 V on it, one run after the other on one core, with ngspice's default solver and with ``.options klu``, then tries the two levers on both netlists with KLU.

.. list-table:: ``tran`` at tt, 27 °C, 1.2 V on one core (``make splice``, 2026-12-23)
   :header-rows: 1

   * - netlist
     - solver
     - step, record start
     - seconds
     - ``cg_db``
     - ``lna_gain_db``
     - ``iip3_dbm``
     - ``iip2_dbm``
     - ``lo_rf_db``
   * - spliced
     - default
     - 4 ps, 10 ns
     - 56.5
     - 16.65
     - 17.48
     - -5.25
     - 96.86
     - -96.90
   * - spliced
     - KLU
     - 4 ps, 10 ns
     - 48.0
     - 16.65
     - 17.48
     - -5.25
     - 96.86
     - -96.90
   * - spliced
     - KLU
     - 5 ps, 10 ns
     - 38.9
     - 16.65
     - 17.48
     - -5.28
     - 78.61
     - -123.51
   * - spliced
     - KLU
     - 4 ps, 8 ns
     - 43.3
     - 16.65
     - 17.47
     - -5.22
     - 68.88
     - -96.80
   * - spliced
     - KLU
     - 5 ps, 8 ns
     - 33.6
     - 16.65
     - 17.48
     - -5.25
     - 68.35
     - -122.02
   * - schematic
     - KLU
     - 4 ps, 10 ns
     - 9.3
     - 19.03
     - 19.85
     - -5.95
     - 87.07
     - -92.62
   * - schematic
     - KLU
     - 5 ps, 10 ns
     - 8.4
     - 19.03
     - 19.85
     - -5.97
     - 78.88
     - -121.56
   * - schematic
     - KLU
     - 4 ps, 8 ns
     - 8.3
     - 19.03
     - 19.85
     - -5.92
     - 67.70
     - -92.56
   * - schematic
     - KLU
     - 5 ps, 8 ns
     - 8.1
     - 19.03
     - 19.85
     - -5.94
     - 66.52
     - -120.14

On the extracted netlist KLU gives the same figures to 0.01 dB and takes 15 % less time. On the schematic it made no difference (6.4 s both ways in the runs that the architecture quotes), so the wire resistors' many small nodes are where it helps. The same pair of runs timed earlier the same day, while other work shared the machine, gave 54.2 and 34.9 s, so the times carry a few seconds of noise. The spliced run is 5 times the schematic's and over the 25 s a run that CI assumed, with only one of the three cells extracted.

Each lever moves ``cg_db``, ``lna_gain_db`` and ``iip3_dbm`` by 0.03 dB at most on both netlists, inside the 0.2 dB asked. The 5 ps step and the 8 ns start together take the spliced run from 48.0 to 33.6 s. The nominal ``iip2_dbm`` moves by 18 to 29 dB with either lever, and ``lo_rf_db`` by 25 to 27 dB with the 5 ps step. Without mismatch both sit 40 dB or more past their limits (20 dBm and -50 dB), where the record's numerical residue sets them, so these moves say nothing about the rows. The IIP2 row is judged on 40 mismatch samples near 28 dBm, and the 8 ns start must be checked on those samples before it is taken. Neither KLU nor a lever is in the ``tran`` bench yet. The bench stays as signed off until the block is extracted, when its CI time decides.
