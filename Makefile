PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lirette.toml
# One job over the core count: the agreement run holds one slot for about two loop runs, and with the cores alone
# the fifteenth loop run would wait for a third round.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

.PHONY: all build packages gds merged sequencer gmid tt power crossings test unit logic signoff pending clean

all: build

build: sequencer gmid gds merged

sequencer: build/sequencer/sequencer.spice

gds: build/gds/integrator1.gds build/gds/integrator2.gds

# each drawn cell's script with the drawing code that they share
build/gds/%.gds: layout/%.py layout/common.py
	$(PYTHON) $< $@

# the Python packages of requirements.txt, the list that .ci/run installs too
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Each drawn integrator's extracted netlist with each transistor's drawn fingers merged into one device, which the
# configurations simulate in place of Magic's finger-by-finger netlist (scripts/merge_fingers.py)
merged: build/merged/integrator1.spice build/merged/integrator2.spice

build/merged/integrator1.spice: build/gds/integrator1.gds scripts/merge_fingers.py cells/integrator1.spice \
		cells/ota1.spice cells/switches.spice signoff/integrator1.toml
	$(SIGNOFF) extract signoff/integrator1.toml integrator1
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator1.spice $@

build/merged/integrator2.spice: build/gds/integrator2.gds scripts/merge_fingers.py cells/integrator2.spice \
		cells/ota2.spice cells/switches.spice signoff/integrator2.toml
	$(SIGNOFF) extract signoff/integrator2.toml integrator2
	$(PYTHON) scripts/merge_fingers.py build/extracted/integrator2.spice $@

build/sequencer/sequencer.spice: rtl/sequencer.sv scripts/synth_sequencer.sh scripts/verilog_to_spice.py
	bash scripts/synth_sequencer.sh build/sequencer

gmid:
	$(PYTHON) scripts/gmid.py build/gmid

# The whole circuit once at the typical corner, 25.6 MHz and +0.5 of full scale, with both integrators' extracted
# netlists, judged on the rows that this run makes (scripts/tt_config.py). The loop runs on one core, and
# scripts/progress.py prints the cycles done every 30 seconds.
tt: packages sequencer merged
	$(PYTHON) scripts/tt_config.py $(CONFIG) build/tt.toml
	@echo "tt: whole-circuit loop run at tt, 25.6 MHz, +0.5 of full scale, 144 cycles, both integrators extracted"
	@echo "tt: about 7 to 10 minutes of one core; run folder build/tt/spec/loop"
	@LIRETTE_PROGRESS=1 $(SIGNOFF) sim build/tt.toml loop -j 1 --out build/tt & run=$$!; \
	$(PYTHON) scripts/progress.py build/tt/spec/loop 25.6 $$run & watch=$$!; \
	wait $$run; status=$$?; kill $$watch 2>/dev/null; exit $$status

# the loop run at tt, 25.6 MHz and +0.5 of full scale with every block's supply current measured apart, for the
# datasheet's power table; outside CI, about 8 minutes of one core (scripts/power_blocks.py)
power: packages sequencer merged
	$(PYTHON) scripts/power_config.py $(CONFIG) build/power.toml
	$(SIGNOFF) sim build/power.toml power_blocks -j 1 --out build/power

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

# every configuration runs even when one before it fails, and the pending list is printed after them
signoff: build
	status=0; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=$$?; \
	$(SIGNOFF) run signoff/integrator1.toml || status=$$?; \
	$(SIGNOFF) run signoff/integrator2.toml || status=$$?; \
	cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

test: build unit logic signoff

clean:
	rm -rf build
