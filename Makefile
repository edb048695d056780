# niprail build, simulation and sign-off

# kit defaults, read by every tool below
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

ifneq ($(PDK),sky130A)
$(error PDK is $(PDK), but niprail is drawn and signed off on sky130A only)
endif

LEAVES := niprail_bias niprail_units niprail_amp niprail_pass niprail_divider niprail_miller niprail_supervisor niprail_control niprail_boost niprail_brownout
CELLS := $(LEAVES) niprail_open niprail
BENCH ?= regulator
CORNER ?= tt
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
OSDI := build/model/niprail.osdi

.PHONY: all netlist gmid layout lef symbol picture capm sim regulator test signoff unit crossings clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

all: netlist gmid

# leaf netlists from the xschem schematics
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.tcl
	tclsh xschem/netlist.tcl $< $@

# the delivered cell's xschem symbol, with the pins of its .subckt line
symbol: build/xschem/niprail.sym

build/xschem/niprail.sym: xschem/symbol.tcl spice/niprail.spice
	tclsh xschem/symbol.tcl spice/niprail.spice $@

# layout: each script runs in build/layout and writes its cells there; a
# script starts from an empty cell, since load reads an old .mag back
layout: build/layout/niprail.mag

build/layout/niprail.mag: build/layout/niprail_open.mag
build/layout/niprail_open.mag: $(LEAVES:%=build/layout/%.mag) spice/niprail.spice $(NETLISTS)

# A static pattern, so that a missing script stops the build rather than
# leaving its old cell in place
$(CELLS:%=build/layout/%.mag): build/layout/%.mag: layout/%.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && $(MAGIC) ../../$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	tclsh layout/check.tcl build/layout $* || { tail -20 build/layout/$*.log; exit 1; }

layout/%.tcl:
	@echo "layout: the script $@ is missing, so build/layout/$*.mag cannot be rebuilt" >&2; exit 1

# the delivered cell's GDS
build/layout/niprail.gds: build/layout/niprail.mag
	rm -f $@
	cd build/layout && echo 'load niprail; gds write niprail.gds; quit -noprompt' > gds.tcl && $(MAGIC) gds.tcl </dev/null >gds.log 2>&1 || { tail -20 gds.log; exit 1; }
	test -s $@ || { echo "layout: Magic wrote no $@" >&2; exit 1; }

# the delivered cell's LEF abstract: pins, and obstructions over the rest of
# each layer
lef: build/layout/niprail.lef

build/layout/niprail.lef: build/layout/niprail.mag
	rm -f $@
	cd build/layout && echo 'load niprail; lef write niprail.lef -hide; quit -noprompt' > lef.tcl && $(MAGIC) lef.tcl </dev/null >lef.log 2>&1 || { tail -20 lef.log; exit 1; }
	grep -q '^MACRO niprail$$' $@ || { echo "lef: Magic wrote no macro niprail into $@" >&2; exit 1; }

# the datasheet's layout picture
picture: doc/niprail_layout.png

doc/niprail_layout.png: build/layout/niprail.gds scripts/layout_png.py
	klayout -zz -rd gds=build/layout/niprail.gds -rd png=$@ -r scripts/layout_png.py

# MIM rule capm.10, which neither of signoff's DRC decks checks
capm: build/layout/niprail.gds scripts/capm10.tcl
	tclsh scripts/capm10.tcl build/layout/niprail.gds niprail build/capm

# gm/ID tables and the pass-device sweep
gmid:
	tclsh gmid/characterise.tcl build/gmid
	tclsh gmid/pass_sweep.tcl build/gmid
	tclsh gmid/size.tcl build/gmid

# one bench at one corner
sim: netlist layout $(OSDI)
	signoff sim signoff/niprail.toml $(BENCH) --corner $(CORNER)

# the whole regulator at the typical corner
regulator: netlist layout $(OSDI)
	signoff sim signoff/niprail.toml regulator --corner tt

# the leaves' own short benches at the typical corner
unit: netlist
	for deck in bench/unit/*.sp; do tclsh bench/unit/sweep.tcl $$deck tt:27:5.0 || exit 1; done

# every block's short benches at the crossings of the specification's ranges
crossings: netlist layout $(OSDI)
	mkdir -p build/crossings
	tclsh scripts/crossings.tcl > build/crossings/table.md

test: netlist
	tclsh tests/all.tcl

signoff: netlist layout lef $(OSDI)
	signoff run signoff/niprail.toml
	signoff run signoff/niprail_layout.toml
	signoff run signoff/niprail_brownout.toml

# the behavioural model, compiled for ngspice's OSDI loader
.PHONY: model
model: $(OSDI)

$(OSDI): model/niprail.va
	mkdir -p build/model
	openvaf $< -o $@

# the model's fitted parameters, written by the model bench at every corner
FIT_PARAMS := $(foreach corner,tt ss_cold ss_hot ff_hot,build/model/fit/$(corner).param)

.PHONY: fit sweep-regulation sweep-load-step plots
fit: netlist layout $(OSDI)
	signoff sim signoff/niprail.toml model || { echo "fit: signoff sim signoff/niprail.toml model failed, so the model has no fitted parameters" >&2; exit 1; }
	for path in $(FIT_PARAMS); do test -s $$path || { echo "fit: $$path was not written" >&2; exit 1; }; done

$(FIT_PARAMS) &:
	$(MAKE) --no-print-directory fit

# model sweeps and datasheet plots, outside CI
sweep-regulation: model $(FIT_PARAMS)
	tclsh model/sweep.tcl regulation

sweep-load-step: model $(FIT_PARAMS)
	tclsh model/sweep.tcl load_step

plots: sweep-regulation
	command -v gnuplot || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }
	tclsh scripts/plots.tcl

clean:
	rm -rf build

# the datasheet's extracted loop and rejection curves at tt, beside the model's
.PHONY: curves
curves: netlist layout $(OSDI)
	command -v gnuplot || { apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }
	tclsh scripts/curves.tcl
