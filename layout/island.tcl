# bhira-mux switch island
# Stack mcon and via1 on an li line centred on (x, y)
proc island_li_to_m2 {x y} {
    um_rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    um_rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    um_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a via1 centred on (x, y) with a met1 landing of the given size
proc island_via1 {x y width height} {
    um_rect m1 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    um_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw a labelled met3 port pad centred on (x, y), with via2 to met2
proc island_pad {net x y} {
    um_rect m2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    um_rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    um_rect m3 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    label $net c metal3
    port make
}

proc draw_island {} {
    load bhira_island

    # Clear anything read from an earlier bhira_island.mag
    foreach instance [cellname list childinst bhira_island] {
        select cell $instance
        delete
    }
    select top cell
    erase *,labels
    select clear

    # Set the device centres. The origin is the lower-left corner of the
    # substrate ring, and the offsets below follow the generators' geometry
    # for these sizes.
    set row_x 8.87
    set row_y 6.565
    set mn2_y [expr {$row_y + 4.61}]
    set mn1_x [expr {$row_x + 0.5}]
    set mn1_y [expr {$mn2_y + 1.56}]
    set clamp_y [expr {$mn1_y + 2.335}]
    set extent_left [expr {$row_x - 5.61}]
    set extent_right [expr {$row_x + 5.61}]
    set extent_bottom [expr {$row_y - 3.305}]
    set extent_top [expr {$clamp_y + 1.44}]
    set diode_x [expr {$row_x - 3.0}]
    set diode_y [expr {$extent_top + 8.885}]
    set block_width [expr {2 * $row_x}]
    set block_top [expr {$extent_top + 11.71}]
    set pad_y [expr {$block_top - 0.8}]

    # Draw the pass pair as one row of 8 fingers
    um_device xsw sky130_fd_pr__nfet_g5v0d10v5 $row_x $row_y \
        w 6 l 0.5 nf 8 guard 0 viagate 0 rotate 1

    # List the strip centres from north to south
    set strips {}
    for {set k 0} {$k < 9} {incr k} {
        lappend strips [expr {$row_y + 3.16 - 0.79 * $k}]
    }

    # Draw the latch and the clamps. The HVI gaps between generated cells are
    # kept at 0.7 um or more, because Magic does not bridge HVI between two of
    # them and the gap would break the HVI spacing rule.
    um_device xmn2 sky130_fd_pr__nfet_g5v0d10v5 $row_x $mn2_y \
        w 0.42 l 10 guard 0 viagate 0
    um_device xmn1 sky130_fd_pr__nfet_g5v0d10v5 $mn1_x $mn1_y \
        w 0.42 l 4 guard 0 viagate 0
    um_device xcld sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x - 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0
    um_device xclgb sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x + 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0

    # Draw the peak-hold diode in its own n-well, 4.6 um clear of the deep n-well
    um_device xdg sky130_fd_pr__pfet_g5v0d10v5 $diode_x $diode_y w 1 l 0.5 guard 1

    # Draw the p-tap ring, deep n-well and n-well ring around the device extent
    um_tap_ring mvpsd mvpsc [expr {$extent_left - 0.81}] [expr {$extent_bottom - 0.81}] \
        [expr {$extent_right + 0.81}] [expr {$extent_top + 0.81}]
    um_rect dnwell [expr {$extent_left - 2.3}] [expr {$extent_bottom - 2.3}] \
        [expr {$extent_right + 2.3}] [expr {$extent_top + 2.3}]
    set west [expr {$extent_left - 2.7}]
    set south [expr {$extent_bottom - 2.7}]
    set east [expr {$extent_right + 2.7}]
    set north [expr {$extent_top + 2.7}]
    foreach {a b c d} [list \
            $west $south $east [expr {$extent_bottom - 1.24}] \
            $west [expr {$extent_top + 1.24}] $east $north \
            $west $south [expr {$extent_left - 1.24}] $north \
            [expr {$extent_right + 1.24}] $south $east $north] {
        um_rect nwell $a $b $c $d
    }
    um_tap_ring mvnsd mvnsc [expr {$extent_left - 1.98}] [expr {$extent_bottom - 1.98}] \
        [expr {$extent_right + 1.98}] [expr {$extent_top + 1.98}]

    # Draw the substrate ring around the whole block
    um_tap_ring mvpsd mvpsc 0 0 $block_width $block_top

    # Strap the row gates at both ends and close the straps through the lower
    # gate contact of mn2
    foreach x [list [expr {$row_x - 3.36}] [expr {$row_x + 3.19}]] {
        um_rect li $x [expr {$row_y - 3.015}] [expr {$x + 0.17}] [expr {$mn2_y - 0.40}]
    }

    # Strap the XDCR drains on the east side
    foreach k {1 5} {
        set y [lindex $strips $k]
        um_rect m1 [expr {$row_x + 2.9}] [expr {$y - 0.115}] [expr {$row_x + 3.65}] [expr {$y + 0.115}]
    }
    um_rect m1 [expr {$row_x + 3.55}] [expr {$row_y - 0.905}] [expr {$row_x + 4.15}] [expr {$row_y + 2.485}]

    # Strap the BUS drains on the west side
    foreach k {3 7} {
        set y [lindex $strips $k]
        um_rect m1 [expr {$row_x - 3.65}] [expr {$y - 0.115}] [expr {$row_x - 2.9}] [expr {$y + 0.115}]
    }
    um_rect m1 [expr {$row_x - 4.15}] [expr {$row_y - 2.485}] [expr {$row_x - 3.55}] [expr {$row_y + 0.905}]

    # Route XDCR east and BUS west to their pads
    um_rect via1 [expr {$row_x + 3.65}] [expr {$row_y + 0.49}] [expr {$row_x + 4.05}] [expr {$row_y + 1.09}]
    um_rect m2 [expr {$row_x + 3.55}] [expr {$row_y + 0.29}] [expr {$block_width - 0.1}] [expr {$row_y + 1.29}]
    um_rect via1 [expr {$row_x - 4.05}] [expr {$row_y - 1.09}] [expr {$row_x - 3.65}] [expr {$row_y - 0.49}]
    um_rect m2 0.1 [expr {$row_y - 1.29}] [expr {$row_x - 3.55}] [expr {$row_y - 0.29}]

    # Run the common source strap over the row centre up to its pad
    foreach k {0 2 4 6 8} {
        island_via1 $row_x [lindex $strips $k] 0.5 0.29
    }
    um_rect m2 [expr {$row_x - 0.2}] [expr {[lindex $strips 8] - 0.2}] \
        [expr {$row_x + 0.2}] $pad_y

    # Tie each clamp gate to its upper strip, with the top strips at the outer ends
    foreach {clamp from to} [list \
            xcld -2.62 -2.09 xcld -0.73 -0.20 xcld 1.16 1.69 \
            xclgb -1.69 -1.16 xclgb 0.20 0.73 xclgb 2.09 2.62] {
        set x [expr {$clamp eq "xcld" ? $row_x - 2.93 : $row_x + 2.93}]
        um_rect li [expr {$x + $from}] [expr {$clamp_y + 0.94}] \
            [expr {$x + $to}] [expr {$clamp_y + 1.36}]
    }

    # Chain the clamp fingers in series
    foreach x [list [expr {$row_x - 2.93}] [expr {$row_x + 2.93}]] {
        foreach from {-1.33 0.56} {
            um_rect li [expr {$x + $from}] [expr {$clamp_y - 0.3}] \
                [expr {$x + $from + 0.77}] [expr {$clamp_y + 0.3}]
        }
    }

    # Join the clamp bottoms to the common source strap
    um_rect m1 [expr {$row_x - 0.51}] [expr {$clamp_y - 0.3}] [expr {$row_x + 0.51}] [expr {$clamp_y + 0.3}]
    island_via1 $row_x $clamp_y 0.5 0.5

    # Tie the mn2 and mn1 sources to the p-tap ring
    um_rect li [expr {$row_x - 6.30}] [expr {$mn2_y - 0.1}] [expr {$row_x - 5.06}] [expr {$mn2_y + 0.1}]
    um_rect li [expr {$mn1_x + 2.06}] [expr {$mn1_y - 0.1}] [expr {$row_x + 6.30}] [expr {$mn1_y + 0.1}]

    # Join the p-tap ring to the common source strap
    island_li_to_m2 $row_x [expr {$extent_top + 0.605}]

    # Join the mn1 drain to G through the upper gate contact of mn2
    um_rect li [expr {$mn1_x - 2.57}] [expr {$mn1_y - 0.085}] [expr {$mn1_x - 2.06}] [expr {$mn1_y + 0.085}]
    um_rect li [expr {$mn1_x - 2.57}] [expr {$mn2_y + 0.40}] [expr {$mn1_x - 2.40}] [expr {$mn1_y + 0.085}]

    # Join GB at the mn1 gate, the mn2 drain and the latch clamp top
    um_rect viali [expr {$mn1_x + 1.6}] [expr {$mn1_y + 0.40}] [expr {$mn1_x + 1.77}] [expr {$mn1_y + 0.57}]
    um_rect m1 [expr {$mn1_x + 1.54}] [expr {$mn1_y + 0.37}] [expr {$row_x + 5.68}] [expr {$mn1_y + 0.60}]
    um_rect m1 [expr {$row_x + 5.03}] [expr {$mn2_y - 0.21}] [expr {$row_x + 5.68}] [expr {$clamp_y + 0.3}]
    um_rect via1 [expr {$row_x + 5.335}] [expr {$clamp_y - 0.13}] [expr {$row_x + 5.595}] [expr {$clamp_y + 0.13}]

    # Take D from the drive clamp top and G from the mn1 drain
    island_via1 [expr {$row_x - 5.465}] $clamp_y 0.37 0.4
    island_via1 [expr {$mn1_x - 2.145}] $mn1_y 0.3 0.42

    # Tie the diode gate, drain and well tap to G
    um_rect m1 [expr {$diode_x + 0.17}] [expr {$diode_y + 0.40}] [expr {$diode_x + 0.51}] [expr {$diode_y + 0.935}]
    um_rect m1 [expr {$diode_x + 0.28}] [expr {$diode_y - 0.15}] [expr {$mn1_x - 1.995}] [expr {$diode_y + 0.15}]
    um_rect viali [expr {$diode_x + 0.98}] [expr {$diode_y - 0.085}] [expr {$diode_x + 1.15}] [expr {$diode_y + 0.085}]
    island_via1 [expr {$mn1_x - 2.145}] $diode_y 0.32 0.32

    # Tie the diode source to D
    um_rect m1 [expr {$row_x - 5.615}] [expr {$diode_y - 0.15}] [expr {$diode_x - 0.28}] [expr {$diode_y + 0.15}]
    island_via1 [expr {$row_x - 5.465}] $diode_y 0.32 0.32

    # Run D, G and GB north on met2
    um_rect m2 [expr {$row_x - 5.615}] [expr {$clamp_y - 0.2}] [expr {$row_x - 5.315}] $pad_y
    um_rect m2 [expr {$mn1_x - 2.295}] [expr {$mn1_y - 0.21}] [expr {$mn1_x - 1.995}] [expr {$pad_y + 0.3}]
    um_rect m2 [expr {$row_x - 2.9}] [expr {$pad_y - 0.3}] [expr {$mn1_x - 1.995}] [expr {$pad_y + 0.3}]
    um_rect m2 [expr {$row_x + 5.315}] [expr {$clamp_y - 0.2}] [expr {$row_x + 5.615}] [expr {$pad_y + 0.3}]
    um_rect m2 [expr {$row_x + 2.9}] [expr {$pad_y - 0.3}] [expr {$row_x + 5.615}] [expr {$pad_y + 0.3}]

    # Take VHV from the n-tap ring
    set vhv_x [expr {$row_x + 6.4}]
    island_li_to_m2 $vhv_x [expr {$extent_top + 1.775}]
    um_rect m2 [expr {$vhv_x - 0.15}] [expr {$extent_top + 1.575}] [expr {$vhv_x + 0.15}] $pad_y

    # Take VSS from the substrate ring
    um_rect viali [expr {$row_x - 0.3}] 0.12 [expr {$row_x + 0.3}] 0.29
    um_rect m1 [expr {$row_x - 0.36}] 0.09 [expr {$row_x + 0.36}] 1.2
    um_rect via1 [expr {$row_x - 0.2}] 0.6 [expr {$row_x + 0.2}] 1.0

    # Place the port pads
    island_pad BUS 0.8 [expr {$row_y - 0.79}]
    island_pad XDCR [expr {$block_width - 0.8}] [expr {$row_y + 0.79}]
    island_pad D [expr {$row_x - 5.465}] $pad_y
    island_pad G [expr {$row_x - 2.9}] $pad_y
    island_pad CS $row_x $pad_y
    island_pad GB [expr {$row_x + 2.9}] $pad_y
    island_pad VHV $vhv_x $pad_y
    island_pad VSS $row_x 0.8

    select clear
    box values 0 0 0 0
}

# Draw the CS tie resistor centred on (x, y), both ends at the top
# Bar 0 on the west end takes CS and bar 17 on the east end takes BUS.
proc draw_tie {x y} {
    load bhira_tie
    um_box -1000 -1000 1000 1000
    select area
    delete
    select clear

    # Place the bars, with met1 on the west side of the guard ring for the VSS tie
    um_device XRCS sky130_fd_pr__res_high_po_0p35 $x $y l 60 nx 18 guard 1 viagl 100

    # Chain the bars in series
    # Odd links lie at the foot of the bars and even links at the head, so the
    # two free ends are both at the head.
    set head_low [expr {$y + 29.89}]
    set head_high [expr {$y + 32.105}]
    set foot_low [expr {$y - 32.105}]
    set foot_high [expr {$y - 29.89}]
    for {set bar 0} {$bar < 17} {incr bar} {
        set left [expr {$x - 7.11 + 0.83 * $bar - 0.125}]
        set right [expr {$x - 7.11 + 0.83 * ($bar + 1) + 0.125}]
        if {$bar % 2} {
            um_rect m1 $left $head_low $right $head_high
        } else {
            um_rect m1 $left $foot_low $right $foot_high
        }
    }

    select top cell
}
