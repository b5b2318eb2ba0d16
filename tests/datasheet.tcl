# doc/datasheet.tcl cases

source doc/datasheet.tcl

proc datasheet_case {name} {
    return [datasheet::read_text tests/cases/datasheet/$name]
}

proc datasheet_near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# Check that a script fails
proc datasheet_fails {name script} {
    set ok [catch {uplevel 1 $script} message]
    report "datasheet $name fails" $ok "no error raised"
}

# Table and values of a run
set ok [expr {![catch {datasheet::parse_table [datasheet_case table.md]} rows] && [llength $rows] == 3
    && [dict get [lindex $rows 0] limit] eq "at most 400" && [dict get [lindex $rows 0] unit] eq "ohm"
    && [dict get [lindex $rows 1] where] eq "fast" && [dict get [lindex $rows 2] status] eq "not measured"
    && [dict get [lindex $rows 2] worst] eq ""}]
report "datasheet table.md rows" $ok "got $rows"
datasheet_fails "garbled table.md" { datasheet::parse_table [datasheet_case table_garbled.md] }
datasheet_fails "missing table.md" { datasheet::parse_table [datasheet_case no_table.md] }
datasheet_fails "table.md without header" { datasheet::parse_table [join [lrange [split [datasheet_case table.md] \n] 2 end] \n] }

set ok [expr {![catch {datasheet::parse_values [datasheet_case values.csv]} values]
    && [llength [dict get $values ron]] == 3 && [dict get [lindex [dict get $values ron] 2] where] eq "fast"
    && [datasheet_near [dict get [lindex [dict get $values ron] 2] value] 187.578]
    && [dict get [lindex [dict get $values rtl_failures] 0] netlist] eq "configured"}]
report "datasheet values.csv rows" $ok "got $values"
datasheet_fails "garbled values.csv" { datasheet::parse_values [datasheet_case values_garbled.csv] }
datasheet_fails "missing values.csv" { datasheet::parse_values [datasheet_case no_values.csv] }

# Limits
foreach {text expected} {"at most 400" {max 400} "at least 40" {min 40} "at most 0.5" {max 0.5}} {
    set ok [expr {![catch {datasheet::parse_limit $text} limit] && $limit eq $expected}]
    report "datasheet limit '$text'" $ok "got $limit"
}
datasheet_fails "limit 'below 400'" { datasheet::parse_limit "below 400" }
datasheet_fails "limit 'at most many'" { datasheet::parse_limit "at most many" }

# Worst entry in both orders
proc datasheet_entries {args} {
    set entries {}
    foreach {where value} $args { lappend entries [dict create where $where value $value] }
    return $entries
}
foreach {sense list expected} {
    max {tt 171.7 slow 164.1 fast 187.6} fast
    max {fast 187.6 slow 164.1 tt 171.7} fast
    min {tt 69.77 slow 70.18 fast 69.22} fast
    min {fast 69.22 tt 69.77 slow 70.18} fast
    max {tt 1.2877e-05 slow 4.06e-05} slow
    max {slow 4.06e-05 tt 1.2877e-05} slow
} {
    set ok [expr {![catch {datasheet::worst_entry [datasheet_entries {*}$list] $sense} worst] && [dict get $worst where] eq $expected}]
    report "datasheet worst $sense of $list" $ok "got $worst, expected $expected"
}
datasheet_fails "worst of nothing" { datasheet::worst_entry {} max }
datasheet_fails "worst of an unknown sense" { datasheet::worst_entry [datasheet_entries tt 1] most }

