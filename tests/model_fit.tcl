# model_fit.tcl cases

source benches/model/measure.tcl
source models/fit.tcl

set cases tests/cases/model_fit

proc close_to {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance * abs($expected)}
}

# Build a sweep waveform with a given on-resistance and gate-source voltage at every level
proc sweep_waves {ohms vgss} {
    set times {0.0}
    set xdcr {2.5}
    set bus {2.5}
    set g {6.0}
    set cs {2.5}
    set k 0
    foreach {mode start} $measure::windows {
        foreach offset $measure::offsets {
            set level [expr {0.5 + $offset / 4.0}]
            set ohm [lindex $ohms $k]
            set vgs [lindex $vgss $k]
            foreach at [list $measure::plus_us $measure::minus_us] sign {1 -1} {
                lappend times [expr {($start + $offset + $at) * 1e-6}]
                lappend xdcr [expr {$level + $sign * $ohm * $measure::test_current}]
                lappend bus $level
                lappend g [expr {$level + $vgs}]
                lappend cs $level
            }
            incr k
        }
    }
    lappend times 250e-6
    lappend xdcr 2.5
    lappend bus 2.5
    lappend g 6.0
    lappend cs 2.5
    dict create time $times xdcr $xdcr bus $bus g $g cs $cs
}

# Waveform reading and edges
set waves {}
set ok [expr {![catch {measure::read_waves $cases/waves.txt {xdcr bus g cs}} waves]
    && [close_to [measure::sample $waves g 1.5e-6] 2.5 1e-12]}]
report "model_fit waveform sample" $ok "got $waves"
set ok [expr {![catch {measure::edge_rate $waves 0.5e-6 2.5e-6} rate] && [close_to $rate 4e6 1e-9]}]
report "model_fit rising edge rate" $ok "got $rate, expected 4e6 V/s"
set ok [expr {![catch {measure::edge_rate $waves 2.5e-6 4e-6} rate] && [close_to $rate 8e6 1e-9]}]
report "model_fit falling edge rate" $ok "got $rate, expected 8e6 V/s"
foreach name {garbled_waves.txt short_waves.txt no_such_waves.txt} {
    report "model_fit $name fails" [catch {measure::read_waves $cases/$name {xdcr bus g cs}}] "no error raised"
}
report "model_fit sample outside the waveform fails" [catch {measure::sample $waves g 5e-6}] "no error raised"
report "model_fit edge without a swing fails" [catch {measure::edge_rate $waves 2.2e-6 2.8e-6}] "no error raised"

# Sweep measurement, each level its own value
set ohms {150 151 152 153 154 160 161 162 163 164 170 171 172 173 174}
set vgss {3.84 3.74 3.65 3.56 3.47 3.83 3.73 3.63 3.53 3.44 3.78 3.68 3.58 3.48 3.38}
set samples [measure::sweep [sweep_waves $ohms $vgss]]
set ok [expr {[llength $samples] == 15}]
foreach sample $samples ohm $ohms vgs $vgss {
    if {$sample eq "" || ![close_to [dict get $sample ohm] $ohm 1e-9]
            || ![close_to [dict get $sample vgs] $vgs 1e-9]} { set ok 0 }
}
report "model_fit sweep levels" $ok "got $samples"
set droop_last [lindex $samples end]
set ok [expr {[dict get $droop_last mode] eq "droop" && [dict get $droop_last level] == 4.5}]
report "model_fit sweep windows and levels" $ok "last sample $droop_last"
foreach order {{150 200} {200 150}} {
    set pair [list [dict create ohm [lindex $order 0]] [dict create ohm [lindex $order 1]]]
    set ok [expr {![catch {measure::worst_ohm $pair} worst] && $worst == 200}]
    report "model_fit worst on-resistance, order $order" $ok "got $worst"
}

# Channel fit
set beta 0.014
set theta 0.8
set channel_samples {}
foreach vgs {3.4 3.5 3.6 3.7 3.8 3.9} {
    set vgst [expr {$vgs - 0.8}]
    lappend channel_samples [dict create vgs $vgs ohm [expr {2 * (1 + $theta * $vgst) / ($beta * $vgst)}]]
}
set ok [expr {![catch {fit::channel $channel_samples 0.8} channel]
    && [close_to [dict get $channel beta] $beta 1e-6] && [close_to [dict get $channel theta] $theta 1e-6]}]
