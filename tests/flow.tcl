# Flow script cases

source flow/bhira_sequencer.tcl

proc read_flow_case {name} {
    return [read_report tests/cases/flow/$name]
}

set slack_names {setup_slack_ns hold_slack_ns}
set routing_names {antenna_nets unrouted_nets cells die_area_um2}

# Count known DRC reports
foreach {name expected} {drc_clean.rpt 0 drc_nine.rpt 9} {
    set ok [expr {![catch {drc_count [read_flow_case $name]} value] && $value == $expected}]
    report "flow $name" $ok "got $value, expected $expected"
}

# Read known slacks, signs kept
foreach {name setup hold} {timing_slow.log 12.989 0.142 timing_negative.log -0.25 0.0031} {
    set ok [expr {![catch {read_figures [read_flow_case $name] $slack_names} figures]
        && abs([dict get $figures setup_slack_ns] - $setup) < 1e-9
        && abs([dict get $figures hold_slack_ns] - $hold) < 1e-9}]
    report "flow $name" $ok "got $figures, expected setup $setup and hold $hold"
}

# Read the route metric and add up the violations
set ok [expr {![catch {read_metric [read_flow_case route_nine.json] detailedroute__route__drc_errors} value]
    && $value == 9}]
report "flow route_nine.json" $ok "got $value, expected 9"
set ok [expr {![catch {violation_count 9 [read_figures [read_flow_case routing_three.log] $routing_names]} value]
    && $value == 12}]
report "flow routing_three.log" $ok "got $value, expected 12"

# Broken inputs must fail
foreach name {drc_cut.rpt drc_garbled.rpt} {
    set ok [catch {drc_count [read_flow_case $name]}]
    report "flow $name fails" $ok "no error raised"
}
foreach name {timing_cut.log timing_nan.log timing_twice.log timing_unconstrained.log} {
    set ok [catch {read_figures [read_flow_case $name] $slack_names}]
    report "flow $name fails" $ok "no error raised"
}
foreach name {route_missing.json route_garbled.json} {
    set ok [catch {read_metric [read_flow_case $name] detailedroute__route__drc_errors}]
    report "flow $name fails" $ok "no error raised"
}
set ok [catch {read_flow_case absent.rpt}]
report "flow absent report fails" $ok "no error raised"
