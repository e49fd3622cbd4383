# lizard-balun flow

export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

PYTHON ?= python3
GDS := build/gds
PRIMS := signoff/prims.toml

.PHONY: all setup gds drc lvs pex signoff characterise test pytest pending bench clean

all: setup signoff

# install the apt and Python packages the flow uses
setup:
	.ci/setup

gds:
	$(PYTHON) designs/prims/draw.py $(GDS)

drc lvs pex: gds
	signoff run $(PRIMS) --only $@

signoff: gds
	signoff run $(PRIMS)

# matching figures of both pairs at the three corners
characterise: gds
	signoff sim $(PRIMS) pair
	signoff sim $(PRIMS) pair_pmos

pytest: gds
	$(PYTHON) -m pytest -q

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# pytest and sign-off both run; the pending list is printed whatever they give
test: gds
	@status=0; \
	$(PYTHON) -m pytest -q || status=1; \
	signoff run $(PRIMS) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# time the pair command line on one core
bench:
	@mkdir -p build/bench
	@for run in 1 2 3; do \
	  /usr/bin/time -f "pair command line: %e s, %M kB" taskset -c 0 $(PYTHON) -m lizard.prims pair \
	    --dev sg13_lv_nmos --w 2 --l 0.13 --nf 8 --pattern ABBA --dummies 2 --name pair_nmos_abba \
	    --out build/bench > /dev/null; \
	done

clean:
	rm -rf build spec
