#!/usr/bin/env tclsh
# Switch model bench

set started [clock milliseconds]
set root [pwd]
source [file join $root benches/model/measure.tcl]
source [file join $root models/fit.tcl]
source [file join $root benches/records/spectrum.tcl]
source [file join $root benches/records/scanline.tcl]

# Sample windows of the sweep deck, in s
set set_edge {1.5e-6 1.68e-6}
set reset_edge {25.1e-6 25.14e-6}
set droop_window {51e-6 227.9e-6}
set model_name bhira_core_model

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# Fill a deck template and write it to the run folder
proc write_deck {template path substitutions} {
    set handle [open $template]
    set text [read $handle]
    close $handle
    set text [string map $substitutions $text]
    if {[regexp {@[A-Z_]+@} $text placeholder]} { error "$template: $placeholder left unfilled" }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run one deck and fail on any ngspice error
proc simulate {deck} {
    set log [file rootname $deck].log
    puts "model: ngspice [file tail $deck]"
    set status [catch {exec ngspice -b $deck >& $log}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^Error|simulation\(s\) aborted|Timestep too small} $line]} {
            error "[file tail $deck]: $line (see $log)"
        }
    }
    if {$status} { error "[file tail $deck]: ngspice failed (see $log)" }
    return $text
}

# Run the sweep and both off-state runs on the transistors or the model
proc core_runs {dir substitutions name probes gate cs} {
    write_deck benches/model/sweep.sp [file join $dir sweep_$name.sp] [concat $substitutions \
        [list @PROBES@ $probes @WAVES@ [file join $dir sweep_$name.txt]]]
    simulate [file join $dir sweep_$name.sp]
    write_deck benches/model/offstate.sp [file join $dir offstate_$name.sp] [concat $substitutions \
        [list @GATE@ $gate @CS@ $cs @XDCR_RUN@ [file join $dir ac_xdcr_$name.txt] \
            @BUS_RUN@ [file join $dir ac_bus_$name.txt]]]
    set text [simulate [file join $dir offstate_$name.sp]]
    measure::offstate_vgs $text offstate_$name.sp
    return $text
}

