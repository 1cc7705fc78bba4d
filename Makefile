# Rubiqa phase shifter

CELLS := balun hybrid interpolator predistortion dac bias bleed
NETLISTS := $(CELLS:%=build/netlist/%.spice)
BENCHES := sparam noise function p1db power drift stability quadrature vga_law noise_known model common_mode
XSCHEM := xschem -n -s -q -x --rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc --tcl 'set undo_type memory'
CONFIG := signoff/rubiqa.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
PYTHON_EXE ?= $(PYTHON)

export PDK ?= ihp-sg13g2

.PHONY: setup netlists benches model sim states table table-map touchstone test signoff noise_contrib crossings route_inductance bleed bias layout layout-png plots area clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS) build/netlist/fixture_leaves.spice

# Undrawn leaves as subcircuits, the fixture of the drawn core's own sign-off
FIXTURE_LEAVES := $(filter-out build/netlist/interpolator.spice,$(NETLISTS))

build/netlist/fixture_leaves.spice: $(FIXTURE_LEAVES) scripts/fixture.py scripts/seed.py
	$(PYTHON) scripts/fixture.py $(FIXTURE_LEAVES) --output $@

# Netlist one leaf at a time from cells/, where the project's own symbols are found.
# xschem runs that start together can drop a netlist.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../$(@D) $(<F)
	@test -s $@ || { echo "no netlist written for $<"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "missing symbol in $<"; exit 1; }

benches: build/benches/codes_pwl.spice build/benches/nodeset.spice

# Verilog-A model of the whole phase shifter
model: build/model/rubiqa.osdi

build/model/rubiqa.osdi: model/rubiqa.va
	@mkdir -p $(@D)
	openvaf $< -o $@

build/benches/codes_pwl.spice: scripts/codes.py scripts/rfmeas.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/codes.py --output $@

# Extracted core, as the sign-off extracts it, for the seeds of its nodes
build/extracted/interpolator.spice: build/layout/interpolator.gds signoff/interpolator.toml
	signoff extract signoff/interpolator.toml interpolator --to build/extracted --out build/signoff/extract

# Seed Newton at the operating point of every state at every corner, on both cores,
# and of the typical corner at the drift testbench's 85 C
SEED_INPUTS := $(NETLISTS) build/extracted/interpolator.spice signoff/rubiqa.limits.toml scripts/seed.py \
	spice/rubiqa.spice spice/inductor.spice spice/wires_schematic.spice spice/wires_extracted.spice \
	benches/fixture.spice benches/block.spice benches/state.ctl benches/code.ctl

build/benches/nodeset.spice: $(SEED_INPUTS)
	@mkdir -p $(@D)
	$(PYTHON) scripts/seed.py --limits signoff/rubiqa.limits.toml --extracted build/extracted/interpolator.spice \
	  --output $@ --block-output build/benches/nodeset_block.spice --law-output build/benches/nodeset_law.spice \
	  --corner-control build/benches/seed_corner.ctl --typical-temperatures 85 --jobs $(JOBS)

# Every bench once at the typical corner, side by side, then the 16-state table
SPARAM_RUN := build/signoff/sim/spec/sparam/typical

# The table is printed whatever the rows give; the exit status is signoff sim's
# (1 while a row misses at typical or a run fails)
sim: netlists benches model
	status=0; signoff sim $(CONFIG) $(BENCHES) --corner typical --samples 0 -j $(JOBS) --out build/signoff/sim \
	  || status=$$?; $(MAKE) states || exit 1; exit $$status

states:
	$(PYTHON) scripts/states.py $(SPARAM_RUN)

# Code table from the model's constellation at 60 GHz, typical
MODEL_RUN := build/signoff/sim/spec/model/typical
MODEL_CARD ?= $(MODEL_RUN)/rubiqa_card.spice
TABLE_DIR := build/table

table:
	@test -f $(MODEL_CARD) || { echo "no model card at $(MODEL_CARD): run the model testbench at typical first"; exit 1; }
	@mkdir -p $(TABLE_DIR)
	$(PYTHON) scripts/constellation.py --card $(MODEL_CARD) --frequency 60e9 --temperature 25 \
	  --output $(TABLE_DIR)/constellation_60ghz_25c.csv
	$(PYTHON) -m table search $(TABLE_DIR)/constellation_60ghz_25c.csv --output $(TABLE_DIR)/table.csv

