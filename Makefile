# Revlo: everything built from source into build/, never committed

PDK_ROOT ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := revlo_bitcell revlo_decoder revlo_prewd revlo_sa revlo_timer revlo_ls
RTL       := rtl/revlo_cosim.sv rtl/revlo_ctrl.sv rtl/revlo_bist.sv

all: cells rtl stim layout

cells: $(CELLS:%=build/cells/%.spice)

# xschem in batch; a HOME of its own with a .xschem folder, and undo in memory so
# that parallel runs do not collide
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/xhome/.xschem
	HOME=$(abspath build/xhome) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o $(abspath build/cells) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# the drawn column and the schematic it is matched against
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/revlo_column.gds build/column/revlo_column.spice build/column/revlo_ls.spice

build/layout/revlo_column.gds: layout/revlo_column.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/revlo_column.tcl > magic.log 2>&1 </dev/null
	@grep 'revlo_column:' build/layout/magic.log
	@test -s $@ || { echo "layout script wrote no GDS (build/layout/magic.log)"; exit 1; }

# leaves with their subcircuit lines uncommented, then the hand-written column
build/column/revlo_column.spice: spice/revlo_column.spice build/cells/revlo_bitcell.spice \
  build/cells/revlo_prewd.spice build/cells/revlo_sa.spice
	@mkdir -p build/column
	{ echo "* revlo_column with its leaves, written by make"; \
	  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	    build/cells/revlo_bitcell.spice build/cells/revlo_prewd.spice build/cells/revlo_sa.spice; \
	  cat spice/revlo_column.spice; } > $@

# the datasheet's picture of the column; committed, so run by hand after a layout change
layout-png: build/layout/revlo_column.gds
	klayout -zz -r layout/revlo_column_png.py -rd gds=build/layout/revlo_column.gds -rd png=doc/revlo_column.png

# the datasheet's curves from one run's spec folder; committed, so run by hand after a CI run
plots:
	@test -n "$(SPEC)" || { echo "usage: make plots SPEC=build/signoff/revlo/spec"; exit 1; }
	tclsh benches/plots.tcl $(SPEC) doc

# the column bench's load, as a subcircuit
build/column/revlo_ls.spice: build/cells/revlo_ls.spice
	@mkdir -p build/column
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

rtl: build/rtl/revlo_cosim.vvp

build/rtl/revlo_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

stim: build/stim/macro.spice build/stim/revlo_macro_strike.spice

build/stim/macro.spice: benches/stim.tcl signoff/revlo.toml
	tclsh benches/stim.tcl build/stim

build/stim/revlo_macro_strike.spice: benches/strike_netlist.tcl spice/revlo_column.spice spice/revlo_macro.spice
	tclsh benches/strike_netlist.tcl $@

# the charge bench's macro and its copy of the power stimulus (build/stim/charge.spice)
build/stim/revlo_macro_charge.spice: benches/charge_netlist.tcl build/stim/macro.spice spice/revlo_macro.spice \
  spice/revlo_column.spice build/cells/revlo_prewd.spice
	tclsh benches/charge_netlist.tcl build/stim/power.spice build/stim

test:
	tclsh tests/all.tcl

# the logic through the stock OpenROAD flow, and its figures; not part of all
flow:
	sh flow/run.sh build/flow
	tclsh benches/flow.tcl build/flow

# Long records in the model, outside CI. The tables are the model bench's, one folder a
# corner; PARAMS_DIR=tests/cases/model runs them on the test table.
PARAMS_DIR ?= build/signoff/revlo/spec/model

march-sweep:
	tclsh benches/march_sweep.tcl -command "make march-sweep PARAMS_DIR=$(PARAMS_DIR)" \
	  $(PARAMS_DIR) doc/records/march_sweep.md

strike-campaign:
	tclsh benches/strike_campaign.tcl -command "make strike-campaign PARAMS_DIR=$(PARAMS_DIR)" \
	  $(PARAMS_DIR) doc/records/strike_campaign.md

# The cell's critical charge per strike case at ss and ff, VDDM 1.14 V, from the cell bench
# on schematics; about eight cell runs a corner
critical-charge: cells
	tclsh benches/critical_charge.tcl -command "make critical-charge" \
	  build/critical_charge doc/records/critical_charge.md

# VDDM charge by block at the power bench's conditions, and its record; not part of all. The
# power bench runs beside it only when the drawn column matches its schematic, as its
# extraction is otherwise stale.
CHARGE := build/charge

charge: all build/stim/revlo_macro_charge.spice
	@mkdir -p $(CHARGE)
	@rm -f $(CHARGE)/sim.cpu $(CHARGE)/extract.rc $(CHARGE)/extract.log $(CHARGE)/power.rc \
	  $(CHARGE)/power.cpu $(CHARGE)/power.log
	/usr/bin/time -f '%U %S' -o $(CHARGE)/sim.cpu \
	  signoff sim signoff/revlo.toml charge --corner tt --out $(CHARGE)/sim
	signoff extract signoff/revlo_column.toml revlo_column > $(CHARGE)/extract.log 2>&1; \
	  echo $$? > $(CHARGE)/extract.rc
	if [ "$$(cat $(CHARGE)/extract.rc)" = 0 ]; then \
	  /usr/bin/time -f '%U %S' -o $(CHARGE)/power.cpu \
	    signoff sim signoff/revlo.toml power --corner tt --out $(CHARGE)/power > $(CHARGE)/power.log 2>&1; \
	  echo $$? > $(CHARGE)/power.rc; fi
	tclsh benches/charge_record.tcl $(CHARGE) doc/records/charge.md

sim-macro: all
	signoff sim signoff/revlo.toml macro --corner tt

signoff: all
	signoff run signoff/revlo.toml

clean:
	rm -rf build

.PHONY: all cells rtl stim layout layout-png plots test flow march-sweep strike-campaign critical-charge charge sim-macro signoff clean
