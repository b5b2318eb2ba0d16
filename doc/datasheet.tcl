#!/usr/bin/env tclsh
# bhira-mux datasheet generator

package require json

namespace eval datasheet {
    variable generator doc/datasheet.tcl
    variable corners {tt slow fast}

    # Rows in the order of the tables, with short names
    variable order {
        ron ron_stretch glitch glitch_stretch glitch_mismatch glitch_history off_drift off_reselect
        off_reselect_hot isolation isolation_band dynamic_off_isolation dynamic_off_mismatch vgs gate_drive island_gate junction_forward island_below_cs droop ton deselect_delay iq_static iq_mismatch
        scan scan_long startup powerup_off model_ron model_ron_max model_isolation model_scanline
        rtl_failures rtl_reset_unknowns flow_setup_slow flow_hold_slow flow_setup_fast flow_hold_fast
        flow_violations core_ron core_bus_cap bias_startup
    }
    variable labels {
        ron "on-resistance, 0.5 to 4.5 V, both modes"
        ron_stretch "on-resistance, stretch"
        glitch "peak glitch at the element"
        glitch_stretch "peak glitch, stretch"
        glitch_mismatch "peak glitch, %d mismatch samples"
        glitch_history "peak glitch at the element over a select history"
        off_drift "element drift from the bus over 20 ms of off"
        off_reselect "reselect glitch after 20 ms of off"
        off_reselect_hot "reselect glitch after 20 ms of off, tt at 70 C"
        isolation "off-isolation at 3.5 MHz"
        isolation_band "off-isolation over a band of burst frequencies"
        dynamic_off_isolation "off-isolation at 3.5 MHz after 2 ms of dynamic off"
        dynamic_off_mismatch "off-isolation after 2 ms of dynamic off, %d mismatch samples"
        vgs "gate-source voltage during a 4 Vpp pulse"
        gate_drive "least gate-source voltage, held and during a 4 Vpp pulse"
        island_gate "largest other island gate voltage during a 4 Vpp pulse"
        junction_forward "largest forward bias of an island junction at an edge"
        island_below_cs "deepest island n+ node below CS at an edge"
        droop "dynamic gate droop over 200 us at 70 C"
        ton "select edge to switch on"
        deselect_delay "least delay from a burst to a deselect that leaves 1 mV"
        iq_static "static VHV current"
        iq_mismatch "static VHV current, %d mismatch samples"
        scan "short scan errors"
        scan_long "long scan errors, 16 events"
        startup "bias settling after both supplies are up"
        powerup_off "gate-source voltage after power-up with the latch on"
        model_ron "on-resistance error of the model against the transistors"
        model_ron_max "on-resistance of the model, 0.5 to 4.5 V, both modes"
        model_isolation "least off-isolation of the model, 1 to 10 MHz"
        model_scanline "scan line errors of the model, 128 events"
        rtl_failures "sequencer testbench failures, Icarus and Verilator"
        rtl_reset_unknowns "outputs unknown after reset in Icarus"
        flow_setup_slow "setup slack, slow corner"
        flow_hold_slow "hold slack, slow corner"
        flow_setup_fast "setup slack, fast corner"
        flow_hold_fast "hold slack, fast corner"
        flow_violations "routing, DRC and antenna violations after the flow"
        core_ron "on-resistance of the drawn core alone"
        core_bus_cap "capacitance at BUS of the off core"
        bias_startup "start-up of the drawn bias alone"
    }

    # Ratings of the kit's devices, from the SKY130 PDK documentation
    variable device_ratings {
        {nfet_g5v0d10v5 10.5 5.5}
        {pfet_g5v0d10v5 10.5 5.5}
        {nfet_01v8 1.95 1.95}
        {pfet_01v8 1.95 1.95}
    }

    # A port label further than this from every edge of its cell is inside it (um)
    variable edge_reach 5.0

    # Sources of the command benches, which simulate no netlist
    variable command_sources {
        rtl "sequencer RTL and gate netlist"
        model "model"
        flow "routed sequencer, OpenROAD"
    }
}

# Read and write whole files
proc datasheet::read_text {path {hint ""}} {
    if {![file isfile $path]} {
        if {$hint ne ""} { error "missing $path ($hint)" }
        error "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc datasheet::text_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} { lappend lines $line }
    }
    return $lines
}

# A number that is neither NaN nor infinite
proc datasheet::finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Parse signoff's spec/table.md
proc datasheet::parse_table {text} {
    set lines [text_lines $text]
    if {[lindex $lines 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        error "table.md: unexpected header '[lindex $lines 0]'"
    }
    if {[lindex $lines 1] ne "|---|---|---|---|---|---|---|---|"} {
        error "table.md: no separator under the header"
    }
    set rows {}
    foreach line [lrange $lines 2 end] {
        if {![string match {|*|} $line]} { error "table.md: unreadable line '$line'" }
        set cells {}
        foreach cell [split [string range $line 1 end-1] |] { lappend cells [string trim $cell] }
        if {[llength $cells] != 8} { error "table.md: [llength $cells] cells in '$line'" }
        lassign $cells about limit worst unit where least greatest status
        if {$about eq "" || $limit eq "" || $status eq ""} { error "table.md: empty row, limit or status in '$line'" }
        if {$worst ne "" && ![finite $worst]} { error "table.md: worst '$worst' is no number in '$line'" }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where status $status]
    }
    if {![llength $rows]} { error "table.md: no rows" }
    return $rows
}

# Sense and value of "at most N" or "at least N"
proc datasheet::parse_limit {text} {
    if {[regexp {^at (most|least) (\S+)$} $text -> word value] && [finite $value]} {
        return [list [expr {$word eq "most" ? "max" : "min"}] $value]
    }
    error "unreadable limit '$text'"
}

# Parse signoff's spec/values.csv into row -> list of entries
proc datasheet::parse_values {text} {
    set lines [text_lines $text]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values.csv: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { error "values.csv: [llength $fields] fields in '$line'" }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || ![finite $value]} {
            error "values.csv: unreadable line '$line'"
        }
        dict lappend values $row [dict create where $where value $value unit $unit netlist $netlist]
    }
    return $values
}

# Pick the entry nearest its limit
proc datasheet::worst_entry {entries sense} {
    if {$sense ni {max min}} { error "unknown sense '$sense'" }
    if {![llength $entries]} { error "no values to pick a worst from" }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [dict get $entry value]
        set held [dict get $worst value]
        if {($sense eq "max" && $value > $held) || ($sense eq "min" && $value < $held)} {
            set worst $entry
        }
    }
    return $worst
}

# Distance from the worst value to the limit, positive when met
proc datasheet::margin {sense limit worst} {
    switch -- $sense {
        max { return [expr {double($limit) - $worst}] }
        min { return [expr {double($worst) - $limit}] }
        default { error "unknown sense '$sense'" }
    }
}

proc datasheet::number {value} {
    if {$value == 0} { return 0 }
    if {abs($value) >= 1e4} { return [format %.0f $value] }
    return [format %.4g $value]
}

proc datasheet::margin_text {sense limit worst unit} {
    set distance [margin $sense $limit $worst]
    set text [number $distance]
    if {$unit ne ""} { append text " $unit" }
    if {$limit != 0} { append text [format " (%.0f %%)" [expr {100.0 * $distance / abs($limit)}]] }
    return $text
}

# Mean, sample sigma and worst of mismatch entries
proc datasheet::mismatch_stats {entries sense} {
    set count [llength $entries]
    if {$count < 2} { error "$count mismatch samples, too few for a sigma" }
    set sum 0.0
    foreach entry $entries { set sum [expr {$sum + [dict get $entry value]}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach entry $entries { set squares [expr {$squares + ([dict get $entry value] - $mean)**2}] }
    set worst [worst_entry $entries $sense]
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        worst [dict get $worst value] where [dict get $worst where]]
}

# One kind of [[block]] of a configuration and its includes
proc datasheet::config_blocks {path kind} {
    set blocks {}
    set block ""
    set fields {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> name]} {
            if {$block eq $kind} { lappend blocks $fields }
            set block $name
            set fields [dict create]
            continue
        }
        if {$block eq "" && [regexp {^include\s*=\s*"(.*)"$} $line -> included]} {
            set blocks [concat $blocks [config_blocks $included $kind]]
            continue
        }
        if {$block ne $kind} { continue }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: unreadable line '$line' in a $kind block"
        }
        regexp {^"(.*)"$} $value -> value
        dict set fields $key $value
    }
    if {$block eq $kind} { lappend blocks $fields }
    return $blocks
}

# The [[spec]] rows of a configuration and its includes
proc datasheet::config_rows {path} {
    set rows [config_blocks $path spec]
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "$path: a spec row has no $key" }
        }
    }
    return $rows
}

# An inline TOML table of numbers, such as {vhv = 9.5}
proc datasheet::inline_table {text} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner]} { error "'$text' is no inline table" }
    set table [dict create]
    foreach pair [split $inner ,] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $pair -> key value] || ![finite $value]} {
            error "unreadable entry '[string trim $pair]' in '$text'"
        }
        dict set table $key $value
    }
    return $table
}

# The [[corner]] blocks of a configuration, with VHV from their params
proc datasheet::config_corners {path} {
    variable corners
    set found {}
    foreach block [config_blocks $path corner] {
        foreach key {name process vdd temp params} {
            if {![dict exists $block $key]} { error "$path: a corner has no $key" }
        }
        set params [inline_table [dict get $block params]]
        if {![dict exists $params vhv]} { error "$path: corner [dict get $block name] sets no vhv" }
        foreach key {vdd temp} {
            if {![finite [dict get $block $key]]} { error "$path: corner [dict get $block name] has $key '[dict get $block $key]'" }
        }
        set corner [dict create name [dict get $block name] process [dict get $block process] \
            vdd [dict get $block vdd] vhv [dict get $params vhv] temp [dict get $block temp] res nominal cap nominal]
        foreach key {res cap} {
            if {[dict exists $block $key]} { dict set corner $key [dict get $block $key] }
        }
        lappend found $corner
    }
    foreach name $corners {
        if {$name ni [lmap corner $found {dict get $corner name}]} { error "$path: no corner $name" }
    }
    return $found
}

# Reason of the first signoff/pending line whose key matches
proc datasheet::pending_reason {key text} {
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+(\S.*)$} [string trim $line] -> pattern reason] && [string match $pattern $key]} {
            return [string trim $reason]
        }
    }
    return ""
}

