# every yosys command goes through 'yosys ...' so that none of them shadows a Tcl command

if {![info exists ::env(PDK_ROOT)]} { error "synth_ctrl: PDK_ROOT is not set" }
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $lib]} { error "synth_ctrl: no Liberty at $lib" }
set out build/ctrl/pincas_ctrl.v
file mkdir [file dirname $out]

# Cells never used: power-gating and level-shifter cells (extra supply pins), probes, delay
# cells (slow, not logic), and the _0 sizes (weakest drive).
set du {}
foreach c {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *_0} {
    lappend du -dont_use sky130_fd_sc_hd__$c
}

# Port directions of the kit cells for check and insbuf; the cells stay black boxes.
yosys read_liberty -lib $lib
yosys read_slang rtl/pincas_ctrl.sv --top pincas_ctrl
yosys hierarchy -check -top pincas_ctrl
yosys proc
# Each output has its own register (p1_out has the same next value as p2, p2_out as p1, p2e_out
# as p2e): keep the flops that drive the ports, or opt_merge folds the copies into one flop and
# a buffer then has to sit between a register and a port.
yosys setattr -set keep 1 o:* %ci1 c:* %i
yosys synth -top pincas_ctrl -flatten
yosys dfflibmap -liberty $lib {*}$du
yosys abc -liberty $lib {*}$du
yosys opt_clean -purge
# The one constant (the reset synchroniser's D = 1) comes from a tie cell. A port fed by another
# port's net would get a buffer; with one flop per output there is none, and the check below
# fails the build if any output is driven by anything but a flip-flop.
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys splitnets -ports
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys opt_clean -purge
yosys check -assert
yosys select -assert-count 21 o:* %ci1 c:* %i
yosys select -assert-count 21 o:* %ci1 c:* %i t:sky130_fd_sc_hd__df* %i
yosys tee -o build/ctrl/pincas_ctrl.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out
