Flow and CI time
================

``.ci/run`` installs what the flow uses and runs ``make test``: pytest, then ``signoff run`` on ``signoff/prims.toml`` and ``signoff/rx_frontend.toml``, then the pending list. Each ngspice run uses one thread. The Makefile and ``.ci/run`` set ``OMP_NUM_THREADS=1`` and ``OMP_WAIT_POLICY=PASSIVE``, because every ngspice run here carries a second, OpenMP thread that otherwise spins. On two cores, two runs at once then take about five times as long each, and pytest took 41 minutes instead of under two.

Measured times
--------------

The times below were measured on a fresh clone with ``taskset -c 0,1``, so on two cores, with an empty HOME, on 2026-12-23, after the sizing against the layout estimate, from the step times that ``.ci/run`` printed. The block is a schematic so far, so its layout steps and its faults are estimates.

.. list-table:: CI steps on two cores
   :header-rows: 1

   * - step
     - budget
     - measured or estimated
   * - setup, layouts, netlists (with the termination's fit)
     - 5 min with pytest
     - about 11 s, the rest of the total
   * - pytest
     - 5 min with the build
     - 172 s
   * - ``prims`` sign-off: DRC, LVS and PEX of 51 cells, the matching benches and the route fault
     - 5 min
     - about 33 s
   * - ``rx_frontend`` DRC, LVS, PEX
     - 8 min
     - not run, no layout yet
   * - ``ac``, ``noise``, ``dc``, ``wake`` at 5 corners and 4 points, and ``tran`` at 5 corners and 40 mismatch samples
     - 25 min
     - 302 s on the schematic (one ``signoff run``)
   * - ``rx_frontend`` faults
     - 10 min
     - not run, no fault of the block planted yet

The whole ``.ci/run`` took 8 minutes 38 s on two cores (``time`` around ``.ci/run`` under ``taskset -c 0,1``, 2026-12-23). ``make estimate``, ``make caps`` and the other studies are not part of CI.

One ``tran`` run
----------------

One ``tran`` run at tt, 27 °C and 1.2 V (30 ns at a 4 ps step, one 20 ns record after 10 ns) takes 8.9 to 9.2 s on one core on the schematic (the deck that ``signoff run`` wrote, run alone under ``taskset``). In trial runs at tt outside the repository's scripts, a 2 ps step took 16 s and moved ``cg_db`` by 0.01 dB and ``iip3_dbm`` by 0.04 dB, and a 5 ns settling time left enough of the start-up in the record to move ``iip2_dbm`` by 15 dB, so the bench keeps 4 ps and 10 ns.

The extracted netlist keeps every finger as its own device. The schematic has 40 MOS instances with 230 fingers, so the device evaluations, which dominate a run of this size, grow 5.75 times, and the extracted pair of the primitives adds about 4 capacitors and 8 resistors per finger. An extracted ``tran`` run is therefore estimated at 50 to 80 s, above the 25 s a run that the CI budget assumed. The 45 runs of the ``tran`` rows (5 corners and 40 mismatch samples) then take 19 to 30 minutes on two cores, against the 20 minutes budgeted for them. The first extracted run must be timed before the layout's CI is trusted. If it is over, the record can start at 8 ns and the step can grow to 5 ps once the extracted figures are compared with these.
