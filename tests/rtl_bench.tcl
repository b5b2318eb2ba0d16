# tests/rtl/bench.tcl log reading

source tests/rtl/bench.tcl

proc read_rtl_case {name} {
    set handle [open tests/cases/rtl/$name]
    set text [read $handle]
    close $handle
    return $text
}

# Known answers
foreach {name figure expected} {
    seven_failures.log failures 7
    seven_failures.log reset_unknowns 0
    three_unknowns.log reset_unknowns 3
    three_unknowns.log failures 0
} {
    set ok [expr {![catch {log_figure [read_rtl_case $name] $figure} value] && $value == $expected}]
    report "rtl log $name $figure" $ok "got $value, expected $expected"
}

# Cut, garbled and doubled logs must fail
foreach {name figure} {cut_short.log failures garbled.log failures garbled.log reset_unknowns doubled.log failures} {
    set ok [catch {log_figure [read_rtl_case $name] $figure} message]
    report "rtl log $name $figure fails" $ok "no error raised"
}
