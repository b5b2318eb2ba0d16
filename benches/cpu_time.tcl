#!/usr/bin/env tclsh
# ngspice CPU time from a run log

# Sum every analysis time in the log
proc cpu_seconds {text} {
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![string match "*Total analysis time*" $line]} { continue }
        if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$} $line -> value]
                || ![string is double -strict $value] || $value < 0} {
            error "unreadable analysis time line: $line"
        }
        set total [expr {$total + $value}]
        incr found
    }
    if {$found == 0} { error "no analysis time in the log" }
    return $total
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    set log [expr {[llength $argv] ? [lindex $argv 0] : [file join $env(SIGNOFF_DIR) run.log]}]
    if {[catch {
        set handle [open $log]
        set text [read $handle]
        close $handle
        set seconds [cpu_seconds $text]
    } message]} {
        puts stderr "cpu_time: $message"
        exit 1
    }
    puts [format "cpu_s = %.3f" $seconds]
}