# Margins, with their sign
foreach {sense limit worst expected} {
    max 400 187.578 212.422
    min 40 69.2166 29.2166
    max 5 5.27712 -0.27712
    min 0 -0.25 -0.25
    max 0 0 0
} {
    set ok [expr {![catch {datasheet::margin $sense $limit $worst} margin] && [datasheet_near $margin $expected]}]
    report "datasheet margin $sense $limit at $worst" $ok "got $margin, expected $expected"
}
foreach {sense limit worst unit expected} {
    max 400 187.578 ohm "212.4 ohm (53 %)"
    min 40 69.2166 dB "29.22 dB (73 %)"
    max 0 0 "" "0"
} {
    set ok [expr {![catch {datasheet::margin_text $sense $limit $worst $unit} text] && $text eq $expected}]
    report "datasheet margin text $sense $limit at $worst" $ok "got '$text', expected '$expected'"
}

# Mismatch statistics
foreach list {{s1 1.0 s2 2.0 s3 3.0 s4 4.0} {s4 4.0 s3 3.0 s2 2.0 s1 1.0}} {
    set ok [expr {![catch {datasheet::mismatch_stats [datasheet_entries {*}$list] max} stats] && [dict get $stats count] == 4
        && [datasheet_near [dict get $stats mean] 2.5] && [datasheet_near [dict get $stats sigma] [expr {sqrt(5.0 / 3.0)}]]
        && [dict get $stats where] eq "s4"}]
    report "datasheet mismatch of $list" $ok "got $stats"
}
datasheet_fails "mismatch of one sample" { datasheet::mismatch_stats [datasheet_entries s1 1.0] max }

# A whole run: rows, worst, margin, source and pending reason
set ok [expr {![catch {
    datasheet::row_results tests/cases/datasheet/run/bhira_mux tests/cases/datasheet/run/rows.toml \
        [datasheet_case run/pending]
} results]}]
if {$ok} {
    set names [lmap result $results {dict get $result name}]
    lassign $results ron isolation model rtl flow
    set ok [expr {$names eq {ron isolation model_ron rtl_failures flow_setup_slow}
        && [datasheet_near [dict get $ron worst] 187.578] && [dict get $ron where] eq "fast"
        && [dict get $ron source] eq "extracted core, schematic bias" && [dict get $ron status] eq "met"
        && [datasheet_near [dict get $isolation worst] 69.2166] && [dict get $isolation sense] eq "min"
        && [dict get $model measured] == 0 && [dict get $model reason] eq "the model is not built yet"
        && [dict get $model source] eq "model" && [dict get $rtl source] eq "sequencer RTL and gate netlist"
        && [dict get $flow reason] eq "the flow is not built yet" && [dict get $flow source] eq "routed sequencer, OpenROAD"}]
}
report "datasheet run rows" $ok "got $results"
datasheet_fails "run without values.csv" {
    datasheet::row_results tests/cases/datasheet/netlists tests/cases/datasheet/run/rows.toml ""
}
datasheet_fails "run row without pending reason" {
    datasheet::row_results tests/cases/datasheet/run/bhira_mux tests/cases/datasheet/run/rows.toml ""
}

# Pending keys
foreach {key expected} {
    bhira_mux:spec:flow_hold_fast "the flow is not built yet"
    bhira_mux:spec:model_ron "the model is not built yet"
    bhira_core:spec:model_ron ""
} {
    set reason [datasheet::pending_reason $key [datasheet_case run/pending]]
    report "datasheet pending reason of $key" [expr {$reason eq $expected}] "got '$reason'"
}

# Netlists of runs
foreach {folder expected} {
    run/bhira_mux/spec/ron/tt "extracted core, schematic bias"
    netlists/schematic "schematic core"
    netlists/sequencer "extracted core, schematic bias, transistor-level sequencer"
    netlists/cosim "extracted core, schematic bias, co-simulated sequencer"
    netlists/bias "extracted bias"
} {
    set ok [expr {![catch {datasheet::netlist_label tests/cases/datasheet/$folder} label] && $label eq $expected}]
    report "datasheet netlist of $folder" $ok "got '$label', expected '$expected'"
}
datasheet_fails "netlist of a run without cells.spice" { datasheet::netlist_label tests/cases/datasheet/netlists/missing }
datasheet_fails "netlist of a run without the core" { datasheet::netlist_label tests/cases/datasheet/netlists/nocore }
set conditions [datasheet::run_conditions tests/cases/datasheet/netlists/schematic]
report "datasheet conditions of a run" [expr {$conditions eq "ss, 1.62 V, 70 C, res high, cap high, VHV 9.0 V"}] "got '$conditions'"

