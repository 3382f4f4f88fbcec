PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lirette.toml
# One job over the core count: the agreement run holds one slot for about two loop runs, and with the cores alone
# the fifteenth loop run would wait for a third round.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

.PHONY: all build gds sequencer gmid tt crossings loop-extracted test unit logic signoff pending clean

all: build

build: sequencer gmid gds

sequencer: build/sequencer/sequencer.spice

gds: build/gds/integrator1.gds

build/gds/integrator1.gds: layout/integrator1.py
	$(PYTHON) layout/integrator1.py build/gds/integrator1.gds

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.sh scripts/verilog_to_spice.py
	bash scripts/synth_sequencer.sh build/sequencer

gmid:
	$(PYTHON) scripts/gmid.py build/gmid

# whole circuit once at the typical corner, 25.6 MHz, -6 dBFS DC input
tt: sequencer gds
	@echo "tt: whole-circuit loop run at tt, 25.6 MHz, DC input at -6 dBFS (0.501 of full scale), 144 cycles"
	@echo "tt: about 10 minutes of one core; run folder build/tt/spec/loop"
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --samples 0 --at fclk_mhz=25.6 --at vin_fs=0.501 -j 1 --out build/tt

# every loop row with the first integrator's extracted netlist in place of its schematic, outside CI: 15 runs of
# 10 to 12 minutes each (note "Time step of the loop bench", section "Loop runs with the redrawn integrator")
loop-extracted: sequencer gds
	$(PYTHON) scripts/extracted_loop_config.py $(CONFIG) build/loop_extracted.toml
	$(SIGNOFF) sim build/loop_extracted.toml loop -j $(JOBS) --out build/loop_extracted

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: sequencer gds
	$(SIGNOFF) run crossings/crossings.toml; status=$$?; \
	cat build/signoff/crossings/spec/table.md; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build
	bash scripts/logic_bench.sh | tee build/logic.txt
	grep -q '^failures = 0$$' build/logic.txt && grep -q '^unknown_outputs = 0$$' build/logic.txt

# both configurations run even when the first fails, and the pending list is printed after them
signoff: build
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	$(SIGNOFF) run signoff/integrator1.toml || status=$$?; \
	cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

test: build unit logic signoff

clean:
	rm -rf build
