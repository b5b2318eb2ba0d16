# records.tcl cases

source benches/model/measure.tcl
source benches/records/spectrum.tcl
source benches/records/scanline.tcl

set cases tests/cases/records

# Spectrum frequencies and bus bursts
set frequencies [spectrum::frequencies]
set ok [expr {[llength $frequencies] == 17 && [lindex $frequencies 0] == 0.5e6 && [lindex $frequencies end] == 20e6
    && [lsearch -exact -real $frequencies 1e6] >= 0 && [lsearch -exact -real $frequencies 3.5e6] >= 0 && [lsearch -exact -real $frequencies 10e6] >= 0}]
report "records spectrum covers 0.5 to 20 MHz with 1, 3.5 and 10 MHz" $ok "got $frequencies"
lassign [spectrum::bus_wave $frequencies] pairs windows stop
set levels {}
foreach {time level} $pairs { lappend levels $level }
set ok [expr {[llength $windows] == 17 && abs([lindex $windows 0 1] - 2e-6) < 1e-15
    && abs([lindex $windows 0 2] - 18.3e-6) < 1e-12 && abs([tcl::mathfunc::max {*}$levels] - 4.5) < 1e-4
    && abs([tcl::mathfunc::min {*}$levels] - 0.5) < 1e-4}]
report "records spectrum first burst 16 us of 4 Vpp" $ok "got [lindex $windows 0], levels [tcl::mathfunc::min {*}$levels] to [tcl::mathfunc::max {*}$levels]"

# Build spectrum waveform rows: in each window the bus swings 4 Vpp and each element
# by the given isolation in dB
proc spectrum_rows {windows isolations} {
    set rows {}
    foreach window $windows pair $isolations {
        lassign $window frequency from to
        lassign $pair static dynamic
        set static_swing [expr {4 * pow(10, -$static / 20.0)}]
        set dynamic_swing [expr {4 * pow(10, -$dynamic / 20.0)}]
        foreach fraction {0.1 0.3 0.5 0.7} sign {1 -1 1 -1} {
            set time [expr {$from + $fraction * ($to - $from)}]
            lappend rows [list $time [expr {2.5 + $sign * $static_swing / 2}] [expr {2.5 + 2 * $sign}] \
                [expr {2.5 + $sign * $dynamic_swing / 2}] [expr {2.5 + 2 * $sign}]]
        }
    }
    return $rows
}
set two_windows {{1e6 0 10e-6} {2e6 20e-6 30e-6}}
foreach {name isolations value frequency mode} {
    dynamic_lower {{60 40} {50 70}} 40.0 1e6 dynamic
    static_lower {{40 60} {70 50}} 40.0 1e6 static
    later_lower {{60 55} {45 70}} 45.0 2e6 static
} {
    set rows [spectrum::isolation [spectrum_rows $two_windows $isolations] $two_windows]
    set ok [expr {![catch {spectrum::least $rows 1e6 10e6} least]
        && abs([lindex $least 0] - $value) < 0.01 && [lindex $least 1] == $frequency && [lindex $least 2] eq $mode}]
    report "records spectrum least, $name" $ok "got $least, expected $value dB at $frequency Hz ($mode)"
}
set rows [spectrum::isolation [spectrum_rows $two_windows {{60 40} {50 70}}] $two_windows]
set ok [expr {abs([lindex $rows 0 1] - 60) < 0.01 && abs([lindex $rows 1 2] - 70) < 0.01}]
report "records spectrum isolation reads 60 and 70 dB" $ok "got $rows"
report "records spectrum empty span fails" [catch {spectrum::least $rows 11e6 19e6}] "no error raised"
report "records spectrum window without samples fails" \
    [catch {spectrum::isolation [spectrum_rows $two_windows {{60 40} {50 70}}] {{3e6 40e-6 50e-6}}}] "no error raised"
set flat {{0 2.5 2.5 2.5 2.5} {1e-6 2.5 2.5 2.5 2.5}}
report "records spectrum flat trace fails" [catch {spectrum::isolation $flat {{1e6 0 2e-6}}}] "no error raised"
set ok [expr {![catch {spectrum::isolation [spectrum::read_waves $cases/spectrum_waves.txt] {{1e6 0 1e-6}}} rows]
    && abs([lindex $rows 0 1] - 20 * log10(4 / 0.002)) < 1e-6 && abs([lindex $rows 0 2] - 20 * log10(4 / 0.02)) < 1e-6}]
report "records spectrum waveform file" $ok "got $rows"
foreach name {spectrum_garbled.txt spectrum_short_line.txt no_such_spectrum.txt} {
    report "records spectrum $name fails" [catch {spectrum::read_waves $cases/$name}] "no error raised"
}

