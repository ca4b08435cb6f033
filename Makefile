# copper-tap

CORNER ?= tt
RATE ?= full
PYTHON ?= python3
SIGNOFF ?= signoff
CROSSED_JOBS ?= 2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PIP_PACKAGES := "numpy>=2" "scipy>=1.11" "matplotlib>=3.8" "scikit-rf==2.3.*" "pytest>=8"
TOOLS := ngspice signoff verilator iverilog vvp yosys g++

.PHONY: all deps build sizing channel test lane lane-points lane-wake op-ends fir-bench sign crossed signoff check clean \
        rl offset model logic flow layout datasheet

all: build

# Verilated logic, its bench and the training binary
include benches/logic/logic.mk

# Python packages, and the simulator and sign-off tool that must already be on the PATH
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIP_PACKAGES)
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@[ -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "missing kit ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }

# sources to tables and checked views
build: sizing channel logic-build

sizing:
	$(PYTHON) sizing/sweeps.py
	$(PYTHON) sizing/tables.py --report

channel:
	$(PYTHON) channel/fit.py --check

# unit tests of the project's own measurements and scripts
test: logic-build
	$(PYTHON) -m pytest -q tests

# benches through signoff, one corner
LANE_RUN = build/signoff/lane.sim.lane/spec/lane/$(CORNER)
WAKE_RUN = build/signoff/lane.sim.lane_wake/spec/lane_wake/$(CORNER)

# signoff sim exits non-zero while any row is unmet or not built, so the lane counts as run when
# its bench printed an error count and its CPU time and drew the eye; the bench trains its codes
# with the logic's binary
lane: deps logic-build
	@rm -f $(LANE_RUN)/command.log $(LANE_RUN)/eye.png
	@$(SIGNOFF) sim signoff/lane.toml lane --corner $(CORNER) || echo "make lane: signoff sim lists unmet or unbuilt rows"
	@grep -Eq '^errors = [0-9]+$$' $(LANE_RUN)/command.log && grep -q '^bench_cpu_minutes = ' $(LANE_RUN)/command.log \
		&& [ -f $(LANE_RUN)/eye.png ] || { echo "make lane: the lane bench did not finish at $(CORNER)" >&2; exit 1; }
	mkdir -p build/plots
	cp $(LANE_RUN)/eye.png build/plots/eye_$(CORNER).png

lane-points: deps logic-build
	$(SIGNOFF) sim signoff/lane.toml lane_points --corner $(CORNER)

# the lane through idle and wake, which fails unless wclk and the clock converter ran throughout
lane-wake: deps logic-build
	@rm -f $(WAKE_RUN)/command.log
	$(SIGNOFF) sim signoff/lane.toml lane_wake --corner $(CORNER)
	@grep -q '^wclk_ran_in_idle = 1$$' $(WAKE_RUN)/command.log \
		|| { echo "make lane-wake: the clock path stopped in idle or the bench did not finish at $(CORNER)" >&2; exit 1; }

# the whole lane's operating point at both ends of every code, at the five corners or at CORNER
OP_CORNERS = $(if $(filter command line,$(origin CORNER)),$(CORNER),tt ss ff ss_cold ff_hot)
op-ends: deps
	@for corner in $(OP_CORNERS); do $(SIGNOFF) sim signoff/lane.toml op_ends --corner $$corner || exit 1; done

fir-bench: deps
	$(SIGNOFF) sim signoff/lane.toml fir_bench --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),ss)

# logic bench and reset test; the training trace goes to build/plots
logic: deps
	$(PYTHON) benches/logic/run.py
	$(PYTHON) benches/logic/plot_trace.py build/logic/trace_tt.csv build/plots/training_trace.png

# statistical model at one corner, RATE=full or half
# signoff sim exits non-zero while a row is open, so the bench's own log decides whether the run
# completed; the bathtub plot goes to build/plots.
MODEL_RUN = build/signoff/lane.sim.model/spec/model/$(CORNER)
model: deps
	@mkdir -p build/model build/plots
	rm -f $(MODEL_RUN)/command.log
	-$(SIGNOFF) sim signoff/lane.toml model --corner $(CORNER) > build/model/sim_$(CORNER).log 2>&1
	@cat build/model/sim_$(CORNER).log
	$(PYTHON) benches/model_report.py $(MODEL_RUN)/command.log --sim build/model/sim_$(CORNER).log \
	    --rate $(RATE) --corner $(CORNER)
	$(PYTHON) benches/model_plot.py $(MODEL_RUN) build/plots/bathtub_$(CORNER).png \
	    --run "make model CORNER=$(CORNER), commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"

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

# seeds 1 to 20 at CORNER by hand, with the draws of signoff's samples
offset: deps
	$(PYTHON) benches/offset.py --corner $(CORNER) --samples 20

# signed trip points of the threshold and trim DACs
sign: deps
	$(PYTHON) benches/sign.py --corner $(CORNER)

# block benches at the crossed corners of benches/crossed.toml, outside CI
crossed: deps
	$(PYTHON) benches/crossed.py --jobs $(CROSSED_JOBS)

# every configuration, whole
signoff:
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

check: deps
	$(MAKE) build test signoff

# targets whose benches are not built yet
flow layout datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
