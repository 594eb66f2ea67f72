CONFIG := signoff/darter_quad.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps build test unit signoff demo characterise xi cell-ac margins switch offset-sweep node-tally layout layout-png model-parameters op-hints clean

all: build

# Python packages that the tests, the model, the demo and the layout script import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy scipy pytest matplotlib klayout

build: layout
	signoff validate $(CONFIG)
	signoff validate signoff/darter_quad.limits.toml
	signoff validate signoff/gm_cell.toml

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	tools/signoff_all.sh

test: build unit signoff

# Each row of the ac bench runs at its own range, so the demo judges each range by its own rows
# and stops on a miss or a failed run.
demo: deps layout
	$(SIM) ac --corner tt --out build/demo
	$(PYTHON) tools/plot_response.py build/demo doc/frequency_response.png

layout: deps
	$(LAYOUT_PYTHON) layout/gm_cell.py build/gds/gm_cell.gds

layout-png: layout
	klayout -zz -rd gds=build/gds/gm_cell.gds -rd png=doc/gm_cell_layout.png -rd size=900 \
		-r layout/snapshot.py

# Model parameters at the three corners of the specification, for the long sweeps; the model
# bench's printed figures go to runs/model_parameters.txt with the command, the date and its exit
model-parameters: deps layout
	{ echo "# make model-parameters, $$(date -u '+%Y-%m-%d %H:%M') UTC"; \
	  echo "# $(SIM) model --corner tt,ss_cold,ff_hot --at rsel=0,1 -j 3 --out build/model"; } > runs/model_parameters.txt
	$(SIM) model --corner tt,ss_cold,ff_hot --at rsel=0,1 -j 3 --out build/model > build/model.log 2>&1; \
	  code=$$?; cat build/model.log >> runs/model_parameters.txt; echo "# exit $$code" >> runs/model_parameters.txt; \
	  cat build/model.log; exit $$code

# Operating-point hints of the benches (benches/op_hints.spice), from the whole filter at the
# three locked corners on both ranges; renew them after a change to a cell
op-hints: deps layout
	$(PYTHON) tools/op_hints.py

characterise: xi cell-ac margins switch offset-sweep node-tally

xi:
	tools/characterise.sh xi tt,ss_cold,ff_hot 0,1

cell-ac:
	tools/characterise.sh cell_ac tt,ss_cold,ff_hot 0,1

margins:
	tools/characterise.sh margins tt,ss_cold 0,1

switch:
	tools/characterise.sh switch tt,ss_cold,ff_hot 0

offset-sweep:
	tools/characterise.sh offset_sweep tt 0,1

node-tally:
	tools/characterise.sh node_tally tt,ss_cold,ff_hot 0,1

clean:
	rm -rf build spec

# SWEEPS
# Model curves read the parameters that `make model-parameters` leaves in MODEL_DIR. The model bench
# runs about 10 minutes a point, so the temperature sweep runs it at MODEL_TEMPERATURES only.
MODEL_DIR ?= build/model
MODEL_TEMPERATURES ?= -40,35,85

.PHONY: response-corners
response-corners: deps layout
	$(PYTHON) -m tools.response_corners --model-dir $(MODEL_DIR)

.PHONY: noise-density
noise-density: deps layout
	$(PYTHON) -m tools.noise_density --model-dir $(MODEL_DIR)

.PHONY: cutoff-temperature
cutoff-temperature: deps layout
	$(PYTHON) -m tools.cutoff_temperature --model-temperatures=$(MODEL_TEMPERATURES)

# THD against output amplitude and tone frequency (runs/thd_sweeps.txt, doc/thd_*.png)
THD_JOBS ?= 2

.PHONY: thd-sweeps
thd-sweeps: deps layout
	$(PYTHON) tools/thd_sweeps.py --model-dir $(MODEL_DIR) -j $(THD_JOBS)