# Scan line schedule: 128 events, edges and clock in time order
set events [scanline::schedule 16]
set kinds {}
foreach event $events { lappend kinds [lindex $event 0] }
set ok [expr {[llength $events] == 128 && [llength [lsearch -all $kinds select]] == 16
    && [llength [lsearch -all $kinds transmit]] == 48 && [llength [lsearch -all $kinds echo]] == 48}]
report "records scan line holds 128 events" $ok "got [llength $events] events"
set ok [expr {abs([lindex $events 2 1] - 7.0e-6) < 1e-12 && [lindex $events 2 2] eq "static"
    && [lindex $events 10 2] eq "dynamic"}]
report "records scan line first select at 7 us, modes alternate" $ok "got [lrange $events 0 2]"

proc increasing {pairs} {
    set last -1.0
    foreach {time value} $pairs {
        set seconds [expr {[string is double -strict $time] ? $time : [string map {n e-9} $time]}]
        if {$seconds <= $last} { return 0 }
        set last $seconds
    }
    return 1
}
lassign [scanline::pin_waves $events 1.8] select_wave mode_wave clock_wave
set ok [expr {[increasing $select_wave] && [increasing $mode_wave] && [increasing $clock_wave]}]
report "records scan line waveforms move forward in time" $ok "a PWL list goes back in time"
set ok [expr {[lindex $select_wave 2] eq "6800.000n" && [lindex $select_wave 5] == 1.8}]
report "records scan line select edge 200 ns early" $ok "got [lrange $select_wave 0 5]"

# Build a scan line waveform: each event passes or blocks by the given ratio
# The bus carries 4 Vpp transmits, the element 1 Vpp echoes, and a select or
# deselect steps the element by the given glitch.
proc scan_waves {events ratios} {
    set times {}
    set element {}
    set bus {}
    set step 5e-9
    set stop [expr {[lindex $events end 1] + 1e-6}]
    set count [expr {int($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set xdcr 2.5
        set line 2.5
        foreach event $events ratio $ratios {
            lassign $event kind start
            if {$kind in {select deselect}} {
                if {$time > $start - 0.1e-6 && $time < $start + 0.1e-6} {
                    set xdcr [expr {$xdcr + $ratio * 1e-3}]
                }
                continue
            }
            if {$time < $start || $time > $start + 2 / 3.5e6} continue
            set wave [expr {sin(6.2831853 * 3.5e6 * ($time - $start))}]
            if {$kind eq "transmit"} {
                set line [expr {2.5 + 2 * $wave}]
                set xdcr [expr {2.5 + 2 * $ratio * $wave}]
            } else {
                set xdcr [expr {2.5 + 0.5 * $wave}]
                set line [expr {2.5 + 0.5 * $ratio * $wave}]
            }
        }
        lappend times $time
        lappend element $xdcr
        lappend bus $line
    }
    list $times $element $bus
}

proc ratios_for {events glitch pass echo block} {
    set ratios {}
    foreach event $events {
        lassign $event kind time mode expect
        switch $expect {
            glitch { lappend ratios $glitch }
            pass { lappend ratios [expr {$kind eq "echo" ? $echo : $pass}] }
            block { lappend ratios $block }
        }
    }
    return $ratios
}

# Judge: a clean line, a halved pass, a leaking block, a large glitch
set line_events [scanline::schedule 1]
# An echo passes above 0.11, what a 400 ohm switch gives into the bus.
foreach {name glitch pass echo block expected} {
    clean 5.0 0.98 0.23 0.001 0
    halved 5.0 0.49 0.23 0.001 2
    weak_echo 5.0 0.98 0.055 0.001 2
    leaking 5.0 0.98 0.23 0.03 2
    glitching 25.0 0.98 0.23 0.001 2
} {
    set waves [scan_waves $line_events [ratios_for $line_events $glitch $pass $echo $block]]
    set ok [expr {![catch {scanline::judge $line_events $waves} result] && [lindex $result 0] == $expected}]
    report "records scan line $name has $expected errors" $ok "got [lindex $result 0]: [join [lindex $result 1] {; }]"
}

# Glitch of the right size
set waves [scan_waves $line_events [ratios_for $line_events 12.0 0.98 0.23 0.001]]
catch {scanline::judge $line_events $waves} result
set ok [expr {[regexp {select glitch (\S+) mV} [lindex $result 1 2] -> value] && abs($value - 12.0) < 0.01}]
report "records scan line glitch reads 12 mV" $ok "got [lindex $result 1 2]"

# Broken waveforms must fail
foreach name {waves_garbled.txt no_such_waves.txt} {
    report "records scan line $name fails" [catch {scanline::read_waves $cases/$name}] "no error raised"
}
set short [list {0.0 1e-6} {2.5 2.5} {2.5 2.5}]
report "records scan line waveform that ends early fails" [catch {scanline::judge $line_events $short}] "no error raised"
