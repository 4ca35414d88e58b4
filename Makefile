# Anicol build, benches and tests

SIGNOFF ?= signoff
CONFIG := signoff/anicol.toml
JOBS ?= 8
PYTHON ?= python3

.PHONY: all fsm stimulus test pytest signoff checkerboard energy retention margin idle blocks clean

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
checkerboard energy retention margin idle: fsm
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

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
