# lahar-demod build and checks

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

CELLS := bias ota_fd multiplier ota_se follower
DRAWN := bias ota_fd multiplier ota_se follower
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
PEX := $(DRAWN:%=build/pex/%.spice)
NETLISTS := $(CELLS:%=build/spice/%.spice)
SCHEMATICS := $(CELLS:%=doc/schematic_%.png)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= 4
RECORD_CORNER ?= tt
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlist schematics layout pex layout-png sim test check rules wiring gradient crossings tables records plots clean

all: netlist layout pex

netlist: $(NETLISTS)

schematics: $(SCHEMATICS)

layout: $(LAYOUTS)

pex: $(PEX)

layout-png: $(DRAWN:%=doc/%_layout.png)

# Run the channel at the typical corner and print its figures
sim: pex
	signoff sim signoff/lahar.toml channel --corner tt

# Run the measurement script tests
test:
	tclsh tests/all.tcl

# Run the tests and every signoff configuration
check: pex
	bash scripts/check.sh

# Run the shortest benches at the crossings, outside CI
crossings: pex
	tclsh scripts/crossings.tcl $(JOBS)

# Write the operating-condition tables for the datasheet
tables: pex
	tclsh scripts/tables.tcl $(JOBS)

# Draw the datasheet curves and find the input range
plots: pex
	tclsh scripts/plots.tcl $(JOBS)

# Write the long model records from a model bench run at one corner
records: pex
	@mkdir -p build/records
	signoff sim signoff/lahar.toml model --corner $(RECORD_CORNER) --out build/records/model
	tclsh scripts/records.tcl build/records/model/spec/model/$(RECORD_CORNER)

# Measure LU.b and the wide-line spacing on every drawn cell
rules: layout
	@for cell in $(DRAWN); do \
	  echo "rules on $$cell"; \
	  $(PYTHON_EXE) scripts/rules.py build/gds/$$cell.gds $$cell || exit 1; \
	done

# Extract the multiplier and print the wiring capacitance of its signal nets
wiring: layout netlist
	signoff extract signoff/multiplier.toml multiplier
	tclsh scripts/netcap.tcl build/extracted/multiplier.spice OP ON XP XN DA DB DC DD -- DA DB DC DD

# Move beta between the multiplier's cells and print what OP less ON gains
gradient: netlist
	@mkdir -p build/gradient
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gradient/
	cd build/gradient && PDK=ihp-sg13g2 ngspice -b ../../benches/gradient.sp > gradient.log 2>&1 \
	  || { tail -n 20 gradient.log; exit 1; }
	@grep -E '^(A|B) and|^(offset|feedthrough|added)' build/gradient/gradient.log

# Type out the schematic that a script draws
xschem/multiplier.sch: xschem/multiplier_sch.tcl
	tclsh $< $@

# Netlist one leaf cell as a subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Print a leaf schematic as SVG with xschem, then render it to a small PNG
SCHEMATIC_WIDTH ?= 1000
doc/schematic_multiplier.png: SCHEMATIC_WIDTH = 3200
doc/schematic_bias.png: SCHEMATIC_WIDTH = 2400
doc/schematic_%.png: xschem/%.sch scripts/schematic.tcl
	@mkdir -p build/schematics $(XSCHEM_HOME)/.xschem
	rm -f build/schematics/$*.svg build/schematics/$*.png
	HOME=$(abspath $(XSCHEM_HOME)) xschem -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set image_width $(SCHEMATIC_WIDTH); set image_file $(abspath build/schematics/$*.svg)' \
	  --script $(abspath scripts/schematic.tcl) $(abspath $<)
	@grep -qs '<svg' build/schematics/$*.svg || { echo "xschem wrote no image of $*"; exit 1; }
	rsvg-convert -b white build/schematics/$*.svg -o build/schematics/$*.png
	pngquant --force --output $@ 32 build/schematics/$*.png
	@echo "wrote $@ ($$(wc -c < $@) bytes)"

# Draw a cell in Magic, then add the resistor EXTBlock that Magic leaves out
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout/$* $(@D)
	rm -f build/layout/$*/*.mag build/layout/$*/*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep -q 'Error parsing' build/layout/$*/magic.log && { grep 'Error parsing' build/layout/$*/magic.log; exit 1; } || true
	$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*.gds $@

build/gds/ota_se.gds build/gds/follower.gds: layout/miller.tcl

# Extract a drawn cell, then merge its parallel fingers for the channel
build/pex/%.spice: build/gds/%.gds scripts/reduce.tcl $(NETLISTS)
	@mkdir -p $(@D)
	signoff extract signoff/$*.toml $*
	tclsh scripts/reduce.tcl build/extracted/$*.spice > $@.tmp
	mv $@.tmp $@

# Render a drawn cell for the documentation
doc/%_layout.png: build/gds/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

clean:
	rm -rf build
