# KUSL: netlists, benches and tests
CELLS := kusl_adrv kusl_tree kusl_ref kusl_isrc kusl_conv kusl_timing kusl_sa kusl_sr
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/kusl_core.spice
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(CELLS:%=build/layout/%.gds) build/layout/kusl_core.gds
CONFIG := signoff/kusl.toml
CORNER ?= tt

.PHONY: all netlist layout widespace wirecap picture crossings curves model-plots sim-% signoff test unit clean

all: netlist layout

netlist: $(NETLISTS)

# Each cell is netlisted on its own as a subcircuit, so parallel runs keep their undo in memory.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x -o $(@D) -N $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# The core's schematic with its leaves, for the configurations that list the core without them
build/netlist/kusl_core.spice: $(CELLS:%=build/netlist/%.spice) spice/kusl_core.spice
	cat $^ > $@

# Each leaf is drawn by its own Magic script; the core script places the leaves and wires them.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/kusl_layout.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< >$*.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }
	python3 layout/extblock.py $@

build/layout/kusl_core.gds: $(CELLS:%=build/layout/%.gds)

# The kit's rules on space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f), on every drawn cell and the core:
# neither the sign-off's DRC nor the kit's KLayout deck marks these on this layout
widespace: layout
	python3 layout/widespace.py $(LAYOUTS)

# Wire capacitance of the read path's fast nets on the extracted core, against the floorplan's budgets
wirecap: layout
	signoff extract signoff/kusl_core.toml kusl_core
	python3 layout/wirecap.py build/extracted/kusl_core.spice

# Picture of the drawn core for the README
picture: build/layout/kusl_core.gds
	python3 layout/picture.py $< doc/kusl_core.png

# The specification's crossings, outside CI: every block bench at six crossing corners, on the extracted core
crossings: netlist layout
	signoff run benches/crossings.toml --only spec > build/crossings.log 2>&1 || true
	python3 doc/crossings.py build/signoff/kusl_crossings/spec/values.csv build/crossings.log > build/crossings.md
	mv build/crossings.md doc/crossings.md

# The datasheet's curves, outside CI: DEC - REF against the cell's resistance at the five corners
curves: netlist layout
	signoff sim benches/curves.toml sweep --corner tt,ss_cold,ff_hot,sf_hot,fs_cold --out build/curves
	python3 doc/margin_plot.py build/curves/spec/sweep doc/margin_corners.png

# The model's plots for the datasheet, outside CI: the model bench at tt
model-plots: netlist layout
	signoff sim benches/model_plots.toml model_plots --corner tt --out build/model_plots

# One bench at one corner while designing: make sim-readall CORNER=ss_cold
sim-%: netlist layout
	signoff sim $(CONFIG) $* --corner $(CORNER)

signoff: netlist layout
	signoff run signoff/kusl_core.toml
	signoff run $(CONFIG)

unit:
	python3 -m pytest -q tests

# The project's test: unit tests, the space beside wide lines, then the whole sign-off, whose last line is its verdict.
test: netlist layout unit widespace
	@echo "open items (signoff/pending):"
	@sed -e '/^#/d' -e '/^$$/d' -e 's/^/  /' signoff/pending
	signoff run signoff/kusl_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
