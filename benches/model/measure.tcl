# Model bench measurements

namespace eval measure {
    # Test current windows of the sweep: start of each window in us, the level
    # offsets within it, and the sample times after each level step
    variable windows {static 4 dynamic 30 droop 228}
    variable offsets {0 4 8 12 16}
    variable plus_us 2.4
    variable minus_us 3.9
    variable test_current 100e-6
}

# Read the numeric lines of an ngspice wrdata file, each with the given field count
proc measure::read_lines {path width} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e300} {
                error "$path line $number: unreadable value '$field'"
            }
        }
        lappend lines [list $number $fields]
    }
    return $lines
}

# Read an ngspice wrdata file into a dict of time and value columns
# Every vector in the file carries its own copy of the scale, so the file has
# 2 x count columns for count real vectors.
proc measure::read_waves {path names} {
    set count [llength $names]
    set times {}
    for {set k 0} {$k < $count} {incr k} { set column($k) {} }
    foreach line [read_lines $path [expr {2 * $count}]] {
        lassign $line number fields
        set time [lindex $fields 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path line $number: time runs backwards"
        }
        lappend times $time
        for {set k 0} {$k < $count} {incr k} {
            lappend column($k) [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    if {[llength $times] < 2} { error "$path holds no waveform" }
    set waves [dict create time $times]
    set k 0
    foreach name $names {
        dict set waves $name $column($k)
        incr k
    }
    return $waves
}

# Read an ngspice wrdata file of complex vectors into a list of rows
# Each row is {frequency {re im} {re im} ...}; the scale is written without its
# imaginary part, so each vector takes three columns.
proc measure::read_complex {path count} {
    set rows {}
    foreach line [read_lines $path [expr {3 * $count}]] {
        set fields [lindex $line 1]
        set row [list [lindex $fields 0]]
        for {set k 0} {$k < $count} {incr k} {
            lappend row [lrange $fields [expr {3 * $k + 1}] [expr {3 * $k + 2}]]
        }
        lappend rows $row
    }
    if {![llength $rows]} { error "$path holds no frequency" }
    return $rows
}

# Interpolate one column linearly at a time inside the waveform
proc measure::sample {waves name time} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time [expr {$time * 1e6}] us lies outside the waveform"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Take the on-resistance and the held gate-source voltage at every level of every window
# The columns are named xdcr, bus, g and cs. Returns a list of dicts with mode, level,
# ohm and vgs; vgs is the mean over the two test current halves.
proc measure::sweep {waves} {
    variable windows
    variable offsets
    variable plus_us
    variable minus_us
    variable test_current
    set samples {}
    foreach {mode start} $windows {
        foreach offset $offsets {
            set plus_time [expr {($start + $offset + $plus_us) * 1e-6}]
            set minus_time [expr {($start + $offset + $minus_us) * 1e-6}]
            set plus [expr {[sample $waves xdcr $plus_time] - [sample $waves bus $plus_time]}]
            set minus [expr {[sample $waves xdcr $minus_time] - [sample $waves bus $minus_time]}]
            set ohm [expr {abs($plus - $minus) / (2 * $test_current)}]
            set vgs [expr {([sample $waves g $plus_time] - [sample $waves cs $plus_time]
                + [sample $waves g $minus_time] - [sample $waves cs $minus_time]) / 2}]
            lappend samples [dict create mode $mode level [expr {0.5 + $offset / 4.0}] \
                ohm $ohm vgs $vgs]
        }
    }
    return $samples
}

# Return the largest on-resistance of a sweep
proc measure::worst_ohm {samples} {
    if {![llength $samples]} { error "no on-resistance sample" }
    set worst 0.0
    foreach sample $samples {
        set worst [expr {max($worst, [dict get $sample ohm])}]
    }
    return $worst
}

# Measure the gate-source slew rate of an edge in V/s
# The edge runs from start to stop (s), and the rate is taken between 20 and 80 %
# of the swing from the level at start to the level at stop.
proc measure::edge_rate {waves start stop} {
    set times [dict get $waves time]
    set first [expr {[sample $waves g $start] - [sample $waves cs $start]}]
    set last [expr {[sample $waves g $stop] - [sample $waves cs $stop]}]
    set swing [expr {$last - $first}]
    if {abs($swing) < 0.5} {
        error "gate moved [format %.3f $swing] V between [expr {$start * 1e6}] and [expr {$stop * 1e6}] us"
    }
    set low [expr {$first + 0.2 * $swing}]
    set high [expr {$first + 0.8 * $swing}]
    set crossings {}
    foreach level [list $low $high] {
        set previous_time {}
        set previous_value {}
        set found {}
        foreach time $times value_g [dict get $waves g] value_cs [dict get $waves cs] {
            if {$time < $start} { continue }
            if {$time > $stop} { break }
            set value [expr {$value_g - $value_cs}]
            if {$previous_time ne "" && ($value - $level) * ($previous_value - $level) <= 0
                    && $value != $previous_value} {
                set found [expr {$previous_time + ($level - $previous_value)
                    * ($time - $previous_time) / ($value - $previous_value)}]
                break
            }
            set previous_time $time
            set previous_value $value
        }
        if {$found eq ""} { error "gate never crossed [format %.3f $level] V" }
        lappend crossings $found
    }
    lassign $crossings time_low time_high
    if {$time_high <= $time_low} { error "gate edge crossed 80 % before 20 %" }
    return [expr {abs(0.6 * $swing) / ($time_high - $time_low)}]
}

# Read the off-state gate voltage that the deck echoes, and check that the switch is off
proc measure::offstate_vgs {text deck} {
    if {![regexp -line {^offstate_vgs (\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "$deck printed no off-state gate voltage"
    }
    if {abs($value) > 0.5} { error "$deck: switch is not off at the operating point (vgs $value V)" }
    return $value
}

# Take one positive "offstate_NAME value" figure of the off-state deck's log
proc measure::offstate_figure {text name deck} {
    if {![regexp -line "^offstate_$name (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "$deck printed no offstate_$name"
    }
    if {$value <= 0} { error "$deck: offstate_$name is $value, not positive" }
    return $value
}

# Return the element keeper of a core netlist as lines of its own, between KX and KB
# The keeper is every res_xhigh_po in the core's subcircuit. Its inner nets keep their
# wiring capacitance, each capacitor's far end is grounded, and XDCR and BUS become KX and
# KB, so the lone keeper carries what the drawn one does.
proc measure::keeper_netlist {text} {
    set start [string first "\n.subckt bhira_core " "\n$text"]
    if {$start < 0} { error "the netlist has no bhira_core subcircuit" }
    set stop [string first "\n.ends" $text $start]
    if {$stop < 0} { error "the bhira_core subcircuit has no end" }

    # Join continuation lines
    set lines {}
    foreach line [split [string range $text $start $stop] \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    # Find the bars and their inner nets
    set bars {}
    set inner {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $fields 0] 0]] ne "X"
                || ![string match -nocase *res_xhigh_po* [lindex $fields 4]]} { continue }
        lappend bars $fields
        foreach net [lrange $fields 1 2] {
            if {$net ni {XDCR BUS} && $net ni $inner} { lappend inner $net }
        }
    }
    if {![llength $bars]} { error "the bhira_core subcircuit has no keeper bars" }

    # Map the nets
    set map [dict create XDCR KX BUS KB]
    set k 0
    foreach net $inner { dict set map $net K[incr k] }
    set result {}
    foreach fields $bars {
        set nodes [lmap net [lrange $fields 1 2] {dict get $map $net}]
        lappend result [join [list XK[llength $result] {*}$nodes 0 {*}[lrange $fields 4 end]]]
    }
    set count 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index [lindex $fields 0] 0]] ne "C" || [llength $fields] < 4} { continue }
        lassign $fields name a b value
        if {$a ni $inner && $b ni $inner} { continue }
        if {![string is double -strict $value] && ![regexp {^[0-9.eE+-]+[a-zA-Z]*$} $value]} {
            error "capacitor $name has the value '$value'"
        }
        set ends [lmap net [list $a $b] {expr {[dict exists $map $net] ? [dict get $map $net] : 0}}]
        lappend result "CK[incr count] [join $ends] $value"
    }
    return $result
}