# Figures of run logs
foreach {name expected} {gb_peak_v 4.1612 gb_1v_us 105 island_v 0.43} {
    set ok [expr {![catch {datasheet::log_figure [datasheet_case hold_off.log] $name} value] && [datasheet_near $value $expected]}]
    report "datasheet log figure $name" $ok "got $value, expected $expected"
}
datasheet_fails "log figure that is missing" { datasheet::log_figure [datasheet_case hold_off.log] gb_200us_v }
datasheet_fails "log figure printed twice apart" { datasheet::log_figure [datasheet_case hold_off_twice.log] gb_1v_us }
datasheet_fails "log figure that is no number" { datasheet::log_figure [datasheet_case hold_off_twice.log] g_burst_v }

# Waveform data
set ok [expr {![catch {datasheet::read_columns [datasheet_case ron_levels.dat] {level static_ohm dynamic_ohm}} rows]
    && [llength $rows] == 3 && [datasheet_near [lindex $rows 1 1] 161.34215]}]
report "datasheet wrdata columns" $ok "got $rows"
datasheet_fails "garbled wrdata" { datasheet::read_columns [datasheet_case ron_levels_garbled.dat] {level static_ohm dynamic_ohm} }
datasheet_fails "wrdata of other columns" { datasheet::read_columns [datasheet_case ron_levels.dat] {time v(xdcr)} }

set ramp {{0 0} {1 2} {2 4}}
set ok [expr {![catch {datasheet::interpolate $ramp 1.5} value] && [datasheet_near $value 3.0]}]
report "datasheet interpolation" $ok "got $value, expected 3"
datasheet_fails "interpolation outside the data" { datasheet::interpolate $ramp 2.5 }

# A 2 mV step 5 ns after a quiet start, seen from 1 ns before the edge
set step {}
for {set k 0} {$k <= 20} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend step [list $t [expr {$k > 5 ? 2.502 : 2.5}]]
}
set ok [expr {![catch {datasheet::edge_window $step 5e-9 3e-9 10e-9 1e-9} window]}]
if {$ok} {
    set ok [expr {[datasheet_near [lindex $window 0 0] -3e-9] && abs([lindex $window 0 1]) < 1e-12
        && [datasheet_near [lindex $window end 1] 0.002] && [datasheet_near [lindex $window end 0] 10e-9]}]
}
report "datasheet edge window of a 2 mV step" $ok "got $window"

# Spectrum of the model
set ok [expr {![catch {datasheet::parse_spectrum [datasheet_case spectrum.dat]} spectrum]
    && [dict get $spectrum placeholder] == 0 && [llength [dict get $spectrum spectra fast]] == 5
    && [datasheet_near [datasheet::interpolate [dict get $spectrum spectra slow] 3.5e6] 66.5]}]
report "datasheet spectrum" $ok "got $spectrum"
set ok [expr {[catch {datasheet::read_spectrum tests/cases/datasheet/no_spectrum.dat} message]
    && [string match "*make records*" $message]}]
report "datasheet missing spectrum names make records" $ok "got '$message'"
datasheet_fails "garbled spectrum" { datasheet::parse_spectrum [datasheet_case spectrum_garbled.dat] }
datasheet_fails "spectrum without a corner" { datasheet::parse_spectrum [datasheet_case spectrum_no_fast.dat] }
datasheet_fails "spectrum with falling frequency" {
    datasheet::parse_spectrum [string map {"4e+06 76" "2e+06 76"} [datasheet_case spectrum.dat]]
}
set marked [datasheet::parse_spectrum "# placeholder, made up\n[datasheet_case spectrum.dat]"]
report "datasheet placeholder spectrum" [expr {[dict get $marked placeholder] == 1}] "not marked"

