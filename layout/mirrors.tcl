# bhira-mux pfet mirrors and cascode bias chain

namespace eval mirrors {
    variable devices [dict create]
}

# Place a 5 V pfet with its guard ring, centred on x y
# The offsets here and in the procs below follow the kit generator's drawing
# with guard 1 and both gate contacts, so check them if the kit changes.
proc mirrors::pfet {name x y w l args} {
    variable devices
    um_box [expr {$x - $l / 2.0 - 0.815}] [expr {$y - $w / 2.0 - 1.01}] \
        [expr {$x - $l / 2.0 - 0.815}] [expr {$y - $w / 2.0 - 1.01}]
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name \
        w $w l $l nf 1 guard 1 {*}$args
    dict set devices $name [list $x $y $w $l]
}

# Look up the geometry of a placed pfet
proc mirrors::geometry {name} {
    variable devices
    return [dict get $devices $name]
}

# Return the x of the source or drain stripe on one side
proc mirrors::stripe {name side} {
    lassign [mirrors::geometry $name] x y w l
    if {$side eq "left"} {
        return [expr {$x - $l / 2.0 - 0.145}]
    }
    return [expr {$x + $l / 2.0 + 0.145}]
}

# Return the centre line of the guard ring on one side
proc mirrors::ring {name side} {
    lassign [mirrors::geometry $name] x y w l
    switch $side {
        left   {return [expr {$x - $l / 2.0 - 0.815}]}
        right  {return [expr {$x + $l / 2.0 + 0.815}]}
        top    {return [expr {$y + $w / 2.0 + 1.01}]}
        bottom {return [expr {$y - $w / 2.0 - 1.01}]}
    }
}

# Return the y of the upper gate contact bar
proc mirrors::gate {name} {
    lassign [mirrors::geometry $name] x y w l
    return [expr {$y + $w / 2.0 + 0.32}]
}

# Join the drain stripe on one side to the upper gate bar
proc mirrors::diode {name side} {
    lassign [mirrors::geometry $name] x y w l
    set top [expr {$y + $w / 2.0 + 0.435}]
    set bottom [expr {$y + max($w / 2.0 - 0.7, -$w / 2.0)}]
    if {$side eq "left"} {
        um_rect m1 [expr {$x - $l / 2.0 - 0.26}] $bottom [expr {$x - $l / 2.0 + 0.3}] $top
    } else {
        um_rect m1 [expr {$x + $l / 2.0 - 0.3}] $bottom [expr {$x + $l / 2.0 + 0.26}] $top
    }
}

# Join the upper gate bars of two pfets in one row
proc mirrors::gates {first second} {
    lassign [mirrors::geometry $first] x1 y1 w1 l1
    lassign [mirrors::geometry $second] x2 y2 w2 l2
    set y [mirrors::gate $first]
    um_rect m1 [expr {$x1 - $l1 / 2.0 + 0.02}] [expr {$y - 0.115}] \
        [expr {$x2 + $l2 / 2.0 - 0.02}] [expr {$y + 0.115}]
}

# Join two stripes of neighbouring pfets at mid height
proc mirrors::link {first first_side second second_side} {
    lassign [mirrors::geometry $first] x y w l
    um_wire m1 0.3 [mirrors::stripe $first $first_side] $y \
        [mirrors::stripe $second $second_side] $y
}

# Tie a source stripe to the guard ring on the same side
proc mirrors::tie {name side} {
    lassign [mirrors::geometry $name] x y w l
    set reach [expr {min($w / 2.0 - 0.1, 1.0)}]
    if {$side eq "left"} {
        um_rect li [expr {[mirrors::ring $name left] - 0.085}] [expr {$y - $reach}] \
            [expr {$x - $l / 2.0 - 0.06}] [expr {$y + $reach}]
    } else {
        um_rect li [expr {$x + $l / 2.0 + 0.06}] [expr {$y - $reach}] \
            [expr {[mirrors::ring $name right] + 0.085}] [expr {$y + $reach}]
    }
}

# Join the guard rings of two neighbouring pfets on the same well
proc mirrors::bridge {first second y} {
    um_rect li [expr {[mirrors::ring $first right] - 0.085}] [expr {$y - 0.3}] \
        [expr {[mirrors::ring $second left] + 0.085}] [expr {$y + 0.3}]
}

