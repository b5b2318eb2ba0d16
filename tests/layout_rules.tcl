# HVI rules of the kit's full KLayout runset on the drawn blocks
#
# The sign-off DRC runs the kit's manufacturing deck, which does not carry the rules
# on the HVI marker against diffusion and tap (hvdifftap.21 to hvdifftap.23).
# tests/hvi_rules.drc runs them on the drawn core, and a planted keeper placed too
# close to the island's marker must be reported.

set hvi_rules {hvdifftap.21 hvdifftap.22 hvdifftap.23}

# Count the items of each rule in a KLayout report. A report that lacks a rule,
# or has no item list, or names a rule outside the list, is an error.
proc hvi_counts {text} {
    global hvi_rules
    if {![regexp {<categories>(.*)</categories>} $text -> categories]} {
        error "no rule list in the report"
    }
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
    foreach {- rule} [regexp -all -inline {<category>'?([^<']+)'?</category>} [expr {[info exists items] ? $items : ""}]] {
        if {![dict exists $counts $rule]} { error "unknown rule $rule in the report" }
        dict incr counts $rule
    }
    return $counts
}

proc hvi_read {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run the rules on one GDS and return the counts
proc hvi_check {gds report_path} {
    if {![file exists $gds]} { error "no layout $gds; run make layout" }
    file delete $report_path
    lassign [run klayout -b -r tests/hvi_rules.drc -rd input=[file normalize $gds] \
        -rd report=[file normalize $report_path]] code output
    if {$code != 0} { error "klayout exit $code: [string range $output end-400 end]" }
    if {![file exists $report_path]} { error "klayout wrote no report $report_path" }
    return [hvi_counts [hvi_read $report_path]]
}

proc hvi_total {counts} {
    set total 0
    dict for {rule count} $counts { incr total $count }
    return $total
}

# Report reader cases
set ok [expr {![catch {hvi_counts [hvi_read tests/cases/layout_rules/two_spacing.lyrdb]} counts]
    && [dict get $counts hvdifftap.23] == 2 && [hvi_total $counts] == 2}]
report "layout rules two_spacing.lyrdb" $ok "got $counts"
set ok [expr {![catch {hvi_counts [hvi_read tests/cases/layout_rules/clean.lyrdb]} counts]
    && [hvi_total $counts] == 0}]
report "layout rules clean.lyrdb" $ok "got $counts"
foreach name {no_enclosure_rule.lyrdb cut.lyrdb} {
    set ok [catch {hvi_counts [hvi_read tests/cases/layout_rules/$name]}]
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
    global env
    set copy build/tests/layout_rules/keeper_on_hvi
    file delete -force $copy
    file mkdir $copy
    file copy layout $copy/layout
    lassign [run patch -p1 -d $copy -i [file normalize tests/faults/keeper_on_hvi.patch]] code output
    if {$code != 0} { error "the patch does not apply: $output" }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set here [pwd]
    cd $copy
    set status [catch {exec magic -dnull -noconsole -rcfile $rc layout/bhira_core.tcl >& magic.log} message]
    cd $here
    if {$status != 0 || ![file exists $copy/build/layout/bhira_core.gds]} {
        error "Magic did not draw the planted core: see $copy/magic.log"
    }
    return [hvi_check $copy/build/layout/bhira_core.gds $copy/bhira_core.lyrdb]
}
set ok [expr {![catch hvi_planted counts] && [dict get $counts hvdifftap.23] > 0}]
report "HVI rules find the planted keeper_on_hvi" $ok "got $counts"
