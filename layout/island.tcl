# bhira-mux switch island and CS tie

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
    # Clear anything read from an earlier bhira_island.mag
    um_clear_cell bhira_island

    # Set the device centres. The origin is the lower-left corner of the
    # substrate ring, and the offsets below follow the generators' geometry
    # for these sizes.
    set row_x 8.87
    set row_y 6.565
    set mn2_y [expr {$row_y + 4.61}]
    set mn1_x [expr {$row_x - 1.0}]
    set mn1_half 0.5
    set mn1_y [expr {$mn2_y + 1.56}]
    set clamp_y [expr {$mn1_y + 2.335}]
    set upper [expr {$clamp_y + 2.18}]
    set long_y [expr {$upper + 10.475}]
    set extent_left [expr {$row_x - 5.61}]
    set extent_right [expr {$row_x + 5.61}]
    set extent_bottom [expr {$row_y - 3.305}]
    set extent_top [expr {$upper + 20.95}]
    set block_width [expr {2 * $row_x}]
    set block_top [expr {$extent_top + 3.26}]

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
        w 0.42 l [expr {2 * $mn1_half}] guard 0 viagate 0
    um_device xcld sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x - 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0
    um_device xclgb sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x + 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0

    # Stack the D-gated devices in one column on the west of the upper bay, by D and BUS
    set column_x [expr {$row_x - 3.87}]
    set mn3_y [expr {$upper + 0.75}]
    set dg_y [expr {$mn3_y + 2.4}]
    set mr_y [expr {$dg_y + 3.2}]
    um_device xmn3 sky130_fd_pr__nfet_g5v0d10v5 $column_x $mn3_y \
        w 0.42 l 1 guard 0 viagate 0
    um_device xdg sky130_fd_pr__nfet_g5v0d10v5 $column_x $dg_y \
        w 1 l 0.5 guard 0 viagate 0
    um_device xmr sky130_fd_pr__nfet_g5v0d10v5 $column_x $mr_y \
        w 2 l 0.5 guard 0 viagate 0

    # Draw the long D pull-down upright on the east of the upper bay
    set long_x [expr {$row_x + 4.03}]
    um_device xmn4 sky130_fd_pr__nfet_g5v0d10v5 $long_x $long_y \
        w 0.42 l 20 guard 0 viagate 0 rotate 1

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

    # Run the common source strap over the row centre up to the p-tap ring
    foreach k {0 2 4 6 8} {
        island_via1 $row_x [lindex $strips $k] 0.5 0.29
    }
    um_rect m2 [expr {$row_x - 0.2}] [expr {[lindex $strips 8] - 0.2}] \
        [expr {$row_x + 0.2}] [expr {$extent_top + 0.805}]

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
    um_rect li [expr {$mn1_x + $mn1_half + 0.06}] [expr {$mn1_y - 0.1}] [expr {$row_x + 6.30}] [expr {$mn1_y + 0.1}]

    # Join the p-tap ring to the common source strap
    island_li_to_m2 $row_x [expr {$extent_top + 0.605}]

    # Join the mn1 drain to G through the upper gate contact of mn2
    set mn1_drain [expr {$mn1_x - $mn1_half - 0.145}]
    um_rect li [expr {$mn1_drain - 0.425}] [expr {$mn1_y - 0.085}] [expr {$mn1_drain + 0.085}] [expr {$mn1_y + 0.085}]
    um_rect li [expr {$mn1_drain - 0.425}] [expr {$mn2_y + 0.40}] [expr {$mn1_drain - 0.255}] [expr {$mn1_y + 0.085}]

    # Join GB at the mn1 gate, the mn2 drain and the latch clamp top
    set mn1_gate [expr {$mn1_x + $mn1_half - 0.315}]
    um_rect viali [expr {$mn1_gate - 0.085}] [expr {$mn1_y + 0.40}] [expr {$mn1_gate + 0.085}] [expr {$mn1_y + 0.57}]
    um_rect m1 [expr {$mn1_gate - 0.145}] [expr {$mn1_y + 0.37}] [expr {$row_x + 5.68}] [expr {$mn1_y + 0.60}]
    um_rect m1 [expr {$row_x + 5.03}] [expr {$mn2_y - 0.21}] [expr {$row_x + 5.68}] [expr {$clamp_y + 0.3}]
    um_rect via1 [expr {$row_x + 5.335}] [expr {$clamp_y - 0.13}] [expr {$row_x + 5.595}] [expr {$clamp_y + 0.13}]

    # Take D from the drive clamp top and G from the mn1 drain
    island_via1 [expr {$row_x - 5.465}] $clamp_y 0.37 0.4
    island_via1 $mn1_drain $mn1_y 0.3 0.42

    # Run D, G and GB north on met2, past the levels where the core's tracks land
    set d_x [expr {$row_x - 5.465}]
    set g_x $mn1_drain
    set gb_x [expr {$row_x + 5.465}]
    set long_top [expr {$long_y + 10.145}]
    um_rect m2 [expr {$d_x - 0.15}] [expr {$clamp_y - 0.2}] [expr {$d_x + 0.15}] [expr {$long_top + 0.2}]
    um_rect m2 [expr {$g_x - 0.15}] [expr {$mn1_y - 0.21}] [expr {$g_x + 0.15}] [expr {$dg_y + 1.6}]
    um_rect m2 [expr {$gb_x - 0.15}] [expr {$clamp_y - 0.2}] [expr {$gb_x + 0.15}] [expr {$long_y + 3.0}]

    # Join the long pull-down: D at its top and GB on its east gate strip
    um_wire m1 0.23 $d_x $long_top $long_x $long_top
    island_via1 $d_x $long_top 0.3 0.4
    set gate_x [expr {$long_x + 0.55}]
    set gate_y [expr {$long_y + 2.7}]
    um_rect li [expr {$long_x + 0.4}] [expr {$gate_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.15}]
    um_square viali $gate_x $gate_y 0.17
    um_rect m1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.115}] $gb_x [expr {$gate_y + 0.115}]
    island_via1 $gb_x $gate_y 0.3 0.4

    # Join the column gates to D with an li spine over the channels
    um_rect li [expr {$column_x - 0.085}] [expr {$mn3_y + 0.4}] [expr {$column_x + 0.085}] [expr {$mr_y - 1.19}]
    set d_bus [expr {$mn3_y + 1.0}]
    um_square viali $column_x $d_bus 0.17
    um_rect m1 $d_x [expr {$d_bus - 0.115}] [expr {$column_x + 0.145}] [expr {$d_bus + 0.115}]
    island_via1 $d_x $d_bus 0.3 0.4

    # Join mn3: GB on the east stripe, and CS from the west stripe round its foot
    # along to the foot of the long pull-down
    set west_stripe [expr {$column_x - 0.645}]
    set east_stripe [expr {$column_x + 0.645}]
    set foot [expr {$mn3_y - 0.61}]
    um_wire m1 0.23 $east_stripe $mn3_y $gb_x $mn3_y
    island_via1 $gb_x $mn3_y 0.3 0.4
    um_wire m1 0.23 $west_stripe $mn3_y $west_stripe $foot
    um_wire m1 0.23 $west_stripe $foot $long_x $foot
    island_via1 $row_x $foot 0.3 0.4

    # Join the peak-hold device: D on the west stripe, G on the east stripe
    set west_stripe [expr {$column_x - 0.395}]
    set east_stripe [expr {$column_x + 0.395}]
    um_wire m1 0.23 $d_x $dg_y $west_stripe $dg_y
    island_via1 $d_x $dg_y 0.3 0.4
    um_wire m1 0.23 $east_stripe $dg_y $g_x $dg_y
    island_via1 $g_x $dg_y 0.3 0.4

    # Join the restore device: BUS on the west stripe out to the bus, CS on the east stripe
    um_via1 $west_stripe $mr_y
    um_via2 $west_stripe $mr_y
    um_wire m3 0.4 0.8 $mr_y $west_stripe $mr_y
    um_wire m1 0.23 $east_stripe $mr_y $row_x $mr_y
    island_via1 $row_x $mr_y 0.3 0.4

    # Take VSS from the substrate ring
    um_rect viali [expr {$row_x - 0.3}] 0.12 [expr {$row_x + 0.3}] 0.29
    um_rect m1 [expr {$row_x - 0.36}] 0.09 [expr {$row_x + 0.36}] 1.2
    um_rect via1 [expr {$row_x - 0.2}] 0.6 [expr {$row_x + 0.2}] 1.0

    # Place the port pads
    island_pad BUS 0.8 [expr {$row_y - 0.79}]
    island_pad XDCR [expr {$block_width - 0.8}] [expr {$row_y + 0.79}]
    island_pad VSS $row_x 0.8

    select clear
    box values 0 0 0 0
}

# Draw the CS tie resistor centred on (x, y), both ends at the top
# Bar 0 on the west end ends on RT and bar 17 on the east end on BUS.
proc draw_tie {x y} {
    um_clear_cell bhira_tie

    # Place the bars, with met1 on the west side of the guard ring for the VSS tie
    um_device XRCS sky130_fd_pr__res_high_po_0p35 $x $y l 60 nx 18 guard 1 viagl 100

    # Chain the bars in series
    # Links from an even bar lie at the foot and from an odd bar at the head, so the
    # two free ends are both at the head.
    um_series_links 18 y [expr {$x - 7.11}] 0.83 \
        [list [expr {$y - 32.105}] [expr {$y - 29.89}]] [list [expr {$y + 29.89}] [expr {$y + 32.105}]]

    select top cell
}
