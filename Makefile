CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff's command benches call python3, which must be the environment's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv build check model lane bathtub-plot ramp ramp-plot cases logic flow layout-plot datasheet training-plot eye-plot ctle channel crossed lint clean

venv: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: venv
	$(PYTHON) benches/channel_gen.py --check

check: build lint
	$(PYTHON) -m pytest -q tests

model: venv
	signoff sim signoff/vibrad.toml model --corner $(CORNER)

lane: venv
	signoff sim signoff/vibrad.toml lane --corner $(CORNER)

# doc/plots/bathtub.png from bathtub.csv of a model run, by default the last make model at CORNER
MODEL_RUN ?= build/signoff/vibrad.sim.model/spec/model/$(CORNER)

bathtub-plot: venv
	$(PYTHON) benches/plot_bathtub.py $(MODEL_RUN)

# the drift ramp at ff_hot unless CORNER is given
ramp: CORNER = ff_hot
ramp: venv
	signoff sim signoff/vibrad.toml ramp --corner $(CORNER)

# doc/plots/ramp_ff.png from the trace of a ramp run, by default the last ff_hot run of make ramp
RAMP_RUN ?= build/signoff/vibrad.sim.ramp/spec/ramp/ff_hot

ramp-plot: venv
	$(PYTHON) benches/plot_ramp.py $(RAMP_RUN)

# the model's case at every corner, for the logic bench
cases: venv
	$(PYTHON) tests/cases/pulse_cases.py

logic: venv
	signoff sim signoff/vibrad.toml logic --corner tt

# the logic through the ORFS flow on asap7, routed and timed at the slow and fast corners
flow: venv
	signoff sim signoff/vibrad.toml flow --corner tt

# doc/plots/logic_layout.png from the routed GDS of one flow run, by default the last make flow
FLOW_RUN ?= build/signoff/vibrad.sim.flow/spec/flow/tt

layout-plot:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) benches/plot_layout.py $(FLOW_RUN)

# the RTL's training trace on the tt case, doc/plots/training_tt.png
training-plot: venv
	$(PYTHON) benches/plot_training.py --corner tt

# doc/plots/lane_eye_tt.png, the T/H outputs of the lane bench at tt with wire_cmp = 1. signoff sim
# passes no bench options, so receiver.py takes the plot's path from VIBRAD_LANE_PLOT.
eye-plot: venv
	VIBRAD_LANE_PLOT=$(CURDIR)/doc/plots/lane_eye_tt.png signoff sim signoff/vibrad.toml lane --corner tt --at wire_cmp=1

# the datasheet's generated sections from one clean-clone sign-off run: DATASHEET_RUN is the root of the
# clone that ran .ci/run, DATASHEET_LOG its output, and DATASHEET_OPTIONS=--allow-missing-new prints the
# figures that a run older than the benches lacks as "not in this run"
DATASHEET_LOG ?=
DATASHEET_OPTIONS ?=

datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "DATASHEET_RUN must name the root of a clone that ran .ci/run"; exit 1; }
	python3 benches/datasheet.py $(DATASHEET_RUN) $(if $(DATASHEET_LOG),--ci-log $(DATASHEET_LOG)) $(DATASHEET_OPTIONS)

ctle: venv
	signoff sim signoff/vibrad.toml ctle --corner $(CORNER)

# every block bench and the model at the six crossed corners, and the lane where the crossings are
# worst, outside CI (doc/crossed_corners.md); about 3.5 CPU-hours, CROSSED_JOBS runs at a time
CROSSINGS := ss_cold_hv ff_hot_lv ss_rc_fast_cold ss_rc_fast_hot ff_rc_slow_cold ff_rc_slow_hot
CROSSED_BENCHES := ctle bias clkbuf track_hold ladder cml2cmos latch comparator model
CROSSED_LANES := ss_rc_fast_hot
# longest runs first
CROSSED_ORDER := model comparator latch ladder track_hold bias cml2cmos clkbuf ctle
CROSSED_JOBS ?= 1

crossed: venv
	mkdir -p build/crossed
	{ for corner in $(CROSSED_LANES); do echo lane $$corner; done; \
	  for bench in $(CROSSED_ORDER); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done; } \
	| xargs -P $(CROSSED_JOBS) -L 1 sh -c 'signoff sim benches/crossed_corners.toml $$0 --corner $$1 \
		--out build/crossed/$$0/$$1 > build/crossed-$$0-$$1.log 2>&1 || echo "$$0 at $$1 did not finish"'
	for corner in $(CROSSED_LANES); do grep -h "^row" build/crossed-lane-$$corner.log; done
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSINGS); do \
		grep -h "^row" build/crossed-$$bench-$$corner.log; done; done

channel: venv
	$(PYTHON) benches/channel_gen.py

# logic: Verilator lint, then a Yosys synthesis whose cell count is in build/logic_synth.txt
RTL := $(sort $(wildcard rtl/*.sv))

lint: $(RTL)
	verilator --lint-only -Wall --top-module vibrad_rx_logic $(RTL)
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/logic_synth.log \
		-p "read_slang rtl/*.sv; hierarchy -top vibrad_rx_logic; synth -top vibrad_rx_logic; check -assert; tee -o build/logic_synth.txt stat"

clean:
	rm -rf build
