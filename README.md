# lizard-balun

lizard-balun is a library of analog and RF layout primitives for the IHP SG13G2 process, drawn in Python with `klayout.db` (never with the kit's PCells), and the receiver front end that proves them: an inductorless noise-cancelling balun LNA and a 25% passive mixer for 3.1 to 5 GHz at 1.2 V. Every primitive is written as a GDS cell together with the SPICE subcircuit that LVS compares it with.

The primitives so far are the common-centroid MOS pair, the guard ring, the ratioed current mirror, the rppd resistor array, the mixer switch quad, the common-centroid MIM array and the shielded differential route, with a check that compares the extracted capacitance of net pairs (`python -m lizard.measure.capmatch`). The receiver front end is an xschem schematic with its bias, a gm-boosted balun LNA and the passive mixer. On the schematic it meets every binding row at every corner in `ac`, `noise`, `dc`, `wake` and `tran`, where `ac` and `noise` use a fitted termination in place of the mixer. With the schematic's own mixer switching, S11 fails at 3.1 GHz at ff, 0 °C and 1.32 V. The balun LNA and the passive mixer are drawn, and the bias cell and the top cell are not. The schematic is sized against a layout estimate of the seven RF nodes (`make estimate`, `doc/layout.rst`), so that the rows still hold once the layout's capacitance is added. The user guides are `doc/prims.rst`, `doc/rx_frontend.rst`, `doc/bias.rst`, `doc/lna.rst`, `doc/mixer.rst`, `doc/layout.rst` and `doc/flow.rst`, and the review table that tracks the design review's findings is in `doc/design_review.rst`.

## Sign-off

The project is signed off by `signoff`, a command that must be on the machine (`signoff help` describes it). It runs the kit's DRC deck, Magic and Netgen LVS, extraction and the benches on the extracted netlists over the locked corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, the list of what is not met or not built yet.

## Quick start

The flow needs `$PDK_ROOT` with `ihp-sg13g2`, `signoff`, ngspice, xschem, Magic, Netgen and KLayout on the path, and root for the apt packages. On a fresh machine, this installs what is needed, draws every layout and signs it off:

```sh
make setup signoff
```

This installs what is needed and runs the tests, the sign-off and the pending list (CI runs it through `.ci/run`):

```sh
make setup test
```

The Makefile sets `PDK=ihp-sg13g2` whatever the shell has.

## Targets

| target | does |
| --- | --- |
| `make setup` | installs the apt and Python packages (`.ci/setup`) |
| `make gds` | draws every signed-off primitive instance, the balun LNA and the passive mixer (`designs/rx_frontend/layout/`, each from its netlist) into `build/gds/` |
| `make netlists` | writes the xschem netlists of `rx_frontend`, of each of its cells (`build/netlists/balun_lna.spice`, `passive_mixer.spice`, `lna_bias.spice`) and of its testbenches, and the fitted mixer termination, into `build/` |
| `make drc`, `make lvs`, `make pex` | `signoff run --only drc` (and `lvs`, `pex`) on `signoff/prims.toml` and `signoff/rx_frontend.toml` |
| `make signoff` | `signoff run` on `signoff/prims.toml` and `signoff/rx_frontend.toml` |
| `make test` | pytest, then `signoff run` on both configurations and `make layout-checks`, then prints `signoff/pending` and the known test misses in `tests/known_misses` |
| `make layout-checks` | the mixer's ring check (`make ring-check`) and the capacitance match of its differential pairs (`make match-check`), on what `signoff run` has just judged |
| `make characterise` | `signoff sim` of the pair, mirror, rppd, quad, cmim and route benches at tt, ss and ff |
| `make sweep` | the bias sweep over 135 corner, temperature and supply points (`doc/bias.rst`) |
| `make reference-study` | the same sweep with two ideal references in place of the drawn one |
| `make lna-check` | the LNA equations against the schematic's operating point at three corners |
| `make caps` | the capacitance budgets at `RFIN` and the LNA outputs, and each RF node's gain rate in dB per fF |
| `make estimate` | the layout's capacitance at the seven RF nodes from extracted primitives and the floorplan, and the rows with it added (`doc/layout.rst`) |
| `make splice` | the extracted LNA and mixer, each alone and both, joined with the other cells' schematics: their nodes against the layout budget, the rows beside the schematic's and the estimate's, and `tran` timed (`doc/layout.rst`, `doc/flow.rst`) |
| `make picture` | the layout pictures `doc/balun_lna.png` and `doc/passive_mixer.png` |
| `make layout-attempts` | the recorded sizing attempts with and without the estimate, each with its termination calibrated again, into `doc/layout_attempts.rst` |
| `make attempts` | the recorded LNA sizing attempts at every corner (`doc/lna.rst`) |
| `make noise-shares` | each device's share of the output noise at the worst NF point |
| `make mixer-study` | the drawn mixer switching against its LTI model (`doc/mixer.rst`) |
| `make spliced` | extracts the LNA and the mixer and joins them with the bias schematic into `build/splice/both.spice` |
| `make calibrate` | fits the mixer termination's coefficients to the extracted mixer switching, on `build/splice/both.spice`, and writes `designs/rx_frontend/termination.toml` |
| `make ac-bound` | `ac`'s gain against the receiver with the mixer switching at the worst gain point, on `build/splice/both.spice` |
| `make bench` | times each primitive's command line on one core |

## Layout

| path | contents |
| --- | --- |
| `lizard/tech.py` | layers and rule values, each named by its rule in "SG13G2 Layout Rules" |
| `lizard/device.py` | MOS rows, contacts, vias and taps |
| `lizard/netlist.py` | SPICE subcircuits of drawn cells |
| `lizard/schematic.py` | the devices of one subcircuit of an xschem netlist, which the cell layouts read |
| `lizard/block.py` | parts of a cell layout: RF device rows, rppd strips, MIMs with their leads, wires and via stacks |
| `designs/rx_frontend/layout/` | one layout script per cell of the front end, so far `balun_lna.py` and `passive_mixer.py` |
| `lizard/prims/` | `pair`, `guard_ring`, `mirror`, `rppd_array`, `switch_quad`, `cmim_array`, `diff_route` and the command line `python -m lizard.prims` |
| `lizard/measure/` | the centroid measurement, the guard ring check, the capacitance match check, the wires-only connectivity check, the `wake`, `ac`, `noise`, `tran` and `compress` post-processing, the `ac` bound, loop gain and OTA output range |
| `lizard/sizing/` | the LNA's small-signal equations and the mixer's LTI model from the thesis, and the fit of the mixer termination |
| `lizard/spice.py`, `lizard/rows.py` | ngspice runs at one corner for the project's own scripts, and the row benches run and judged at a point |
| `lizard/estimate.py` | the parts of the layout estimate: MIM plates, extracted wiring and devices, routes |
| `designs/prims/draw.py` | the signed-off primitive instances |
| `designs/rx_frontend/` | xschem schematics and symbols of the front end, its xschemrc, the netlisting script and `termination.toml`, which `make calibrate` writes |
| `benches/` | ngspice decks and xschem testbenches that `signoff` runs |
| `studies/` | the sweep, budget, estimate, attempt, noise, mixer and calibration scripts that feed the documents |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes, `tests/faults/` the planted-bug patches |

Everything under `build/` is generated and never committed.