# One "name = number" figure of a run log
proc datasheet::log_figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} { lappend found $value }
    }
    if {![llength $found]} { error "no figure $name in the log" }
    if {[llength [lsort -unique $found]] > 1} { error "figure $name printed with different values" }
    set value [lindex $found 0]
    if {![finite $value]} { error "figure $name is no number: '$value'" }
    return $value
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc datasheet::read_columns {text names} {
    set lines [text_lines $text]
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    if {$header ne [string tolower $names]} { error "wrdata: columns '$header', expected '$names'" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} { error "wrdata: [llength $fields] columns in '$line'" }
        foreach field $fields {
            if {![finite $field]} { error "wrdata: '$field' is no number in '$line'" }
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} { error "wrdata: fewer than two rows" }
    return $rows
}

# Linear interpolation of column 1 at time t
proc datasheet::interpolate {rows t} {
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$t < [lindex $rows $low 0] || $t > [lindex $rows $high 0]} { error "time $t lies outside the data" }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $t} { set low $middle } else { set high $middle }
    }
    lassign [lindex $rows $low] t0 v0
    lassign [lindex $rows $high] t1 v1
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples around an edge, against the level a short time before it
proc datasheet::edge_window {rows edge before after early} {
    set base [interpolate $rows [expr {$edge - $early}]]
    set window {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $edge - $before || $t > $edge + $after} { continue }
        lappend window [list [expr {$t - $edge}] [expr {[lindex $row 1] - $base}]]
    }
    if {[llength $window] < 2} { error "no samples around the edge at $edge s" }
    return $window
}

# The model's off-isolation spectrum, one block a corner
proc datasheet::parse_spectrum {text} {
    variable corners
    set spectra [dict create]
    set corner ""
    set placeholder 0
    foreach line [text_lines $text] {
        if {[regexp {^#\s*corner\s+(\S+)$} $line -> corner]} {
            if {[dict exists $spectra $corner]} { error "spectrum: corner $corner appears twice" }
            dict set spectra $corner {}
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {[regexp -nocase {^#\s*placeholder} $line]} { set placeholder 1 }
            continue
        }
        if {$corner eq ""} { error "spectrum: data before the first corner line: '$line'" }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![finite [lindex $fields 0]] || ![finite [lindex $fields 1]]} {
            error "spectrum: unreadable line '$line'"
        }
        set points [dict get $spectra $corner]
        if {[llength $points] && [lindex $fields 0] <= [lindex $points end 0]} {
            error "spectrum: frequencies of corner $corner do not rise at '$line'"
        }
        dict lappend spectra $corner $fields
    }
    foreach corner $corners {
        if {![dict exists $spectra $corner]} { error "spectrum: no block for corner $corner" }
        set points [dict get $spectra $corner]
        if {[llength $points] < 2 || [lindex $points 0 0] > 0.5e6 * 1.01 || [lindex $points end 0] < 20e6 * 0.99} {
            error "spectrum: corner $corner does not span 0.5 to 20 MHz"
        }
    }
    return [dict create spectra $spectra placeholder $placeholder]
}

proc datasheet::read_spectrum {path} {
    if {![file isfile $path]} {
        error "no off-isolation spectrum at $path: it is the model's long record, written by make records"
    }
    return [parse_spectrum [read_text $path]]
}

# Replace what stands between two marker lines
proc datasheet::replace_between {text begin end body} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < 0 || $last < $first} { error "markers '$begin' and '$end' not found in order" }
    if {[string first $begin $text [expr {$first + 1}]] >= 0 || [string first $end $text [expr {$last + 1}]] >= 0} {
        error "a marker appears twice"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    return "$head\n\n[string trim $body \n]\n\n[string range $text $last end]"
}

# Netlist of a run folder: what is extracted and what is schematic
proc datasheet::netlist_label {folder} {
    set cells [read_text [file join $folder cells.spice] "no netlist of the run"]
    set deck [read_text [file join $folder run.sp] "no deck of the run"]
    set parts {}
    if {[regexp -line {^\* bhira_core, extracted by Magic$} $cells]} {
        lappend parts "extracted core"
    } elseif {[regexp -line {^\.subckt bhira_core\s} "$cells\n$deck"]} {
        lappend parts "schematic core"
    }
    if {[regexp -line {^\* bhira_bias, extracted} $cells]} {
        lappend parts "extracted bias"
    } elseif {[regexp -line {^\.subckt bhira_bias\s} "$cells\n$deck"]} {
        lappend parts "schematic bias"
    }

    # The bias's own bench holds no core
    if {![llength $parts]} { error "$folder: the run holds neither bhira_core nor bhira_bias" }
    if {[string first sky130_fd_sc_hd__dfrtp $cells] >= 0} {
        lappend parts "transistor-level sequencer"
    } elseif {[regexp {d_cosim} $deck]} {
        lappend parts "co-simulated sequencer"
    }
    return [join $parts ", "]
}

# Folder of one value of values.csv ("fast temp=70" runs in fast_temp_70)
proc datasheet::run_folder {spec bench where} {
    return [file join $spec $bench [regsub -all {[ =]} $where _]]
}

# Source of a row's figures
proc datasheet::row_source {spec bench entries} {
    variable command_sources
    if {[dict exists $command_sources $bench]} { return [dict get $command_sources $bench] }
    set sources {}
    foreach entry $entries {
        set label [netlist_label [run_folder $spec $bench [dict get $entry where]]]
        if {$label ni $sources} { lappend sources $label }
    }
    if {![llength $sources]} { error "no run of bench $bench to name the source of" }
    return [join $sources "; "]
}

proc datasheet::row_label {name about unit count} {
    variable labels
    if {[dict exists $labels $name]} {
        set label [dict get $labels $name]
        if {[string first %d $label] >= 0} { set label [format $label $count] }
    } else {
        set label $about
    }
    if {$unit ne ""} { append label " ($unit)" }
    return $label
}

# Join a run's table, values and report into one record a row
proc datasheet::row_results {folder config_path pending_text} {
    variable order
    variable command_sources
    set name [file tail $folder]
    set spec [file join $folder spec]
    set table [parse_table [read_text [file join $spec table.md] "run make test first"]]
    set values [parse_values [read_text [file join $spec values.csv] "run make test first"]]
    set report [json::json2dict [read_text [file join $folder report.json] "run make test first"]]
    set items [dict create]
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] { dict set items [dict get $item name] $item }
    }
    set rows [dict create]
    foreach row [config_rows $config_path] {
        if {[dict exists $row about]} { dict set rows [dict get $row about] $row }
    }

    set results {}
    foreach line $table {
        set about [dict get $line about]
        if {![dict exists $rows $about]} { error "$spec/table.md: row '$about' is in no spec row of $config_path" }
        set row [dict get $rows $about]
        set row_name [dict get $row name]
        set bench [lindex [split [dict get $row figure] .] 0]
        lassign [parse_limit [dict get $line limit]] sense limit
        set status [dict get $line status]
        set unit [dict get $line unit]
        set entries [expr {[dict exists $values $row_name] ? [dict get $values $row_name] : {}}]
        set result [dict create name $row_name bench $bench sense $sense limit $limit unit $unit \
            limit_text [dict get $line limit] stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}] \
            label [row_label $row_name $about $unit [llength $entries]] measured 0]
        if {$status eq "not measured"} {
            set reason ""
            if {[dict exists $items $row_name pending]} { set reason [dict get $items $row_name pending] }
            if {$reason eq ""} { set reason [pending_reason "$name:spec:$row_name" $pending_text] }
            if {$reason eq ""} { error "row $row_name is not measured and signoff/pending gives no reason" }
            dict set result reason $reason
            dict set result status "not measured"
            dict set result source [expr {[dict exists $command_sources $bench] ? [dict get $command_sources $bench] : ""}]
        } else {
            if {![llength $entries]} { error "row $row_name is '$status' but values.csv holds no value of it" }
            set worst [worst_entry $entries $sense]
            dict set result measured 1
            dict set result entries $entries
            dict set result worst [dict get $worst value]
            dict set result where [dict get $worst where]
            dict set result status [expr {[string match met* $status] ? "met" : $status}]
            dict set result source [row_source $spec $bench $entries]
        }
        lappend results $result
    }

    # Sort into the order of the tables
    set sorted {}
    foreach row_name $order {
        foreach result $results { if {[dict get $result name] eq $row_name} { lappend sorted $result } }
    }
    foreach result $results { if {[dict get $result name] ni $order} { lappend sorted $result } }
    return $sorted
}

# Commit and state of the checkout that holds a folder
proc datasheet::checkout {folder} {
    if {[catch {exec -ignorestderr git -C $folder rev-parse --show-toplevel} top]} {
        error "cannot name the commit of $folder: $top"
    }
    set commit [exec -ignorestderr git -C $top rev-parse --short HEAD]
    set time [exec -ignorestderr git -C $top log -1 --format=%ct HEAD]
    set status [exec -ignorestderr git -C $top --no-optional-locks status --porcelain]
    return [dict create top $top commit $commit time $time clean [expr {[string trim $status] eq ""}]]
}

proc datasheet::utc {seconds} {
    return [clock format $seconds -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# Words that name a run by its commit and date
proc datasheet::run_words {checkout seconds {place ""}} {
    set commit [dict get $checkout commit]
    set made "made [utc $seconds]"
    if {$place ne ""} { append made " in $place" }
    if {$seconds < [dict get $checkout time]} {
        return "$made on a commit before $commit"
    }
    set state [expr {[dict get $checkout clean] ? "was clean" : "had uncommitted changes"}]
    return "$made on commit $commit, whose tree $state"
}

# Inputs recorded in report.json that differ from the checkout
proc datasheet::changed_inputs {top inputs} {
    set changed {}
    dict for {path digest} $inputs {
        set file [file join $top $path]
        if {![file isfile $file] || [lindex [exec sha256sum $file] 0] ne $digest} { lappend changed $path }
    }
    return $changed
}

# Add a tEXt note after the PNG header
proc datasheet::png_note {path text} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        error "$path is no PNG"
    }
    set body "Comment\x00[encoding convertto iso8859-1 $text]"
    set chunk [binary format I [string length $body]]tEXt$body
    append chunk [binary format I [zlib crc32 tEXt$body]]
    set handle [open $path wb]
    puts -nonewline $handle "[string range $data 0 32]$chunk[string range $data 33 end]"
    close $handle
}

# Markdown table from a header and rows
proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return [join $lines \n]
}

