# KUSL: netlists, benches and tests
CELLS := kusl_adrv kusl_tree kusl_ref kusl_isrc kusl_conv kusl_timing kusl_sa kusl_sr
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/kusl.toml
CORNER ?= tt

.PHONY: all netlist sim-% signoff test unit clean

all: netlist

netlist: $(NETLISTS)

# Each cell is netlisted on its own, so parallel runs keep their undo in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# One bench at one corner while designing: make sim-readall CORNER=ss_cold
sim-%: netlist
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: netlist
	signoff run $(CONFIG)

unit:
	python3 -m pytest -q tests

# The project's test: unit tests, then the whole sign-off, whose last line is its verdict.
test: netlist unit
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
