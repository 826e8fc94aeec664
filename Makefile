SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: the kit (sky130A) is found under it)
endif
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# xschem wants $HOME/.xschem; CI runs with an empty HOME, so xschem gets one in build/
XHOME := $(CURDIR)/build/home

LEAVES := tgate sw3 topsw mcs_array ota_fc cmfb_sc bias_gen strongarm flash_phase ladder
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(sort $(wildcard signoff/*.toml))
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))

.PHONY: all build netlists schematics-png layout pex plot plots results stage tcltest signoff test crossed sine clean
all: build stage

build: netlists ctrl

netlists: $(NETLISTS)

include ctrl.mk

# xschem runs one after another: several started in one second can exit 1 with no netlist
.NOTPARALLEL:
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

# schematic plots for the datasheet
SCHEMATIC_PNGS := ota_fc strongarm cmfb_sc
schematics-png: $(SCHEMATIC_PNGS:%=doc/%_schematic.png)

doc/%_schematic.png: xschem/%.sch scripts/schematic_png.sh
	scripts/schematic_png.sh $< $@ $(if $(filter strongarm,$*),2400,1600)

# stdin closed, so a Tcl error ends magic instead of leaving it at the prompt
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/mdac_core.mag build/flash/flash_core.mag

build/layout/mdac_core.mag: layout/mdac_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac_core.tcl < /dev/null
	@for c in mcs_front ota_fc cmfb_sc bias_gen mdac_core; do \
	  test -s build/layout/$$c.mag || { echo "magic wrote no $$c"; exit 1; }; done

FLASH_TCL := layout/flash_core.tcl layout/draw.tcl layout/strongarm.tcl layout/ladder.tcl layout/flash_phase.tcl
build/flash/flash_core.mag: $(FLASH_TCL)
	@rm -rf build/flash && mkdir -p build/flash
	cd build/flash && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/flash_core.tcl < /dev/null
	@for c in strongarm ladder flash_phase flash_core; do \
	  test -s build/flash/$$c.mag || { echo "magic wrote no $$c"; exit 1; }; done

# flat extraction, parallel fingers merged into m with mult = m, so that the mismatch is that of
# m fingers; magic's second count of each mim unit's plates dropped
define extract
	@mkdir -p $(@D)
	cd $(@D) && CELL=$(1) LAYOUT=../$(2) magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../scripts/extract.tcl < /dev/null > $(1).log 2>&1
	sed -i -e 's/^\.subckt $(1)_flat /.subckt $(1) /' -e 's/^\.ends.*/.ends $(1)/' \
	  -e 's/ M=\([0-9]*\)$$/ mult=\1 m=\1/' $@
	@grep -q '^\.subckt $(1) ' $@ || { echo "no subckt $(1) in $@"; exit 1; }
	tclsh scripts/pex_mim.tcl $@
endef

DRAWN := ota_fc cmfb_sc bias_gen mdac_core
pex: $(DRAWN:%=build/pex/%.spice) build/pex/flash_core.spice

build/pex/flash_core.spice: build/flash/flash_core.mag scripts/extract.tcl scripts/pex_mim.tcl
	$(call extract,flash_core,flash)

build/pex/%.spice: build/layout/mdac_core.mag scripts/extract.tcl scripts/pex_mim.tcl
	$(call extract,$*,layout)

# plots of the drawn core and flash, from the GDS that signoff extract writes
plot: build/layout/mdac_core.mag build/flash/flash_core.mag
	signoff extract signoff/mdac_core.toml mdac_core
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/extracted/mdac_core.gds doc/mdac_core.png 1400
	signoff extract signoff/flash.toml flash_core
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/extracted/flash_core.gds doc/flash_core.png 1400

# datasheet curves from a signoff run's folders
RUN ?= build/signoff/pincas/spec
plots:
	test -x build/venv/bin/python || { python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib; }
	build/venv/bin/python scripts/plots.py $(RUN) doc

# doc/results.md from a signoff run of every configuration and the saved log of .ci/run
SIGNOFF_RUN ?= build/signoff
CILOG ?= build/ci.log
COMMIT ?=
results:
	tclsh scripts/results.tcl --run $(SIGNOFF_RUN) --ci-log $(CILOG) $(if $(COMMIT),--commit $(COMMIT)) \
	  --out doc/results.md $(basename $(notdir $(RUNS)))

# the whole stage at tt, with its residue table
stage: build pex
	signoff sim signoff/pincas.toml stage --corner tt --out build/signoff/stage_tt
	tclsh meas/residue.tcl --table build/signoff/stage_tt/spec/stage/tt/stage.raw

tcltest:
	tclsh tests/all.tcl

# near-Nyquist sine through the model; MODEL_ARGS takes its plusargs (+trip4=0.02)
SKEW ?= 0.5
MODEL_ARGS ?=
sine:
	@mkdir -p build/model
	cd build/model && tclsh ../../model/run.tcl sine $(SKEW) $(MODEL_ARGS)

# crossed corners, outside CI
crossed: build pex
	tclsh scripts/crossed.tcl

# every configuration in signoff/
signoff: build pex
	@set -e; for c in $(RUNS); do echo "== signoff run $$c"; signoff run $$c; done

test: build tcltest signoff

clean:
	rm -rf build
