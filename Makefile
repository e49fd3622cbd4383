# lizard-balun flow

export PDK := ihp-sg13g2
# ngspice runs one thread each; an idle OpenMP thread would otherwise spin and take a core
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

PYTHON ?= python3
JOBS ?= 2
GDS := build/gds
PRIMS := signoff/prims.toml
RX := signoff/rx_frontend.toml

.PHONY: all setup gds drc lvs pex signoff characterise test pytest pending bench netlists sweep reference-study lna-check caps estimate splice spliced picture ring-check match-check layout-checks layout-attempts attempts noise-shares mixer-study calibrate ac-bound clean

all: setup signoff

# install the apt and Python packages the flow uses
setup:
	.ci/setup

gds: netlists
	$(PYTHON) designs/prims/draw.py $(GDS)
	$(PYTHON) designs/rx_frontend/layout/balun_lna.py build/netlists/balun_lna.spice $(GDS)/balun_lna.gds
	$(PYTHON) designs/rx_frontend/layout/passive_mixer.py build/netlists/passive_mixer.spice $(GDS)/passive_mixer.gds

drc lvs pex: gds
	signoff run $(PRIMS) --only $@
	signoff run $(RX) --only $@

signoff: gds netlists
	@status=0; \
	signoff run $(PRIMS) || status=1; \
	signoff run $(RX) || status=1; \
	exit $$status

# matching figures of the signed-off primitives at the three corners
characterise: gds
	signoff sim $(PRIMS) pair
	signoff sim $(PRIMS) pair_pmos
	signoff sim $(PRIMS) mirror
	signoff sim $(PRIMS) rppd
	signoff sim $(PRIMS) quad
	signoff sim $(PRIMS) quad_block
	signoff sim $(PRIMS) cmim
	signoff sim $(PRIMS) route

# the project's own layout checks, on what signoff run has just judged: the mixer's guard ring, and the
# wiring capacitance of each differential pair (LNAP/LNAN printed, not judged)
MATCH_NETLIST ?= build/signoff/rx_frontend/netlists/passive_mixer.spice
MATCH_PAIRS := --pair rfp rfn --pair LOIP LOIN --pair LOQP LOQN --pair IFIP IFIN --pair IFQP IFQN --show LNAP LNAN

ring-check:
	$(PYTHON) -m lizard.measure.ring $(GDS)/passive_mixer.gds --ring mix_ring_ring --cell mix_quads --top passive_mixer

match-check:
	$(PYTHON) -m lizard.measure.capmatch $(MATCH_NETLIST) $(MATCH_PAIRS)

layout-checks:
	@status=0; \
	$(MAKE) --no-print-directory ring-check || status=1; \
	$(MAKE) --no-print-directory match-check || status=1; \
	exit $$status

pytest: gds netlists
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending
	@echo "known misses (tests/known_misses):"
	@cat tests/known_misses

# pytest and sign-off both run; the pending list is printed whatever they give
test: gds netlists
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run $(PRIMS) || status=1; \
	signoff run $(RX) || status=1; \
	$(MAKE) --no-print-directory layout-checks || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# time each primitive's command line on one core
BENCH_LINES := \
  "pair|pair --dev sg13_lv_nmos --w 2 --l 0.13 --nf 8 --pattern ABBA --dummies 2 --name pair_nmos_abba" \
  "mirror|mirror --ratio 1:4 --dev sg13_lv_pmos --w 8 --l 2 --nf 2 --dummies 2 --name mirror_pmos_1_4" \
  "rppd|rppd --units 4 --w 1 --l 10 --pattern ABBA --dummies 1 --join series --name rppd_array_4" \
  "quad|quad --w 2.5 --l 0.13 --nf 4 --dummies 2 --name switch_quad" \
  "cmim|cmim --units 8 --pattern cc --w 5 --l 5 --name cmim_array_8cc" \
  "route|route --path 0,0 40,0 40,20 0,20 --layer Metal3 --shield M2 --name diff_route_m2"

