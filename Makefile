# HAWCS build and checks. Recipes are Tcl scripts or the tools themselves; see README.md.
#   make            netlists, logic for d_cosim and as XSPICE gates, synthesised logic, layout, extraction
#   make test       unit tests of the project's measurement scripts and netlist writers
#   make channel    the whole channel at typical (function bench, one corner)
#   make signoff    signoff run signoff/hawcs_core.toml, then signoff/hawcs.toml (every bench, every corner)
#   make check      all of the above, as CI runs it
#   make plots      the datasheet's plots (doc/img) from the last signoff run's records
#   make layout-png the layout's picture (doc/img/hawcs_core_layout.png)
#   make crossings  each block's short benches at the crossings of the ranges: doc/crossings.md (outside CI)
#   make supply-sweep  disturbance against ripple frequency: doc/supply_sweep.md (outside CI)
#   make extract    the drawn core extracted (signoff extract) and its fingers merged for simulation
#   make ledger     review R4's ledger of IN's capacitances from the extraction: doc/in_ledger.md
#   make layout     the drawn core (layout/hawcs_core.tcl in Magic): build/layout/hawcs_core.gds

CELLS   := hawcs_csa hawcs_rpz hawcs_shaper hawcs_inj hawcs_disc hawcs_tdac hawcs_bias
NETS    := $(CELLS:%=build/xschem/%.spice)
export TMPDIR ?= /tmp

# the drawn core's extraction (signoff extract, Magic) with its parallel fingers merged for simulation
extract: build/extracted/hawcs_core.merged.spice

# (simnet given empty: Magic's extraction of the GDS, not the project's merged netlist, which the
# configuration names for simulation and which signoff extract would otherwise copy back)
build/extracted/hawcs_core.merged.spice: build/layout/hawcs_core.gds build/core/hawcs_core.spice scripts/merge_fingers.tcl
	signoff extract signoff/hawcs_core.toml hawcs_core -D simnet=
	tclsh scripts/merge_fingers.tcl build/extracted/hawcs_core.spice build/core/hawcs_core.spice $@

.PHONY: extract all netlist logic synth test channel signoff check plots layout layout-png crossings supply-sweep ledger clean

all: netlist logic synth layout extract

netlist: $(NETS) build/core/hawcs_core.spice

build/xschem/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* build/xschem

build/core/hawcs_core.spice: build/xschem/hawcs_csa.spice build/xschem/hawcs_rpz.spice build/xschem/hawcs_shaper.spice spice/hawcs_core.spice scripts/core_netlist.tcl
	tclsh scripts/core_netlist.tcl $@

logic: build/logic/hawcs_logic_cosim.vvp build/logic/hawcs_logic_xspice.spice

build/logic/hawcs_logic_cosim.vvp: rtl/hawcs_logic.sv benches/cosim/hawcs_logic_cosim.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ benches/cosim/hawcs_logic_cosim.sv rtl/hawcs_logic.sv

# the logic as XSPICE gates, the view of the long benches of the whole channel (trim, function)
build/logic/hawcs_logic_xspice.spice: rtl/hawcs_logic.sv flow/xspice.tcl scripts/json2xspice.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/xspice.log -c flow/xspice.tcl
	tclsh scripts/json2xspice.tcl build/logic/hawcs_logic_gates.json $@

synth: build/synth/hawcs_logic.spice

build/synth/hawcs_logic.spice: rtl/hawcs_logic.sv flow/synth.tcl scripts/json2spice.tcl
	mkdir -p build/synth
	yosys -q -l build/synth/synth.log -c flow/synth.tcl
	tclsh scripts/json2spice.tcl build/synth/hawcs_logic.json hawcs_logic $@

test: all
	tclsh tests/run.tcl

channel: all
	signoff sim signoff/hawcs.toml function --corner tt

signoff: all
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending
	signoff run signoff/hawcs_core.toml
	signoff run signoff/hawcs.toml

layout: build/layout/hawcs_core.gds

build/layout/hawcs_core.gds: layout/hawcs_core.tcl build/core/hawcs_core.spice
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/hawcs_core.tcl </dev/null
	test -f $@

# the layout's picture for the README and the datasheet (KLayout's Python module)
.PHONY: layout-png
layout-png: build/layout/hawcs_core.gds scripts/layout_png.py
	$${PYTHON_EXE:?set PYTHON_EXE to the Python that has the klayout module} scripts/layout_png.py build/layout/hawcs_core.gds doc/img/hawcs_core_layout.png

plots:
	tclsh scripts/plot.tcl build/signoff/hawcs/spec doc/img

check: test signoff

clean:
	rm -rf build

crossings: all
	tclsh scripts/crossings.tcl doc/crossings.md

supply-sweep: all
	tclsh scripts/supply_sweep.tcl doc/supply_sweep.md

ledger: extract
	tclsh scripts/in_ledger.tcl build/extracted/hawcs_core.spice > doc/in_ledger.md