# Records from the README and the design review
set ok [expr {![catch {datasheet::readme_mismatch [datasheet_case readme.md]} rows] && [llength $rows] == 2
    && [lindex $rows 1] eq {{static VHV current (uA)} 5.66 0.21 6.11 20}}]
report "datasheet README mismatch table" $ok "got $rows"
datasheet_fails "README without mismatch table" { datasheet::readme_mismatch "# bhira-mux\n" }
set ok [expr {![catch {datasheet::review_crossings [datasheet_case review.rst]} rows] && [llength $rows] == 2
    && [lindex $rows 0] eq {ron {204.8 ohm} {ss, 70 C}}}]
report "datasheet design review crossings" $ok "got $rows"
datasheet_fails "garbled design review crossings" { datasheet::review_crossings [datasheet_case review_garbled.rst] }

# README table between markers
set readme "# title\n\n<!-- begin -->\nold table\n<!-- end -->\n\nmore\n"
set ok [expr {![catch {datasheet::replace_between $readme "<!-- begin -->" "<!-- end -->" "new table"} once]
    && $once eq "# title\n\n<!-- begin -->\n\nnew table\n\n<!-- end -->\n\nmore\n"
    && [datasheet::replace_between $once "<!-- begin -->" "<!-- end -->" "new table"] eq $once}]
report "datasheet README table" $ok "got '$once'"
datasheet_fails "README without markers" { datasheet::replace_between "# title\n" "<!-- begin -->" "<!-- end -->" "new" }
datasheet_fails "README with markers out of order" {
    datasheet::replace_between "<!-- end -->\n<!-- begin -->\n" "<!-- begin -->" "<!-- end -->" "new"
}

# A row not measured never prints as met
set table [datasheet::results_table $results]
set line [lsearch -inline [split $table \n] "*on-resistance error of the model*"]
set ok [expr {[string match "*| not measured |*| not measured | model |" $line] && ![string match "*| met*" $line]}]
report "datasheet row not measured prints so" $ok "got '$line'"

# Model and flow rows once measured print like every other row
set ok [expr {![catch {
    datasheet::row_results tests/cases/datasheet/measured/bhira_mux tests/cases/datasheet/run/rows.toml ""
} measured]}]
if {$ok} {
    lassign $measured model flow
    set ok [expr {[dict get $model name] eq "model_ron" && [dict get $model measured] && [dict get $model status] eq "met"
        && [datasheet_near [dict get $model worst] 6.3] && [dict get $model where] eq "slow" && [dict get $model source] eq "model"
        && [dict get $flow source] eq "routed sequencer, OpenROAD" && [datasheet_near [dict get $flow worst] 3.1]
        && [datasheet::margin_text [dict get $flow sense] [dict get $flow limit] [dict get $flow worst] ns] eq "3.1 ns"}]
}
report "datasheet measured model and flow rows" $ok "got $measured"

# Corners of a configuration
set ok [expr {![catch {datasheet::config_corners tests/cases/datasheet/corners/config.toml} corners]}]
if {$ok} {
    set ok [expr {[lmap corner $corners {dict get $corner name}] eq {fast tt slow}
        && [datasheet::corner_rows $corners] eq {{fast ff 1.98 10.0 70 low low} {tt tt 1.8 9.5 25 nominal nominal} {slow ss 1.62 9.0 0 high high}}}]
}
report "datasheet corners of a configuration" $ok "got $corners"
datasheet_fails "corner without vhv" { datasheet::config_corners tests/cases/datasheet/corners/no_vhv.toml }
datasheet_fails "corners without slow" { datasheet::config_corners tests/cases/datasheet/corners/no_slow.toml }
datasheet_fails "corner with a garbled temperature" { datasheet::config_corners tests/cases/datasheet/corners/garbled.toml }
datasheet_fails "corners of a missing configuration" { datasheet::config_corners tests/cases/datasheet/corners/none.toml }
set rows [datasheet::operating_rows $corners]
set ok [expr {[lindex $rows 0] eq {{VHV supply} 9.0 9.5 10.0 V} && [lindex $rows 1] eq {{VDD supply} 1.62 1.8 1.98 V}
    && [lindex $rows 2] eq {temperature 0 25 70 C}}]
