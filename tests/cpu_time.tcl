# cpu_time.tcl cases

source benches/cpu_time.tcl

proc read_case {name} {
    set handle [open tests/cases/cpu_time/$name]
    set text [read $handle]
    close $handle
    return $text
}

# Known answers
foreach {name expected} {one_run.log 12.5 two_runs.log 42.25} {
    set ok [expr {![catch {cpu_seconds [read_case $name]} value] && abs($value - $expected) < 1e-9}]
    report "cpu_time $name" $ok "got $value, expected $expected"
}

# Broken logs must fail
foreach name {missing.log garbled.log} {
    set ok [catch {cpu_seconds [read_case $name]} message]
    report "cpu_time $name fails" $ok "no error raised"
}
