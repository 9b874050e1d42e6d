SHELL := bash
PYTHON ?= python3

SPEC := specs/biquad_class1a.toml
SOURCES := $(wildcard samplechain/*.py)
LAYOUT_SOURCES := $(wildcard samplechain/layout/*.py)
SPECS := $(wildcard specs/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells test clean conveyors-sheet

all: build/cells/ccii_pos.spice build/gds/ccii_pos.gds

build/cells/ccii_pos.spice: $(SOURCES) $(SPECS) $(wildcard benches/ccii*.sp)
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.conveyor $(SPEC) $@

# the gds is drawn from the committed netlist, which sign-off checks against the rebuilt one
build/gds/ccii_pos.gds: cells/ccii_pos.spice $(SOURCES) $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.layout.cell cells/ccii_pos.spice ccii_pos $@

cells: build/cells/ccii_pos.spice
	cp build/cells/*.spice cells/

test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/test/$$name.out; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/test/$$name.out); \
	  if [ $$code -ne 0 ] || [[ "$$last" == "SIGNOFF FAIL"* ]] || [[ "$$last" == "SIGNOFF ERROR"* ]] \
	     || ! grep -q '^SIGNOFF ' <<<"$$last"; then \
	    echo "$$name: signoff exit $$code, last line: $$last"; \
	    status=1; \
	  fi; \
	done; \
	[ -n "$(CONFIGS)" ] || { echo "no sign-off configuration in signoff/"; status=1; }; \
	exit $$status

# reads the output of the last full sign-off run
conveyors-sheet:
	commit=$$(git rev-parse --short HEAD) && \
	$(PYTHON) -m samplechain.datasheet conveyors signoff/biquad_class1a.toml build/signoff/biquad_class1a doc/conveyors.md --commit $$commit

clean:
	rm -rf build