report "datasheet operating conditions from the corners" $ok "got $rows"
lassign [datasheet::rating_rows] devices pins
set ok [expr {[lindex $devices 0] eq {nfet_g5v0d10v5 {10.5 V} {5.5 V}} && [lindex $pins 0 1] eq "10.5 V"
    && [lindex $pins 1 1] eq "1.95 V" && [lindex $pins 3 1] eq "VSS to VHV, at most 10.5 V"}]
report "datasheet ratings from the kit's devices" $ok "got $devices $pins"
datasheet_fails "rating of an unknown device" { datasheet::device_rating nfet_03v3_nvt drain }

# Labels of new and unknown rows
set ok [expr {[datasheet::row_label deselect_delay "long text" us 3] eq "least delay from a burst to a deselect that leaves 1 mV (us)"
    && [datasheet::row_label new_row "text of the row" mV 3] eq "text of the row (mV)"}]
report "datasheet labels of new and unknown rows" $ok "labels differ"

# Typical column
set result [dict create bench ron sense max entries [datasheet_entries fast 187.6 tt 171.7 slow 164.1]]
set ok [expr {[datasheet::typical_cell $result] eq "171.7"
    && [datasheet::typical_cell [dict replace $result entries [datasheet_entries slow 99.3]]] eq "not run at tt"
    && [datasheet::typical_cell [dict replace $result bench flow]] eq "no corner"
    && [datasheet::typical_cell [dict replace $result entries [datasheet_entries {tt sample 1} 1.2 {tt sample 2} 1.4]]] eq "1.4 worst"}]
report "datasheet typical column" $ok "got [datasheet::typical_cell $result]"

# Charge of the select edges
set ok [expr {![catch {datasheet::edge_charges [datasheet_case chars/run/bhira_mux/spec/glitch/tt/run.log]} charges]
    && [dict keys $charges] eq {off_static on_static on_after_burst} && [datasheet_near [dict get $charges on_after_burst] 0.051]}]
report "datasheet edge charges of a glitch log" $ok "got $charges"
datasheet_fails "glitch log without charges" { datasheet::edge_charges [datasheet_case glitch_no_charge.log] }
datasheet_fails "glitch log with a charge that is no number" { datasheet::edge_charges [datasheet_case glitch_nan_charge.log] }
foreach charges {
    {tt {off_static 0.012 on_static 0.034} slow {on_static 0.077 off_static 0.02}}
    {slow {off_static 0.02 on_static 0.077} tt {on_static 0.034 off_static 0.012}}
} {
    set worst [datasheet::worst_charge $charges]
    set ok [expr {[datasheet_near [dict get $worst value] 0.077] && [dict get $worst edge] eq "on_static" && [dict get $worst corner] eq "slow"}]
    report "datasheet worst edge charge of $charges" $ok "got $worst"
}
report "datasheet edge words" [expr {[datasheet::edge_words on_after_burst] eq "turn-on, after burst"}] "got [datasheet::edge_words on_after_burst]"
datasheet_fails "unknown glitch edge" { datasheet::edge_words peak }

# Dynamic hold
set ok [expr {![catch {datasheet::hold_figures [datasheet_case chars/plots/hold_on/spec/hold_on/fast_temp_70/run.log]} figures]
    && [datasheet_near [dict get $figures hold_10pct_us] 1412.5] && [datasheet_near [dict get $figures droop_2ms_pct] 14.8]}]
