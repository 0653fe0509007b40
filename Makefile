# RODOC build and checks
PYTHON ?= python3
CONFIG := signoff/rodoc.toml
QUADRANT := signoff/quadrant.toml
CROSSINGS := fast_hot_low,typ_passives_wcs,typ_passives_bcs,slow_cold_passives_bcs
CROSSING_BENCHES := startup balun ppf quadrant lo_driver core detector_settling

.PHONY: all setup generated layout model chain test pytest signoff tables crossings band-edges trimmed-20 mismatch-study compression plots clean

all: generated layout model

setup:
	$(PYTHON) -m venv .venv
	.venv/bin/pip install -q ".[test,plot]"

# generated from the circuits; the committed copy must match
generated:
	$(PYTHON) -m rodoc.netlist

# the quadrant's GDS, never committed
layout:
	$(PYTHON) layout/quadrant.py

# the phase-domain model for ngspice
model: build/model/rodoc_phase.osdi

build/model/rodoc_phase.osdi: model/rodoc_phase.va
	mkdir -p build/model
	openvaf $< -o $@

chain:
	signoff sim $(CONFIG) chain --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# both configurations run even when the first fails
signoff: layout model
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(QUADRANT) || status=1; \
	exit $$status

test: pytest signoff

tables:
	$(PYTHON) -m rodoc.sizing.npn13g2_ft
	$(PYTHON) -m rodoc.sizing.nmos_gmid
	$(PYTHON) -m rodoc.sizing.cml_delay

# outside CI: each block's shortest bench at the crossings of the ranges
crossings:
	mkdir -p build
	signoff sim benches/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j 4 --out build/crossings | tee build/crossings.txt

# outside CI: the LO path at both band edges, every locked corner
band-edges: layout
	mkdir -p build
	signoff sim benches/sweeps/sweeps.toml band_edges --samples 0 -j 2 --out build/band_edges | tee build/band_edges.txt

# outside CI: the trimmed spacing over 20 mismatch seeds at slow_hot
trimmed-20: layout model
	mkdir -p build
	signoff sim $(CONFIG) trimmed --corner slow_hot --samples 20 -j 4 --out build/trimmed20 | tee build/trimmed20.txt

# the datasheet's plots, from the last whole run
plots:
	$(PYTHON) -m rodoc.plots build/signoff/rodoc/spec doc

# outside CI: per-adder sigma with the mismatch draw on in one block at a time
mismatch-study:
	$(PYTHON) -m rodoc.mismatch_study

# outside CI: the chain at several RF levels against the model's P1dB, at tt
compression: layout model
	mkdir -p build
	signoff sim benches/compression/compression.toml compression --corner tt --samples 0 \
		--out build/compression | tee build/compression.txt

clean:
	rm -rf build

# the calibration FSM: its bench against the model (d_cosim), its reset test, the stock OpenROAD flow
.PHONY: fsm fsm-reset flow
fsm: model
	$(PYTHON) -m rodoc.fsm

fsm-reset:
	$(PYTHON) -m rodoc.fsm_reset

flow:
	$(PYTHON) -m rodoc.flow
