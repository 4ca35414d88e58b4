# Anicol build, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/anicol.toml
JOBS ?= 8
PYTHON ?= python3

.PHONY: all fsm stimulus test pytest signoff checkerboard calibration energy retention margin idle blocks crossings clean

all: fsm stimulus

include mk/fsm.mk

stimulus:
	$(PYTHON) -m benchlib.sequences
	cd spice && $(PYTHON) make_array.py

# the whole check that CI runs
test: fsm pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: fsm
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# one bench at one corner while designing, e.g. make checkerboard CORNER=ss TEMP=85
# A row with its own temperatures would start one run for each, so TEMP defaults to the corner's own.
CORNER ?= tt
TEMP_tt := 27
TEMP_ss := 0
TEMP_ff := 85
TEMP_sf := 0
TEMP_fs := 85
TEMP ?= $(TEMP_$(CORNER))
checkerboard calibration energy retention margin idle: fsm
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI:
# slow at 85 C, fast at 0 C, fast at 1.08 V and 85 C, slow at 1.32 V and 0 C. One thread a run.
CROSSING_BENCHES := logic_control logic_sync logic_fsm array_rowdec array_cell_read array_write \
  array_halfsel array_pwr readpath_conveyor readpath_dac readpath_vcl readpath_latch readpath_read
CROSSINGS := ss:temp=85 ff:temp=0 ff:vdd=1.08:temp=85 ss:vdd=1.32:temp=0

crossings: fsm
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'name=$$0_$$(echo $$1 | tr ":=." "___"); \
	    corner=$${1%%:*}; at=$$(echo $${1#*:} | sed "s/:/ --at /g"); \
	    if $(SIGNOFF) sim $(CONFIG) $$0 --corner $$corner --at $$at --out build/crossings/$$name -j 1 \
	      > build/crossings/$$name.txt 2>&1; then echo "$$name: rows met"; \
	    else echo "$$name: exit $$?, a row missed or the run failed, see build/crossings/$$name.txt"; fi'
	@grep -h "^[a-z_]* [a-z]* " build/crossings/*.txt > build/crossings/figures.log
	@echo "figures in build/crossings/figures.log"

# block benches, plain ngspice at tt, each in its own folder under build/blocks
BLOCK_DECKS := $(wildcard benches/blocks/*.sp)
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

blocks: fsm
	@status=0; for deck in $(BLOCK_DECKS); do \
	  name=$$(basename $$deck .sp); folder=build/blocks/$$name; mkdir -p $$folder; \
	  cp $(KIT_SPICEINIT) $$folder/; ln -sfn $(CURDIR) $$folder/\$$root; \
	  if (cd $$folder && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$$deck > run.log 2>&1) \
	     && ! grep -qiE "^error|failed" $$folder/run.log; then echo "$$name: ran"; \
	  else echo "$$name: FAILED, see $$folder/run.log"; status=1; fi; \
	done; exit $$status

clean:
	rm -rf build
