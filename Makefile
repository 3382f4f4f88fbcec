PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lirette.toml

.PHONY: all build sequencer gmid tt test unit logic signoff pending clean

all: build

build: sequencer gmid

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.sh scripts/verilog_to_spice.py
	bash scripts/synth_sequencer.sh build/sequencer

gmid:
	$(PYTHON) scripts/gmid.py build/gmid

# whole circuit at the typical corner, figures printed
tt: sequencer
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

unit:
	$(PYTHON) -m pytest -q tests

logic:
	bash scripts/logic_bench.sh

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

test: build unit logic signoff pending

clean:
	rm -rf build
