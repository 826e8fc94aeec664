# Pincas: build from source and run the stage at typical.
#   make         leaf netlists (xschem), controller synthesis and its SPICE, then the stage
#                bench at tt, printing its residue table
#   make test    the project's test command: build, tcltest, then signoff run on each
#                configuration in signoff/
SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the kit (sky130A) is found under it)
endif
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants $HOME/.xschem; CI runs with an empty HOME, so xschem gets one in build/.
XHOME := $(CURDIR)/build/home

LEAVES := tgate sw3 topsw mcs_array ota_fc cmfb_sc bias_gen strongarm flash_phase ladder
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(sort $(wildcard signoff/*.toml))
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all build netlists stage tcltest signoff test clean
all: build stage

build: netlists ctrl

netlists: $(NETLISTS)

include ctrl.mk

# xschem runs one after another: several started in one second can exit 1 with no netlist.
.NOTPARALLEL:
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

# The whole stage on transistors at typical, with its residue table.
stage: build
	signoff sim signoff/pincas.toml stage --corner tt --out build/signoff/stage_tt
	tclsh meas/residue.tcl --table build/signoff/stage_tt/spec/stage/tt/stage.raw

tcltest:
	tclsh tests/all.tcl

# Every configuration in signoff/, whole. The verdict is the last line of each.
signoff: build
	@set -e; for c in $(RUNS); do echo "== signoff run $$c"; signoff run $$c; done

test: build tcltest signoff

clean:
	rm -rf build