report "datasheet hold reached within 2 ms" $ok "got $figures"
set ok [expr {![catch {datasheet::hold_figures [datasheet_case chars/plots/hold_on/spec/hold_on/tt_temp_70/run.log]} figures]
    && [dict get $figures hold_10pct_us] eq "" && [datasheet_near [dict get $figures droop_1ms_pct] 2.3]}]
report "datasheet hold beyond 2 ms" $ok "got $figures"
datasheet_fails "hold without a crossing though the droop passed 10 %" { datasheet::hold_figures [datasheet_case hold_on_unprinted.log] }
datasheet_fails "hold without a 1 ms droop" { datasheet::hold_figures [datasheet_case hold_on_no_1ms.log] }
datasheet_fails "hold crossing after the run" { datasheet::hold_figures [datasheet_case hold_on_late.log] }
proc datasheet_holds {args} {
    set figures [dict create]
    foreach {corner hold droop} $args { dict set figures $corner [dict create hold_10pct_us $hold droop_2ms_pct $droop] }
    return $figures
}
foreach {list reached value where} {
    {tt 900 12 slow 700 15 fast {} 8} 1 700 slow
    {fast {} 8 slow 700 15 tt 900 12} 1 700 slow
    {tt {} 4.6 slow {} 8.3 fast {} 6.1} 0 8.3 slow
    {fast {} 6.1 slow {} 8.3 tt {} 4.6} 0 8.3 slow
} {
    set hold [datasheet::hold_summary [datasheet_holds {*}$list]]
    set ok [expr {[dict get $hold reached] == $reached && [datasheet_near [dict get $hold value] $value] && [dict get $hold where] eq $where}]
    report "datasheet hold summary of $list" $ok "got $hold"
}
datasheet_fails "hold summary of nothing" { datasheet::hold_summary {} }

# Further characteristics of a whole run
set ok [expr {![catch {
    datasheet::characteristics tests/cases/datasheet/chars/run tests/cases/datasheet/chars/plots [datasheet::checkout .]
} characteristics]}]
if {$ok} {
    set rows [dict get $characteristics rows]
    set hold [dict get $characteristics hold]
    set ok [expr {[llength $rows] == 12
        && [lrange [lindex $rows 0] 0 3] eq {{capacitance at BUS, switch off, XDCR held (fF)} 66.1 73.2 slow}
        && [lrange [lindex $rows 2] 1 3] eq {684.3 712 fast}
        && [lindex $rows 0 4] eq "core_cap runs of signoff/bhira_core.toml (extracted core, schematic bias)"
        && [lrange [lindex $rows 3] 1 3] eq {{slow only} 41.7 slow}
        && [lrange [lindex $rows 4] 1 3] eq {{0.051 (turn-on, after burst)} {0.077 (turn-on, static)} slow}
        && [lrange [lindex $rows 6] 1 3] eq {13.25 {tt only} tt}
        && [lrange [lindex $rows 10] 1 3] eq {4.6 14.8 fast}
        && [lrange [lindex $rows 11] 1 3] eq {{more than 2000} 1412 fast}
        && [dict get $hold reached] && [dict get $hold where] eq "fast"}]
}
report "datasheet further characteristics of a run" $ok "got $characteristics"
datasheet_fails "further characteristics without the core's runs" {
    datasheet::characteristics tests/cases/datasheet/run tests/cases/datasheet/chars/plots [datasheet::checkout .]
}

# Outline and pins of a drawn cell
set ok [expr {![catch {datasheet::read_pins tests/cases/datasheet/pins bhira_core} pins]
    && [datasheet_near [dict get $pins width] 85.0] && [datasheet_near [dict get $pins height] 114.5]}]