if {[catch {
    # Read the corner from signoff
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD
            SIGNOFF_TEMP SIGNOFF_VHV} {
        if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set common [list @ROOT@ $root @HEADER@ $env(SIGNOFF_HEADER) @TEMP@ $env(SIGNOFF_TEMP) \
        @VDD@ $env(SIGNOFF_VDD) @VHV@ $env(SIGNOFF_VHV) @BUFFERS@ [file join $dir buffers.spice]]
    puts "model: corner $corner, $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C, vhv $env(SIGNOFF_VHV) V"

    # Compile the model into the run folder
    set osdi [file join $dir bhira_core.osdi]
    puts "model: openvaf models/bhira_core.va"
    if {[catch {exec openvaf [file join $root models/bhira_core.va] -o $osdi 2>@1} message]
            || ![file exists $osdi]} {
        error "openvaf failed: $message"
    }

    # Copy the kit buffer that drives the pins, from the kit that the header names
    set handle [open $env(SIGNOFF_HEADER)]
    set header [read $handle]
    close $handle
    if {![regexp -line {^\.include (\S+)/libs\.tech/} $header -> kit]} {
        error "the header names no kit"
    }
    set library [file join $kit libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    set handle [open $library]
    set text [read $handle]
    close $handle
    set start [string first "\n.subckt sky130_fd_sc_hd__buf_2 " $text]
    set stop [string first "\n.ends" $text $start]
    if {$start < 0 || $stop < 0} { error "no sky130_fd_sc_hd__buf_2 in $library" }
    set buffer [string range $text [expr {$start + 1}] [expr {$stop + 5}]]
    set handle [open [file join $dir buffers.spice] w]
    puts $handle "* sky130_fd_sc_hd__buf_2, copied from the kit by benches/model/run.tcl"
    puts $handle $buffer
    close $handle

    # Take the element keeper alone from the core's netlist, for both off-state runs
    set handle [open $env(SIGNOFF_NETLIST)]
    set keeper [join [measure::keeper_netlist [read $handle]] \n]
    close $handle
    lappend common @KEEPER@ $keeper

    # Run the sweep and the off-state runs on the transistors
    set transistor [list @PRELOAD@ "" @NETLIST@ ".include $env(SIGNOFF_NETLIST)" \
        @CORE@ "XCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 bhira_core"]
    puts "model: transistor runs"
    set offstate [core_runs $dir [concat $common $transistor] transistor "v(xcore.g) v(xcore.cs)" xcore.g xcore.cs]
    set r_tie [measure::offstate_figure $offstate tie_ohm offstate_transistor.sp]
    set v_limit [measure::offstate_figure $offstate limit_v offstate_transistor.sp]
    set r_keep [measure::offstate_figure $offstate keep_ohm offstate_transistor.sp]

    # Measure the transistor runs
    set waves [measure::read_waves [file join $dir sweep_transistor.txt] {xdcr bus g cs}]
    set samples [measure::sweep $waves]
    set held {}
    foreach sample $samples {
        if {[dict get $sample mode] ne "droop"} { lappend held $sample }
    }
    set set_rate [measure::edge_rate $waves {*}$set_edge]
    set reset_rate [measure::edge_rate $waves {*}$reset_edge]
    lassign $droop_window droop_start droop_stop
    set droop_first [expr {[measure::sample $waves g $droop_start] - [measure::sample $waves cs $droop_start]}]
    set droop_last [expr {[measure::sample $waves g $droop_stop] - [measure::sample $waves cs $droop_stop]}]
    lassign [measure::offstate_points [file join $dir ac_xdcr_transistor.txt] [file join $dir ac_bus_transistor.txt]] \
        points c_tie

    # Fit the model
    set vt 0.8
    set channel [fit::channel $samples $vt]
    set gate [fit::gate $held 2.5]
    set network [fit::island $points [dict get $gate fall]]
    set c_cs [expr {[dict get $network c_cs_total] - $c_tie}]
    if {$c_tie <= 0 || $c_cs < 0} {
        error "CS capacitance [dict get $network c_cs_total] F does not cover the tie capacitor $c_tie F"
    }
    set gate_total [expr {[dict get $network c_gate] + [dict get $network c_couple]
        + [dict get $network c_ov_xdcr] + [dict get $network c_ov_bus]}]
    set tau [fit::droop $droop_first $droop_last [expr {$droop_stop - $droop_start}]]
    set params [dict create beta [dict get $channel beta] theta [dict get $channel theta] vt $vt \
        vgs_clamp [dict get $gate vgs_clamp] tau_droop $tau \
        i_set [expr {$gate_total * $set_rate}] i_reset [expr {$gate_total * $reset_rate}] \
        c_cs $c_cs c_tie $c_tie r_tie $r_tie v_limit $v_limit r_keep $r_keep \
        c_keep [fit::keeper $points $r_keep]]
    foreach key {c_xdcr c_bus c_xdcr_vss c_bus_vss c_gate c_couple c_ov_xdcr c_ov_bus g_latch} {
        dict set params $key [dict get $network $key]
    }

    # Write the parameters and the model card
    set stamp "Generated by benches/model/run.tcl: bhira_core model fitted at $corner\
        ($env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C, vhv $env(SIGNOFF_VHV) V) on the extracted core"
    set handle [open [file join $dir params.txt] w]
    puts $handle "# $stamp"
    foreach key [lsort [dict keys $params]] {
        puts $handle "$key [format %.6g [dict get $params $key]]"
    }
    close $handle
    set card [file join $dir $model_name.spice]
    set handle [open $card w]
    puts $handle "* $stamp"
    puts $handle [fit::model_card $model_name $params]
    close $handle

    # Run the same sweep and off-state runs on the model
    set model [list @PRELOAD@ ".control\npre_osdi $osdi\n.endc" @NETLIST@ ".include $card" \
        @CORE@ "NCORE XDCR BUS SET RST HON HOFF NBIAS VHV VDD 0 $model_name"]
    puts "model: model runs"
    core_runs $dir [concat $common $model] model "ncore#g ncore#cs" ncore#g ncore#cs

    # Compare
    set model_samples [measure::sweep [measure::read_waves [file join $dir sweep_model.txt] {xdcr bus g cs}]]
    foreach sample $samples {
        set match {}
        foreach candidate $model_samples {
            if {[dict get $candidate mode] eq [dict get $sample mode]
                    && [dict get $candidate level] == [dict get $sample level]} {
                set match $candidate
            }
        }
        puts [format "model: %-7s %.1f V  transistors %7.2f ohm at %.3f V, model %7.2f ohm at %.3f V" \
            [dict get $sample mode] [dict get $sample level] [dict get $sample ohm] [dict get $sample vgs] \
            [dict get $match ohm] [dict get $match vgs]]
    }
    lassign [fit::worst_error $model_samples $samples] error_pct error_mode error_level
    puts "model: worst on-resistance error in $error_mode mode at $error_level V"
    set transfer_db [measure::transfer_error_db [file join $dir ac_bus_model.txt] [file join $dir ac_bus_transistor.txt]]

    # Run the off-isolation spectrum on the model
    set fitted [list @PRELOAD@ ".control\npre_osdi $osdi\n.endc" @CARD@ $card @MODEL@ $model_name]
    lassign [spectrum::bus_wave [spectrum::frequencies]] bus_wave windows spectrum_stop
    puts "model: off-isolation spectrum, [llength $windows] bursts"
    write_deck benches/records/spectrum.sp [file join $dir spectrum.sp] [concat $common $fitted \
        [list @PWL@ $bus_wave @STOP@ [format %.4e $spectrum_stop] @WAVES@ [file join $dir spectrum.txt]]]
    set text [simulate [file join $dir spectrum.sp]]
    if {![regexp -line {^spectrum_vgs (\S+) (\S+)\s*$} $text -> static_vgs dynamic_vgs]
            || ![string is double -strict $static_vgs] || ![string is double -strict $dynamic_vgs]} {
        error "spectrum.sp printed no off-state gate voltage"
    }
    if {abs($static_vgs) > 0.5 || abs($dynamic_vgs) > 0.5} {
        error "spectrum.sp: the model is not off at the operating point ($static_vgs V, $dynamic_vgs V)"
    }
    set spectrum_rows [spectrum::isolation [spectrum::read_waves [file join $dir spectrum.txt]] $windows]
    foreach row $spectrum_rows {
        puts [format "model: isolation at %6.3f MHz, static %.2f dB, dynamic %.2f dB" \
            [expr {[lindex $row 0] / 1e6}] [lindex $row 1] [lindex $row 2]]
    }
    lassign [spectrum::least $spectrum_rows 1e6 10e6] iso_min iso_frequency iso_mode
    spectrum::write_record $spectrum_rows [file join $dir spectrum.dat] $corner $stamp

    # Run the scan line on the model with the co-simulated sequencer
    scanline::write_sequencer $root [file join $dir seq_cosim.spice]
    set events [scanline::schedule 16]
    lassign [scanline::pin_waves $events $env(SIGNOFF_VDD)] select_wave mode_wave clock_wave
    lassign [scanline::sources $events] transmits echoes
    set stop [expr {[lindex $events end 1] + 1e-6}]
    puts "model: scan line of [llength $events] events"
    write_deck benches/records/scanline.sp [file join $dir scanline.sp] [concat $common $fitted \
        [list @SEQUENCER@ [file join $dir seq_cosim.spice] @SEL_PWL@ $select_wave @MODE_PWL@ $mode_wave \
            @CLOCK_PWL@ $clock_wave @TRANSMITS@ $transmits @ECHOES@ $echoes @STOP@ [format %.4e $stop] \
            @WAVES@ [file join $dir scanline.txt]]]
    simulate [file join $dir scanline.sp]
    lassign [scanline::judge $events [scanline::read_waves [file join $dir scanline.txt]]] scan_errors scan_lines
    set handle [open [file join $dir scanline_events.txt] w]
    puts $handle "# $stamp"
    puts $handle [join $scan_lines \n]
    close $handle
    foreach line $scan_lines {
        if {[string match "*ERROR" $line]} { puts "model: $line" }
    }
} message]} {
    fail $message
}

# Figures
set femto 1e15
puts [format "ron_error_pct = %.3f" $error_pct]
puts [format "ron_transistor_max_ohm = %.2f" [measure::worst_ohm $samples]]
puts [format "ron_model_max_ohm = %.2f" [measure::worst_ohm $model_samples]]
puts [format "ron_fit_ohm = %.2f" [fit::ron $params [dict get $params vgs_clamp]]]
puts [format "beta_ma_per_v2 = %.4f" [expr {1e3 * [dict get $params beta]}]]
puts [format "theta_per_v = %.4f" [dict get $params theta]]
puts [format "vgs_hold_v = %.4f" [dict get $params vgs_clamp]]
puts [format "vgs_fall_mv_per_v = %.2f" [expr {1e3 * [dict get $gate fall]}]]
puts [format "c_gate_ff = %.2f" [expr {$femto * [dict get $params c_gate]}]]
puts [format "c_couple_ff = %.2f" [expr {$femto * [dict get $params c_couple]}]]
puts [format "c_overlap_ff = %.2f" [expr {$femto * ([dict get $params c_ov_xdcr] + [dict get $params c_ov_bus])}]]
puts [format "g_latch_us = %.2f" [expr {1e6 * [dict get $params g_latch]}]]
puts [format "droop_pct = %.3f" [fit::droop_pct $tau 200e-6]]
puts [format "i_set_ua = %.3f" [expr {1e6 * [dict get $params i_set]}]]
puts [format "i_reset_ua = %.3f" [expr {1e6 * [dict get $params i_reset]}]]
puts [format "c_drain_ff = %.3f" [expr {$femto * [dict get $params c_xdcr]}]]
puts [format "c_bus_ff = %.3f" [expr {$femto * [dict get $params c_bus]}]]
puts [format "c_cs_ff = %.2f" [expr {$femto * [dict get $params c_cs]}]]
puts [format "c_tie_ff = %.2f" [expr {$femto * [dict get $params c_tie]}]]
puts [format "c_drain_vss_ff = %.3f" [expr {$femto * [dict get $params c_xdcr_vss]}]]
puts [format "c_bus_vss_ff = %.3f" [expr {$femto * [dict get $params c_bus_vss]}]]
puts [format "r_tie_kohm = %.1f" [expr {1e-3 * [dict get $params r_tie]}]]
puts [format "v_limit_v = %.3f" [dict get $params v_limit]]
puts [format "r_keep_mohm = %.3f" [expr {1e-6 * [dict get $params r_keep]}]]
puts [format "c_keep_ff = %.3f" [expr {$femto * [dict get $params c_keep]}]]
puts [format "g_follow_us = %.4f" [expr {1e6 * [dict get $network g_follow]}]]
puts [format "offstate_error_db = %.3f" $transfer_db]
puts [format "iso_min_db = %.2f" $iso_min]
puts [format "iso_min_mhz = %.2f" [expr {$iso_frequency / 1e6}]]
puts "scanline_events = [llength $events]"
puts "scanline_errors = $scan_errors"
puts [format "model: bench done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
