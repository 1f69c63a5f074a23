# lemur-steer

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES = $(wildcard primitives/*.tcl)
LAYOUT_SOURCES = $(wildcard layout/*.tcl)
LAYOUTS = $(filter-out build,$(basename $(notdir $(LAYOUT_SOURCES))))
NETLISTS = build/netlist/csamp.spice build/netlist/phase_driver.spice build/netlist/frontend.spice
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

schematics: $(NETLISTS)

layout: $(foreach cell,$(LAYOUTS),build/mag/$(cell).mag build/gds/$(cell).gds build/mag/$(cell).manifest)

# Lay out one cell from layout/NAME.tcl; one Magic run writes all three files
# A layout may source another layout or read a netlist, so it depends on them all.
build/mag/%.mag build/gds/%.gds build/mag/%.manifest: layout/%.tcl $(LAYOUT_SOURCES) $(PRIMITIVES) checks/manifest.tcl \
		analysis/netlist.tcl $(NETLISTS)
	@test -d $(PDK_ROOT)/sky130A || { echo "sky130A not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	rm -f build/mag/$*.mag build/gds/$*.gds build/mag/$*.manifest
	CELL=$* OUT=build $(MAGIC) layout/build.tcl < /dev/null > build/$*.log 2>&1 \
		|| { cat build/$*.log; rm -f build/mag/$*.mag build/gds/$*.gds build/mag/$*.manifest; exit 1; }
	grep '^built' build/$*.log

# Netlist csamp and phase_driver, each as a top-level subcircuit
# xschem exits 0 even when a symbol is not found, so the netlist itself is checked.
# Each cell's log is its own, so that a parallel make does not mix them.
build/netlist/csamp.spice build/netlist/phase_driver.spice: build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	mkdir -p build/netlist "$(HOME)/.xschem"
	rm -f $@ build/xschem_$*.log
	$(XSCHEM) -l build/xschem_$*.log -o build/netlist -N $*.spice xschem/$*.sch \
		|| { cat build/xschem_$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $* ' $@ 2> /dev/null \
		|| { echo "error: xschem wrote no .subckt $* to $@"; cat build/xschem_$*.log; rm -f $@; exit 1; }
	@if grep 'IS MISSING' $@; then \
		echo "error: $@ lacks devices whose symbol was not found"; grep 'not found' build/xschem_$*.log; rm -f $@; exit 1; \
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

# Ring and shield check and dummy check of every layout, from its manifest
layout-checks: all
	status=0; \
	for cell in $(LAYOUTS); do \
		tclsh checks/ringcheck.tcl -manifest build/mag/$$cell.manifest build/mag/$$cell.mag || status=1; \
		tclsh checks/dummycheck.tcl -manifest build/mag/$$cell.manifest build/mag/$$cell.mag || status=1; \
	done; \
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