# Rows between two times, with time shifted and scaled
proc datasheet::slice {rows from to origin scale} {
    set kept {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t < $from || $t > $to} { continue }
        lappend kept [lreplace $row 0 0 [expr {($t - $origin) * $scale}]]
    }
    if {[llength $kept] < 2} { error "no samples between $from and $to s" }
    return $kept
}

proc datasheet::write_rows {path rows} {
    set lines {}
    foreach row $rows { lappend lines [join [lmap field $row {format %.6g $field}] " "] }
    write_text $path "[join $lines \n]\n"
}

# Conditions of a run from the first lines of its deck
proc datasheet::run_conditions {folder} {
    set deck [read_text [file join $folder run.sp] "no deck of the run"]
    if {![regexp -line {^\* run at (.+)$} $deck -> conditions]} { error "$folder/run.sp names no corner" }
    if {[regexp -line {^\.param vhv=(\S+)$} $deck -> vhv]} { append conditions ", VHV $vhv V" }
    return $conditions
}

# The crossings table of the design review, section Crossings
proc datasheet::review_crossings {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines Crossings]
    if {$start < 0 || ![string match ---* [lindex $lines [expr {$start + 1}]]]} {
        error "the design review has no section Crossings"
    }
    set rows {}
    set row {}
    set open 0
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {[regexp {^\s+\* - (.+)$} $line -> cell]} {
            if {[llength $row]} { lappend rows $row }
            set row [list [string trim $cell]]
            set open 1
        } elseif {$open && [regexp {^\s+- (.+)$} $line -> cell]} {
            lappend row [string trim $cell]
        } elseif {$open && [string trim $line] ne "" && ![string match " *" $line]} {
            break
        }
    }
    if {[llength $row]} { lappend rows $row }
    if {[lindex $rows 0] ne {bench {worst at the crossings} where}} { error "the crossings table of the design review has an unexpected header" }
    set rows [lrange $rows 1 end]
    if {![llength $rows]} { error "the crossings table of the design review is empty" }
    foreach row $rows {
        if {[llength $row] != 3} { error "the crossings table of the design review has a row of [llength $row] cells" }
    }
    return $rows
}

# The mismatch table of the README, section Mismatch and crossings
proc datasheet::readme_mismatch {text} {
    set start [string first "## Mismatch and crossings" $text]
    if {$start < 0} { error "the README has no section Mismatch and crossings" }
    set rows {}
    set seen 0
    foreach line [split [string range $text $start end] \n] {
        if {[string match |* $line]} {
            set seen 1
            set cells [lmap cell [split [string range [string trim $line] 1 end-1] |] {string trim $cell}]
            if {[llength $cells] != 5} { error "the README's mismatch table has a row of [llength $cells] cells" }
            lappend rows $cells
        } elseif {$seen} {
            break
        }
    }
    if {[lindex $rows 0] ne {figure mean sigma worst limit}} { error "the README's mismatch table has an unexpected header" }
    set rows [lrange $rows 2 end]
    if {![llength $rows]} { error "the README's mismatch table is empty" }
    return $rows
}

# Mismatch record of make mismatch, or the README's copy of it
proc datasheet::mismatch_record {folder config_path readme_text} {
    set path [file join $folder spec values.csv]
    if {![file isfile $path]} {
        return [dict create present 0 folder $folder rows [readme_mismatch $readme_text]]
    }
    set values [parse_values [read_text $path]]
    set rows {}
    set sources {}
    foreach row [config_rows $config_path] {
        if {![dict exists $row samples] || ![dict exists $values [dict get $row name]]} { continue }
        set sense [expr {[dict exists $row max] ? "max" : "min"}]
        set entries [dict get $values [dict get $row name]]
        set stats [mismatch_stats $entries $sense]
        set bench [lindex [split [dict get $row figure] .] 0]
        set label [row_label [dict get $row name] [dict get $row about] [dict get $row unit] [dict get $stats count]]
        lappend rows [list $label [dict get $stats count] [number [dict get $stats mean]] \
            [number [dict get $stats sigma]] "[number [dict get $stats worst]] ([dict get $stats where])" \
            "at [expr {$sense eq "max" ? "most" : "least"}] [dict get $row $sense]"]
        set source [row_source [file join $folder spec] $bench $entries]
        if {$source ni $sources} { lappend sources $source }
    }
    if {![llength $rows]} { error "$path holds no mismatch row" }
    return [dict create present 1 rows $rows date [file mtime $path] source [join $sources "; "]]
}

# Crossing record of make crossings, or the design review's copy of it
proc datasheet::crossing_record {folder config_path review_text} {
    set spec [file join $folder spec]
    set path [file join $spec values.csv]
    if {![file isfile $path]} {
        return [dict create present 0 folder $folder rows [review_crossings $review_text]]
    }
    set values [parse_values [read_text $path]]
    set rows {}
    set held 1
    foreach row [config_rows $config_path] {
        lassign [split [dict get $row figure] .] bench figure
        if {[dict exists $row samples] || [dict exists $row stretch] || ![file isdirectory [file join $spec $bench]]} { continue }
        set name [dict get $row name]
        if {[dict exists $values $name]} {
            set entries [dict get $values $name]
        } else {
            # Own rows of the main configuration are not in the crossing table, so read their logs
            set entries {}
            foreach run [lsort [glob -type d [file join $spec $bench *]]] {
                set value [log_figure [read_text [file join $run run.log]] $figure]
                lappend entries [dict create where [file tail $run] value $value]
            }
        }
        set sense [expr {[dict exists $row max] ? "max" : "min"}]
        set worst [worst_entry $entries $sense]
        set run [run_folder $spec $bench [dict get $worst where]]
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
        set limit [dict get $row $sense]
        if {[margin $sense $limit [dict get $worst value]] < 0} { set held 0 }
        lappend rows [list [row_label $name [dict get $row about] $unit 0] [number [dict get $worst value]] \
            [run_conditions $run] "at [expr {$sense eq "max" ? "most" : "least"}] [number $limit]" \
            [margin_text $sense $limit [dict get $worst value] $unit] [row_source $spec $bench $entries]]
    }
    if {![llength $rows]} { error "$path holds no crossing row" }
    return [dict create present 1 rows $rows held $held date [file mtime $path]]
}

# Corner definitions, one row a corner
proc datasheet::corner_rows {corners} {
    return [lmap corner $corners {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner vhv] \
            [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
    }]
}

# Least, typical and greatest of a corner value
proc datasheet::corner_span {corners key} {
    set values [lmap corner $corners {dict get $corner $key}]
    set typical ""
    foreach corner $corners { if {[dict get $corner name] eq "tt"} { set typical [dict get $corner $key] } }
    if {$typical eq ""} { error "no tt corner to take the typical $key from" }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] $typical [lindex $sorted end]]
}

# Operating conditions: supplies and temperature from the corners
proc datasheet::operating_rows {corners} {
    return [list \
        [list "VHV supply" {*}[corner_span $corners vhv] V] \
        [list "VDD supply" {*}[corner_span $corners vdd] V] \
        [list "temperature" {*}[corner_span $corners temp] C] \
        [list "signal at XDCR and BUS" 0.5 "2.5 (bus idle)" 4.5 V] \
        [list "CLK frequency" "" 50 "" MHz]]
}

# Rating of one kit device
proc datasheet::device_rating {device column} {
    variable device_ratings
    foreach rating $device_ratings {
        lassign $rating name drain gate
        if {$name eq $device} { return [expr {$column eq "drain" ? $drain : $gate}] }
    }
    error "no rating of $device"
}

# Kit ratings, and the pin ratings that follow from the devices on each pin
proc datasheet::rating_rows {} {
    variable device_ratings
    set devices [lmap rating $device_ratings {
        lassign $rating name drain gate
        list $name "$drain V" "$gate V"
    }]
    set high [device_rating nfet_g5v0d10v5 drain]
    set gate [device_rating nfet_g5v0d10v5 gate]
    set low [device_rating nfet_01v8 drain]
    set pins [list \
        [list "VHV to VSS" "$high V" "Drain to source rating of the nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, which carry all of VHV between the pulse mirrors and the legs."] \
        [list "VDD to VSS" "$low V" "Rating of the nfet_01v8 and pfet_01v8 devices of the sequencer, the pin buffers and the bias reference."] \
        [list "CLK, RST_N, SEL, MODE" "VSS to $low V" "Gate rating of the 1.8 V kit cells that take these pins."] \
        [list "XDCR, BUS" "VSS to VHV, at most $high V" "Each pin is the drain of one switch nfet_g5v0d10v5, whose source and body is the island CS, so the $high V drain rating holds against the island. The island follows the pins while the switch is on, and its p-well over deep n-well on VHV must never be forward-biased, so a pin must stay below VHV. It must stay above VSS to keep the island and its driver off forward bias against the substrate. The clamp holds the switch gate within its $gate V gate rating (vgs row)."]]
    return [list $devices $pins]
}

# Column of a result at one corner, the worst where a corner has several values
proc datasheet::corner_cell {result corner} {
    set entries {}
    foreach entry [dict get $result entries] {
        if {[lindex [dict get $entry where] 0] eq $corner} { lappend entries $entry }
    }
    if {[llength $entries] == 1} { return [number [dict get [lindex $entries 0] value]] }
    if {[llength $entries] > 1} { return "[number [dict get [worst_entry $entries [dict get $result sense]] value]] worst" }
    return ""
}

# Named figures of a bench's run log at each corner
proc datasheet::run_figures {spec bench corners names} {
    set figures [dict create]
    foreach corner $corners {
        set log [read_text [file join [run_folder $spec $bench $corner] run.log] "no run of $bench at $corner"]
        foreach name $names {
            if {[catch {log_figure $log $name} value]} { error "$spec/$bench/$corner/run.log: $value" }
            dict set figures $corner $name $value
        }
    }
    return $figures
}

# Worst of one figure over the corners, as value and corner
proc datasheet::worst_figure {figures name sense} {
    set entries [lmap corner [dict keys $figures] {dict create where $corner value [dict get $figures $corner $name]}]
    set worst [worst_entry $entries $sense]
    return [list [dict get $worst value] [dict get $worst where]]
}

# Charge of each select edge of a glitch log, edge -> pC
proc datasheet::edge_charges {text} {
    set charges [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+)_pc = } [string trim $line] -> edge]} {
            dict set charges $edge [log_figure $text ${edge}_pc]
        }
    }
    if {![dict size $charges]} { error "no charge figure *_pc in the log" }
    return $charges
}

