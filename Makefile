# Maydel build

PYTHON ?= python3
PYTHON_EXE ?= python3
JOBS ?= $(shell nproc)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CELL_CONFIGS := $(filter-out signoff/maydel.toml,$(CONFIGS))

.PHONY: all run test unit layout layout-plots signoff pending crossings long-tone model-sweep decimator decimator-flow clean

all: test

# Simulate the whole modulator at typical with a -6 dBFS tone
run:
	signoff sim signoff/maydel.toml loop_tone --corner tt
	$(PYTHON) scripts/plot_spectrum.py build/signoff/maydel.sim.loop_tone/spec/loop_tone/tt build/spectrum.png

# Block benches at the corner crossings, outside CI
crossings: layout
	signoff run sweeps/crossings.toml -j 3 --out build/crossings

# Whole modulator at typical, 4096-sample record and its four quarters
long-tone: layout
	signoff run sweeps/long_tone.toml -j 1 --out build/long_tone

# Model at every corner: SNDR against amplitude, record spread, long spectrum
# The plots are drawn from whatever ran, so a failed run is recorded too.
model-sweep: layout
	signoff run sweeps/model.toml -j 5 --out build/model_sweep; status=$$?; \
	$(PYTHON) scripts/plot_model.py build/model_sweep/spec/model_sweep doc; exit $$status

# Sinc3 decimator bench and reset test in Icarus, in build/decimator
decimator:
	$(PYTHON) benches/decimator_bench.py

# Sinc3 decimator through the stock OpenROAD flow, in build/decimator_flow
decimator-flow:
	$(PYTHON) benches/decimator_flow.py

unit:
	$(PYTHON) -m pytest -q tests

# Draw the GDS of every drawn cell from layout/draw.py
layout:
	$(PYTHON_EXE) layout/draw.py build/gds

# Draw the layout pictures of the datasheet from the GDS
layout-plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/gds doc

# The drawn cells' configurations run on one core beside the modulator's,
# each into its own log, and the logs are printed in order once all have
# ended. The modulator's time table follows, whatever the verdicts were.
signoff: layout
	@mkdir -p build; status=0; \
	echo "signoff run signoff/maydel.toml, with the cells' configurations beside it"; \
	signoff run signoff/maydel.toml -j $(JOBS) > build/signoff_maydel.log 2>&1 & modulator=$$!; \
	for config in $(CELL_CONFIGS); do \
		signoff run $$config -j 1 > build/signoff_$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$modulator || status=1; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		cat build/signoff_$$(basename $$config .toml).log; \
	done; \
	$(PYTHON) scripts/time_table.py build/signoff/maydel signoff/maydel.toml > build/ci_time.md || status=1; \
	cat build/ci_time.md; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
