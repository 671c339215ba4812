# pulley-bias build and test

PINS := numpy==2.4.6 scipy==1.17.1 matplotlib==3.11.2 spicelib==1.6.4 pytest==9.2.0 gdstk==1.0.3
VENV := .venv
PY := $(VENV)/bin/python
# Options of the long records, for example --out FOLDER --reuse
RECORDS_FLAGS ?=
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all venv model gds layout-plots plots tables budget array array-check crossings duty-cycle hold-temperature results test pytest signoff wake clean

all: tables budget

# Create the Python environment
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PY) -m pip install --quiet $(PINS)
	touch $@

# Compile the Verilog-A loop model
model: build/model/pulley_bias.osdi
build/model/pulley_bias.osdi: model/pulley_bias.va
	@mkdir -p build/model
	openvaf $< -o $@

# Draw pb_ota, pb_det and pb_hold
gds: venv
	$(PY) layout/draw.py build/gds

# Plot each drawn cell into doc/
layout-plots: gds
	$(PY) -m pulley.layoutplot build/gds doc

# Build gm/ID and delay tables from ngspice sweeps
tables: venv
	$(PY) -m pulley.tables build/tables

# Print the error budget, the balance prediction and the simulated rows of the last signoff run
budget: venv
	$(PY) -m pulley.budget $(if $(wildcard build/signoff/pulley_bias/spec/values.csv),--run build/signoff/pulley_bias)

# Type out the bench array, folded and full
array:
	python3 benches/gen_array.py benches

# Compare the folded array with the full one, about 5 minutes
array-check: venv
	$(PY) -m pulley.arraycheck doc/array_check.rst

# Run each block's shortest bench at the crossings, about 10 minutes
crossings: venv
	$(PY) -m pulley.crossings doc/crossings.rst

# Run a 1 ms duty cycle of hold and refresh on the loop model, about 5 minutes on 2 cores
duty-cycle: venv model
	MPLBACKEND=Agg $(PY) -m pulley.records duty-cycle $(RECORDS_FLAGS)

# Run the longest hold against temperature on the loop model, about 15 minutes on 2 cores
hold-temperature: venv model
	MPLBACKEND=Agg $(PY) -m pulley.records hold-temperature $(RECORDS_FLAGS)

# Write the corner results of the last signoff run
results: venv
	$(PY) -m pulley.results build/signoff/pulley_bias doc/results.rst --label "the run folder of \`\`signoff run signoff/pulley_bias.toml\`\`"

# Run the unit tests, then sign-off on every configuration
test: pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv gds model
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

# Plot the datasheet's curves from the last signoff run
RUN := build/signoff/pulley_bias
plots: venv
	$(PY) -m pulley.plots wake_corners $(RUN) doc/wake_corners.png
	$(PY) -m pulley.plots model_wake $(RUN) doc/model_wake.png
	$(PY) -m pulley.plots balance_temperature $(RUN) doc/balance_temperature.png
	$(PY) -m pulley.plots loop_gain $(RUN) doc/loop_gain.png

# Run the typical wake-up with the drawn cells extracted, and plot it under build/
wake: venv gds
	signoff sim signoff/pulley_bias.toml wake --corner tt
	@mkdir -p build/plots
	MPLBACKEND=Agg $(PY) -m pulley.plots wake build/signoff/pulley_bias.sim.wake/spec/wake/tt build/plots/wake_tt.png

clean:
	rm -rf build
