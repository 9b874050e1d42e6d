SHELL := bash
PYTHON ?= python3

SPEC := specs/biquad_class1a.toml
SOURCES := $(wildcard samplechain/*.py)
LAYOUT_SOURCES := $(wildcard samplechain/layout/*.py)
SPECS := $(wildcard specs/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells tables test clean conveyors-sheet extracted-mismatch

CONVEYORS := ccii_pos ccii_neg

all: $(CONVEYORS:%=build/cells/%.spice) $(CONVEYORS:%=build/cells/%.figures.toml) $(CONVEYORS:%=build/gds/%.gds) \
     build/cells/bias_gen.spice build/cells/biquad_class1a.spice build/tables/gmid.csv

# the sizer reads the committed gm/ID table, which sign-off checks against the rebuilt one
build/cells/%.spice: $(SOURCES) $(SPECS) samplechain/tables/gmid.csv benches/%_dc.sp benches/%_step.sp benches/%_noise.sp
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.conveyor $(SPEC) $* $@

# written beside the netlist by the same run
build/cells/%.figures.toml: build/cells/%.spice
	@test -f $@

# the gds is drawn from the committed netlist, which sign-off checks against the rebuilt one
build/gds/%.gds: cells/%.spice $(SOURCES) $(LAYOUT_SOURCES)
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.layout.cell cells/$*.spice $* $@

# sized from the gm/ID table and the kit's resistor model
build/cells/bias_gen.spice: $(SOURCES) $(SPECS) samplechain/tables/gmid.csv
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.bias $(SPEC) $@

# closed on the ac bench at tt with the committed conveyors and bias generator, which sign-off holds equal to the
# rebuilt ones; its log also gives the predicted bounding box, from the drawn conveyors
build/cells/biquad_class1a.spice: $(SOURCES) $(SPECS) $(CONVEYORS:%=cells/%.spice) $(CONVEYORS:%=cells/%.figures.toml) \
                                  cells/bias_gen.spice benches/ac.sp benches/noise.sp benches/bias_op.sp \
                                  $(CONVEYORS:%=build/gds/%.gds)
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.biquad $(SPEC) $@ --gds build/gds

cells: $(CONVEYORS:%=build/cells/%.spice) $(CONVEYORS:%=build/cells/%.figures.toml) build/cells/bias_gen.spice \
       build/cells/biquad_class1a.spice
	cp $^ cells/

build/tables/gmid.csv: samplechain/gmid.py samplechain/spice.py samplechain/kit.py
	@mkdir -p $(@D)
	$(PYTHON) -m samplechain.gmid $@

tables: build/tables/gmid.csv
	cp build/tables/gmid.csv samplechain/tables/

# pytest runs beside the sign-off runs, whose jobs leave a core free while pytest runs one ngspice at a time
test: all
	@mkdir -p build/test
	@$(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1 & tests=$$!; \
	status=0; \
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
	wait $$tests; code=$$?; \
	cat build/test/pytest.log; \
	[ $$code -eq 0 ] || { echo "pytest exit $$code"; status=1; }; \
	exit $$status

# reads the output of the last full sign-off run
conveyors-sheet:
	commit=$$(git rev-parse --short HEAD) && \
	$(PYTHON) -m samplechain.datasheet conveyors signoff/biquad_class1a.toml build/signoff/biquad_class1a doc/conveyors.md --commit $$commit

clean:
	rm -rf build

# outside CI: the ac bench over the 30 mismatch samples at tt with the conveyors' extracted netlists in the biquad,
# which the sign-off run never places there; rows q_mismatch and boost_rest
JOBS ?= 4
extracted-mismatch: all
	signoff run signoff/biquad_class1a.toml --only drc,lvs,pex --out build/pex
	signoff sim signoff/biquad_class1a.toml ac --corner tt --schematic -D conveyors=build/pex/netlists \
	  --out build/extracted-mismatch -j $(JOBS) | tee build/extracted-mismatch.out
