#!/usr/bin/env tclsh
# bhira-mux own tests

set passed 0
set failed 0

proc report {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# Run a command, return exit code and output
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status == 0} { return [list 0 $output] }
    set code [lindex [dict get $options -errorcode] end]
    if {![string is integer -strict $code]} { set code 1 }
    return [list $code $output]
}

# Check that bad input stops make sim early
proc bad_input {name target pattern} {
    set marker build/sim/keep.txt
    file mkdir build/sim
    set handle [open $marker w]; puts $handle kept; close $handle
    lassign [run make --no-print-directory sim {*}$target] code output
    set kept [file exists $marker]
    file delete $marker
    set ok [expr {$code != 0 && [regexp -- $pattern $output] && $kept}]
    report $name $ok "exit $code, output: [string range $output 0 200]"
}

puts "make sim input checks"
bad_input "unknown bench" {BENCH=nobench} {unknown bench 'nobench'; valid benches: ron glitch}
bad_input "unknown corner" {CORNER=nocorner} {unknown corner 'nocorner'; valid corners: tt slow fast}
bad_input "unknown kit" {KIT=nokit} {unknown kit 'nokit'}

# Measurement scripts
puts "measurement scripts"
source tests/cpu_time.tcl
source tests/rtl_bench.tcl
source tests/flow.tcl
source tests/datasheet.tcl
source tests/model_fit.tcl
source tests/records.tcl
source tests/cosim_path.tcl

# Layout rules the sign-off deck does not carry
puts "layout rules"
source tests/layout_rules.tcl

puts ""
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