# Collect the two AC runs as off-state points, and the tie capacitor (F)
# A row of the XDCR run holds i(VX), i(VB), v(cs), v(g), i(VMIM), i(VK) and i(VKB), a row
# of the BUS run the same without i(VMIM). VK and VKB drive the keeper alone as VX
# and VB drive the pins.
proc measure::offstate_points {xdcr_run bus_run} {
    set first [read_complex $xdcr_run 7]
    set second [read_complex $bus_run 6]
    if {[llength $first] != [llength $second]} { error "off-state runs hold different frequencies" }

    # ngspice gives the current through each source, so the current into the pin is its negative
    set negate {{value} { list [expr {-[lindex $value 0]}] [expr {-[lindex $value 1]}] }}
    set points {}
    set c_tie {}
    foreach row_xdcr $first row_bus $second {
        set frequency [lindex $row_xdcr 0]
        if {abs([lindex $row_bus 0] - $frequency) > 1e-6 * $frequency} {
            error "off-state runs hold different frequencies"
        }
        lappend points [dict create frequency $frequency \
            y11 [apply $negate [lindex $row_xdcr 1]] y21 [apply $negate [lindex $row_xdcr 2]] \
            cs1 [lindex $row_xdcr 3] g1 [lindex $row_xdcr 4] \
            y12 [apply $negate [lindex $row_bus 1]] y22 [apply $negate [lindex $row_bus 2]] \
            cs2 [lindex $row_bus 3] g2 [lindex $row_bus 4] \
            keeper_y11 [apply $negate [lindex $row_xdcr 6]] keeper_y21 [apply $negate [lindex $row_xdcr 7]] \
            keeper_y12 [apply $negate [lindex $row_bus 5]] keeper_y22 [apply $negate [lindex $row_bus 6]]]
        lappend c_tie [expr {-[lindex $row_xdcr 5 1] / (2 * acos(-1) * $frequency)}]
    }
    return [list $points [expr {[tcl::mathop::+ {*}$c_tie] / [llength $c_tie]}]]
}

# Take the worst error in dB of the BUS to XDCR transfer, i(VX) of the BUS run, between
# two off-state runs over every frequency
proc measure::transfer_error_db {model_run transistor_run} {
    set worst 0.0
    foreach model [read_complex $model_run 6] transistor [read_complex $transistor_run 6] {
        if {$model eq "" || $transistor eq ""} { error "off-state runs hold different frequencies" }
        if {abs([lindex $model 0] - [lindex $transistor 0]) > 1e-6 * [lindex $transistor 0]} {
            error "off-state runs hold different frequencies"
        }
        lassign [lindex $model 1] model_re model_im
        lassign [lindex $transistor 1] transistor_re transistor_im
        set ratio [expr {hypot($model_re, $model_im) / hypot($transistor_re, $transistor_im)}]
        set worst [expr {max($worst, abs(20 * log10($ratio)))}]
    }
    return $worst
}
