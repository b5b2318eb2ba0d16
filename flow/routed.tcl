# Routed sequencer checks in OpenROAD

set results $::env(FLOW_RESULTS)

# Report one corner's worst slack
proc time_corner {results} {
    read_liberty $::env(FLOW_LIBERTY)
    read_db [file join $results 6_final.odb]
    read_sdc $::env(FLOW_SDC)
    if {[llength [all_clocks]] != 1} {
        error "expected one clock, found [llength [all_clocks]]"
    }
    set_propagated_clock [all_clocks]
    read_spef [file join $results 6_final.spef]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05
    set ::sta_recovery_removal_checks_enabled 1

    # Refuse a net without parasitics
    # Drivers of no net stay unannotated and are let through (the tie cell's
    # spare output and the clock tree's dummy load).
    with_output_to_variable text { report_parasitic_annotation -report_unannotated }
    if {![regexp {Found (\d+) unannotated drivers} $text -> whole]
            || ![regexp {Found (\d+) partially unannotated drivers} $text -> partial]} {
        error "unreadable parasitic annotation report"
    }
    set listed 0
    foreach line [split $text \n] {
        if {[regexp {^\s+(\S+)\s*$} $line -> name]} {
            incr listed
            set driver [get_pins -quiet $name]
            if {$driver eq ""} {
                error "port or unknown driver $name has no parasitics from the SPEF"
            }
            set net [get_nets -quiet -of_objects $driver]
            if {$net ne "" && $net ne "NULL"} {
                error "driver $name has no parasitics from the SPEF"
            }
        }
    }
    if {$listed != $whole + $partial} {
        error "the annotation report names $listed of [expr {$whole + $partial}] drivers"
    }

    puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
    puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
}

# Count what routing left behind
proc count_routing {results} {
    read_db [file join $results 6_final.odb]
    set block [ord::get_db_block]

    set unrouted 0
    set cells 0
    foreach net [$block getNets] {
        if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
        }
    }
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getType] eq "CORE"} {
            incr cells
        }
    }
    set die [$block getDieArea]
    set micron [expr {double([$block getDbUnitsPerMicron])}]

    puts "antenna_nets = [check_antennas]"
    puts "unrouted_nets = $unrouted"
    puts "cells = $cells"
    puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / $micron / $micron}]]
}

if {[catch {
    switch -- $::env(FLOW_STEP) {
        timing  { time_corner $results }
        routing { count_routing $results }
        default { error "unknown step $::env(FLOW_STEP)" }
    }
} message]} {
    puts stderr "routed.tcl: $message"
    exit 1
}
exit 0
