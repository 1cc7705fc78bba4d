# Rubiqa phase shifter

CELLS := balun hybrid interpolator predistortion dac bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := sparam noise function p1db power drift stability hybrid quadrature vga_law noise_known
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/rubiqa.toml
PYTHON ?= python3

export PDK ?= ihp-sg13g2

.PHONY: setup netlists benches sim table test signoff clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

# Netlist one leaf at a time from cells/, where the project's own symbols are found.
# xschem runs that start together can drop a netlist.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../$(@D) $(<F)
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "missing symbol in $<"; exit 1; }

benches: build/benches/codes_pwl.spice build/benches/nodeset.spice

build/benches/codes_pwl.spice: scripts/codes.py scripts/rfmeas.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/codes.py --output $@

# Seed Newton at the typical operating point of the current netlists
build/benches/nodeset.spice: $(NETLISTS) scripts/seed.py spice/rubiqa.spice spice/inductor.spice benches/fixture.spice
	@mkdir -p $(@D)
	$(PYTHON) scripts/seed.py --output $@ --block-output build/benches/nodeset_block.spice

# Every bench once at the typical corner, then the 16-state table
sim: netlists benches
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner typical --samples 0 || exit 1; \
	done
	$(MAKE) table

table:
	$(PYTHON) scripts/table.py build/signoff/rubiqa.sim.sparam/spec/sparam/typical

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists benches
	signoff run $(CONFIG)

clean:
	rm -rf build
