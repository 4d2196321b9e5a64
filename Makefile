# lahar-demod build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := bias ota_fd multiplier ota_se
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlist layout layout-png sim test check clean

all: netlist layout

netlist: $(NETLISTS)

layout: build/gds/multiplier.gds

layout-png: doc/multiplier_layout.png

# Run the channel at the typical corner and print its figures
sim: netlist
	signoff sim signoff/lahar.toml channel --corner tt

# Run the measurement script tests
test:
	tclsh tests/all.tcl

# Run the tests and every signoff configuration
check: netlist layout
	bash scripts/check.sh

# Type out the schematics that scripts draw
xschem/multiplier.sch: xschem/multiplier_sch.py
	python3 $< $@

xschem/ota_fd.sch: xschem/ota_fd_sch.py
	python3 $< $@

# Netlist one leaf cell as a subcircuit
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# Draw the multiplier in Magic, then add the resistor EXTBlock that Magic leaves out
build/gds/multiplier.gds: layout/multiplier.tcl layout/extblock.py
	@mkdir -p build/layout $(@D)
	rm -f build/layout/*.mag build/layout/*.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/multiplier.tcl > magic.log 2>&1 \
	  || { tail -n 20 magic.log; exit 1; }
	@grep -q 'Error parsing' build/layout/magic.log && { grep 'Error parsing' build/layout/magic.log; exit 1; } || true
	$(PYTHON_EXE) layout/extblock.py build/layout/multiplier.gds $@

# Render the multiplier GDS for the documentation
doc/multiplier_layout.png: build/gds/multiplier.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@

clean:
	rm -rf build