bench:
	@mkdir -p build/bench
	@for line in $(BENCH_LINES); do \
	  name=$${line%%|*}; arguments=$${line#*|}; \
	  for run in 1 2 3; do \
	    /usr/bin/time -f "$$name command line: %e s, %M kB" taskset -c 0 $(PYTHON) -m lizard.prims $$arguments \
	      --out build/bench > /dev/null || exit 1; \
	  done; \
	done

# xschem netlists of the front end, each of its cells, and the testbenches
netlists:
	@mkdir -p $(HOME)/.xschem
	sh designs/rx_frontend/netlist.sh cell designs/rx_frontend/rx_frontend.sch build/netlists/rx_frontend.spice
	@for cell in balun_lna passive_mixer lna_bias; do \
	  sh designs/rx_frontend/netlist.sh cell designs/rx_frontend/$$cell.sch build/netlists/$$cell.spice || exit 1; \
	done
	@for bench in dc wake ac noise tran compress; do \
	  sh designs/rx_frontend/netlist.sh bench benches/$$bench.sch build/benches/$$bench.spice || exit 1; \
	done
	$(PYTHON) -m lizard.sizing.termination build/netlists/rx_frontend.spice build/netlists/mixer_load.spice

# bias over every corner, temperature and supply, into build/sweep
sweep: netlists
	$(PYTHON) studies/bias_sweep.py

# the sweep again with two ideal references in place of the drawn one
reference-study: netlists
	$(PYTHON) studies/reference_study.py

# LNA equations against the schematic's operating point
lna-check: netlists
	$(PYTHON) studies/lna_op.py
	$(PYTHON) studies/lna_op.py --corner ss,wcs,85,1.08
	$(PYTHON) studies/lna_op.py --corner ff,bcs,85,1.2

# capacitance at RFIN and the LNA outputs, into build/caps
caps: netlists
	$(PYTHON) studies/node_caps.py --jobs $(JOBS)

# layout capacitance of the seven RF nodes added to the schematic, and the rows with it, into build/estimate
# (ESTIMATE='--cell quad=switch_quad_vss' tries another cell without editing studies/floorplans/block.toml)
estimate: gds netlists
	signoff extract $(PRIMS) $$($(PYTHON) studies/layout_estimate.py --cells $(ESTIMATE))
	$(PYTHON) studies/layout_estimate.py --jobs $(JOBS) $(ESTIMATE)

# the extracted balun_lna with the mixer and bias schematics: node capacitance against the budget, the rows
# beside the schematic's and the estimate's, and tran timed with and without KLU, into build/splice
splice: gds netlists
	signoff extract $(PRIMS) $$($(PYTHON) studies/layout_estimate.py --cells)
	$(PYTHON) studies/layout_estimate.py --parts-only --jobs $(JOBS) > /dev/null
	signoff extract $(RX) balun_lna
	$(PYTHON) studies/splice.py --jobs $(JOBS) --time-tran

# layout pictures of the drawn cells for the layout notes
picture: gds
	$(PYTHON) studies/layout_picture.py $(GDS)/balun_lna.gds doc/balun_lna.png
	$(PYTHON) studies/layout_picture.py $(GDS)/passive_mixer.gds doc/passive_mixer.png

# sizing attempts with and without the layout estimate, into build/layout_attempts and doc/layout_attempts.rst
layout-attempts: gds netlists
	signoff extract $(PRIMS) $$($(PYTHON) studies/layout_attempts.py --cells)
	$(PYTHON) studies/layout_attempts.py --jobs $(JOBS)

# LNA sizing attempts at every corner, into build/attempts
attempts: netlists
	$(PYTHON) studies/lna_attempts.py

# each device's share of the output noise at the worst NF corner, 5 GHz
noise-shares: netlists
	$(PYTHON) studies/noise_shares.py --corner ss,wcs,85,1.08

# the drawn mixer switching against its LTI model
mixer-study: netlists
	$(PYTHON) studies/mixer_study.py

# the extracted LNA and mixer joined with the bias schematic, into build/splice/both.spice
SPLICED := build/splice/both.spice
spliced: gds netlists
	signoff extract $(RX) balun_lna passive_mixer
	$(PYTHON) studies/splice.py --netlists-only

# fit the termination's coefficients to the extracted mixer switching, into designs/rx_frontend/termination.toml
calibrate: spliced
	$(PYTHON) studies/calibrate_termination.py --netlist $(SPLICED) --values-netlist build/netlists/rx_frontend.spice \
	  --what "extracted mixer (spliced with the extracted LNA)" --refine --jobs $(JOBS)

# ac's gain against the receiver with the mixer switching, at the worst gain point, on the splice
ac-bound: spliced
	$(PYTHON) studies/ac_bound.py --netlist $(SPLICED) --jobs $(JOBS)

clean:
	rm -rf build spec
