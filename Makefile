# copper-tap

CORNER ?= tt
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PIP_PACKAGES := "numpy>=2" "scipy>=1.11" "matplotlib>=3.8" "scikit-rf==2.3.*" "pytest>=8"
TOOLS := ngspice signoff

.PHONY: all deps build sizing channel test lane lane-points fir-bench sign signoff check clean \
        rl offset model logic flow layout datasheet

all: build

# Python packages, and the simulator and sign-off tool that must already be on the PATH
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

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
lane: deps
	$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER)
	mkdir -p build/plots
	cp build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye.png build/plots/eye_$(CORNER).png

lane-points: deps
	$(SIGNOFF) sim signoff/lane.toml lane_points --corner $(CORNER)

fir-bench: deps
	$(SIGNOFF) sim signoff/lane.toml fir_bench --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),ss)

# A block bench through signoff at CORNER. signoff sim exits non-zero while a row is unmet, so the
# target ignores that and fails only when the run printed no value for its row (a crash).
define bench_figure
	@rm -f build/signoff/lane.sim.$(1)/spec/values.csv
	-$(SIGNOFF) sim signoff/lane.toml $(1) --corner $(CORNER)
	@grep -Eq '^$(2),$(CORNER)[^,]*,[-+0-9.eE]+,' build/signoff/lane.sim.$(1)/spec/values.csv \
	  || { echo "make $(1): the run at $(CORNER) printed no $(2)" >&2; exit 1; }
endef

rl: deps
	$(call bench_figure,rl,return_loss)

# Seeds 1 to 20 at CORNER by hand, with the draws of signoff's samples. The bench is not in
# signoff/lane.toml yet, because its runs take minutes each (listed in signoff/pending).
offset: deps
	$(PYTHON) benches/offset.py --corner $(CORNER) --samples 20

# signed trip points of the threshold and trim DACs
sign: deps
	$(PYTHON) benches/sign.py --corner $(CORNER)

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

check: deps
	$(MAKE) build test signoff

# targets whose benches are not built yet
model logic flow layout datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