# Largest edge charge over the corners
proc datasheet::worst_charge {charges} {
    set worst {}
    dict for {corner edges} $charges {
        dict for {edge value} $edges {
            if {![llength $worst] || $value > [dict get $worst value]} {
                set worst [dict create value $value edge $edge corner $corner]
            }
        }
    }
    if {![llength $worst]} { error "no edge charge to pick a worst from" }
    return $worst
}

proc datasheet::edge_words {edge} {
    if {![regexp {^(on|off)_(.+)$} $edge -> direction rest]} { error "unknown glitch edge '$edge'" }
    return "[expr {$direction eq "on" ? "turn-on" : "turn-off"}], [string map {_ " "} $rest]"
}

# Droop figures of a hold_on log, with the 10 % crossing or "" when 2 ms did not reach it
proc datasheet::hold_figures {text} {
    set figures [dict create]
    foreach name {droop_500us_pct droop_1ms_pct droop_2ms_pct} { dict set figures $name [log_figure $text $name] }
    set hold ""
    foreach line [split $text \n] {
        if {[regexp {^hold_10pct_us = (\S+)$} [string trim $line] -> value] && [finite $value]} {
            set hold [log_figure $text hold_10pct_us]
            break
        }
    }
    set droop [dict get $figures droop_2ms_pct]
    if {$hold eq "" && $droop >= 10} { error "the droop reaches $droop % by 2 ms, but no hold_10pct_us is printed" }
    if {$hold ne "" && ($hold <= 0 || $hold > 2000.5)} { error "hold_10pct_us = $hold lies outside the 2 ms run" }
    dict set figures hold_10pct_us $hold
    return $figures
}

# Least hold over the corners, or the largest 2 ms droop when no corner reaches 10 %
proc datasheet::hold_summary {figures} {
    set reached {}
    set droops {}
    dict for {corner values} $figures {
        if {[dict get $values hold_10pct_us] ne ""} {
            lappend reached [dict create where $corner value [dict get $values hold_10pct_us]]
        }
        lappend droops [dict create where $corner value [dict get $values droop_2ms_pct]]
    }
    if {![llength $droops]} { error "no hold run to summarise" }
    if {[llength $reached]} {
        set least [worst_entry $reached min]
        return [dict create reached 1 value [dict get $least value] where [dict get $least where]]
    }
    set worst [worst_entry $droops max]
    return [dict create reached 0 value [dict get $worst value] where [dict get $worst where]]
}

# Outline and port labels written by doc/core_pins.py
proc datasheet::parse_pins {text} {
    set pins [dict create ports {}]
    foreach line [text_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            cell - gds {
                if {[llength $fields] != 2} { error "pins: unreadable line '$line'" }
                dict set pins [lindex $fields 0] [lindex $fields 1]
            }
            box {
                if {[llength $fields] != 5} { error "pins: unreadable line '$line'" }
                foreach field [lrange $fields 1 end] { if {![finite $field]} { error "pins: '$field' is no number in '$line'" } }
                lassign [lrange $fields 1 end] x0 y0 x1 y1
                if {$x1 <= $x0 || $y1 <= $y0} { error "pins: empty box '$line'" }
                dict set pins box [lrange $fields 1 end]
            }
            port {
                if {[llength $fields] != 5 || ![finite [lindex $fields 2]] || ![finite [lindex $fields 3]]} {
                    error "pins: unreadable line '$line'"
                }
                dict lappend pins ports [lrange $fields 1 end]
            }
            default { error "pins: unreadable line '$line'" }
        }
    }
    foreach key {cell gds box} { if {![dict exists $pins $key]} { error "pins: no $key line" } }
    if {![llength [dict get $pins ports]]} { error "pins: no port" }
    return $pins
}

# Edge of the cell nearest a label, or inside when none is within reach
proc datasheet::pin_edge {box x y reach} {
    lassign $box x0 y0 x1 y1
    set distances [list west [expr {$x - $x0}] east [expr {$x1 - $x}] south [expr {$y - $y0}] north [expr {$y1 - $y}]]
    set edge ""
    foreach {name distance} $distances {
        if {$distance < -1e-6} { error "label at ($x, $y) lies outside the cell" }
        if {$edge eq "" || $distance < $nearest} {
            set edge $name
            set nearest $distance
        }
    }
    return [expr {$nearest > $reach ? "inside" : $edge}]
}

# Pin table rows, by edge and then along it
proc datasheet::pin_rows {pins} {
    variable edge_reach
    set box [dict get $pins box]
    set rows {}
    foreach port [dict get $pins ports] {
        lassign $port name x y layer
        set edge [pin_edge $box $x $y $edge_reach]
        set along [expr {$edge in {west east inside} ? $y : $x}]
        lappend rows [list [lsearch {west south east north inside} $edge] $along $name $edge \
            [format %.2f [expr {$x - [lindex $box 0]}]] [format %.2f [expr {$y - [lindex $box 1]}]] $layer]
    }
    set rows [lsort -real -index 1 $rows]
    set rows [lsort -integer -index 0 $rows]
    return [lmap row $rows {lrange $row 2 end}]
}

proc datasheet::read_pins {folder cell} {
    set path [file join $folder ${cell}_pins.txt]
    set pins [parse_pins [read_text $path "make datasheet writes it with doc/core_pins.py"]]
    if {[dict get $pins cell] ne $cell} { error "$path describes [dict get $pins cell], not $cell" }
    lassign [dict get $pins box] x0 y0 x1 y1
    dict set pins width [expr {$x1 - $x0}]
    dict set pins height [expr {$y1 - $y0}]
    dict set pins path $path
    dict set pins date [file mtime $path]
    return $pins
}

# Figures beyond the rows, read from the logs of their runs
proc datasheet::characteristics {run plots checkout} {
    variable corners
    set mux_spec [file join $run bhira_mux spec]
    set core_spec [file join $run bhira_core spec]
    set everywhere [lmap corner $corners {dict create where $corner}]
    set rows {}

    # Capacitance of the drawn core
    set figures [run_figures $core_spec core_cap $corners {bus_off_ff xdcr_off_ff on_ff}]
    set source "core_cap runs of signoff/bhira_core.toml ([row_source $core_spec core_cap $everywhere])"
    foreach {name label} {
        bus_off_ff "capacitance at BUS, switch off, XDCR held (fF)"
        xdcr_off_ff "capacitance at XDCR, switch off, BUS held (fF)"
        on_ff "capacitance at BUS and XDCR together, switch on (fF)"
    } {
        lassign [worst_figure $figures $name max] worst where
        lappend rows [list $label [number [dict get $figures tt $name]] [number $worst] $where $source]
    }

    # Turn-off at the slow corner
    set figures [run_figures $mux_spec ton slow toff_ns]
    lappend rows [list "turn-off time, deselect edge to 10 % of the held gate-source voltage (ns)" "slow only" \
        [number [dict get $figures slow toff_ns]] slow \
        "ton run of signoff/bhira_mux.toml ([netlist_label [run_folder $mux_spec ton slow]])"]

    # Charge of the select edges
    set charges [dict create]
    foreach corner $corners {
        set log [read_text [file join [run_folder $mux_spec glitch $corner] run.log] "no run of glitch at $corner"]
        if {[catch {edge_charges $log} edges]} { error "$mux_spec/glitch/$corner/run.log: $edges" }
        dict set charges $corner $edges
    }
    set worst [worst_charge $charges]
    set typical [worst_charge [dict create tt [dict get $charges tt]]]
    lappend rows [list "charge through the element at a select edge, bus idle, largest edge (pC)" \
        "[number [dict get $typical value]] ([edge_words [dict get $typical edge]])" \
        "[number [dict get $worst value]] ([edge_words [dict get $worst edge]])" [dict get $worst corner] \
        "glitch runs of signoff/bhira_mux.toml ([row_source $mux_spec glitch $everywhere])"]

    # VDD current at tt
    set figures [run_figures $mux_spec iq tt {ivdd_off_ua ivdd_on_ua ivdd_static_ua}]
    set source "iq run of signoff/bhira_mux.toml ([netlist_label [run_folder $mux_spec iq tt]])"
    foreach {name label} {
        ivdd_off_ua "VDD current, static mode, switch off (uA)"
        ivdd_on_ua "VDD current, static mode, switch on (uA)"
        ivdd_static_ua "VDD current, static mode, larger of off and on (uA)"
    } {
        lappend rows [list $label [number [dict get $figures tt $name]] "tt only" tt $source]
    }

    # Dynamic hold at 70 C
    set info [plot_runs [file join $plots hold_on] hold_on $checkout]
    set figures [dict create]
    foreach corner $corners {
        set run [dict get $info runs $corner]
        if {[catch {hold_figures [read_text [file join $run run.log]]} values]} { error "$run/run.log: $values" }
        dict set figures $corner $values
    }
    set source "hold_on plot runs of benches/plots/bhira_mux_plots.toml ([dict get $info source])"
    foreach {name label} {
        droop_500us_pct "dynamic-mode gate droop after 500 us at 70 C (%)"
        droop_1ms_pct "dynamic-mode gate droop after 1 ms at 70 C (%)"
        droop_2ms_pct "dynamic-mode gate droop after 2 ms at 70 C (%)"
    } {
        lassign [worst_figure $figures $name max] worst where
        lappend rows [list $label [number [dict get $figures tt $name]] [number $worst] $where $source]
    }
    set hold [hold_summary $figures]
    set typical [dict get $figures tt hold_10pct_us]
    lappend rows [list "dynamic-mode hold at 70 C, to 10 % droop (us)" \
        [expr {$typical eq "" ? "more than 2000" : [number $typical]}] \
        [expr {[dict get $hold reached] ? [number [dict get $hold value]] : "more than 2000"}] \
        [expr {[dict get $hold reached] ? [dict get $hold where] : "every corner"}] $source]
    dict set hold words [dict get $info words]

    return [dict create rows $rows hold $hold]
}

# Options of the command line
proc datasheet::options {arguments} {
    set options [dict create run build/signoff plots build/datasheet/plots work build/datasheet/work \
        spectrum build/model/records/spectrum.dat mismatch build/mismatch crossings build/crossings \
        pins build/datasheet doc doc readme README.md]
    if {[llength $arguments] % 2} { error "usage: tclsh doc/datasheet.tcl ?--[join [dict keys $options] { DIR? ?--}] DIR?" }
    foreach {key value} $arguments {
        set option [string range $key 2 end]
        if {![string match --* $key] || ![dict exists $options $option]} {
            error "unknown option $key (options: --[join [dict keys $options] {, --}])"
        }
        dict set options $option $value
    }
    return $options
}

