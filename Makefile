# copper-tap

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build sizing channel test lane fir-bench signoff check clean \
        rl offset model logic flow layout datasheet

all: build

# sources to tables and checked views
build: sizing channel

sizing:
	$(PYTHON) sizing/sweeps.py
	$(PYTHON) sizing/tables.py --report

channel:
	$(PYTHON) channel/fit.py --check

# unit tests of the project's own measurements and scripts
test:
	$(PYTHON) -m pytest -q tests

# benches through signoff, one corner
lane:
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)
	mkdir -p build/plots
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png build/plots/eye_$(CORNER).png

fir-bench:
	$(SIGNOFF) sim signoff/lane.toml fir_bench --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),ss)

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

check: build test signoff

# targets whose benches are not built yet
rl offset model logic flow layout datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
