# RODOC build and checks
PYTHON ?= python3
CONFIG := signoff/rodoc.toml

.PHONY: all setup generated chain test pytest signoff tables clean

all: generated

setup:
	$(PYTHON) -m venv .venv
	.venv/bin/pip install -q ".[test,plot]"

# generated from the circuits; the committed copy must match
generated:
	$(PYTHON) -m rodoc.netlist

chain:
	signoff sim $(CONFIG) chain --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: pytest signoff

tables:
	$(PYTHON) -m rodoc.sizing.npn13g2_ft
	$(PYTHON) -m rodoc.sizing.nmos_gmid
	$(PYTHON) -m rodoc.sizing.cml_delay

clean:
	rm -rf build
