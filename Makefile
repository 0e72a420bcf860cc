# hacklet build and benches

# The project needs Python 3.11, which a machine may have beside another python3
PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
FLOW_RUN ?= build/flow
NUM_CORES ?= 4
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
CROSSED_BENCHES ?= $(BLOCK_BENCHES)

# Run folders for the plots; RUNS=build/signoff/hacklet/spec draws them from a signoff run
RUNS ?= build
LANE_RUN ?= $(RUNS)/lane/$(CORNER)
MODEL_RUN ?= $(RUNS)/model/$(CORNER)
PLOTS ?= doc/plots

.PHONY: all venv test lane lane-old bringup logic model driver clock feedthrough phase bathtub training-trace lane-behavioural blocks crossed channel settled-skew plots area flow routed-plot signoff ci clean

all: venv test

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@command -v $(PYTHON) >/dev/null || { echo "make venv: $(PYTHON) is not on PATH; hacklet needs Python 3.11 (set PYTHON=/path/to/python3.11)"; exit 1; }
	@$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "make venv: $(PYTHON) is Python $$($(PYTHON) -c 'import platform; print(platform.python_version())'), and hacklet needs 3.11"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

test: venv
	$(PY) -m pytest -q

lane: venv
	$(PY) -m hacklet.lane --corner $(CORNER)

lane-old: venv
	$(PY) -m hacklet.lane --corner $(CORNER) --levels-run --folder build/lane/old-$(CORNER)

bringup: venv
	$(PY) -m hacklet.bringup --corner $(CORNER)

logic: venv
	$(PY) -m hacklet.logic

model: venv
	$(PY) -m hacklet.model --corner $(CORNER)

bathtub: venv
	@mkdir -p $(PLOTS)
	$(PY) -m hacklet.model --corner $(CORNER) --folder $(MODEL_RUN) --bathtub $(PLOTS)/bathtub_$(CORNER).png

driver: venv
	$(PY) -m hacklet.driver --corner $(CORNER)

clock: venv
	$(PY) -m hacklet.clock --corner $(CORNER)

feedthrough: venv
	$(PY) -m hacklet.feedthrough --corner $(CORNER)

phase: venv
	$(PY) -m hacklet.phase --corner $(CORNER)

lane-behavioural: venv
	$(PY) -m hacklet.lane --corner $(CORNER) --behavioural all --folder build/lane/behavioural

blocks: venv
	@for deck in $(BLOCK_BENCHES); do $(PY) -m hacklet.block $$deck --corner $(CORNER) || exit 1; done

crossed: venv
	$(PY) -m hacklet.crossed $(CROSSED_BENCHES)

channel: venv
	$(PY) -m hacklet.channel --plot

settled-skew: venv
	$(PY) -m hacklet.channel --skewed
	$(PY) -m hacklet.settled --corner $(CORNER) --channel build/channel/skewed/channel_pair.sp

plots: venv
	@mkdir -p $(PLOTS)
	$(PY) -m hacklet.plots $(LANE_RUN) $(PLOTS)/eye_$(CORNER).png --corner $(CORNER)

area: venv
	$(PY) -m hacklet.area

training-trace: venv
	@mkdir -p $(PLOTS)
	$(PY) -m hacklet.plots $(LANE_RUN) $(PLOTS)/training_$(CORNER).png --training

flow: venv
	NUM_CORES=$(NUM_CORES) $(PY) -m hacklet.flow --folder $(FLOW_RUN)

routed-plot: venv
	$(PY) flow/routed_plot.py $(FLOW_RUN) $(PLOTS)/routed_logic.png

signoff: venv
	signoff run -j 40 signoff/hacklet.toml

ci:
	bash .ci/run

clean:
	rm -rf build
