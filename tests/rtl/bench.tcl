#!/usr/bin/env tclsh
# Sequencer testbench in Icarus and Verilator

# Read one figure from a testbench log
proc log_figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "expected one '$name = N' line, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "unreadable $name: $value"
    }
    return $value
}

# Run a command and keep its output, whatever its exit code
proc run_log {label args} {
    puts "rtl: $label"
    catch {exec {*}$args 2>@1} output
    return $output
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    cd $root
    set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build rtl bench]}]
    file mkdir $work
    set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources {rtl/bhira_sequencer.sv tests/rtl/bhira_sequencer_tb.sv}

    if {[catch {
        # Compile each simulator, a build failure stops the bench
        exec iverilog -g2012 -o $work/tb.vvp {*}$sources 2>@1
        exec verilator --binary --timing --timescale 1ns/1ps -j 1 --Mdir $work/tb_obj \
            --top-module bhira_sequencer_tb {*}$sources >@ stdout 2>@1
        exec iverilog -g2012 -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 -o $work/tb_gate.vvp \
            $kit/primitives.v $kit/sky130_fd_sc_hd.v build/rtl/bhira_sequencer.v \
            tests/rtl/bhira_sequencer_tb.sv 2>@1

        # Run and add up
        set icarus [run_log "Icarus, RTL" vvp -n $work/tb.vvp]
        set verilator [run_log "Verilator, RTL" $work/tb_obj/Vbhira_sequencer_tb]
        set gates [run_log "Icarus, synthesised netlist" vvp -n $work/tb_gate.vvp]
        set failures 0
        set unknowns 0
        foreach {label text} [list icarus $icarus verilator $verilator gates $gates] {
            set count [log_figure $text failures]
            puts "rtl: $label failures $count"
            incr failures $count
        }
        foreach {label text} [list icarus $icarus gates $gates] {
            set count [log_figure $text reset_unknowns]
            puts "rtl: $label reset_unknowns $count"
            incr unknowns $count
        }
    } message]} {
        puts stderr "rtl bench: $message"
        exit 1
    }
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}
