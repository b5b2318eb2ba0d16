# Scan line record on the model

namespace eval scanline {
    variable burst_frequency 3.5e6
    variable block_s 14e-6
    variable first_block_s 2e-6
    variable pass_floor 0.7079
    variable block_ceiling 0.01
    variable glitch_limit_mv 20.0

    # Event times within a block, in s, and what each must do
    # The element rings after each burst with the 0.7 us time constant of its motional
    # branch, so a select or deselect waits 3 us after the last burst to be judged
    # against the idle bus.
    variable block_events {
        transmit  0.0e-6 block
        echo      1.0e-6 block
        select    5.0e-6 glitch
        transmit  5.8e-6 pass
        echo      6.8e-6 pass
        transmit  7.8e-6 pass
        echo      8.8e-6 pass
        deselect 12.6e-6 glitch
    }
}

# Write the sequencer's d_cosim include into a run folder
# ngspice lowercases every .model line, so an absolute sim_args path breaks in a checkout
# whose path holds a capital letter. The path is written relative to the project root,
# from which every model deck runs, and it holds lower-case letters only.
proc scanline::write_sequencer {root path} {
    set model build/rtl/bhira_sequencer_cosim.vvp
    if {[file normalize [pwd]] ne [file normalize $root]} {
        error "the sequencer include must be written from the project root, not [pwd]"
    }
    if {![file exists [file join $root $model]]} {
        error "no $model; build it with make cosim"
    }
    set handle [open [file join $root benches/common/seq_cosim.spice]]
    set text [read $handle]
    close $handle
    if {[string first {$ROOT/build/rtl/} $text] < 0} {
        error "benches/common/seq_cosim.spice names no \$ROOT/build/rtl/ model"
    }
    set text [string map [list {$ROOT/build/rtl/} build/rtl/] $text]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# List the events of a scan line: kind, time, mode, expectation
proc scanline::schedule {blocks} {
    variable block_s
    variable first_block_s
    variable block_events
    set events {}
    for {set index 0} {$index < $blocks} {incr index} {
        set start [expr {$first_block_s + $index * $block_s}]
        set mode [expr {$index % 2 ? "dynamic" : "static"}]
        foreach {kind offset expect} $block_events {
            lappend events [list $kind [expr {$start + $offset}] $mode $expect]
        }
    }
    return $events
}

# Format a time in ns for a PWL list
proc scanline::ns {time} {
    return [format %.3fn [expr {$time * 1e9}]]
}

# Write the pin waveforms of a schedule as PWL pairs
# SEL moves 200 ns before each select or deselect event, and the clock runs only in
# bursts of 30 cycles around those edges and after reset, because its edges are most
# of the run's time points. The sequencer's outputs are registered, so they hold
# between bursts.
proc scanline::pin_waves {events vdd} {
    set sel {0 0}
    set mode_wave [list 0 $vdd]
    set level $vdd
    set bursts [list 0.0]
    foreach event $events {
        lassign $event kind time mode
        set edge [expr {$time - 0.2e-6}]
        if {$kind eq "select"} {
            lappend sel [ns $edge] 0 [ns [expr {$edge + 1e-9}]] $vdd
            # Change the mode 1 us before the select, while the switch is off
            set wanted [expr {$mode eq "static" ? $vdd : 0}]
            if {$wanted != $level} {
                set change [expr {$time - 1e-6}]
                lappend mode_wave [ns $change] $level [ns [expr {$change + 1e-9}]] $wanted
                set level $wanted
            }
        } elseif {$kind eq "deselect"} {
            lappend sel [ns $edge] $vdd [ns [expr {$edge + 1e-9}]] 0
        } else {
            continue
        }
        lappend bursts [expr {round(($edge - 0.1e-6) / 20e-9) * 20e-9}]
    }

    # Clock: 20 ns period, 1 ns edges, 40 cycles after reset and 30 around each edge
    set clock {0 0}
    foreach start $bursts {
        set cycles [expr {$start == 0.0 ? 40 : 30}]
        for {set cycle 0} {$cycle < $cycles} {incr cycle} {
            set base [expr {$start + $cycle * 20e-9}]
            if {$base == 0.0} { set base 1e-12 }
            lappend clock [ns $base] 0 [ns [expr {$base + 1e-9}]] $vdd \
                [ns [expr {$base + 10e-9}]] $vdd [ns [expr {$base + 11e-9}]] 0
        }
    }
    return [list $sel $mode_wave $clock]
}

# Sum the burst terms of the transmits and echoes
proc scanline::sources {events} {
    set transmits {}
    set echoes {}
    foreach event $events {
        lassign $event kind time
        set term "burst([format %.4e $time])"
        if {$kind eq "transmit"} { lappend transmits $term }
        if {$kind eq "echo"} { lappend echoes $term }
    }
    return [list [join $transmits " + "] [join $echoes " + "]]
}

# Read wrdata columns time, v(XDCR), v(BUS)
proc scanline::read_waves {path} {
    if {![file readable $path]} { error "no waveform file $path" }
    set waves [measure::read_waves $path {xdcr bus}]
    return [list [dict get $waves time] [dict get $waves xdcr] [dict get $waves bus]]
}

# Return peak-to-peak and the value at the start of a window
proc scanline::window {times values from to} {
    set low 1e30
    set high -1e30
    set first ""
    foreach time $times value $values {
        if {$time < $from} continue
        if {$time > $to} break
        if {$first eq ""} { set first $value }
        if {$value < $low} { set low $value }
        if {$value > $high} { set high $value }
    }
    if {$first eq ""} { error "no samples between $from and $to s" }
    return [list [expr {$high - $low}] $first $low $high]
}

# Judge every event, return the error count and a line each
proc scanline::judge {events waves} {
    variable burst_frequency
    variable pass_floor
    variable block_ceiling
    variable glitch_limit_mv
    lassign $waves times element bus

    # An echo passes when it reaches what a 400 ohm switch gives into the bus
    set zbus [expr {50 / sqrt(1 + pow(6.2831853 * $burst_frequency * 50 * 100e-12, 2))}]
    set echo_floor [expr {$zbus / ($zbus + 400)}]

    set errors 0
    set lines {}
    set index 0
    foreach event $events {
        lassign $event kind time mode expect
        if {$expect eq "glitch"} {
            # Take the element's excursion from its level at the select edge
            lassign [window $times $element [expr {$time - 0.2e-6}] [expr {$time + 0.6e-6}]] pp first low high
            set figure [expr {1e3 * max($high - $first, $first - $low)}]
            set bad [expr {$figure > $glitch_limit_mv}]
            set text [format "%s %s glitch %.3f mV" $mode $kind $figure]
        } else {
            set from [expr {$time + 0.05e-6}]
            set to [expr {$time + 2 / $burst_frequency}]
            set element_pp [lindex [window $times $element $from $to] 0]
            set bus_pp [lindex [window $times $bus $from $to] 0]
            if {$element_pp <= 0 || $bus_pp <= 0} { error "event $index: flat window at $time s" }
            set ratio [expr {$kind eq "echo" ? $bus_pp / $element_pp : $element_pp / $bus_pp}]
            if {$expect eq "pass"} {
                set floor [expr {$kind eq "echo" ? $echo_floor : $pass_floor}]
                set bad [expr {$ratio < $floor}]
            } else {
                set bad [expr {$ratio > $block_ceiling}]
            }
            set figure $ratio
            set text [format "%s %s %s ratio %.4f" $mode $kind [expr {$expect eq "pass" ? "passed" : "blocked"}] $ratio]
        }
        if {$bad} {
            incr errors
            append text " ERROR"
        }
        lappend lines [format "event %3d at %.2f us: %s" $index [expr {$time * 1e6}] $text]
        incr index
    }
    return [list $errors $lines]
}