# The same table over 57 to 64 GHz and -20 to 85 C, from the model fitted at each temperature
# (typical process and supply), since the model has no temperature law
TEMPERATURE_RUN := build/signoff/model_temperatures

table-map: table
	signoff sim $(CONFIG) model --corner typical --samples 0 --at temp=-20,85 -j 2 --out $(TEMPERATURE_RUN)
	$(PYTHON) -m table map --card=25=$(MODEL_CARD) \
	  --card=-20=$(TEMPERATURE_RUN)/spec/model/typical_temp_-20.0/rubiqa_card.spice \
	  --card=85=$(TEMPERATURE_RUN)/spec/model/typical_temp_85.0/rubiqa_card.spice \
	  --table $(TABLE_DIR)/table.csv --output $(TABLE_DIR)/map.csv --work $(TABLE_DIR)/map

# One Touchstone file a nominal state from the typical sparam run
touchstone:
	$(PYTHON) -m table touchstone $(SPARAM_RUN) --output build/touchstone \
	  --note "Typical corner (tt, 3.3 V, 25 C), drawn interpolator core extracted (C only), other blocks from their schematics"

# Noise of each device group in state 0 at one corner (make noise_contrib CORNER=slow_hot)
CORNER ?= typical
NOISE_CONTRIB := build/signoff/noise_contrib_$(CORNER)

noise_contrib: netlists benches
	signoff sim benches/schematic_core.toml noise_contrib --corner $(CORNER) -j 1 --out $(NOISE_CONTRIB)
	$(PYTHON) scripts/noise_contrib.py $(NOISE_CONTRIB)/spec/noise_contrib/$(CORNER)/contributions.txt

# Tail currents and power-on settling at the five corners, schematic core
bias: netlists benches
	signoff sim benches/schematic_core.toml tail_current power_on -j 2 --out build/signoff/bias

# Shortest benches at the crossings of the corners, outside sign-off
crossings: netlists benches layout
	signoff sim benches/crossings.toml sparam quadrature vga_law function -j $(JOBS) --out build/signoff/crossings

# Bleed array from power-on, through the code steps, and its headroom at one corner
# (make bleed CORNER=slow_cold), one check after another
BLEED_CHECKS := bleed_power_on bleed_steps bleed_headroom input_impedance

bleed: netlists benches
	for check in $(BLEED_CHECKS); do \
	  signoff sim benches/bleed.toml $$check --corner $(CORNER) -j 1 --out build/signoff/bleed_$(CORNER)/$$check || exit 1; \
	done

# Schematic chain with and without the core's route inductance at 1 pH/um
ROUTE_GROUPS := all emitter trunk

route_inductance: netlists benches layout
	signoff sim benches/schematic_core.toml sparam quadrature --corner typical -j 2 --out build/signoff/routes_none
	for group in $(ROUTE_GROUPS); do \
	  $(PYTHON) scripts/route_inductance.py build/layout/magic.log build/netlist/interpolator.spice \
	    build/routes/$$group/interpolator.spice --group $$group || exit 1; \
	  signoff sim benches/schematic_core.toml sparam quadrature --corner typical -j 2 -D core=build/routes/$$group/interpolator.spice \
	    --out build/signoff/routes_$$group || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists benches layout
	signoff run $(CONFIG)

# Draw the interpolator core in Magic, batch
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/interpolator.gds

build/layout/interpolator.gds: layout/interpolator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/interpolator.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^layout:" build/layout/magic.log
	@! grep -B2 "^Error" build/layout/magic.log
	@test -s $@ || { echo "no layout written"; exit 1; }

# Datasheet curves from the last sign-off run
plots:
	cd scripts && $(PYTHON) plots.py ../build/signoff/rubiqa/spec --map ../$(TABLE_DIR)/map.csv --output ../doc

# Area of the whole IP, from the drawn core's sign-off and the other blocks' netlists
area: netlists
	$(PYTHON) scripts/area.py --netlists build/netlist --report build/signoff/interpolator/report.json

# Picture of the core for the documentation
layout-png: build/layout/interpolator.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/interpolator.gds doc/layout.png

clean:
	rm -rf build
