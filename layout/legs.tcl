# bhira-mux pulse legs

namespace eval legs {}

# Paint a vertical met1 strip of width 0.23 from y1 to y2
proc legs::strip {x y1 y2} {
    um_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Paint a via1 with its landing pads; the met2 pad runs along x, or along y for "v"
proc legs::via1 {x y {direction h}} {
    um_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    if {$direction eq "v"} {
        um_rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    } else {
        um_rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    }
    um_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Paint a substrate tap strip in li, with met1 over it unless told otherwise
proc legs::tap {x1 y1 x2 y2 {metal 1}} {
    um_rect psd $x1 $y1 $x2 $y2
    um_rect li $x1 $y1 $x2 $y2
    um_rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$metal} {
        um_rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        um_rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

# Paint a horizontal met2 wire of width 0.3
proc legs::track {y x1 x2} {
    um_rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.15}]
}

# Draw a labelled 1.2 um met3 port pad over a via2 centred on x y
proc legs::pad {net x y} {
    um_via2 $x $y 0.37
    um_pin $net m3 $x $y 1.2
}

proc draw_legs {} {
    load bhira_legs

    # Order the slots, 2.1 um wide and twice that for the hold-off legs
    # The hold-off pair sits mid-array between dummies of its own cell, so its push and
    # pull see the same neighbours and the same gradient.
    set pitch 2.1
    set left 1.2
    set order {
        DUMMY HPA
        SPA SLA SPA SLA SPA SLA SPA SLA SPA SLA
        HOLD FPA FLA HOLD
        RLA RPA RLA RPA RLA RPA RLA RPA RLA RPA
        MVA DUMMY
    }
    set names {
        MVA {XMVM XRVM} HPA {XMHP XRHP} FLA {XMFL XRFL} FPA {XMFP XRFP}
        SPA {XMSP XRSP} SLA {XMSL XRSL} RPA {XMRP XRRP} RLA {XMRL XRRL}
        DUMMY {XMDUM XRDUM} HOLD {XMHD XRHD}
    }
    set holdoff {FLA FPA HOLD}

    # Set the heights of the array, the wiring channel and the cascode row
    set rail_bottom 0.2
    set bar_bottom 1.2
    set bar_top [expr {$bar_bottom + 64.16}]
    set nfet_bottom 66.6
    set nfet_top [expr {$nfet_bottom + 16.0}]
    set gate_low [expr {$nfet_top + 0.19}]
    set gate_high [expr {$nfet_top + 0.36}]
    set tie_y [expr {$nfet_top + 0.715}]
    set level [dict create push 83.4 pull 84.0 source 84.6 inner 85.2]
    set top 90.0
    set pad_y [expr {$top + 1.6}]

    # Place the legs and their source bars
    set x $left
    set slots {}
    set count [dict create]
    foreach net $order {
        dict incr count $net
        lassign [dict get $names $net] mname rname
        if {$net in {MVA HPA FLA FPA}} {
            set suffix ""
        } else {
            set suffix [dict get $count $net]
        }
        set hold [expr {$net in $holdoff}]
        if {$hold} {
            set bar [expr {$x + 0.855}]
            um_device $rname$suffix sky130_fd_pr__res_high_po_0p35 \
                [expr {$bar + 1.245}] [expr {$bar_bottom + 32.08}] \
                l 60 nx 4 guard 0
            set width [expr {2 * $pitch}]
        } else {
            set bar [expr {$x + 0.5}]
            um_device $rname$suffix sky130_fd_pr__res_high_po_0p69 \
                $bar [expr {$bar_bottom + 32.08}] l 60 guard 0
            set width $pitch
        }
        # The source strip sits over the first bar, so it drops straight onto its head.
        # Without met1 on the gate contact the drain strip can run up past it.
        set gate [expr {$bar + 0.645}]
        set drain [expr {$bar + 1.29}]
        um_device $mname$suffix sky130_fd_pr__nfet_01v8 \
            $gate [expr {$nfet_bottom + 8.155}] \
            w 16 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0
        lappend slots [list $net $bar $gate $drain]
        set x [expr {$x + $width}]
    }
    set right [expr {$x + 0.9}]

    # Drop the source strips onto the bar tops
    foreach slot $slots {
        lassign $slot net bar gate drain
        legs::strip $bar [expr {$bar_top - 0.3}] [expr {$nfet_bottom + 0.2}]
    }

    # Tie the unit bars to the ground rail
    foreach slot $slots {
        lassign $slot net bar gate drain
        if {$net ni $holdoff} {
            um_rect m1 [expr {$bar - 0.295}] $rail_bottom \
                [expr {$bar + 0.295}] [expr {$bar_bottom + 0.5}]
        }
    }

    # Chain the hold-off bars in series
    # The chain ends on top of the fourth bar, so its ground runs down to the rail in met2.
    # The pull leg uses three bars. Its third bar grounds at the foot with the fourth,
    # which stays in place shorted, so both legs keep the same cell.
    foreach slot $slots {
        lassign $slot net bar gate drain
        if {$net ni $holdoff} continue
        set heads {}
        for {set k 0} {$k < 4} {incr k} {
            lappend heads [expr {$bar + 0.83 * $k}]
        }
        foreach {a b} [list [lindex $heads 0] [lindex $heads 1] \
                [lindex $heads 2] [lindex $heads 3]] {
            set foot [expr {$bar_bottom + 0.03}]
            if {$net eq "FLA" && $a == [lindex $heads 2]} {
                set foot $rail_bottom
            }
            um_rect m1 [expr {$a - 0.125}] $foot [expr {$b + 0.125}] [expr {$bar_bottom + 2.135}]
        }
        um_rect m1 [expr {[lindex $heads 1] - 0.125}] [expr {$bar_top - 2.135}] \
            [expr {[lindex $heads 2] + 0.125}] [expr {$bar_top - 0.03}]
        set last [lindex $heads 3]
        legs::via1 $last [expr {$bar_top - 1.0}] v
        um_rect m2 [expr {$last - 0.15}] [expr {$rail_bottom + 0.3}] \
            [expr {$last + 0.15}] [expr {$bar_top - 1.0}]
        legs::via1 $last [expr {$rail_bottom + 0.3}] v
    }

    # Draw the substrate taps
    # The strips under and over the legs keep every nfet within the 15 um latch-up reach.
    # They keep 0.48 um from the resistor heads and 0.235 um from the gate contacts.
    set tap_top [expr {$nfet_top + 1.02}]
    legs::tap 0.1 0.3 $right 0.72
    legs::tap 0.1 0.3 0.52 $tap_top
    legs::tap [expr {$right - 0.42}] 0.3 $right $tap_top
    legs::tap 0.1 [expr {$bar_top + 0.5}] $right [expr {$bar_top + 0.92}] 0
    legs::tap 0.1 [expr {$nfet_top + 0.6}] $right $tap_top 0

    # Tie the dummy legs to the side taps
    foreach slot [list [lindex $slots 0] [lindex $slots end]] tap [list 0.3 [expr {$right - 0.2}]] {
        lassign $slot net bar gate drain
        legs::strip $bar $nfet_top [expr {$tie_y + 0.115}]
        legs::strip $drain $nfet_top [expr {$tie_y + 0.115}]
        if {$tap < $bar} {
            um_rect m1 $tap [expr {$tie_y - 0.115}] [expr {$drain + 0.115}] [expr {$tie_y + 0.115}]
        } else {
            um_rect m1 [expr {$bar - 0.115}] [expr {$tie_y - 0.115}] $tap [expr {$tie_y + 0.115}]
        }
        um_rect li $tap $gate_low $gate $gate_high
    }

    # Tie the hold-off dummies down to the tap strip over the legs
    foreach slot $slots {
        lassign $slot net bar gate drain
        if {$net ne "HOLD"} continue
        foreach x [list $bar $drain] {
            legs::strip $x $nfet_top [expr {$tie_y + 0.145}]
            um_square mcon $x $tie_y 0.17
        }
    }

    # Join the bias gates in li and bring them to met2 at the first leg
    # The li line stops short of each hold-off dummy, whose gate ties up to the tap
    # strip, and steps over it in met2.
    set first [lindex $slots 1 2]
    set last [lindex $slots end-1 2]
    set bias_y [expr {($gate_low + $gate_high) / 2.0}]
    set start [expr {$first - 0.5}]
    foreach slot $slots {
        lassign $slot net bar gate drain
        if {$net ne "HOLD"} continue
        um_rect li $start $gate_low [expr {$gate - 0.67}] $gate_high
        um_rect li [expr {$gate - 0.335}] $gate_low [expr {$gate + 0.335}] [expr {$tie_y - 0.015}]
        foreach x [list [expr {$gate - 1.1}] [expr {$gate + 1.1}]] {
            um_square mcon $x $bias_y 0.17
            legs::via1 $x $bias_y
        }
        legs::track $bias_y [expr {$gate - 1.1}] [expr {$gate + 1.1}]
        set start [expr {$gate + 0.67}]
    }
    um_rect li $start $gate_low [expr {$last + 0.5}] $gate_high
    um_rect m1 [expr {$first - 0.145}] [expr {$bias_y - 0.145}] \
        [expr {$first + 0.145}] [expr {$bias_y + 0.56}]
    um_rect mcon [expr {$first - 0.085}] [expr {$bias_y - 0.085}] \
        [expr {$first + 0.085}] [expr {$bias_y + 0.085}]
    legs::via1 $first [expr {$bias_y + 0.4}]
    legs::track [expr {$bias_y + 0.4}] 0.9 $first

    # Collect the leg drains
    # Push legs collect on the lower level and pull legs on the upper. Each push leaves at
    # the outer end of its group, so its met2 exit never crosses the pull level.
    set drains [dict create]
    foreach slot [lrange $slots 1 end-1] {
        lassign $slot net bar gate drain
        if {$net eq "HOLD"} continue
        dict lappend drains $net $drain
    }
    set feeds [dict create]
    dict for {net xs} $drains {
        switch $net {
            SPA {
                set y [dict get $level push]
                set exit [lindex $xs 0]
            }
            RPA {
                set y [dict get $level push]
                set exit [lindex $xs end]
            }
            RLA {
                set y [dict get $level pull]
                set exit [lindex $xs 0]
            }
            default {
                set y [dict get $level pull]
                set exit [lindex $xs end]
            }
        }
        foreach drain $xs {
            legs::strip $drain [expr {$nfet_top - 0.1}] $y
            legs::via1 $drain $y
        }
        legs::track $y [lindex $xs 0] [lindex $xs end]
        um_rect m2 [expr {$exit - 0.15}] $y [expr {$exit + 0.15}] [dict get $level source]
        dict set feeds $net $exit
    }

    # Place the cascodes: name, w, l, fingers, centre x, source side, gate, source, drain
    # The centres keep each chain over its legs and its source and link wires apart.
    set cascodes {
        XCHP1 2 2   1  4.25 R HON  HPA SPB
        XCSP1 4 2   2  8.5  O SET  SPA SPB
        XCSP2 4 0.5 1 12.0  L VMID SPB SPC
        XCSP3 4 0.5 1 13.6  L VTOP SPC SPD
        XCSL1 4 2   2 19.9  O SET  SLA SLB
        XCSL2 4 0.5 1 23.4  L VMID SLB CS
        XCFP1 2 2   1 31.6  R HOFF FPA FPB
        XCFP2 1 0.5 1 34.0  L VMID FPB FPC
        XCFP3 1 0.5 1 35.6  L VTOP FPC FPD
        XCFL1 2 2   1 38.0  R HOFF FLA RLB
        XCRL1 4 2   2 42.25 O RST  RLA RLB
        XCRL2 4 0.5 1 45.75 L VMID RLB G
        XCRP1 4 2   2 49.25 O RST  RPA RPB
        XCRP2 4 0.5 1 52.75 L VMID RPB RPC
        XCRP3 4 0.5 1 54.35 L VTOP RPC RPD
        XCVM  1 0.5 1 65.6  R VDD  MVA VMID
    }
    set outputs {SPD CS RPD G FPD}
    set tracks {VTOP VMID SET HON RST HOFF VDD}

    # Space the gate tracks 0.6 um apart from the gate contacts down
    set track_y [dict create]
    set k 0
    foreach net $tracks {
        dict set track_y $net [expr {$top + 0.31 - 0.6 * $k}]
        incr k
    }

    set pins [dict create]
    set gates [dict create]
    set risers [dict create]
    foreach {name w l nf cx side gnet snet dnet} $cascodes {
        um_device $name sky130_fd_pr__nfet_g5v0d10v5 \
            $cx [expr {$top - $w / 2.0 + 0.155}] \
            w $w l $l nf $nf guard 0 topc 1 botc 0
        set bottom [expr {$top - $w}]
        if {$nf == 2} {
            set offset [expr {$l + 0.29}]
            set sources [list [expr {$cx - $offset}] [expr {$cx + $offset}]]
            set drain $cx
            set stub [expr {$cx - $offset / 2.0}]
            # join the finger gates
            um_rect m1 [expr {$cx - 0.2}] [expr {$top + 0.16}] \
                [expr {$cx + 0.2}] [expr {$top + 0.39}]
        } else {
            set offset [expr {$l / 2.0 + 0.145}]
            if {$side eq "L"} {
                set sources [list [expr {$cx - $offset}]]
                set drain [expr {$cx + $offset}]
            } else {
                set sources [list [expr {$cx + $offset}]]
                set drain [expr {$cx - $offset}]
            }
            set stub $cx
        }
        foreach source $sources {
            dict lappend pins $snet [list $source $bottom]
        }
        if {$dnet in $outputs} {
            dict set risers $dnet [list [expr {$cx + 0.505}] $bottom]
        } elseif {$dnet eq "VMID"} {
            dict lappend gates VMID [list $drain drain $bottom]
        } else {
            dict lappend pins $dnet [list $drain $bottom]
        }
        dict lappend gates $gnet [list $stub gate $top]
    }

    # Join the leg feeds to the cascode sources
    set source_y [dict get $level source]
    dict for {net exit} $feeds {
        set xs [list $exit]
        foreach pin [dict get $pins $net] {
            lassign $pin xp bottom
            legs::strip $xp [expr {$source_y - 0.1}] [expr {$bottom + 0.1}]
            legs::via1 $xp $source_y
            lappend xs $xp
        }
        legs::track $source_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        dict unset pins $net
    }

    # Link the cascodes inside each chain
    set inner_y [dict get $level inner]
    dict for {net list} $pins {
        set xs {}
        foreach pin $list {
            lassign $pin xp bottom
            legs::strip $xp [expr {$inner_y - 0.1}] [expr {$bottom + 0.1}]
            legs::via1 $xp $inner_y
            lappend xs $xp
        }
        legs::track $inner_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Run the gate stubs down to their tracks
    set west [dict create SET 0.9 HOFF 0.9 HON 2.5 VDD 2.5 RST 4.1 VMID 11.815]
    dict for {net list} $gates {
        set y [dict get $track_y $net]
        set xs {}
        foreach pin $list {
            lassign $pin xp kind bottom
            if {$kind eq "gate"} {
                um_rect m1 [expr {$xp - 0.1}] [expr {$y - 0.1}] \
                    [expr {$xp + 0.1}] [expr {$top + 0.39}]
            } else {
                legs::strip $xp [expr {$y - 0.1}] [expr {$bottom + 0.1}]
            }
            legs::via1 $xp $y
            lappend xs $xp
        }
        if {[dict exists $west $net]} {
            lappend xs [dict get $west $net]
        }
        legs::track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }

    # Raise the outputs beside their drains to the north pads
    # The riser keeps 0.16 um from the gate contact, which blocks the drain strip itself.
    dict for {net riser} $risers {
        lassign $riser xr bottom
        um_rect m1 [expr {$xr - 0.115}] [expr {$bottom + 0.1}] \
            [expr {$xr + 0.115}] [expr {$pad_y - 0.2}]
        legs::via1 $xr [expr {$pad_y - 0.35}]
        um_rect m2 [expr {$xr - 0.185}] [expr {$pad_y - 0.51}] \
            [expr {$xr + 0.185}] $pad_y
        legs::pad $net $xr $pad_y
    }

    # Bring the cascode bias levels to the north edge
    set vtop_x 29.0
    um_rect m2 [expr {$vtop_x - 0.15}] [dict get $track_y VTOP] \
        [expr {$vtop_x + 0.15}] $pad_y
    legs::pad VTOP $vtop_x $pad_y
    set vmid_x [dict get $west VMID]
    um_rect m2 [expr {$vmid_x - 0.15}] [dict get $track_y VMID] \
        [expr {$vmid_x + 0.15}] $pad_y
    legs::pad VMID $vmid_x $pad_y

    # Put the gate and bias ports on the west edge
    foreach net {SET HOFF HON VDD RST} {
        legs::pad $net [dict get $west $net] [dict get $track_y $net]
    }
    legs::pad NBIAS 0.9 [expr {$bias_y + 0.4}]

    # Put the ground port on the south edge
    legs::via1 2.0 0.6
    legs::pad VSS 2.0 0.6

    # Return the east edge of the array, past its substrate tap
    return $right
}
