# lemur-steer

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES = $(wildcard primitives/*.tcl)
XSCHEM = xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all primitives schematics layout test ringcheck primitive-checks layout-checks signoff pending clean

all: primitives schematics layout

primitives: build/primitives.stamp

build/primitives.stamp: $(PRIMITIVES)
	@test -d $(PDK_ROOT)/sky130A || { echo "sky130A not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	$(MAGIC) primitives/build.tcl < /dev/null > build/primitives.log 2>&1 || { cat build/primitives.log; exit 1; }
	grep '^building' build/primitives.log
	touch $@

schematics: build/netlist/csamp.spice build/netlist/frontend.spice build/netlist/phase_driver.spice

layout: build/gds/csamp.gds build/gds/phase_driver.gds

# Lay out csamp from the primitives; one Magic run writes both views
build/mag/csamp.mag: layout/csamp.tcl $(PRIMITIVES)
	@test -d $(PDK_ROOT)/sky130A || { echo "sky130A not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	rm -f build/mag/csamp.mag build/gds/csamp.gds
	$(MAGIC) layout/csamp.tcl < /dev/null > build/csamp.log 2>&1 || { cat build/csamp.log; rm -f build/mag/csamp.mag build/gds/csamp.gds; exit 1; }
	grep '^built' build/csamp.log

build/gds/csamp.gds: build/mag/csamp.mag
	@test -f $@ || { echo "error: the csamp layout run wrote no $@"; exit 1; }

# Lay out phase_driver through the layout entry, which writes both views and the manifest
build/mag/phase_driver.mag: layout/phase_driver.tcl layout/build.tcl $(PRIMITIVES)
	@test -d $(PDK_ROOT)/sky130A || { echo "sky130A not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	CELL=phase_driver OUT=build $(MAGIC) layout/build.tcl < /dev/null > build/phase_driver.log 2>&1 \
		|| { cat build/phase_driver.log; rm -f build/mag/phase_driver.mag build/gds/phase_driver.gds build/mag/phase_driver.manifest; exit 1; }
	grep '^built' build/phase_driver.log

build/gds/phase_driver.gds: build/mag/phase_driver.mag
	@test -f $@ || { echo "error: the phase_driver layout run wrote no $@"; exit 1; }

# Netlist csamp as a top-level subcircuit
# xschem exits 0 even when a symbol is not found, so the netlist itself is checked.
build/netlist/csamp.spice: xschem/csamp.sch xschem/csamp.sym xschem/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	rm -f $@
	$(XSCHEM) -l build/xschem.log -o build/netlist -N csamp.spice xschem/csamp.sch \
		|| { cat build/xschem.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt csamp ' $@ 2> /dev/null \
		|| { echo "error: xschem wrote no .subckt csamp to $@"; cat build/xschem.log; rm -f $@; exit 1; }
	@if grep 'IS MISSING' $@; then \
		echo "error: $@ lacks devices whose symbol was not found"; grep 'not found' build/xschem.log; rm -f $@; exit 1; \
	fi
	@echo "netlisted $@ ($$(grep -c '^X' $@) devices)"

# Netlist phase_driver as a top-level subcircuit
build/netlist/phase_driver.spice: xschem/phase_driver.sch xschem/phase_driver.sym xschem/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	rm -f $@ build/xschem_phase_driver.log
	$(XSCHEM) -l build/xschem_phase_driver.log -o build/netlist -N phase_driver.spice xschem/phase_driver.sch \
		|| { cat build/xschem_phase_driver.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt phase_driver ' $@ 2> /dev/null \
		|| { echo "error: xschem wrote no .subckt phase_driver to $@"; cat build/xschem_phase_driver.log; rm -f $@; exit 1; }
	@if grep 'IS MISSING' $@; then \
		echo "error: $@ lacks devices whose symbol was not found"; grep 'not found' build/xschem_phase_driver.log; rm -f $@; exit 1; \
	fi
	@echo "netlisted $@ ($$(grep -c '^X' $@) devices)"

# Netlist the front end as a top-level subcircuit, with phase_driver and csamp below it
# The log is its own, so that a parallel make does not mix it with the csamp log.
build/netlist/frontend.spice: xschem/frontend.sch xschem/frontend.sym xschem/phase_driver.sch xschem/phase_driver.sym \
		xschem/csamp.sch xschem/csamp.sym xschem/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	rm -f $@ build/xschem_frontend.log
	$(XSCHEM) -l build/xschem_frontend.log -o build/netlist -N frontend.spice xschem/frontend.sch \
		|| { cat build/xschem_frontend.log; rm -f $@; exit 1; }
	@for cell in frontend phase_driver csamp; do \
		grep -q "^\.subckt $$cell " $@ 2> /dev/null \
			|| { echo "error: xschem wrote no .subckt $$cell to $@"; cat build/xschem_frontend.log; rm -f $@; exit 1; }; \
	done
	@if grep 'IS MISSING' $@ || grep 'not found' build/xschem_frontend.log; then \
		echo "error: $@ lacks devices whose symbol or schematic was not found"; rm -f $@; exit 1; \
	fi
	@echo "netlisted $@ ($$(sed -n '/^\.subckt frontend /,/^\.ends/p' $@ | grep -c '^X') instances in frontend)"

# Own tests (the ring and shield check of every built layout among them), then sign-off
test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory signoff

# Ring and shield check and dummy check of every built layout
# Both groups run even when the first one fails.
ringcheck: all
	status=0; \
	$(MAKE) --no-print-directory primitive-checks || status=1; \
	$(MAKE) --no-print-directory layout-checks || status=1; \
	exit $$status

# Ring and shield check and dummy check of every generated primitive
primitive-checks: all
	status=0; \
	tclsh checks/ringcheck.tcl || status=1; \
	tclsh checks/dummycheck.tcl || status=1; \
	exit $$status

# Ring and shield check of csamp and phase_driver, and the dummy check of csamp's two pairs
# The ring check reads no pairs, so that line of the manifest is left out.
layout-checks: all
	status=0; \
	tclsh checks/ringcheck.tcl -expect layout/csamp.expect build/mag/csamp.mag || status=1; \
	tclsh checks/dummycheck.tcl -pairs build/mag/csamp.pairs build/mag/csamp.mag || status=1; \
	grep -v '^pairs ' build/mag/phase_driver.manifest > build/phase_driver.expect; \
	tclsh checks/ringcheck.tcl -expect build/phase_driver.expect build/mag/phase_driver.mag || status=1; \
	exit $$status

# Run both sign-off configurations whole, compare the measured noise with its
# hand budget, then print the unmet list
signoff:
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/frontend.toml || status=1; \
	echo "== noise: bench against the hand budget and the thesis"; \
	tclsh analysis/noise.tcl -measured build/signoff/frontend/spec/noise || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
