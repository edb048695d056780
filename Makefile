# niprail build, simulation and sign-off

LEAVES := niprail_bias niprail_amp niprail_pass niprail_divider niprail_miller niprail_supervisor niprail_control
BENCH ?= regulator
CORNER ?= tt
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlist gmid sim regulator test signoff unit clean

all: netlist gmid

# leaf netlists from the xschem schematics
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc xschem/netlist.tcl
	tclsh xschem/netlist.tcl $< $@

# gm/ID tables and the pass-device sweep
gmid:
	tclsh gmid/characterise.tcl build/gmid
	tclsh gmid/pass_sweep.tcl build/gmid
	tclsh gmid/size.tcl build/gmid

# one bench at one corner
sim: netlist
	signoff sim signoff/niprail.toml $(BENCH) --corner $(CORNER)

# the whole regulator at the typical corner
regulator: netlist
	signoff sim signoff/niprail.toml regulator --corner tt

# the leaves' own short benches at the typical corner
unit: netlist
	for deck in bench/unit/*.sp; do tclsh bench/unit/sweep.tcl $$deck tt:27:5.0 || exit 1; done

test: netlist
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/niprail.toml

clean:
	rm -rf build
