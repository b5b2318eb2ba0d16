# bhira-mux bias reference layout

source layout/draw.tcl

namespace eval bias {}

# Draw one device and centre its bounding box on x y
proc bias::device {name device x y args} {
    set rotate 0
    if {[dict exists $args rotate]} {
        set rotate [dict get $args rotate]
        dict unset args rotate
    }
    magic::box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$rotate} {rotate 90}
    lassign [sky130::getbox] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Paint a vertical met1 strip of width 0.23 from y1 to y2
proc bias::strip {x y1 y2} {
    um_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Paint a horizontal or vertical wire of the given width between two points
proc bias::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    um_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint a via1 with its landing pads; the pads run along x, or along y for "v"
proc bias::via1 {x y {direction h}} {
    if {$direction eq "v"} {
        um_rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        um_rect m2 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    } else {
        um_rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        um_rect m2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    }
    um_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias::via2 {x y} {
    um_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    um_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    um_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc bias::via3 {x y} {
    um_rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    um_rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    um_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Join li to met1 with one mcon centred on x y
proc bias::mcon {x y} {
    um_rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    um_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint a substrate tap strip in li, with met1 over it unless told otherwise
proc bias::tap {x1 y1 x2 y2 {metal 1}} {
    um_rect psd $x1 $y1 $x2 $y2
    um_rect li $x1 $y1 $x2 $y2
    um_rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$metal} {
        um_rect m1 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
        um_rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

# Draw a labelled 1.2 um met3 port pad with its via2 below the label
# A label over a via is moved onto the via layer and leaves met3.
proc bias::pad {net x y} {
    um_rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    bias::via2 $x [expr {$y - 0.3}]
    um_box $x [expr {$y + 0.35}] $x [expr {$y + 0.35}]
    label $net c metal3
    port make
}

proc draw_bias {} {
    load bhira_bias
    um_box -1000 -1000 1000 1000
    select area
    delete
    select clear

    # Set the heights of the leg array, the same as in the core's pulse legs
    set rail_bottom 0.2
    set bar_bottom 1.2
    set bar_top [expr {$bar_bottom + 64.16}]
    set nfet_bottom 66.6
    set nfet_top [expr {$nfet_bottom + 16.0}]
    set gate_low [expr {$nfet_top + 0.19}]
    set gate_high [expr {$nfet_top + 0.36}]
    set tie_y [expr {$nfet_top + 0.715}]
    set tap_top [expr {$nfet_top + 1.02}]
    set nbias_y 84.2
    set pg_y 84.8
    set pad_y 86.4

    # Place the leg slots at the core's 2.1 um pitch
    # MB and R_S repeat the unit leg. MA sits beside MB with its top aligned, over a
    # dummy bar that keeps R_S between two neighbours.
    set pitch 2.1
    set left 1.2
    set slots {}
    set x $left
    foreach {role mname rname} {dummy XMDUM1 XRDUM1 leg XMB XRS diode XMA XRDUM2 dummy XMDUM2 XRDUM3} {
        set bar [expr {$x + 0.5}]
        set gate [expr {$bar + 0.645}]
        set drain [expr {$bar + 1.29}]
        bias::device $rname sky130_fd_pr__res_high_po_0p69 \
            $bar [expr {$bar_bottom + 32.08}] l 60 guard 0
        if {$role eq "diode"} {
            # MA, 4 um wide, top edge level with MB
            bias::device $mname sky130_fd_pr__nfet_01v8 \
                $gate [expr {$nfet_top - 1.845}] \
                w 4 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0
        } else {
            bias::device $mname sky130_fd_pr__nfet_01v8 \
                $gate [expr {$nfet_bottom + 8.155}] \
                w 16 l 1 nf 1 guard 0 topc 1 botc 0 viagate 0
        }
        lappend slots [list $role $bar $gate $drain]
        set x [expr {$x + $pitch}]
    }
    set right [expr {$x + 0.9}]

    # Drop the source strips onto the bar tops
    foreach slot $slots {
        lassign $slot role bar gate drain
        if {$role eq "diode"} {
            set bottom [expr {$nfet_top - 3.8}]
        } else {
            set bottom [expr {$nfet_bottom + 0.2}]
        }
        bias::strip $bar [expr {$bar_top - 0.3}] $bottom
    }

    # Tie every bar foot to the ground rail
    foreach slot $slots {
        lassign $slot role bar gate drain
        um_rect m1 [expr {$bar - 0.295}] $rail_bottom [expr {$bar + 0.295}] [expr {$bar_bottom + 0.5}]
    }

    # Draw the substrate taps around the array
    bias::tap 0.1 0.3 $right 0.72
    bias::tap 0.1 0.3 0.52 $tap_top
    bias::tap [expr {$right - 0.42}] 0.3 $right $tap_top
    bias::tap 0.1 [expr {$bar_top + 0.5}] $right [expr {$bar_top + 0.92}] 0
    bias::tap 0.1 [expr {$nfet_top + 0.6}] $right $tap_top 0

    # Ground the MA source and its dummy bar head on the tap strip over the bars
    set ma_source [lindex $slots 2 1]
    um_rect mcon [expr {$ma_source - 0.085}] [expr {$bar_top + 0.625}] \
        [expr {$ma_source + 0.085}] [expr {$bar_top + 0.795}]

    # Tie the dummy legs to the side taps
    foreach slot [list [lindex $slots 0] [lindex $slots end]] tap [list 0.3 [expr {$right - 0.2}]] {
        lassign $slot role bar gate drain
        bias::strip $bar $nfet_top [expr {$tie_y + 0.115}]
        bias::strip $drain $nfet_top [expr {$tie_y + 0.115}]
        if {$tap < $bar} {
            um_rect m1 $tap [expr {$tie_y - 0.115}] [expr {$drain + 0.115}] [expr {$tie_y + 0.115}]
        } else {
            um_rect m1 [expr {$bar - 0.115}] [expr {$tie_y - 0.115}] $tap [expr {$tie_y + 0.115}]
        }
        um_rect li $tap $gate_low $gate $gate_high
    }

    # Join the MB and MA gates and the MA drain in li
    set mb_gate [lindex $slots 1 2]
    set mb_drain [lindex $slots 1 3]
    set ma_drain [lindex $slots 2 3]
    um_rect li [expr {$mb_gate - 0.5}] $gate_low [expr {$ma_drain + 0.085}] $gate_high
    um_rect li [expr {$ma_drain - 0.085}] [expr {$nfet_top - 0.1}] [expr {$ma_drain + 0.085}] $gate_high

    # Raise NBIAS from the MA drain and PG from the MB drain
    set east 23.9
    bias::strip $ma_drain [expr {$nfet_top - 0.1}] $nbias_y
    bias::via1 $ma_drain $nbias_y v
    bias::strip $mb_drain [expr {$nfet_top - 0.1}] $pg_y
    bias::via1 $mb_drain $pg_y v
    bias::wire m2 0.3 $ma_drain $nbias_y $east $nbias_y

    #---------------------------------------------------------------- pfet mirror

    # Place XP1 and XP2 side by side, sources on the west, wells overlapping by 0.06 um
    set p1_x 14.48
    set p2_x [expr {$p1_x + 5.9}]
    set p_y 80.0
    bias::device XP1 sky130_fd_pr__pfet_01v8 $p1_x $p_y w 4 l 4 nf 1 guard 1
    bias::device XP2 sky130_fd_pr__pfet_01v8 $p2_x $p_y w 4 l 4 nf 1 guard 1

    # Tie the sources to the rings, bridging the two rings
    um_rect li [expr {$p1_x - 2.715}] [expr {$p_y - 1.0}] [expr {$p1_x - 2.145}] [expr {$p_y + 1.0}]
    um_rect li [expr {$p1_x + 2.715}] [expr {$p_y - 1.0}] [expr {$p2_x - 2.145}] [expr {$p_y + 1.0}]

    # Join the gates along the upper bars and close the XP1 diode
    set gate_bar [expr {$p_y + 2.32}]
    um_rect m1 [expr {$p1_x + 1.9}] [expr {$gate_bar - 0.115}] [expr {$p2_x - 1.9}] [expr {$gate_bar + 0.115}]
    um_rect m1 [expr {$p1_x + 1.92}] [expr {$p_y + 1.9}] [expr {$p1_x + 2.26}] [expr {$gate_bar + 0.115}]

    # Bring PG from the MB drain down to the gate bars
    set pg_x [expr {($p1_x + $p2_x) / 2.0}]
    bias::wire m2 0.3 $mb_drain $pg_y $pg_x $pg_y
    bias::via1 $pg_x $pg_y v
    bias::strip $pg_x $gate_bar $pg_y

    # Take NBIAS from the XP2 drain to the east spine
    set p2_drain [expr {$p2_x + 2.145}]
    bias::via1 $p2_drain $p_y v
    bias::wire m2 0.3 $p2_drain $p_y $east $p_y

    #---------------------------------------------------------------- start-up

    # Place the leak pfet upright under XP1, its well overlapping the mirror's by 0.06 um
    set lk_x 12.805
    set lk_y 65.985
    bias::device XLK sky130_fd_pr__pfet_01v8 $lk_x $lk_y w 0.42 l 20 nf 1 guard 1 rotate 1

    # Place the kick and start devices in their own p-tap rings
    set mk_x 16.5
    set ms_x 20.8
    set su_y 71.5
    bias::device XMK sky130_fd_pr__nfet_01v8 $mk_x $su_y w 4 l 0.5 nf 1 guard 1
    bias::device XMS sky130_fd_pr__nfet_01v8 $ms_x $su_y w 0.42 l 2 nf 1 guard 1

    # Join the leak pfet ring to the XP1 ring and its lower stripe to its ring
    um_rect li [expr {$lk_x - 1.125}] [expr {$lk_y + 10.7}] [expr {$lk_x - 0.955}] [expr {$p_y - 2.83}]
    um_rect li [expr {$lk_x - 0.15}] [expr {$lk_y - 10.715}] [expr {$lk_x + 0.15}] [expr {$lk_y - 10.06}]

    # Ground the leak gate on both bars
    bias::wire m1 0.3 [expr {$right - 0.1}] $lk_y [expr {$lk_x - 0.5}] $lk_y
    set ground_y 69.0
    bias::wire m1 0.3 [expr {$lk_x + 0.5}] $ground_y [expr {$mk_x - 0.965}] $ground_y
    bias::mcon [expr {$mk_x - 0.965}] $ground_y

    # Tie the kick and start sources to their rings and join the rings
    um_rect li [expr {$mk_x - 0.965}] [expr {$su_y - 1.0}] [expr {$mk_x - 0.395}] [expr {$su_y + 1.0}]
    um_rect li [expr {$ms_x - 1.715}] [expr {$su_y - 0.15}] [expr {$ms_x - 1.145}] [expr {$su_y + 0.15}]
    set ring_y [expr {$su_y - 0.6}]
    bias::mcon [expr {$mk_x + 0.965}] $ring_y
    bias::mcon [expr {$ms_x - 1.715}] $ring_y
    bias::wire m1 0.29 [expr {$mk_x + 0.965}] $ring_y [expr {$ms_x - 1.715}] $ring_y

    # Run SU from the leak drain, the kick drain and the start gate on met2
    set su_track 70.2
    set su_x 14.7
    set lk_drain [expr {$lk_y + 10.145}]
    bias::via1 $lk_x $lk_drain
    bias::wire m2 0.3 $lk_x $lk_drain $su_x $lk_drain
    bias::wire m2 0.3 $su_x $lk_drain $su_x $su_track
    bias::via1 [expr {$mk_x + 0.395}] $su_y v
    bias::wire m2 0.3 [expr {$mk_x + 0.395}] $su_y [expr {$mk_x + 0.395}] $su_track
    bias::via1 $ms_x [expr {$su_y - 0.63}]
    bias::wire m2 0.3 $ms_x [expr {$su_y - 0.63}] $ms_x $su_track
    bias::wire m2 0.3 $su_x $su_track $ms_x $su_track

    # Take the kick gate to NBIAS
    set mk_gate [expr {$su_y + 2.4}]
    bias::via1 $mk_x $mk_gate
    bias::wire m2 0.3 $mk_x $mk_gate $east $mk_gate

    # Take the start drain out over its ring and up to the XP2 lower gate bar
    set ms_drain [expr {$ms_x + 1.145}]
    set riser [expr {$ms_x + 2.1}]
    um_rect m1 [expr {$ms_drain - 0.115}] [expr {$su_y - 0.15}] [expr {$riser + 0.15}] [expr {$su_y + 0.15}]
    bias::wire m1 0.3 $riser $su_y $riser [expr {$p_y - 2.32}]
    um_rect m1 [expr {$p2_x + 1.9}] [expr {$p_y - 2.435}] [expr {$riser + 0.15}] [expr {$p_y - 2.205}]

    #---------------------------------------------------------------- reservoir

    # Place the NBIAS MIM under the start-up, bottom plate on VSS
    set cap_x 17.43
    set cap_y 45.0
    bias::device XCN sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w 10 l 10

    # Ground the bottom plate from the east tap column
    set tap_x [expr {$right - 0.21}]
    bias::via1 $tap_x $cap_y v
    bias::via2 $tap_x $cap_y
    bias::wire m3 0.8 $tap_x $cap_y [expr {$cap_x - 5.5}] $cap_y

    # Run the NBIAS spine down to the top plate
    set plate_y [expr {$cap_y + 7.0}]
    bias::wire m2 0.3 $east $nbias_y $east $plate_y
    bias::via2 $east $plate_y
    bias::via3 $east $plate_y
    bias::wire m3 0.6 $east $plate_y $east $plate_y
    bias::wire m4 0.6 $east $plate_y [expr {$cap_x + 2.6}] $plate_y
    bias::wire m4 1.0 [expr {$cap_x + 2.6}] $plate_y [expr {$cap_x + 2.6}] [expr {$cap_y + 3.0}]

    #---------------------------------------------------------------- ports

    # Raise VDD from the XP1 ring and VSS from the west tap column
    set vdd_x 13.5
    bias::mcon $vdd_x [expr {$p_y + 2.83}]
    bias::strip $vdd_x [expr {$p_y + 2.7}] [expr {$pad_y - 0.3}]
    bias::via1 $vdd_x [expr {$pad_y - 0.3}] v
    um_rect m1 0.0 $tap_top 0.62 [expr {$pad_y - 0.14}]
    bias::via1 0.31 [expr {$pad_y - 0.3}] v
    bias::wire m2 0.3 $east $nbias_y $east [expr {$pad_y - 0.3}]

    # Place the port pads along the north edge
    # VHV gets a pad and nothing else, because the reference runs on VDD alone.
    bias::pad VSS 0.31 $pad_y
    bias::pad VDD $vdd_x $pad_y
    bias::pad VHV 19.0 $pad_y
    bias::pad NBIAS $east $pad_y
}

# Draw and write the bias
puts "drawing bhira_bias"
draw_bias
file mkdir build/layout
puts "writing build/layout/bhira_bias.gds"
gds write build/layout/bhira_bias.gds
quit -noprompt
