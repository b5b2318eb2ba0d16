# Off-isolation spectrum record on the model

namespace eval spectrum {
    variable cycles 8
    variable points_per_cycle 24
    variable gap_s 4e-6
    variable first_s 2e-6
}

# List the burst frequencies over 0.5 to 20 MHz, in Hz
proc spectrum::frequencies {} {
    lmap megahertz {0.5 0.75 1 1.5 2 2.5 3 3.5 4 5 6 7 8 10 12.5 15 20} { expr {$megahertz * 1e6} }
}

# Write the bus waveform and the window of each burst
# Each burst is a 4 Vpp sine around 2.5 V, and 4 us separate the bursts so that the
# common source and the element settle first.
proc spectrum::bus_wave {frequencies} {
    variable cycles
    variable points_per_cycle
    variable gap_s
    variable first_s
    set pairs {0 2.5}
    set windows {}
    set start $first_s
    foreach frequency $frequencies {
        set count [expr {$cycles * $points_per_cycle}]
        for {set index 0} {$index <= $count} {incr index} {
            set time [expr {$start + $index / double($points_per_cycle) / $frequency}]
            set level [expr {2.5 + 2 * sin(6.283185307179586 * $index / $points_per_cycle)}]
            lappend pairs [format %.4fn [expr {$time * 1e9}]] [format %.5f $level]
        }
        set stop [expr {$start + $cycles / $frequency}]
        lappend windows [list $frequency $start [expr {$stop + 0.3e-6}]]
        set start [expr {$stop + $gap_s}]
    }
    return [list $pairs $windows $start]
}

# Read wrdata columns: time and v(XDCRS), v(BUSS), v(XDCRD), v(BUSD)
proc spectrum::read_waves {path} {
    if {![file readable $path]} { error "no spectrum waveform $path" }
    set waves [measure::read_waves $path {static_element static_bus dynamic_element dynamic_bus}]
    lmap time [dict get $waves time] static_element [dict get $waves static_element] \
        static_bus [dict get $waves static_bus] dynamic_element [dict get $waves dynamic_element] \
        dynamic_bus [dict get $waves dynamic_bus] {
        list $time $static_element $static_bus $dynamic_element $dynamic_bus
    }
}

# Take the isolation of each burst in both modes: bus over element peak-to-peak, in dB
proc spectrum::isolation {rows windows} {
    set result {}
    foreach window $windows {
        lassign $window frequency from to
        set low {1e30 1e30 1e30 1e30}
        set high {-1e30 -1e30 -1e30 -1e30}
        set count 0
        foreach row $rows {
            set time [lindex $row 0]
            if {$time < $from} continue
            if {$time > $to} break
            incr count
            foreach column {0 1 2 3} {
                set value [lindex $row [expr {$column + 1}]]
                if {$value < [lindex $low $column]} { lset low $column $value }
                if {$value > [lindex $high $column]} { lset high $column $value }
            }
        }
        if {$count < 2} { error "no samples in the burst at [expr {$frequency / 1e6}] MHz" }
        set swings {}
        foreach column {0 1 2 3} {
            set swing [expr {[lindex $high $column] - [lindex $low $column]}]
            if {$swing <= 0} { error "a flat trace in the burst at [expr {$frequency / 1e6}] MHz" }
            lappend swings $swing
        }
        lassign $swings static_element static_bus dynamic_element dynamic_bus
        lappend result [list $frequency [expr {20 * log10($static_bus / $static_element)}] \
            [expr {20 * log10($dynamic_bus / $dynamic_element)}]]
    }
    return $result
}

# Return the least isolation between two frequencies, with where and in which mode
proc spectrum::least {rows from to} {
    set least ""
    foreach row $rows {
        lassign $row frequency static dynamic
        if {$frequency < $from * (1 - 1e-9) || $frequency > $to * (1 + 1e-9)} continue
        foreach mode {static dynamic} value [list $static $dynamic] {
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $frequency $mode]
            }
        }
    }
    if {$least eq ""} { error "the spectrum holds no point between $from and $to Hz" }
    return $least
}

# Write the record: one block for the corner, frequency and the lower of both modes
proc spectrum::write_record {rows path corner stamp} {
    set handle [open $path w]
    puts $handle "# $stamp"
    puts $handle "# off-isolation from BUS to XDCR for 8-cycle 4 Vpp bursts, the lower of static and dynamic off, in dB"
    puts $handle "# corner $corner"
    foreach row $rows {
        lassign $row frequency static dynamic
        puts $handle [format "%.6g %.4f" $frequency [expr {min($static, $dynamic)}]]
    }
    close $handle
}