# Draw the bhira_mirrors cell
proc draw_mirrors {} {
    # Start from an empty cell
    # Drawing over a copy already in memory or on disk would double every device.
    um_clear_cell bhira_mirrors

    # Set the row heights
    # Row A holds the set and reset mirrors with the hold-off quad between them,
    # row B the hold-off cascode. The bias chain sits 2 um higher in row C, because
    # three of its wells are not on VHV.
    set row_a 5.285
    set quad_low 3.565
    set quad_high 7.035
    set row_b 10.755
    set row_c 12.755
    set seam 8.77

    # Place the set mirror
    mirrors::pfet XPSP0 3.79 $row_a 4 2
    mirrors::pfet XPSP1 8.37 $row_a 4 2
    mirrors::pfet XPSC 12.45 $row_a 4 1

    # Place the hold-off mirror as a common-centroid quad of half-width devices
    mirrors::pfet XPFP0A 19.53 $quad_low 0.5 8
    mirrors::pfet XPFP1A 30.11 $quad_low 0.5 8
    mirrors::pfet XPFP1B 19.53 $quad_high 0.5 8
    mirrors::pfet XPFP0B 30.11 $quad_high 0.5 8

    # Place the reset mirror
    mirrors::pfet XPRC 37.19 $row_a 4 1
    mirrors::pfet XPRP1 41.27 $row_a 4 2
    mirrors::pfet XPRP0 45.85 $row_a 4 2

    # Place the hold-off cascode and the bias chain
    mirrors::pfet XPFC 33.61 $row_b 1 1
    mirrors::pfet XPV4 3.79 $row_c 1 2
    mirrors::pfet XPV3 10.37 $row_c 1 2
    mirrors::pfet XPV2 16.95 $row_c 1 2
    mirrors::pfet XPV1 23.53 $row_c 1 2

    # Tie sources to their rings
    foreach name {XPV4 XPV3 XPV2 XPV1 XPRP1 XPRP0 XPFP1A XPFP0B} {
        mirrors::tie $name right
    }
    foreach name {XPSP0 XPSP1 XPFP0A XPFP1B} {
        mirrors::tie $name left
    }

    # Join the VHV rings along row A and across the quad
    foreach {first second} {XPSP0 XPSP1 XPSP1 XPSC XPSC XPFP0A XPFP0A XPFP1A \
            XPFP1A XPRC XPRC XPRP1 XPRP1 XPRP0} {
        mirrors::bridge $first $second $quad_low
    }
    mirrors::bridge XPSC XPFP1B $quad_high
    mirrors::bridge XPFP1B XPFP0B $quad_high
    mirrors::bridge XPFP0B XPRC $quad_high
    foreach {lower upper x} [list XPFP0A XPFP1B 16.0 XPFP0B XPFC 33.0 XPFP0B XPV1 23.0] {
        um_rect li [expr {$x - 0.15}] [expr {[mirrors::ring $lower top] - 0.085}] \
            [expr {$x + 0.15}] [expr {[mirrors::ring $upper bottom] + 0.085}]
    }

    # Connect the bias chain
    foreach name {XPV4 XPV3 XPV2 XPV1} {
        mirrors::diode $name left
    }
    mirrors::link XPV4 right XPV3 left
    mirrors::link XPV3 right XPV2 left
    mirrors::link XPV2 right XPV1 left

    # Connect the set mirror
    mirrors::diode XPSP0 right
    mirrors::gates XPSP0 XPSP1
    mirrors::link XPSP1 right XPSC left

    # Connect the reset mirror
    mirrors::diode XPRP0 left
    mirrors::gates XPRP1 XPRP0
    mirrors::link XPRC right XPRP1 left

    # Connect the hold-off quad
    # Both gate rows carry FPD, and both halves of XPFP1 drain to FPE on the inner stripes.
    mirrors::diode XPFP0A right
    mirrors::diode XPFP0B left
    mirrors::gates XPFP0A XPFP1A
    mirrors::gates XPFP1B XPFP0B
    set fpd_x 17.0
    um_via1 $fpd_x [mirrors::gate XPFP0A]
    um_via1 $fpd_x [mirrors::gate XPFP1B]
    um_wire m2 0.3 $fpd_x [mirrors::gate XPFP0A] $fpd_x [mirrors::gate XPFP1B]
    set inner_left [mirrors::stripe XPFP1B right]
    set inner_right [mirrors::stripe XPFP1A left]
    set fpe_y 9.9
    um_via1 $inner_left $quad_high
    um_via1 $inner_right $quad_low
    um_wire m2 0.3 $inner_left $quad_high $inner_right $quad_high
    um_wire m2 0.3 $inner_right $quad_low $inner_right $fpe_y
    set pfc_left [mirrors::stripe XPFC left]
    um_wire m2 0.3 $inner_right $fpe_y $pfc_left $fpe_y
    um_wire m2 0.3 $pfc_left $fpe_y $pfc_left $row_b
    um_via1 $pfc_left $row_b

    # Join the hold-off cascode output to GB at the reset cascode
    set pfc_right [mirrors::stripe XPFC right]
    set gb_x [mirrors::stripe XPRC left]
    set jog_y 6.5
    um_via1 $pfc_right $row_b
    um_wire m2 0.3 $pfc_right $row_b $pfc_right $jog_y
    um_wire m2 0.3 $pfc_right $jog_y $gb_x $jog_y
    um_via1 $gb_x $jog_y

    # Run VTOP along the seam of rows A and B to every cascode gate and to the chain
    set vtop_left [lindex [mirrors::geometry XPSC] 0]
    set vtop_right [lindex [mirrors::geometry XPRC] 0]
    um_wire m1 0.3 $vtop_left $seam $vtop_right $seam
    foreach name {XPSC XPRC} {
        set x [lindex [mirrors::geometry $name] 0]
        um_wire m1 0.3 $x [mirrors::gate $name] $x $seam
    }
    set x [lindex [mirrors::geometry XPFC] 0]
    um_wire m1 0.3 $x [mirrors::gate XPFC] $x $seam
    set x [lindex [mirrors::geometry XPV2] 0]
    um_wire m1 0.3 $x [expr {$row_c - 0.82}] $x $seam

    # Place the port pads on the south edge
    # The pads line up with the leg outputs below, so most nets cross the channel straight.
    set south 0.7
    set landing [expr {$south + 0.35}]
    set pads [dict create \
        VMID [mirrors::stripe XPV4 left] SPD [mirrors::stripe XPSP0 right] \
        D [mirrors::stripe XPSC right] VTOP 19.83 VHV 23.4 FPD 26.935 \
        GB $gb_x RPD 45.685]
    dict for {name x} $pads {
        um_pin $name m3 $x $south 1.4
    }

    # Drop the nodes to their pads
    # The pad vias sit off the pad centres, because a label over a via moves onto the via layer.
    foreach {name x y} [list \
            VMID [dict get $pads VMID] $row_c \
            SPD [dict get $pads SPD] 4.0 \
            D [dict get $pads D] 4.0 \
            VTOP [dict get $pads VTOP] $seam \
            FPD [dict get $pads FPD] [mirrors::gate XPFP0A] \
            GB $gb_x 4.0] {
        um_via1 $x $y
        um_wire m2 0.3 $x $y $x $landing
        um_via2 $x $landing
    }
    set rpd_x [mirrors::stripe XPRP0 left]
    um_via1 $rpd_x 4.0
    um_wire m2 0.3 $rpd_x 4.0 $rpd_x 1.7
    um_wire m2 0.3 $rpd_x 1.7 [dict get $pads RPD] 1.7
    um_wire m2 0.3 [dict get $pads RPD] 1.7 [dict get $pads RPD] $landing
    um_via2 [dict get $pads RPD] $landing
    set vhv_x [dict get $pads VHV]
    um_li_via1 $vhv_x [mirrors::ring XPFP0A bottom]
    um_wire m2 0.3 $vhv_x [mirrors::ring XPFP0A bottom] $vhv_x $landing
    um_via2 $vhv_x $landing

    # Draw the VSS guard ring round every pfet, with met1 on its west side
    set ring_right 49.64
    set ring_top 16.15
    um_tap_ring mvpsd mvpsc 0 0 $ring_right $ring_top
    um_rect mcon 0.12 0.5 0.29 [expr {$ring_top - 0.5}]
    um_rect m1 0.09 0.09 0.32 [expr {$ring_top - 0.09}]

    select top cell
}
