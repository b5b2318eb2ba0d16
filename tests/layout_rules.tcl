# HVI rules of the kit's full KLayout runset on the drawn blocks
#
# The sign-off DRC runs the kit's manufacturing deck, which does not carry the rules
# on the HVI marker against diffusion and tap (hvdifftap.21 to hvdifftap.23).
# tests/hvi_rules.drc runs them on the drawn core, and a planted keeper placed too
# close to the island's marker must be reported.

source doc/datasheet.tcl

set hvi_rules {hvdifftap.21 hvdifftap.22 hvdifftap.23}

# Count the items of each rule in a KLayout report. A report that lacks a rule,
# or has no item list, or names a rule outside the list, is an error.
proc hvi_counts {text} {
    global hvi_rules
    if {![regexp {<categories>(.*)</categories>} $text -> categories]} {
        error "no rule list in the report"
    }
    set items ""
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "no item list in the report"
    }
    set counts {}
    foreach rule $hvi_rules {
        if {![regexp -- "<name>[string map {. \\.} $rule]</name>" $categories]} {
            error "rule $rule is missing from the report"
        }
        dict set counts $rule 0
    }
    foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} $items] {
        if {![dict exists $counts $rule]} { error "unknown rule $rule in the report" }
        dict incr counts $rule
    }
    return $counts
}

# Run the rules on one GDS and return the counts
proc hvi_check {gds report_path} {
    if {![file exists $gds]} { error "no layout $gds; run make layout" }
    file delete $report_path
    lassign [run klayout -b -r tests/hvi_rules.drc -rd input=[file normalize $gds] \
        -rd report=[file normalize $report_path]] code output
    if {$code != 0} { error "klayout exit $code: [string range $output end-400 end]" }
    return [hvi_counts [datasheet::read_text $report_path "klayout wrote no report"]]
}

proc hvi_total {counts} {
    set total 0
    dict for {rule count} $counts { incr total $count }
    return $total
}

# Report reader cases
set ok [expr {![catch {hvi_counts [datasheet::read_text tests/cases/layout_rules/two_spacing.lyrdb]} counts]
    && [dict get $counts hvdifftap.23] == 2 && [hvi_total $counts] == 2}]
report "layout rules two_spacing.lyrdb" $ok "got $counts"
set ok [expr {![catch {hvi_counts [datasheet::read_text tests/cases/layout_rules/clean.lyrdb]} counts]
    && [hvi_total $counts] == 0}]
report "layout rules clean.lyrdb" $ok "got $counts"
foreach name {no_enclosure_rule.lyrdb cut.lyrdb} {
    set ok [catch {hvi_counts [datasheet::read_text tests/cases/layout_rules/$name]}]
    report "layout rules $name fails" $ok "no error raised"
}

# Drawn core. The bias reference is drawn with 1.8 V devices only and carries no
# HVI, so these rules have nothing to judge there.
file mkdir build/tests/layout_rules
set ok [expr {![catch {hvi_check build/layout/bhira_core.gds build/tests/layout_rules/bhira_core.lyrdb} counts]
    && [hvi_total $counts] == 0}]
report "HVI rules on the drawn bhira_core" $ok "got $counts"

# Planted fault: the keeper's guard ring 0.085 um from the island's marker
proc hvi_planted {} {
    set copy build/tests/layout_rules/keeper_on_hvi
    file delete -force $copy
    file mkdir $copy
    file copy layout $copy/layout
    lassign [run patch -p1 -d $copy -i [file normalize tests/faults/keeper_on_hvi.patch]] code output
    if {$code != 0} { error "the patch does not apply: $output" }
    # Draw it with the project's own rule for the core
    lassign [run make --no-print-directory -C $copy -f [file normalize Makefile] build/layout/bhira_core.gds] code output
    if {$code != 0} { error "make did not draw the planted core: $output" }
    return [hvi_check $copy/build/layout/bhira_core.gds $copy/bhira_core.lyrdb]
}
set ok [expr {![catch hvi_planted counts] && [dict get $counts hvdifftap.23] > 0}]
report "HVI rules find the planted keeper_on_hvi" $ok "got $counts"