# One plot run at one corner
proc datasheet::plot_run {base bench corner} {
    set runs [glob -nocomplain -type d [file join $base spec $bench $corner] [file join $base spec $bench ${corner}_temp_*]]
    if {[llength $runs] != 1} { error "no single plot run of $bench at $corner under $base (make datasheet runs them)" }
    return [lindex $runs 0]
}

# Source and run of one plot bench over the corners
proc datasheet::plot_runs {base bench checkout} {
    variable corners
    set runs [dict create]
    set sources {}
    set newest 0
    foreach corner $corners {
        set run [plot_run $base $bench $corner]
        dict set runs $corner $run
        set source [netlist_label $run]
        if {$source ni $sources} { lappend sources $source }
        set newest [expr {max($newest, [file mtime [file join $run run.log]])}]
    }
    return [dict create runs $runs source [join $sources "; "] words [run_words $checkout $newest]]
}

# Draw one PNG with gnuplot and note what made it
proc datasheet::plot {script output strings numbers note} {
    variable generator
    file delete $output
    set assignments [list "output='[string map {' ''} $output]'"]
    dict for {key value} $strings { lappend assignments "$key='[string map {' ''} $value]'" }
    dict for {key value} $numbers { lappend assignments "$key=$value" }
    if {[catch {exec gnuplot -e [join $assignments "; "] $script 2>@stderr} message]} {
        error "gnuplot $script failed: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} { error "gnuplot $script wrote no $output" }
    png_note $output "Generated by $generator (make datasheet) with gnuplot and $script from $note."
    puts "datasheet: wrote $output"
}

proc datasheet::run_caption {bench {conditions ""}} {
    return "Plot run of make datasheet, benches/plots/$bench.sp through benches/plots/bhira_mux_plots.toml at tt, slow and fast$conditions"
}

proc datasheet::row_caption {bench} {
    return "Row run of make test, benches/$bench.sp through signoff/bhira_mux.toml at tt, slow and fast"
}

# Plot data from the plot runs, and the PNGs
proc datasheet::draw_plots {options checkout limits} {
    variable corners
    set base [dict get $options plots]
    set rows_base [file join [dict get $options run] bhira_mux]
    set work [dict get $options work]
    set doc [dict get $options doc]
    file mkdir $work $doc
    set facts [dict create]

    # On-resistance against level
    set info [plot_runs [file join $base corners] ron_levels $checkout]
    set worst [dict create value 0]
    foreach corner $corners {
        set text [read_text [file join [dict get $info runs $corner] ron_levels.dat]]
        set rows [read_columns $text {level static_ohm dynamic_ohm}]
        if {[llength $rows] != 17} { error "ron_levels at $corner: [llength $rows] levels, expected 17" }
        write_rows [file join $work ron_$corner.dat] $rows
        foreach row $rows {
            lassign $row level static dynamic
            foreach mode {static dynamic} value [list $static $dynamic] {
                if {$value > [dict get $worst value]} {
                    set worst [dict create value $value corner $corner mode $mode level $level]
                }
            }
        }
    }
    dict set info worst $worst
    dict set facts ron $info
    plot doc/plots/ron_levels.gp [file join $doc ron_levels.png] [dict create work $work \
        heading "On-resistance against bus level ([dict get $info source]), limit [dict get $limits ron] ohm" \
        caption [run_caption ron_levels] made [dict get $info words]] {} \
        "the plot runs in [file join $base corners]"

    # Element voltage at the edges, from the glitch row's runs
    # The glitch bench's first four edges are static off and on, then dynamic off and on.
    set info [plot_runs $rows_base glitch $checkout]
    set worst [dict create value 0]
    foreach corner $corners {
        set run [dict get $info runs $corner]
        set rows [read_columns [read_text [file join $run glitch.dat]] {time v(xdcr)}]
        set log [read_text [file join $run run.log]]
        foreach {edge seconds} {static_off 4 static_on 10 dynamic_off 16 dynamic_on 20} {
            set window [edge_window $rows [expr {$seconds * 1e-6}] 0.2e-6 2.5e-6 5e-9]
            write_rows [file join $work edges_${corner}_$edge.dat] [lmap sample $window {
                list [expr {[lindex $sample 0] * 1e9}] [expr {[lindex $sample 1] * 1e3}]
            }]
            lassign [split $edge _] mode direction
            set peak [log_figure $log ${direction}_${mode}_mv]
            if {$peak > [dict get $worst value]} { set worst [dict create value $peak corner $corner edge $edge] }
        }
    }
    dict set info worst $worst
    dict set facts edges $info
    plot doc/plots/edges.gp [file join $doc edges.png] [dict create work $work \
        heading "Element voltage at the select edges, bus idle ([dict get $info source])" \
        caption [row_caption glitch] made [dict get $info words]] {} \
        "the glitch runs in [file join $rows_base spec glitch]"

    # Gate-source voltage during a burst, from the vgs row's runs
    set info [plot_runs $rows_base vgs $checkout]
    set worst [dict create value 0]
    foreach corner $corners {
        set run [dict get $info runs $corner]
        set rows [read_columns [read_text [file join $run vgs.dat]] {time vgs v(bus)}]
        set log [read_text [file join $run run.log]]
        foreach {mode select} {static 2e-6 dynamic 14e-6} {
            write_rows [file join $work vgs_${corner}_$mode.dat] \
                [slice $rows [expr {$select - 0.1e-6}] [expr {$select + 2.6e-6}] $select 1e6]
            set peak [log_figure $log g_${mode}_v]
            if {$peak > [dict get $worst value]} { set worst [dict create value $peak corner $corner mode $mode] }
        }
    }
    dict set info worst $worst
    dict set facts vgs $info
    plot doc/plots/vgs_burst.gp [file join $doc vgs_burst.png] [dict create work $work \
        heading "Switch gate-source voltage during a 4 Vpp burst ([dict get $info source])" \
        caption [row_caption vgs] made [dict get $info words]] [dict create limit [dict get $limits vgs]] \
        "the vgs runs in [file join $rows_base spec vgs]"

    # Latch in dynamic off at 70 C
    set info [plot_runs [file join $base hot] hold_off $checkout]
    set figures [dict create]
    foreach corner $corners {
        set run [dict get $info runs $corner]
        set rows [read_columns [read_text [file join $run hold_off.dat]] {time vgs vgbs}]
        write_rows [file join $work hold_$corner.dat] [slice $rows 8e-6 1 10e-6 1e6]
        set log [read_text [file join $run run.log]]
        foreach name {gb_peak_v gb_100us_v gb_200us_v g_100us_v g_burst_v} {
            dict set figures $corner $name [log_figure $log $name]
        }
        set above [regexp -line {^hold_off: GB stays above 1 V$} $log]
        set crossed [regexp -line {^gb_1v_us = } $log]
        if {$above == $crossed} { error "$run/run.log: neither a 1 V crossing of GB nor its absence is printed" }
        dict set figures $corner gb_1v_us [expr {$crossed ? [log_figure $log gb_1v_us] : ""}]
    }
    dict set info figures $figures
    dict set facts hold $info
    plot doc/plots/hold_off.gp [file join $doc hold_off.png] [dict create work $work \
        heading "GB and G in dynamic off at 70 C ([dict get $info source])" \
        caption [run_caption hold_off ", 70 C"] made [dict get $info words]] {} \
        "the plot runs in [file join $base hot]"

    # Off-isolation spectrum of the model
    set path [dict get $options spectrum]
    set spectrum [read_spectrum $path]
    set iso [dict create]
    foreach corner $corners {
        set points [dict get $spectrum spectra $corner]
        write_rows [file join $work spectrum_$corner.dat] [lmap point $points {
            list [expr {[lindex $point 0] / 1e6}] [lindex $point 1]
        }]
        dict set iso $corner [interpolate $points 3.5e6]
        foreach point $points {
            lassign $point frequency value
            if {![info exists lowest] || $value < [lindex $lowest 0]} {
                set lowest [list $value $frequency $corner]
            }
        }
    }
    set placeholder [dict get $spectrum placeholder]
    set caption "Model record $path, from the model bench"
    set words "written [utc [file mtime $path]]"
    if {$placeholder} {
        set caption "Placeholder file $path"
        set words "made up to develop the datasheet, not a result"
    }
    dict set facts spectrum [dict create path $path words $words placeholder $placeholder iso $iso lowest $lowest]
    plot doc/plots/isolation_spectrum.gp [file join $doc isolation_spectrum.png] [dict create work $work \
        heading "Off-isolation spectrum, 4 Vpp on the bus (model)" caption $caption made $words] \
        [dict create limit [dict get $limits isolation] placeholder $placeholder] $path

    return $facts
}

proc datasheet::result_of {results name} {
    foreach result $results { if {[dict get $result name] eq $name} { return $result } }
    error "the run has no row $name"
}

proc datasheet::range_text {values unit} {
    set low [number [tcl::mathfunc::min {*}$values]]
    set high [number [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} { return "$low $unit" }
    return "$low to $high $unit"
}

# Results table of one run
proc datasheet::results_table {results {checks {}}} {
    set rows {}
    foreach result $results {
        if {[dict get $result measured]} {
            set status [dict get $result status]
            if {[dict get $result stretch]} { append status ", stretch" }
            # Commands with no corner of their own are listed at tt by signoff
            set where [dict get $result where]
            switch -- [dict get $result bench] {
                flow { set where "slow and fast Liberty" }
                rtl { set where "no corner" }
            }
            lappend rows [list [dict get $result label] [dict get $result limit_text] [typical_cell $result] \
                [number [dict get $result worst]] $where [margin_text [dict get $result sense] [dict get $result limit] \
                [dict get $result worst] [dict get $result unit]] $status [dict get $result source]]
        } else {
            lappend rows [list [dict get $result label] [dict get $result limit_text] "not measured" "not measured" "" "" \
                "not measured" [dict get $result source]]
        }
    }
    foreach check $checks {
        lassign $check label limit value status
        lappend rows [list $label $limit "" $value "" "" $status "drawn layout"]
    }
    return [markdown_table {figure limit typical worst where margin status source} $rows]
}

# Outline and pin table of a drawn block
proc datasheet::outline_text {pins} {
    variable edge_reach
    set cell [dict get $pins cell]
    set text "The outline of $cell is [number [dict get $pins width]] um wide and [number [dict get $pins height]] um high, as drawn in [dict get $pins gds]. Its ports are the labels below, read from that file by doc/core_pins.py ([utc [dict get $pins date]]). Positions are in um from the lower left corner of the outline, and a label more than [number $edge_reach] um from every edge is marked inside."
    return [list $text [markdown_table {port edge "x (um)" "y (um)" layer} [pin_rows $pins]]]
}

# Typical column of a measured result
proc datasheet::typical_cell {result} {
    if {[dict get $result bench] in {rtl flow}} { return "no corner" }
    set cell [corner_cell $result tt]
    if {$cell eq ""} { return "not run at tt" }
    return $cell
}

# Rows that were not measured, grouped by their reason
proc datasheet::open_rows {results} {
    set groups [dict create]
    foreach result $results {
        if {![dict get $result measured]} { dict lappend groups [dict get $result reason] "`[dict get $result name]`" }
    }
    if {![dict size $groups]} { return "" }
    set lines [list "The rows below were not measured in this run, for the reasons that signoff/pending gives:"]
    lappend lines ""
    dict for {reason names} $groups { lappend lines "- [join $names {, }]: $reason." }
    return [join $lines \n]
}

proc datasheet::markdown {facts} {
    variable generator
    set mux [dict get $facts mux]
    set core [dict get $facts core]
    set plots [dict get $facts plots]
    set results [dict get $mux results]
    set sections {}

    lappend sections "<!-- Generated by $generator (make datasheet) from the make test run in [dict get $facts run] and the plot runs in [dict get $facts plots_folder]. Edit the generator, not this file. -->"
    lappend sections "# bhira-mux datasheet"
    lappend sections "bhira-mux is the element-select switch of a PMUT matrix-probe chip on SKY130. It connects one transducer element (XDCR) to one column bus (BUS) and passes 4 Vpp bipolar transmit pulses around 2.5 V while it is selected. While it is not selected it blocks them. The switch is a back-to-back nfet_g5v0d10v5 pair in an isolated p-well whose body is the floating common source CS. A pulse-triggered floating gate driver sets and resets a latch on that island, and a beta-multiplier reference sets its pulse currents through res_high_po source resistors. A SystemVerilog sequencer turns the select and mode pins into set, reset and hold pulses. The switch, driver and clamps form the drawn core, bhira_core."
    lappend sections "```\n[dict get $facts diagram]\n```"

    # Operation
    set droop [result_of $results droop]
    set hold [dict get $plots hold]
    set figures [dict get $hold figures]
    set corners [dict keys $figures]
    set at_100 [lmap corner $corners {dict get $figures $corner gb_100us_v}]
    # Latch after a dynamic deselect, from the runs of the dynamic_off rows
    set off_spec [file join [dict get $facts run] bhira_mux spec]
    set off_figures [run_figures $off_spec dynamic_off {tt slow fast} {gb_3us_v gb_2ms_v gate_2ms_v}]
    set off_gb_3us [lmap corner {tt slow fast} {dict get $off_figures $corner gb_3us_v}]
    set off_gb_2ms [lmap corner {tt slow fast} {dict get $off_figures $corner gb_2ms_v}]
    set off_g_2ms [expr {1e3 * [tcl::mathfunc::max {*}[lmap corner {tt slow fast} {expr {abs([dict get $off_figures $corner gate_2ms_v])}}]]}]
    set off_mismatch [result_of $results dynamic_off_mismatch]
    if {![dict get $off_mismatch measured]} { error "the run has no value of row dynamic_off_mismatch" }
    set off_count [llength [dict get $off_mismatch entries]]
    set off_lost 0
    foreach entry [dict get $off_mismatch entries] {
        if {[dict get $entry value] < [dict get $off_mismatch limit]} { incr off_lost }
    }
    if {$off_lost} {
        set off_words "After a deselect at slow the burst reached the element at less than 40 dB in $off_lost of the $off_count mismatch samples (row dynamic_off_mismatch, [number [dict get $off_mismatch worst]] dB at worst)."
    } else {
        set off_words "A deselect latched off in each of the $off_count mismatch samples at slow (row dynamic_off_mismatch)."
    }
    set off_source [netlist_label [run_folder $off_spec dynamic_off tt]]
    set at_200 [lmap corner $corners {dict get $figures $corner gb_200us_v}]
    set crossed {}
    set stayed {}
    foreach corner $corners {
        set time [dict get $figures $corner gb_1v_us]
        if {$time eq ""} { lappend stayed $corner } else { lappend crossed "[number $time] us at $corner" }
    }
    if {![llength $stayed]} {
        set crossing "It fell below 1 V after [join $crossed {, }]."
    } elseif {![llength $crossed]} {
        set crossing "It stayed above 1 V for the whole 200 us at every corner."
    } else {
        set crossing "It fell below 1 V after [join $crossed {, }], and stayed above 1 V for the whole 200 us at [join $stayed { and }]."
    }
    set g_rest [expr {1e6 * [tcl::mathfunc::max {*}[lmap corner $corners {expr {abs([dict get $figures $corner g_100us_v])}}]]}]
    set g_burst [tcl::mathfunc::max {*}[lmap corner $corners {dict get $figures $corner g_burst_v}]]
    if {[tcl::mathfunc::max {*}$at_100] <= 1.0} {
        set review "The review of the first cut found the same on the schematic, with GB below 1 V within about 100 us."
    } else {
        set review "The review of the first cut found GB below 1 V within about 100 us on the schematic. On the extracted core GB decays more slowly, which leaves MN1 further on."
    }
    lappend sections "## Operation"
    lappend sections "You select the element by driving SEL high and deselect it by driving SEL low, synchronously to CLK. A rising SEL starts a set pulse of [dict get $facts set_cycles] clock cycles, which charges the switch gate G above CS. A falling SEL starts a reset pulse of [dict get $facts rst_cycles] cycles, which discharges it. At least one idle cycle separates opposite pulses. Every current that a pulse pushes into the floating island is pulled out on the same pulse, so the element sees almost no charge."
    lappend sections "MODE chooses how each state is held."
    lappend sections [markdown_table {state "static mode (MODE = 1)" "dynamic mode (MODE = 0)"} [list \
        [list on "HON pushes about 1.9 uA into the drive node, which returns through the clamp and the on channel to the bus. G keeps the charge of the set pulse behind the peak-hold diode, and MN2 holds GB at CS." \
            "No current flows. G keeps its charge against leakage, and MN2 holds GB at CS. The gate droops at most [number [dict get $droop worst]] % over 200 us at 70 C (droop row below)."] \
        [list off "HOFF pushes about 0.43 uA into GB and pulls the same current from G, so MN1 holds G at CS." \
            "No current flows. The reset pulse empties G early enough to charge GB [range_text $off_gb_3us V] above CS (3 us after the deselect, tt, slow and fast), so MN1 holds G at CS and MN4 holds D at CS, which keeps MN3 off. GB then decays slowly through the leakage of MN2 and MN3: it stood [range_text $off_gb_2ms V] above CS after 2 ms, with G within [number $off_g_2ms] mV of CS (dynamic_off runs of this make test, $off_source). $off_words"]]]
    lappend sections "In both modes the element keeper, nine res_xhigh_po bars of about 4 Mohm in all from BUS to XDCR, holds the off element at the bus level, so a select after any length of off finds the element at the bus (rows off_drift and off_reselect below)."
    lappend sections "The hold currents are those of the push and pull design bench at tt on the schematic driver (design review, section Design benches). HON and HOFF drop the cycle before an opposite pulse."
    lappend sections "The plot run benches/plots/hold_off.sp ([dict get $hold source]) holds the switch off in dynamic mode at 70 C for 200 us. It was [dict get $hold words]. GB stood [range_text $at_100 V] above CS 100 us after the deselect and [range_text $at_200 V] after 200 us. $crossing G stayed within [number $g_rest] uV of CS, and a blocked 4 Vpp burst 200 us after the deselect lifted it at most [number $g_burst] V above CS. $review"
    lappend sections "!\[GB and G in dynamic off at 70 C\](hold_off.png)"

    # Pin timing
    set ton [result_of $results ton]
    set period 20
    lappend sections "## Pin timing"
    lappend sections "The sequencer samples SEL and MODE on each rising edge of CLK, so both must be synchronous to CLK. SET, RST, HON and HOFF are its outputs into the core. They are not pins of the IP, but they set the timing at the switch. The pulse lengths are the parameters SET_CYCLES and RST_CYCLES of rtl/bhira_sequencer.sv."
    lappend sections [markdown_table {signal timing} [list \
        [list CLK "50 MHz ($period ns period)"] \
        [list RST_N "Active low. RST is asserted while RST_N is low, and until the fourth rising edge of CLK after RST_N rises. Its release after power-up is given under Usage rules."] \
        [list "SEL, MODE" "Sampled on the rising edge of CLK."] \
        [list SET "Asserted on the second rising edge after a rising SEL is sampled, for [dict get $facts set_cycles] cycles ([expr {[dict get $facts set_cycles] * $period}] ns)."] \
        [list RST "Asserted on the second rising edge after a falling SEL is sampled, for [dict get $facts rst_cycles] cycles ([expr {[dict get $facts rst_cycles] * $period}] ns)."] \
        [list HON "Hold output. Asserted in static mode while the switch is on, from the end of SET. It drops on the edge after a falling SEL is sampled, one cycle before RST."] \
        [list HOFF "Hold output. Asserted in static mode while the switch is off, from the end of RST. It drops on the edge after a rising SEL is sampled, one cycle before SET."] \
        [list "switch on" "[number [dict get $ton worst]] ns from the SEL edge to 90 % of the held gate-source voltage at the [dict get $ton where] corner (ton row below)."]]]
    lappend sections "HON and HOFF follow a change of MODE on the edge after it is sampled. If SEL returns during the idle cycle, the sequencer goes back to holding only when the last pulse ran its full length. A cut pulse is repeated in full."

    # Ports
    lappend sections "## Ports"
    lappend sections [markdown_table {port direction level function} {
        {XDCR analog "0.5 to 4.5 V" "transducer element"}
        {BUS analog "0.5 to 4.5 V, idle 2.5 V" "column bus"}
        {CLK input "VDD logic" "50 MHz sequencer clock"}
        {RST_N input "VDD logic" "active-low reset"}
        {SEL input "VDD logic, synchronous to CLK" "1 selects the element"}
        {MODE input "VDD logic, synchronous to CLK" "1 static (held by bias current), 0 dynamic (latched)"}
        {VHV supply "9.0 to 10.0 V" "pulse mirrors, deep n-well"}
        {VDD supply "1.62 to 1.98 V" "logic and bias reference"}
        {VSS supply "0 V" ground}
    }]

    # Operating conditions and corners
    set corners [dict get $facts corners]
    lappend sections "## Operating conditions"
    lappend sections "Every figure of this datasheet holds over the conditions below. The supply and temperature limits are those of the corners that every bench runs at."
    lappend sections [markdown_table {parameter least typical greatest unit} [operating_rows $corners]]
    lappend sections "### Corners"
    lappend sections "The corners are read from signoff/bhira_mux.toml, which includes the specification's corners. Each corner sets the process of the transistors, the supplies, the temperature and the corners of the kit's resistors and capacitors. The droop row and the hold runs take each corner to 70 C."
    lappend sections [markdown_table {corner process "VDD (V)" "VHV (V)" "temperature (C)" resistors capacitors} [corner_rows $corners]]

    # Absolute maximum ratings
    lassign [rating_rows] devices pins
    lappend sections "## Absolute maximum ratings"
    lappend sections "The ratings below are derived from the SKY130 kit's device ratings for the devices on each pin. They are not characterised here, and no result of this datasheet covers operation beyond the operating conditions."
    lappend sections [markdown_table {"kit device" "drain to source" "gate to source"} $devices]
    lappend sections [markdown_table {pin rating "derived from"} $pins]

    # Usage rules
    set hold [dict get $facts characteristics hold]
    if {[dict get $hold reached]} {
        set refresh "within [number [dict get $hold value]] us, the least time to a 10 % gate droop at 70 C over the corners (at [dict get $hold where])"
    } else {
        set refresh "within 2 ms. No corner reached a 10 % gate droop at 70 C within the 2 ms of the hold runs, where the largest droop was [number [dict get $hold value]] % (at [dict get $hold where]), so the hold is more than 2 ms"
    }
    set delay [result_of $results deselect_delay]
    if {[dict get $delay measured]} {
        set wait "Wait at least [number [dict get $delay worst]] us from the end of a burst through the switch before you deselect it. This is the worst over the corners (at [dict get $delay where]) of the deselect_delay row below, simulated with the [dict get $delay source]. A shorter delay leaves the element's ringing on it as an offset of more than 1 mV, which the next select puts on the element."
    } else {
        set wait "The least delay from the end of a burst through the switch to its deselect (deselect_delay row) was not measured in this run, because [dict get $delay reason]. Until it is, leave the element's ringing to decay before you deselect."
    }
    lappend sections "## Usage rules"
    lappend sections "Hold RST_N low until VDD and VHV have both been in range for at least 20 us. The bias reference settles within that time (startup row below), and the sequencer then resets every pulse and hold output."
    lappend sections "Select and deselect the switch only while the bus is idle at 2.5 V. Every glitch and charge figure of this datasheet is taken with the bus idle."
    lappend sections $wait
    lappend sections "A switch held on in dynamic mode draws no hold current, so its gate droops. Refresh it $refresh. Static mode holds the gate with the bias current and needs no refresh."

    # Results
    lappend sections "## Results"
    lappend sections "The figures below come from `signoff run signoff/bhira_mux.toml` in `make test`, [dict get $mux words]. [dict get $mux inputs] Its verdict was SIGNOFF [dict get $mux verdict]."
    set schematic [expr {[string first "schematic bias" [join [lmap result $results {dict get $result source}]]] >= 0}]
    lappend sections "The source column names the netlist of each figure, as read from the netlists of its runs. In every bench that holds the core, the core is the Magic extraction of the drawn layout (capacitance only). [expr {$schematic ? "The bias reference and the kit's pin buffers stay schematics" : "The bias reference is extracted from its own drawn layout too. The kit's pin buffers stay schematics"}], which is why signoff reports these rows as met on the schematic. The typical column is the value at tt. The margin is the distance from the worst value to the limit, with its share of the limit. A stretch row gates nothing."
    lappend sections [results_table $results]
    set open [open_rows $results]
    if {$open ne ""} { lappend sections $open }

    # Further characteristics
    set characteristics [dict get $facts characteristics]
    lappend sections "### Further characteristics"
    lappend sections "The figures below are bound by no row. They are read from the run logs of the same `make test` runs as the rows above (bhira_mux and the drawn core), and from the hold_on plot runs of `make datasheet`, [dict get $hold words]. The hold runs select the switch in dynamic mode at 70 C and follow its gate for 2 ms. The BUS capacitance with the switch off is also the drawn core's own row core_bus_cap."
    lappend sections [markdown_table {characteristic typical worst where source} [dict get $characteristics rows]]

    lappend sections "### Drawn core"
    lappend sections "The drawn core is judged alone, with the bias schematic and kit-cell pin drivers around it, by `signoff run signoff/bhira_core.toml` in `make test`, [dict get $core words]. [dict get $core inputs] Its verdict was SIGNOFF [dict get $core verdict]."
    lappend sections [results_table [dict get $core results] [dict get $core checks]]
    lappend sections "!\[Drawn core\](bhira_core.png)"
    lappend sections "The picture is rendered by `make core-png` from build/layout/bhira_core.gds."
    lappend sections {*}[outline_text [dict get $core pins]]

    set bias [dict get $facts bias]
    lappend sections "### Drawn bias"
    lappend sections "The drawn bias reference is judged alone, loaded by the leg gates of two cores, by `signoff run signoff/bhira_bias.toml` in `make test`, [dict get $bias words]. [dict get $bias inputs] Its verdict was SIGNOFF [dict get $bias verdict]."
    lappend sections [results_table [dict get $bias results] [dict get $bias checks]]
    lappend sections {*}[outline_text [dict get $bias pins]]

    # Curves
    set ron [dict get $plots ron]
    set edges [dict get $plots edges]
    set vgs [dict get $plots vgs]
    set spectrum [dict get $plots spectrum]
    lappend sections "### Curves"
    lappend sections "The element voltage at the edges and the gate-source voltage during a burst are the waveforms of the glitch and vgs rows in the `make test` run above. The on-resistance and hold curves come from short plot runs of `make datasheet` at tt, slow and fast, with the core extracted from the drawn layout as in the rows. Their decks are in benches/plots/ and run through their own configuration, benches/plots/bhira_mux_plots.toml, which includes the specification's corners."
    set worst [dict get $ron worst]
    lappend sections "!\[On-resistance against bus level\](ron_levels.png)"
    lappend sections "On-resistance against the bus level in static mode (solid) and dynamic mode (dashed). Each mode is selected with the bus idle at 2.5 V, and the bus is then stepped from 0.5 to 4.5 V in 0.25 V steps of 4 us. The highest is [number [dict get $worst value]] ohm at [number [dict get $worst level]] V in [dict get $worst mode] mode at [dict get $worst corner]. Plot run benches/plots/ron_levels.sp ([dict get $ron source]), [dict get $ron words]."
    set worst [dict get $edges worst]
    lappend sections "!\[Element voltage at the select edges\](edges.png)"
    lappend sections "Element voltage at the four select edges with the bus idle, against its level 5 ns before the edge. The largest excursion is [number [dict get $worst value]] mV ([string map {static_ {static } dynamic_ {dynamic } on turn-on off turn-off} [dict get $worst edge]], [dict get $worst corner]). Waveform of the glitch row's runs, benches/glitch.sp ([dict get $edges source]), [dict get $edges words]."
    set worst [dict get $vgs worst]
    lappend sections "!\[Switch gate-source voltage during a burst\](vgs_burst.png)"
    lappend sections "Switch gate-source voltage while a 4 Vpp burst at 3.5 MHz passes, 200 ns after a static and a dynamic select. The peak is [number [dict get $worst value]] V ([dict get $worst mode] mode, [dict get $worst corner]), over both bursts of each mode in the row's run. Waveform of the vgs row's runs, benches/vgs.sp ([dict get $vgs source]), [dict get $vgs words]."
    lappend sections "!\[Off-isolation spectrum\](isolation_spectrum.png)"
    if {[dict get $spectrum placeholder]} {
        lappend sections "The off-isolation spectrum is the model's long record, which the model bench writes at every corner of `make test` (and `make records` into build/model/records/spectrum.dat). That record did not exist when this datasheet was generated, so the plot was drawn from the made-up placeholder file [dict get $spectrum path] and shows no result. The isolation row above is the figure of the extracted core at 3.5 MHz."
    } else {
        set iso [dict get $spectrum iso]
        lappend sections "Off-isolation from the bus to the element over 0.5 to 20 MHz, from the model's long record ([dict get $spectrum words], [dict get $spectrum path]). Each point is an 8-cycle 4 Vpp burst, judged by peak-to-peak as in the isolation row. At 3.5 MHz the model gives [range_text [dict values $iso] dB] over the corners, against [number [dict get [result_of $results isolation] worst]] dB worst from the extracted core in the isolation row. The lowest point of the record is [number [lindex [dict get $spectrum lowest] 0]] dB at [number [expr {[lindex [dict get $spectrum lowest] 1] / 1e6}]] MHz ([lindex [dict get $spectrum lowest] 2])."
    }

    # Mismatch and crossings
    set mismatch [dict get $facts mismatch]
    set crossings [dict get $facts crossings]
    lappend sections "## Mismatch and crossings"
    if {[dict get $mismatch present]} {
        lappend sections "`make mismatch` runs 30 fixed seeds of the glitch and static-current benches at tt outside CI (`signoff sim signoff/bhira_mux.toml glitch iq --corner tt --samples 30`). The record below comes from its spec/values.csv of [utc [dict get $mismatch date]], simulated on the [dict get $mismatch source]. The commit it ran on is not recorded. Sigma is the sample standard deviation."
        lappend sections [markdown_table {figure seeds mean sigma worst limit} [dict get $mismatch rows]]
    } else {
        lappend sections "No record of `make mismatch` was present in [dict get $mismatch folder] when this datasheet was generated. The figures below are those that the README records for it (section Mismatch and crossings), 30 fixed seeds at tt on the extracted core."
        lappend sections [markdown_table {figure mean sigma worst limit} [dict get $mismatch rows]]
    }
    if {[dict get $crossings present]} {
        lappend sections "`make crossings` runs the row benches outside CI at the crossings of the specification's ranges (benches/crossings/bhira_mux_crossings.toml). The worst of each row below comes from its spec/values.csv and run logs of [utc [dict get $crossings date]]. The commit it ran on is not recorded. [expr {[dict get $crossings held] ? "Every row held." : "A negative margin marks a row that missed its limit at a crossing."}]"
        lappend sections [markdown_table {figure worst crossing limit margin source} [dict get $crossings rows]]
    } else {
        lappend sections "No record of `make crossings` was present in [dict get $crossings folder] when this datasheet was generated. The figures below are those that the design review records for it (section Crossings), on the extracted core."
        lappend sections [markdown_table {bench "worst at the crossings" where} [dict get $crossings rows]]
    }

    # Porting
    set area [dict get $core area]
    set spans {}
    foreach {name unit} {gate_drive V ron ohm} {
        set result [result_of $results $name]
        if {[dict get $result measured]} {
            dict set spans $name [range_text [lmap entry [dict get $result entries] {dict get $entry value}] $unit]
        } else {
            dict set spans $name "(row $name not measured in this run)"
        }
    }
    lappend sections "## Porting"
    lappend sections "bhira-mux carries the second-generation switch of a tileable 1.75D array module (Tileable ultrasound array modules with multiplexing ASICs, section II.D) from 0.35 um 50 V CMOS to SKY130's 10 V drain-extended devices. The swing is reduced so that the signal plus the gate drive stays within the supply. The source resistors that cut charge injection are kept."
    lappend sections [markdown_table {change "published design" bhira-mux why} [list \
        [list voltage "+/-20 V supplies, 38 Vpp" "VHV 9 to 10 V, 4 Vpp around 2.5 V, gate drive of [dict get $spans gate_drive] at its least while a pulse passes (gate_drive row)" "signal plus gate drive must stay under VHV with 5 V gates"] \
        {"body isolation" "high-voltage DMOS devices" "nfet_g5v0d10v5 in an isolated p-well over deep n-well, body on CS" "back-to-back bodies block either polarity"} \
        {resistor "high-resistance poly" "res_high_po, and res_xhigh_po for the element keeper" "the kit's high-value poly with corner and mismatch models"} \
        [list pitch "327 um x 382 um cell" "drawn core of [format %.0f $area] um2 (see Drawn core)" "10 V devices reach [dict get $spans ron] over the corners with 24 um per device (ron row)"]]]

    return "[join $sections \n\n]\n"
}

# Results table of the README, one column a corner
# Number of a source in the README's legend, added on first use
proc datasheet::source_key {list_name source} {
    upvar 1 $list_name sources
    set index [lsearch -exact $sources $source]
    if {$index < 0} {
        lappend sources $source
        set index [expr {[llength $sources] - 1}]
    }
    return "([expr {$index + 1}])"
}

proc datasheet::readme_table {results spec words} {
    variable corners
    set rows {}
    set sources {}
    foreach result $results {
        if {[dict get $result stretch]} { continue }
        if {![dict get $result measured]} {
            lappend rows [list [dict get $result label] [dict get $result limit_text] "not measured" "" "" "see signoff/pending"]
            continue
        }
        set cells [lmap corner $corners {corner_cell $result $corner}]
        lappend rows [list [dict get $result label] [dict get $result limit_text] {*}$cells [source_key sources [dict get $result source]]]

        # CPU time of the scans, printed by their post script
        if {[dict get $result name] in {scan scan_long}} {
            set cells {}
            foreach corner $corners {
                set cell ""
                foreach entry [dict get $result entries] {
                    if {[dict get $entry where] ne $corner} { continue }
                    set log [file join [run_folder $spec [dict get $result bench] $corner] post.log]
                    set cell [number [log_figure [read_text $log] cpu_s]]
                }
                lappend cells $cell
            }
            set label [expr {[dict get $result name] eq "scan" ? "short scan CPU time (s)" : "long scan CPU time (s)"}]
            lappend rows [list $label "" {*}$cells [source_key sources [dict get $result source]]]
        }
    }
    set stretch {}
    set missed {}
    foreach result $results {
        if {![dict get $result measured]} { continue }
        set worst [dict get [worst_entry [dict get $result entries] [dict get $result sense]] value]
        set met [expr {[margin [dict get $result sense] [dict get $result limit] $worst] >= 0}]
        if {[dict get $result stretch]} {
            lappend stretch "[dict get $result label] [dict get $result limit_text] is [expr {$met ? "met" : "not met"}] ([number $worst] worst)"
        } elseif {!$met} {
            lappend missed "[dict get $result label] [dict get $result limit_text] ([number $worst] worst)"
        }
    }
    set legend {}
    set index 0
    foreach source $sources { lappend legend "([incr index]) $source" }
    set text "Figures of `make test`, $words. Sources: [join $legend {, }].\n\n[markdown_table {figure limit tt slow fast source} $rows]"
    if {[llength $missed]} {
        append text "\n\nRows missed in this run: [join $missed {, }]."
    }
    if {[llength $stretch]} {
        append text "\n\nStretch rows, which gate nothing: [join $stretch {, }]."
    }
    return $text
}

# Rows and checks of a drawn block for the README
proc datasheet::readme_drawn_table {record spec intro} {
    set table [readme_table [dict get $record results] $spec [dict get $record words]]
    set rows {}
    foreach row [dict get $record checks] { lappend rows [lrange $row 0 2] }
    return "$intro [string map {"Figures of `make test`" "Figures of the same `make test`"} $table]\n\n[markdown_table {check limit result} $rows]"
}

# DRC, LVS and area of a drawn block from its report
proc datasheet::drawn_checks {report cell} {
    set rows {}
    foreach {check label limit} {drc "DRC errors" none lvs "LVS against the schematic" match} {
        if {![dict exists $report checks $check items] || ![llength [dict get $report checks $check items]]} {
            error "the report.json of $cell has no $check items"
        }
        foreach item [dict get $report checks $check items] {
            set status [expr {[dict get $item status] eq "pass" ? "met" : "not met ([dict get $item status])"}]
            lappend rows [list "$label, [dict get $item name]" $limit [dict get $item text] $status]
        }
    }
    if {![dict exists $report figures $cell.area_um2]} { error "the report.json of $cell has no $cell.area_um2" }
    set area [dict get $report figures $cell.area_um2]
    if {![finite $area] || $area <= 0} { error "the report.json of $cell gives an area of '$area'" }
    lappend rows [list "area (um2)" "" [number $area] ""]
    return [list $rows $area]
}

# First fenced block of a text
proc datasheet::first_block {text} {
    if {![regexp {```\n(.*?)\n```} $text -> block]} { error "no fenced block" }
    return $block
}

# Named parameter of the sequencer
proc datasheet::rtl_parameter {text name} {
    if {![regexp "parameter\\s+int\\s+$name\\s*=\\s*(\\d+)" $text -> value]} { error "rtl/bhira_sequencer.sv has no parameter $name" }
    return $value
}

proc datasheet::run_record {folder pending checkout} {
    set name [file tail $folder]
    set report_path [file join $folder report.json]
    set report [json::json2dict [read_text $report_path "run make test first"]]
    set results [row_results $folder signoff/$name.toml $pending]
    set inputs [dict get $report inputs]
    set changed [changed_inputs [dict get $checkout top] $inputs]
    if {![llength $changed]} {
        set words "All [dict size $inputs] inputs that its report.json records match that checkout."
    } else {
        set words "[llength $changed] of the [dict size $inputs] inputs that its report.json records differ from that checkout ([join $changed {, }])."
    }
    set place [expr {[dict get $checkout top] eq [file normalize [pwd]] ? "" : [dict get $checkout top]}]
    return [dict create report $report results $results inputs $words verdict [dict get $report verdict] \
        words [run_words $checkout [file mtime $report_path] $place]]
}

proc datasheet::main {arguments} {
    variable generator
    set options [options $arguments]
    set run [dict get $options run]
    foreach name {bhira_mux bhira_core bhira_bias} {
        if {![file isdirectory [file join $run $name]]} { error "no run folder $run/$name: run make test first" }
    }
    set pending [read_text signoff/pending]
    read_spectrum [dict get $options spectrum]

    # Rows of the make test run
    puts "datasheet: reading the make test run in $run"
    set checkout [checkout $run]
    set mux [run_record [file join $run bhira_mux] $pending $checkout]
    set core [run_record [file join $run bhira_core] $pending $checkout]
    set bias [run_record [file join $run bhira_bias] $pending $checkout]
    foreach name {core bias} {
        set cell bhira_$name
        lassign [drawn_checks [dict get [set $name] report] $cell] checks area
        dict set $name checks $checks
        dict set $name area $area
        dict set $name pins [read_pins [dict get $options pins] $cell]
    }
    set corners [config_corners signoff/bhira_mux.toml]

    # Plots from the plot runs
    puts "datasheet: drawing the plots from [dict get $options plots]"
    set results [dict get $mux results]
    set limits [dict create]
    foreach name {ron vgs isolation} { dict set limits $name [dict get [result_of $results $name] limit] }
    set plots [draw_plots $options [checkout .] $limits]

    # Figures beyond the rows
    puts "datasheet: reading the further characteristics"
    set characteristics [characteristics $run [dict get $options plots] [checkout .]]

    # Records run by hand
    puts "datasheet: reading the mismatch and crossing records"
    set readme_path [dict get $options readme]
    set readme [read_text $readme_path]
    set mismatch [mismatch_record [dict get $options mismatch] signoff/bhira_mux.toml $readme]
    set crossings [crossing_record [dict get $options crossings] signoff/bhira_mux.toml [read_text doc/design_review.rst]]

    # Datasheet and the README's table
    set rtl [read_text rtl/bhira_sequencer.sv]
    set facts [dict create run $run plots_folder [dict get $options plots] mux $mux core $core bias $bias plots $plots \
        corners $corners characteristics $characteristics \
        mismatch $mismatch crossings $crossings diagram [first_block $readme] \
        set_cycles [rtl_parameter $rtl SET_CYCLES] rst_cycles [rtl_parameter $rtl RST_CYCLES]]
    set output [file join [dict get $options doc] datasheet.md]
    write_text $output [markdown $facts]
    puts "datasheet: wrote $output"
    set table [readme_table $results [file join $run bhira_mux spec] [dict get $mux words]]
    append table "\n\n[readme_drawn_table $core [file join $run bhira_core spec] \
        {The drawn core alone, in its own configuration (`signoff run signoff/bhira_core.toml`).}]"
    append table "\n\n[readme_drawn_table $bias [file join $run bhira_bias spec] \
        {The drawn bias alone, in its own configuration (`signoff run signoff/bhira_bias.toml`).}]"
    write_text $readme_path [replace_between $readme \
        "<!-- results table: generated by $generator (make datasheet) -->" \
        "<!-- end of the generated results table -->" $table]
    puts "datasheet: rewrote the results table of $readme_path"
}

if {[info exists ::argv0] && [file tail [info script]] eq [file tail $::argv0]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "make datasheet: $message"
        exit 1
    }
}