if {$ok} {
    set expected [list {VSS west 1.00 50.00 met3} {SET west 1.30 89.10 met3} {NBIAS south 42.40 1.50 met3} \
        {BUS east 84.00 100.00 met3} {XDCR north 20.40 114.00 met4} {VHV inside 40.40 97.70 met4}]
    set ok [expr {[datasheet::pin_rows $pins] eq $expected}]
}
report "datasheet pins of a drawn cell" $ok "got [expr {[info exists pins] ? [datasheet::pin_rows $pins] : {}}]"
foreach {x y edge} {0 50 west 85 50 east 40 0.5 south 40 114 north 40 60 inside 4.9 60 west 5.1 60 inside} {
    set found [datasheet::pin_edge {0 0 85 114.5} $x $y 5.0]
    report "datasheet edge of a label at ($x, $y)" [expr {$found eq $edge}] "got $found, expected $edge"
}
datasheet_fails "label outside its cell" { datasheet::pin_edge {0 0 85 114.5} -2 50 5.0 }
datasheet_fails "garbled pins" { datasheet::parse_pins [datasheet_case pins/garbled_pins.txt] }
datasheet_fails "pins without a port" { datasheet::parse_pins [datasheet_case pins/no_port_pins.txt] }
datasheet_fails "pins of another cell" { datasheet::read_pins tests/cases/datasheet/pins bhira_bias }

# Checks of a drawn block
set ok [expr {![catch {datasheet::drawn_checks [json::json2dict [datasheet_case drawn/report.json]] bhira_bias} checks]
    && [lindex $checks 1] == 2152.39175 && [lindex $checks 0 0] eq {{DRC errors, bhira_bias} none {no violation} met}
    && [lindex $checks 0 1 3] eq "not met (fail)" && [lindex $checks 0 2] eq {{area (um2)} {} 2152 {}}}]
report "datasheet checks of the drawn bias" $ok "got $checks"
datasheet_fails "drawn block without its area" { datasheet::drawn_checks [json::json2dict [datasheet_case drawn/no_area.json]] bhira_bias }
datasheet_fails "drawn block without LVS" { datasheet::drawn_checks [json::json2dict [datasheet_case drawn/no_lvs.json]] bhira_bias }
datasheet_fails "drawn block read as another cell" { datasheet::drawn_checks [json::json2dict [datasheet_case drawn/report.json]] bhira_core }

# Source legend of the README table
set sources {}
set keys [list [datasheet::source_key sources "extracted core"] [datasheet::source_key sources model] \
    [datasheet::source_key sources "extracted core"]]
set ok [expr {$keys eq {(1) (2) (1)} && $sources eq {{extracted core} model}}]
report "datasheet README source legend numbers each source once" $ok "got $keys and $sources"

# README table names a missed row and only that row, whichever way its limit points
proc datasheet_result {name sense limit text values} {
    return [dict create name $name bench $name sense $sense limit $limit limit_text $text stretch 0 \
        label "$name (V)" measured 1 entries [datasheet_entries {*}$values] source "extracted core"]
}
set results [list \
    [datasheet_result low_met min 3.6 "at least 3.6" {tt 3.7 slow 3.61 fast 3.8}] \
    [datasheet_result low_missed min 3.6 "at least 3.6" {tt 2.93 slow 2.91 fast 3.0}] \
    [datasheet_result high_met max 5 "at most 5" {tt 4.4 slow 4.9 fast 4.3}] \
    [datasheet_result high_missed max 5 "at most 5" {tt 4.4 slow 5.2 fast 4.3}]]
set ok [expr {![catch {datasheet::readme_table $results "" "made now"} text]
    && [string match "*Rows missed in this run: low_missed (V) at least 3.6 (2.91 worst), high_missed (V) at most 5 (5.2 worst).*" $text]
    && ![string match "*low_met (V) at least*worst)*" $text]}]
report "datasheet README table names its missed rows" $ok "got: $text"
set ok [expr {![catch {datasheet::readme_table [lrange $results 0 0] "" "made now"} text]
    && ![string match "*Rows missed*" $text]}]
report "datasheet README table of met rows names no miss" $ok "got: $text"
