# every command goes through 'yosys ...', so that none shadows a Tcl command

if {![info exists ::env(PDK_ROOT)]} { error "synth_ctrl: PDK_ROOT is not set" }
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file readable $lib]} { error "synth_ctrl: no Liberty at $lib" }
set out build/ctrl/pincas_ctrl.v
file mkdir [file dirname $out]

# cells never used: power gating, level shifters, probes, delay cells and the _0 sizes
set du {}
foreach c {*lpflow* *probe* *clkdly* *dlygate* *dlymetal* *_0} {
    lappend du -dont_use sky130_fd_sc_hd__$c
}

# kit cells as black boxes with port directions
yosys read_liberty -lib $lib
yosys read_slang rtl/pincas_ctrl.sv --top pincas_ctrl
yosys hierarchy -check -top pincas_ctrl
yosys proc
# keep the port flops: opt_merge would fold p1_out into p2, p2_out into p1 and p2e_out into
# p2e, and a buffer would then sit between a register and a port
yosys setattr -set keep 1 o:* %ci1 c:* %i
yosys synth -top pincas_ctrl -flatten
yosys dfflibmap -liberty $lib {*}$du
yosys abc -liberty $lib {*}$du
yosys opt_clean -purge
# the synchroniser's constant from a tie cell; the build fails if a port is driven by anything
# but a flip-flop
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
