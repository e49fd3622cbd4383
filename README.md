# lizard-balun

lizard-balun is a library of analog and RF layout primitives for the IHP SG13G2 process, drawn in Python with `klayout.db` (never with the kit's PCells), and the receiver front end that proves them: an inductorless noise-cancelling balun LNA and a 25% passive mixer for 3.1 to 5 GHz at 1.2 V. Every primitive is written as a GDS cell together with the SPICE subcircuit that LVS compares it with.

The first primitives are the common-centroid MOS pair and the guard ring. The user guide is in `doc/prims.rst`, and the review table that tracks the design review's findings is in `doc/design_review.rst`.

## Sign-off

The project is signed off by `signoff`, a command that must be on the machine (`signoff help` describes it). It runs the kit's DRC deck, Magic and Netgen LVS, extraction and the benches on the extracted netlists over the locked corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, the list of what is not met or not built yet.

## Quick start

The flow needs `$PDK_ROOT` with `ihp-sg13g2`, `signoff`, ngspice, Magic, Netgen and KLayout on the path, and root for the apt packages. On a fresh machine, this installs what is needed, draws every layout and signs it off:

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
| `make gds` | draws every signed-off primitive instance into `build/gds/` |
| `make drc`, `make lvs`, `make pex` | `signoff run signoff/prims.toml --only drc` (and `lvs`, `pex`) |
| `make signoff` | `signoff run signoff/prims.toml` |
| `make test` | pytest, then `signoff run`, then prints `signoff/pending` |
| `make characterise` | `signoff sim` of the pair benches at tt, ss and ff |
| `make bench` | times the pair command line on one core |

## Layout

| path | contents |
| --- | --- |
| `lizard/tech.py` | layers and rule values, each named by its rule in "SG13G2 Layout Rules" |
| `lizard/device.py` | MOS rows, contacts, vias and taps |
| `lizard/netlist.py` | SPICE subcircuits of drawn cells |
| `lizard/prims/` | `pair`, `guard_ring` and the command line `python -m lizard.prims` |
| `lizard/measure/` | the gate centroid measurement and the guard ring check |
| `designs/prims/draw.py` | the signed-off primitive instances |
| `benches/` | ngspice decks that `signoff` runs on the extracted cells |
| `signoff/` | configurations, the locked limits and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes |

Everything under `build/` is generated and never committed.
