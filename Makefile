# lemur-steer

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES = $(wildcard primitives/*.tcl)

.PHONY: all primitives test ringcheck signoff pending clean

all: primitives

primitives: build/primitives.stamp

build/primitives.stamp: $(PRIMITIVES)
	@test -d $(PDK_ROOT)/sky130A || { echo "sky130A not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	mkdir -p build
	$(MAGIC) primitives/build.tcl < /dev/null > build/primitives.log 2>&1 || { cat build/primitives.log; exit 1; }
	grep '^building' build/primitives.log
	touch $@

# Own tests (the ring and shield check of every built layout among them), then sign-off
test: all
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory signoff

# Ring and shield check of every built layout
ringcheck: all
	tclsh checks/ringcheck.tcl

# Run both sign-off configurations whole, then print the unmet list
signoff:
	status=0; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/frontend.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
