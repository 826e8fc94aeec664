CTRL_DIR := build/ctrl
CTRL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CTRL_KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: ctrl ctrl_flow ctrl_plot
ctrl: $(CTRL_DIR)/pincas_ctrl.v $(CTRL_DIR)/pincas_ctrl.spice

# TMPDIR=/tmp: abc hangs under a long TMPDIR.
$(CTRL_DIR)/pincas_ctrl.v: rtl/pincas_ctrl.sv scripts/synth_ctrl.tcl $(CTRL_LIB)
	@mkdir -p $(@D)
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l $(CTRL_DIR)/synth.log -c scripts/synth_ctrl.tcl
	@test -s $@ || { echo "synth_ctrl wrote no $@"; exit 1; }

$(CTRL_DIR)/pincas_ctrl.spice: $(CTRL_DIR)/pincas_ctrl.v scripts/ctrl_spice.tcl $(CTRL_KIT_SPICE)
	PDK_ROOT=$(PDK_ROOT) tclsh scripts/ctrl_spice.tcl $< $@

# the kit's stock OpenROAD flow into build/ctrl_flow (ctrl_flow bench), and a plot of its layout
ctrl_flow:
	scripts/ctrl_flow.sh

ctrl_plot: build/ctrl_flow/results/sky130hd/pincas_ctrl/base/6_final.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py $< doc/pincas_ctrl.png 600