report "model_fit channel known answer" $ok "got $channel"
set ok [expr {![catch {fit::ron $channel 3.7} ohm] && [close_to $ohm 163.5468 1e-5]}]
report "model_fit channel on-resistance" $ok "got $ohm, expected 163.5468 ohm"
set rising {}
foreach vgs {3.4 3.6 3.8} ohm {160 165 170} { lappend rising [dict create vgs $vgs ohm $ohm] }
set ok [expr {![catch {fit::channel $rising 0.8} channel] && [dict get $channel theta] == 0
    && [dict get $channel beta] > 0}]
report "model_fit channel rising with vgs keeps theta at zero" $ok "got $channel"
foreach {name bad} [list \
        "one sample" [lrange $channel_samples 0 0] \
        "missing vgs" [list [dict create ohm 160] [dict create vgs 3.6 ohm 165]] \
        "garbled ohm" [list [dict create vgs 3.5 ohm 16O] [dict create vgs 3.6 ohm 165]]] {
    report "model_fit channel $name fails" [catch {fit::channel $bad 0.8}] "no error raised"
}

# Gate fit
set gate_samples {}
foreach level {0.5 1.5 2.5 3.5 4.5} {
    lappend gate_samples [dict create level $level vgs [expr {3.6 - 0.1 * ($level - 2.5)}]]
}
set ok [expr {![catch {fit::gate $gate_samples 2.5} gate] && [close_to [dict get $gate vgs_clamp] 3.6 1e-9]
    && [close_to [dict get $gate fall] 0.1 1e-9]}]
report "model_fit gate known answer" $ok "got $gate"
report "model_fit gate garbled level fails" \
    [catch {fit::gate [list [dict create level x vgs 3.6] [dict create level 1.5 vgs 3.5]] 2.5}] "no error raised"
report "model_fit gate single level fails" \
    [catch {fit::gate [list [dict create level 2.5 vgs 3.6] [dict create level 2.5 vgs 3.5]] 2.5}] "no error raised"

# Droop fit
set ok [expr {![catch {fit::droop 3.6 3.5 100e-6} tau] && [close_to $tau [expr {100e-6 / log(3.6 / 3.5)}] 1e-12]}]
report "model_fit droop known answer" $ok "got $tau"
set ok [expr {![catch {fit::droop 3.5 3.6 100e-6} tau] && $tau == 1.0}]
report "model_fit gate that rises gets no droop" $ok "got $tau"
set ok [expr {![catch {fit::droop_pct 0.01 200e-6} pct] && [close_to $pct [expr {100 * (1 - exp(-0.02))}] 1e-12]}]
report "model_fit droop percent" $ok "got $pct"
report "model_fit droop garbled fails" [catch {fit::droop 3.6 abc 100e-6}] "no error raised"

# Off-state network of tests/cases/model_fit/network.sp
set expected {c_xdcr 8e-15 c_bus 3e-15 c_cs_total 700e-15 c_ov_xdcr 10e-15 c_ov_bus 12e-15
    c_gate 80e-15 c_couple 10e-15 g_latch 25e-6 c_xdcr_vss 1e-15 c_bus_vss 50e-15 g_tie 1e-6}
set ok [expr {![catch {measure::offstate_points $cases/ac_xdcr.txt $cases/ac_bus.txt} read]}]
if {$ok} {
    lassign $read points c_tie
    set ok [expr {[close_to $c_tie 500e-15 1e-6]
        && ![catch {fit::island $points [expr {10.0 / 112}]} network]}]
    if {$ok} {
        dict for {key value} $expected {
            if {![close_to [dict get $network $key] $value 1e-4]} { set ok 0 }
        }
        if {abs([dict get $network g_follow]) > 1e-10} { set ok 0 }
    }
}
report "model_fit off-state network known answer" $ok "got [expr {[info exists network] ? $network : $read}]"

