# records.tcl cases

source benches/records/spectrum.tcl
source benches/records/scanline.tcl

set cases tests/cases/records

# Spectrum: least isolation over 1 to 10 MHz and its mode, in both column orders
foreach {name value frequency mode} {
    spectrum.txt 75.0 3.5e6 dynamic
    spectrum_swapped.txt 75.0 3.5e6 static
} {
    set ok [expr {![catch {spectrum::least [spectrum::read_rows $cases/$name] 1e6 10e6} least]
        && abs([lindex $least 0] - $value) < 1e-9 && abs([lindex $least 1] - $frequency) < 1
        && [lindex $least 2] eq $mode}]
    report "records spectrum least $name" $ok "got $least, expected $value dB at $frequency Hz ($mode)"
}
set ok [expr {![catch {spectrum::least [spectrum::read_rows $cases/spectrum.txt] 0.4e6 30e6} least]
    && abs([lindex $least 0] - 60.0) < 1e-9}]
report "records spectrum least over the whole span" $ok "got $least, expected 60 dB"
foreach name {spectrum_garbled.txt spectrum_shifted.txt no_such_spectrum.txt} {
    report "records spectrum $name fails" [catch {spectrum::read_rows $cases/$name}] "no error raised"
}
report "records spectrum empty span fails" \
    [catch {spectrum::least [spectrum::read_rows $cases/spectrum.txt] 11e6 19e6}] "no error raised"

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
