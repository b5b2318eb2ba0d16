# Sequencer co-simulation models for d_cosim

yosys -import

set top bhira_sequencer
set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build rtl]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set netlist [file join $build $top.v]
set model [file join $build ${top}_cosim.v]

if {![file exists $netlist]} {
    error "$netlist is missing, run rtl/synth.tcl first"
}

# Expand the kit cells into plain gates
# The liberty functions stand in for the kit's Verilog models, whose
# primitives Verilator cannot compile. The gate netlist is kept cell for cell.
read_liberty -ignore_miss_func -ignore_miss_dir $liberty
read_verilog $netlist
hierarchy -check -top $top
flatten -noscopeinfo
opt_clean
yosys rename $top ${top}_gates
write_verilog -noattr [file join $build ${top}_gates.v]

# Wrap the ports in one input and one output vector
# vlnggen reorders ports, so single vectors keep the bridge order fixed.
set handle [open $model w]
puts $handle "`timescale 1ns / 1ps"
puts $handle ""
puts $handle "module ${top}_cosim ("
puts $handle "    input  \[3:0\] in,  // {MODE, SEL, RST_N, CLK}"
puts $handle "    output \[3:0\] out  // {HOFF, HON, RST, SET}"
puts $handle ");"
puts $handle "    ${top}_gates sequencer ("
puts $handle "        .CLK(in\[0\]), .RST_N(in\[1\]), .SEL(in\[2\]), .MODE(in\[3\]),"
puts $handle "        .SET(out\[0\]), .RST(out\[1\]), .HON(out\[2\]), .HOFF(out\[3\])"
puts $handle "    );"
puts $handle "endmodule"
puts $handle ""
set gates [open [file join $build ${top}_gates.v] r]
puts -nonewline $handle [read $gates]
close $gates
close $handle
file delete [file join $build ${top}_gates.v]
log "Wrote $model"

# Compile for Icarus
exec iverilog -g2012 -s ${top}_cosim -o [file join $build ${top}_cosim.vvp] $model >@ stdout 2>@ stderr
log "Wrote [file join $build ${top}_cosim.vvp]"

# Compile for Verilator
if {[info exists ::env(COSIM_VERILATOR)] && $::env(COSIM_VERILATOR)} {
    set here [pwd]
    cd $build
    exec ngspice vlnggen $model >@ stdout 2>@ stderr
    cd $here
    log "Wrote [file join $build ${top}_cosim.so]"
}