# Check the lone keeper's currents at 0.5 MHz: 2 Mohm, 6 fF to ground and 2 Mohm, with 2 fF across
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
set w [expr {2 * acos(-1) * 0.5e6}]
set half [cdiv {1 0} [list 0.5e-6 [expr {$w * 6e-15}]]]
set input [cdiv {1 0} [list [expr {2e6 + [lindex $half 0]}] [lindex $half 1]]]
set bridge [list 0 [expr {$w * 2e-15}]]
set keeper_y11 [list [expr {[lindex $input 0] + [lindex $bridge 0]}] [expr {[lindex $input 1] + [lindex $bridge 1]}]]
set through [cdiv [fit::cmul $input $half] {2e6 0}]
set keeper_y21 [list [expr {-[lindex $through 0]}] [expr {-[lindex $through 1] - [lindex $bridge 1]}]]
set first [lindex $points 0]
set ok [expr {[dict exists $first keeper_y11] && [dict get $first frequency] == 0.5e6}]
if {$ok} {
    foreach {key expected_value} [list keeper_y11 $keeper_y11 keeper_y21 $keeper_y21 \
            keeper_y12 $keeper_y21 keeper_y22 $keeper_y11] {
        lassign [dict get $first $key] re im
        if {abs($re - [lindex $expected_value 0]) > 1e-5 * abs([lindex $expected_value 0])
                || abs($im - [lindex $expected_value 1]) > 1e-5 * abs([lindex $expected_value 1])} {
            set ok 0
        }
    }
}
report "model_fit off-state keeper currents" $ok \
    "got [dict filter $first key keeper_*], expected y11 $keeper_y11 and y21 $keeper_y21"

# Fit with the keeper left in the pin currents, which must miss the tie by far
set kept {}
foreach point $points {
    foreach key {keeper_y11 keeper_y21 keeper_y12 keeper_y22} { dict set point $key {0 0} }
    lappend kept $point
}
set ok [expr {[catch {fit::island $kept [expr {10.0 / 112}]} missed]
    || abs([dict get $missed g_tie] - 1e-6) > 0.1e-6}]
report "model_fit off-state keeper left in misses the tie" $ok "got $missed"

# Fit a core without its keeper, beside the lone bars
set lost {}
foreach point $points {
    foreach pin {y11 y21 y12 y22} {
        dict set point $pin [fit::csub [dict get $point $pin] [dict get $point keeper_$pin]]
    }
    lappend lost $point
}
set ok [expr {[catch {fit::offstate $lost 10e-15} message] && [string match "*has no keeper*" $message]}]
report "model_fit off-state core without its keeper fails" $ok "got $message"

# Missing and garbled off-state inputs
set broken [lreplace $points 3 3 [dict remove [lindex $points 3] g1]]
report "model_fit off-state point without g fails" [catch {fit::offstate $broken 10e-15}] "no error raised"
report "model_fit off-state negative coupling fails" [catch {fit::offstate $points -1e-15}] "no error raised"
report "model_fit off-state run with the wrong columns fails" \
    [catch {measure::offstate_points $cases/ac_bus.txt $cases/ac_bus.txt}] "no error raised"
set broken [lreplace $points 5 5 [dict remove [lindex $points 5] keeper_y21]]
report "model_fit off-state point without a keeper current fails" [catch {fit::offstate $broken 10e-15}] \
    "no error raised"
set broken [lreplace $points 5 5 [dict replace [lindex $points 5] keeper_y12 {-2.5e-7 1e-9j}]]
report "model_fit off-state garbled keeper current fails" [catch {fit::offstate $broken 10e-15}] \
    "no error raised"

