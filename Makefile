# lahar-demod build and checks

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PYTHON_EXE

CELLS := bias ota_fd multiplier ota_se
NETLISTS := $(CELLS:%=build/spice/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem-home
JOBS ?= 4

.PHONY: all netlist sim test check rules crossings tables clean

all: netlist

netlist: $(NETLISTS)

# Run the channel at the typical corner and print its figures
sim: netlist
	signoff sim signoff/lahar.toml channel --corner tt

# Run the measurement script tests
test:
	tclsh tests/all.tcl

# Run the tests and every signoff configuration
check: netlist
	bash scripts/check.sh

# Run the shortest benches at the crossings, outside CI
crossings: netlist
	tclsh scripts/crossings.tcl $(JOBS)

# Write the operating-condition tables for the datasheet
tables: netlist
	tclsh scripts/tables.tcl $(JOBS)

# Measure LU.b and the wide-line spacing on the multiplier layout
rules:
	$(PYTHON_EXE) scripts/rules.py build/gds/multiplier.gds multiplier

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

clean:
	rm -rf build