# Keeper tee: 4 Mohm in two halves with 8 fF between them, at three frequencies
proc tee_points {r_keep c_keep} {
    set points {}
    foreach frequency {0.5e6 5e6 20e6} {
        set half [expr {0.5 * $r_keep}]
        set across [cdiv {-1 0} [list [expr {2 * $half}] [expr {2 * acos(-1) * $frequency * $c_keep * $half * $half}]]]
        lappend points [dict create frequency $frequency keeper_y21 $across keeper_y12 $across]
    }
    return $points
}
set ok [expr {![catch {fit::keeper [tee_points 4e6 8e-15] 4e6} c_keep] && [close_to $c_keep 8e-15 1e-9]}]
report "model_fit keeper capacitance known answer" $ok "got $c_keep, expected 8e-15 F"
set ok [expr {![catch {fit::keeper [tee_points 4e6 8e-15] 8e6} c_keep] && ![close_to $c_keep 8e-15 0.2]}]
report "model_fit keeper capacitance with a doubled resistance misses" $ok "got $c_keep"
set tee [tee_points 4e6 8e-15]
report "model_fit keeper without a resistance fails" [catch {fit::keeper $tee 0}] "no error raised"
report "model_fit keeper point without a current fails" \
    [catch {fit::keeper [lreplace $tee 1 1 [dict remove [lindex $tee 1] keeper_y12]] 4e6}] "no error raised"
report "model_fit keeper garbled current fails" \
    [catch {fit::keeper [lreplace $tee 1 1 [dict replace [lindex $tee 1] keeper_y21 {-2.5e-7 x}]] 4e6}] \
    "no error raised"
set reversed {}
foreach point $tee {
    lassign [dict get $point keeper_y21] re im
    lappend reversed [dict replace $point keeper_y21 [list [expr {-$re}] [expr {-$im}]]]
}
report "model_fit keeper current of the wrong sign fails" [catch {fit::keeper $reversed 4e6}] "no error raised"

# Keeper taken alone from a core netlist, with its wiring and the far ends grounded
set core ".subckt bhira_core XDCR BUS SET RST HON HOFF NBIAS VHV VDD VSS
X1 BUS n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=60
X2 cs g XDCR cs sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
X3 n1 XDCR VSS
+ sky130_fd_pr__res_xhigh_po_0p35 l=60
C1 n1 VSS 4e-16
C2 XDCR n1 3e-16
C3 cs VSS 5e-14
C4 n1 xdrv_vtop 2e-17
.ends bhira_core"
set expected [list "XK0 KB K1 0 sky130_fd_pr__res_xhigh_po_0p35 l=60" "XK1 K1 KX 0 sky130_fd_pr__res_xhigh_po_0p35 l=60" \
    "CK1 K1 0 4e-16" "CK2 KX K1 3e-16" "CK3 K1 0 2e-17"]
set ok [expr {![catch {measure::keeper_netlist "* extracted\n$core\n"} lines] && $lines eq $expected}]
report "model_fit keeper taken from the core netlist" $ok "got $lines"
report "model_fit keeper from a netlist without the core fails" \
    [catch {measure::keeper_netlist [string map {bhira_core other_core} $core]}] "no error raised"
report "model_fit keeper from a core without bars fails" \
    [catch {measure::keeper_netlist [string map {res_xhigh_po res_high_po} $core]}] "no error raised"
report "model_fit keeper with a garbled capacitor fails" \
    [catch {measure::keeper_netlist [string map {4e-16 4e-1x6} $core]}] "no error raised"

# Read runs written before the keeper bars, without their columns
proc first_columns {source count} {
    set handle [open $source]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [file tempfile path]
    foreach line $lines {
        if {[string index $line 0] eq "#"} { continue }
        puts $handle [lrange [regexp -all -inline {\S+} $line] 0 [expr {3 * $count - 1}]]
    }
    close $handle
    return $path
}
set old_xdcr [first_columns $cases/ac_xdcr.txt 5]
set old_bus [first_columns $cases/ac_bus.txt 4]
report "model_fit off-state runs without the keeper fail" \
    [catch {measure::offstate_points $old_xdcr $old_bus}] "no error raised"
file delete $old_xdcr $old_bus

# Transfer error against copies with the transfer scaled, the worst point first or last
proc scaled_copy {source first others last} {
    set rows [measure::read_complex $source 6]
    set handle [file tempfile path]
    set k 0
    foreach row $rows {
        set factor [expr {$k == 0 ? $first : ($k == [llength $rows] - 1 ? $last : $others)}]
        set line {}
        foreach value [lrange $row 1 end] column {0 1 2 3 4 5} {
            set scale [expr {$column == 0 ? $factor : 1}]
            append line " [lindex $row 0] [expr {$scale * [lindex $value 0]}] [expr {$scale * [lindex $value 1]}]"
        }
        puts $handle $line
        incr k
    }
    close $handle
    return $path
}
foreach {name first last} {"worst first" 2 1.1 "worst last" 1.1 2 "worst halved" 1.1 0.5} {
    set copy [scaled_copy $cases/ac_bus.txt $first 1.05 $last]
    set ok [expr {![catch {measure::transfer_error_db $copy $cases/ac_bus.txt} db]
        && [close_to $db [expr {20 * log10(2)}] 1e-9]}]
    report "model_fit transfer error, $name" $ok "got $db dB"
    file delete $copy
}
report "model_fit transfer error with unequal runs fails" \
    [catch {measure::transfer_error_db $cases/ac_xdcr.txt $cases/ac_bus.txt}] "no error raised"

# Least squares
set ok [expr {![catch {fit::least_squares {{1 0} {0 1} {1 1}} {1 2 3}} solution]
    && [close_to [lindex $solution 0] 1 1e-12] && [close_to [lindex $solution 1] 2 1e-12]}]
report "model_fit least squares known answer" $ok "got $solution"
report "model_fit least squares unfixed unknown fails" [catch {fit::least_squares {{1 0} {2 0}} {1 2}}] \
    "no error raised"

# Worst error, the larger in either order
foreach {order where} {{2 5} 4.5 {5 2} 0.5} {
    set model {}
    set transistor {}
    foreach level {0.5 4.5} percent $order {
        lappend transistor [dict create mode static level $level ohm 100.0]
        lappend model [dict create mode static level $level ohm [expr {100.0 + $percent}]]
    }
    set ok [expr {![catch {fit::worst_error $model $transistor} worst]
        && [close_to [lindex $worst 0] 5 1e-9] && [lindex $worst 2] == $where}]
    report "model_fit worst error, order $order" $ok "got $worst"
}
report "model_fit worst error without a model sample fails" \
    [catch {fit::worst_error [lrange $model 0 0] $transistor}] "no error raised"

# Off-state gate voltage and model card
set ok [expr {![catch {measure::offstate_vgs "echo\noffstate_vgs -0.0177\n" deck} vgs] && $vgs == -0.0177}]
report "model_fit off-state gate voltage" $ok "got $vgs"
report "model_fit switch left on fails" [catch {measure::offstate_vgs "offstate_vgs 3.6\n" deck}] "no error raised"
report "model_fit missing off-state gate voltage fails" [catch {measure::offstate_vgs "offstate done\n" deck}] \
    "no error raised"
set ok [expr {![catch {fit::model_card core {vt 0.8 beta 0.0137}} card]
    && $card eq ".model core bhira_core\n+ beta=0.0137\n+ vt=0.8"}]
report "model_fit model card" $ok "got $card"
report "model_fit model card garbled value fails" [catch {fit::model_card core {vt none}}] "no error raised"

# Figures of the off-state deck's log
set ok [expr {![catch {measure::offstate_figure "offstate_vgs 0.01\noffstate_tie_ohm 1.02e6\n" tie_ohm deck} ohm] && $ohm == 1.02e6}]
report "model_fit off-state tie resistance" $ok "got $ohm"
set log "offstate_vgs 0.01\noffstate_tie_ohm 1.09e6\noffstate_limit_v 1.18\noffstate_keep_ohm 3.98e6\n"
set ok [expr {![catch {measure::offstate_figure $log keep_ohm deck} ohm] && $ohm == 3.98e6}]
report "model_fit off-state keeper resistance" $ok "got $ohm"
report "model_fit missing keeper resistance fails" \
    [catch {measure::offstate_figure "offstate_vgs 0.01\noffstate_tie_ohm 1.09e6\n" keep_ohm deck}] "no error raised"
report "model_fit garbled keeper resistance fails" \
    [catch {measure::offstate_figure "offstate_keep_ohm 3.98Meg\n" keep_ohm deck}] "no error raised"
report "model_fit missing off-state figure fails" [catch {measure::offstate_figure "offstate_vgs 0.01\n" limit_v deck}] "no error raised"
report "model_fit negative off-state figure fails" [catch {measure::offstate_figure "offstate_limit_v -1.1\n" limit_v deck}] "no error raised"

