# bhira-mux core layout

# Set the box to a rectangle given in um, in either corner order
proc um_box {x1 y1 x2 y2} {
    set values {}
    foreach value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend values [format %.3fum $value]
    }
    magic::box values {*}$values
}

# Paint one rectangle given in um
proc um_rect {layer x1 y1 x2 y2} {
    um_box $x1 $y1 $x2 $y2
    paint $layer
}

#---------------------------------------------------------------- island

# Draw one device and centre it on (x, y)
proc island_device {name device x y args} {
    set rotate 0
    if {[dict exists $args rotate]} {
        set rotate [dict get $args rotate]
        dict unset args rotate
    }
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$rotate} {rotate 90}
    lassign [sky130::getbox] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] \
        [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# Draw a tap ring of width 0.41 um whose outer edge is the given box
proc island_tap_ring {diffusion contact x0 y0 x1 y1} {
    set width 0.41
    foreach {a b c d} [list \
            $x0 $y0 $x1 [expr {$y0 + $width}] \
            $x0 [expr {$y1 - $width}] $x1 $y1 \
            $x0 $y0 [expr {$x0 + $width}] $y1 \
            [expr {$x1 - $width}] $y0 $x1 $y1] {
        um_rect $diffusion $a $b $c $d
    }

    # Run li along the centre line
    set inner 0.12
    set outer 0.29
    foreach {a b c d} [list \
            [expr {$x0 + $inner}] [expr {$y0 + $inner}] [expr {$x1 - $inner}] [expr {$y0 + $outer}] \
            [expr {$x0 + $inner}] [expr {$y1 - $outer}] [expr {$x1 - $inner}] [expr {$y1 - $inner}] \
            [expr {$x0 + $inner}] [expr {$y0 + $inner}] [expr {$x0 + $outer}] [expr {$y1 - $inner}] \
            [expr {$x1 - $outer}] [expr {$y0 + $inner}] [expr {$x1 - $inner}] [expr {$y1 - $inner}]] {
        um_rect li $a $b $c $d
    }

    # Contact each side, clear of the corners
    set clear 0.5
    foreach {a b c d} [list \
            [expr {$x0 + $clear}] [expr {$y0 + $inner}] [expr {$x1 - $clear}] [expr {$y0 + $outer}] \
            [expr {$x0 + $clear}] [expr {$y1 - $outer}] [expr {$x1 - $clear}] [expr {$y1 - $inner}] \
            [expr {$x0 + $inner}] [expr {$y0 + $clear}] [expr {$x0 + $outer}] [expr {$y1 - $clear}] \
            [expr {$x1 - $outer}] [expr {$y0 + $clear}] [expr {$x1 - $inner}] [expr {$y1 - $clear}]] {
        um_rect $contact $a $b $c $d
    }
}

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
    island_device xsw sky130_fd_pr__nfet_g5v0d10v5 $row_x $row_y \
        w 6 l 0.5 nf 8 guard 0 viagate 0 rotate 1

    # List the strip centres from north to south
    set strips {}
    for {set k 0} {$k < 9} {incr k} {
        lappend strips [expr {$row_y + 3.16 - 0.79 * $k}]
    }

    # Draw the latch and the clamps. The HVI gaps between generated cells are
    # kept at 0.7 um or more, because Magic does not bridge HVI between two of
    # them and the gap would break the HVI spacing rule.
    island_device xmn2 sky130_fd_pr__nfet_g5v0d10v5 $row_x $mn2_y \
        w 0.42 l 10 guard 0 viagate 0
    island_device xmn1 sky130_fd_pr__nfet_g5v0d10v5 $mn1_x $mn1_y \
        w 0.42 l 4 guard 0 viagate 0
    island_device xcld sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x - 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0
    island_device xclgb sky130_fd_pr__nfet_g5v0d10v5 [expr {$row_x + 2.93}] $clamp_y \
        w 2 l 1 nf 3 doverlap 0 guard 0 viagate 0

    # Draw the peak-hold diode in its own n-well, 4.6 um clear of the deep n-well
    island_device xdg sky130_fd_pr__pfet_g5v0d10v5 $diode_x $diode_y w 1 l 0.5 guard 1

    # Draw the p-tap ring, deep n-well and n-well ring around the device extent
    island_tap_ring mvpsd mvpsc [expr {$extent_left - 0.81}] [expr {$extent_bottom - 0.81}] \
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
    island_tap_ring mvnsd mvnsc [expr {$extent_left - 1.98}] [expr {$extent_bottom - 1.98}] \
        [expr {$extent_right + 1.98}] [expr {$extent_top + 1.98}]

    # Draw the substrate ring around the whole block
    island_tap_ring mvpsd mvpsc 0 0 $block_width $block_top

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

#---------------------------------------------------------------- pulse legs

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
    um_rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    um_rect m3 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    um_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    um_box [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    label $net c metal3
    port make
}

# Draw one device and centre its bounding box on x y
proc legs::device {name device x y args} {
    magic::box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] \
        [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

proc draw_legs {} {
    load bhira_legs

    # Order the slots, 2.1 um wide and twice that for the hold-off legs
    set pitch 2.1
    set left 1.2
    set order {
        DUMMY MVA HPA
        SPA SLA SPA SLA SPA SLA SPA SLA SPA SLA
        RPA RLA RPA RLA RPA RLA RPA RLA
        FLA FPA DUMMY
    }
    set names {
        MVA {XMVM XRVM} HPA {XMHP XRHP} FLA {XMFL XRFL} FPA {XMFP XRFP}
        SPA {XMSP XRSP} SLA {XMSL XRSL} RPA {XMRP XRRP} RLA {XMRL XRRL}
        DUMMY {XMDUM XRDUM}
    }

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
        set hold [expr {$net in {FLA FPA}}]
        if {$hold} {
            set bar [expr {$x + 0.855}]
            legs::device $rname$suffix sky130_fd_pr__res_high_po_0p35 \
                [expr {$bar + 1.245}] [expr {$bar_bottom + 32.08}] \
                l 60 nx 4 guard 0
            set width [expr {2 * $pitch}]
        } else {
            set bar [expr {$x + 0.5}]
            legs::device $rname$suffix sky130_fd_pr__res_high_po_0p69 \
                $bar [expr {$bar_bottom + 32.08}] l 60 guard 0
            set width $pitch
        }
        # The source strip sits over the first bar, so it drops straight onto its head.
        # Without met1 on the gate contact the drain strip can run up past it.
        set gate [expr {$bar + 0.645}]
        set drain [expr {$bar + 1.29}]
        legs::device $mname$suffix sky130_fd_pr__nfet_01v8 \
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
        if {$net ni {FLA FPA}} {
            um_rect m1 [expr {$bar - 0.295}] $rail_bottom \
                [expr {$bar + 0.295}] [expr {$bar_bottom + 0.5}]
        }
    }

    # Chain the four hold-off bars in series
    # The chain ends on top of the fourth bar, so its ground runs down to the rail in met2.
    foreach slot $slots {
        lassign $slot net bar gate drain
        if {$net ni {FLA FPA}} continue
        set heads {}
        for {set k 0} {$k < 4} {incr k} {
            lappend heads [expr {$bar + 0.83 * $k}]
        }
        foreach {a b} [list [lindex $heads 0] [lindex $heads 1] \
                [lindex $heads 2] [lindex $heads 3]] {
            um_rect m1 [expr {$a - 0.125}] [expr {$bar_bottom + 0.03}] \
                [expr {$b + 0.125}] [expr {$bar_bottom + 2.135}]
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

    # Join the bias gates in li and bring them to met2 at the first leg
    set first [lindex $slots 1 2]
    set last [lindex $slots end-1 2]
    um_rect li [expr {$first - 0.5}] $gate_low [expr {$last + 0.5}] $gate_high
    set bias_y [expr {($gate_low + $gate_high) / 2.0}]
    um_rect m1 [expr {$first - 0.145}] [expr {$bias_y - 0.145}] \
        [expr {$first + 0.145}] [expr {$bias_y + 0.56}]
    um_rect mcon [expr {$first - 0.085}] [expr {$bias_y - 0.085}] \
        [expr {$first + 0.085}] [expr {$bias_y + 0.085}]
    legs::via1 $first [expr {$bias_y + 0.4}]
    legs::track [expr {$bias_y + 0.4}] 0.9 $first

    # Collect the leg drains
    # Push legs collect on the lower level and leave at their first leg, pull legs on the
    # upper level and leave at their last, so the two met2 exits never cross.
    set drains [dict create]
    foreach slot [lrange $slots 1 end-1] {
        lassign $slot net bar gate drain
        dict lappend drains $net $drain
    }
    set feeds [dict create]
    dict for {net xs} $drains {
        if {$net in {SPA RPA}} {
            set y [dict get $level push]
            set exit [lindex $xs 0]
        } else {
            set y [dict get $level pull]
            set exit [lindex $xs end]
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
        XCVM  1 0.5 1  4.0  R VDD  MVA VMID
        XCHP1 2 2   1  6.35 R HON  HPA SPB
        XCSP1 4 2   2 10.6  O SET  SPA SPB
        XCSP2 4 0.5 1 14.1  L VMID SPB SPC
        XCSP3 4 0.5 1 15.7  L VTOP SPC SPD
        XCSL1 4 2   2 22.0  O SET  SLA SLB
        XCSL2 4 0.5 1 25.5  L VMID SLB GB
        XCRP1 4 2   2 31.5  O RST  RPA RPB
        XCRP2 4 0.5 1 35.0  L VMID RPB RPC
        XCRP3 4 0.5 1 36.6  L VTOP RPC RPD
        XCRL1 4 2   2 41.0  O RST  RLA RLB
        XCFL1 2 2   1 45.3  R HOFF FLA RLB
        XCRL2 4 0.5 1 47.7  L VMID RLB G
        XCFP1 2 2   1 50.1  R HOFF FPA FPB
        XCFP2 1 0.5 1 52.45 L VMID FPB FPC
        XCFP3 1 0.5 1 54.05 L VTOP FPC FPD
    }
    set outputs {SPD GB RPD G FPD}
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
        legs::device $name sky130_fd_pr__nfet_g5v0d10v5 \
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
    set west [dict create SET 0.9 HOFF 0.9 HON 2.5 VDD 2.5 RST 4.1 VMID 2.6]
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
}

#---------------------------------------------------------------- pfet mirrors, MIM capacitors and CS tie

namespace eval mirrors {
    variable devices [dict create]
}

# Paint a via with its landing pads, centred on x y
proc mirrors::via1 {x y} {
    um_rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    um_rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    um_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mirrors::via2 {x y} {
    um_rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    um_rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    um_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc mirrors::via3 {x y} {
    um_rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    um_rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    um_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Paint a horizontal or vertical wire of the given width between two points
proc mirrors::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    um_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a 1.4 um met3 port pad centred on x y
proc mirrors::pad {name x y} {
    um_rect m3 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
    um_box $x $y $x $y
    label $name c m3
    port make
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
    set bottom [expr {$y + $w / 2.0 - 0.7}]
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
    mirrors::wire m1 0.3 [mirrors::stripe $first $first_side] $y \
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
    load bhira_mirrors
    um_box -1000 -1000 1000 1000
    select area
    delete
    select clear

    # Set the row heights
    # Row A holds the set and reset mirrors, row B the bias chain and the
    # hold-off mirror. Their wells abut on VHV at y = 8.77.
    set row_a 5.285
    set row_b 10.755

    # Place the bias chain, each diode in its own well
    mirrors::pfet XPV4 69.79 $row_b 1 2
    mirrors::pfet XPV3 76.37 $row_b 1 2
    mirrors::pfet XPV2 82.95 $row_b 1 2

    # Place row B on the VHV well
    mirrors::pfet XPV1 89.53 $row_b 1 2 viagt 100
    mirrors::pfet XPFP0 97.11 $row_b 1 8 viagt 100
    mirrors::pfet XPFP1 107.69 $row_b 1 8 viagt 100
    mirrors::pfet XPFC 114.77 $row_b 1 1 viagt 100

    # Place row A on the VHV well
    mirrors::pfet XPSP0 89.53 $row_a 4 2
    mirrors::pfet XPSP1 94.11 $row_a 4 2
    mirrors::pfet XPSC 98.19 $row_a 4 1
    mirrors::pfet XPRC 101.77 $row_a 4 1
    mirrors::pfet XPRP1 105.85 $row_a 4 2
    mirrors::pfet XPRP0 110.43 $row_a 4 2

    # Place the CS tie resistor
    # Magic's rotate 90 turns the array clockwise, so the guard ring's left side
    # ends up on top and viagl puts the met1 for the VSS tie there.
    um_box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRCS \
        l 60 nx 18 guard 1 viagl 100
    select cell XRCS
    rotate 90
    select cell XRCS
    move to 0um 2um
    select clear

    # Place the MIM capacitors
    um_box 3.0 2.0 3.0 2.0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCCS w 16 l 16
    um_box 23.5 2.0 23.5 2.0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCVH w 8 l 8
    um_box 35.0 2.0 35.0 2.0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCVT w 6 l 6

    # Chain the resistor bars
    # Bar i lies at y = 3.005 + 0.83 i. BUS enters the top bar at the west end
    # and CS leaves the bottom bar at the west end.
    for {set i 1} {$i < 18} {incr i} {
        set lower [expr {3.005 + 0.83 * ($i - 1) - 0.125}]
        set upper [expr {3.005 + 0.83 * $i + 0.125}]
        if {$i % 2} {
            um_rect m1 62.855 $lower 64.96 $upper
        } else {
            um_rect m1 0.86 $lower 2.965 $upper
        }
    }

    # Tie sources to their rings
    foreach name {XPV4 XPV3 XPV2 XPV1 XPRP1 XPRP0} {
        mirrors::tie $name right
    }
    foreach name {XPFP0 XPFP1 XPSP0 XPSP1} {
        mirrors::tie $name left
    }

    # Join the VHV rings
    set bridge_y [expr {$row_a - 0.9}]
    foreach {first second} {XPSP0 XPSP1 XPSP1 XPSC XPSC XPRC XPRC XPRP1 XPRP1 XPRP0} {
        mirrors::bridge $first $second $bridge_y
    }
    foreach x {93.5 110.0} {
        um_rect li [expr {$x - 0.15}] [expr {[mirrors::ring XPSP1 top] - 0.085}] \
            [expr {$x + 0.15}] [expr {[mirrors::ring XPFP0 bottom] + 0.085}]
    }
    set ring_top [mirrors::ring XPV1 top]
    um_rect m1 [mirrors::ring XPV1 left] [expr {$ring_top - 0.115}] \
        [mirrors::ring XPFC right] [expr {$ring_top + 0.115}]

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

    # Connect the hold-off mirror
    mirrors::diode XPFP0 right
    mirrors::gates XPFP0 XPFP1
    mirrors::link XPFP1 right XPFC left

    # Route VTOP to the cascode gates
    # A met1 bus along the seam of the two rows collects every VTOP gate.
    set seam 8.77
    mirrors::gates XPSC XPRC
    mirrors::wire m1 0.3 99.95 [mirrors::gate XPSC] 99.95 $seam
    mirrors::wire m1 0.3 79.66 $seam 117.45 $seam
    mirrors::wire m1 0.3 79.66 $seam 79.66 $row_b
    set gate_y [mirrors::gate XPFC]
    lassign [mirrors::geometry XPFC] x y w l
    um_rect m1 [expr {$x - $l / 2.0 + 0.02}] [expr {$gate_y - 0.115}] 117.6 [expr {$gate_y + 0.115}]
    mirrors::wire m1 0.3 117.45 $seam 117.45 $gate_y

    # Place the port pads
    set south 0.7
    set north 17.7
    set pads [list \
        CS 1.0 $south  VMID 24.7 $south  VTOP 36.2 $south \
        SPD [mirrors::stripe XPSP0 right] $south  FPD 95.5 $south \
        D [mirrors::stripe XPSC right] $south  GB [mirrors::stripe XPRC left] $south \
        RPD [mirrors::stripe XPRP0 left] $south \
        BUS 0.7 17.115  VSS 21.56 $north  VHV 30.7 $north]
    foreach {name x y} $pads {
        mirrors::pad $name $x $y
    }

    # Keep the pad vias off the pad centres
    # A label over a via is moved onto the via layer and leaves met3.
    set landing [expr {$south + 0.35}]

    # Drop the mirror nodes to their pads
    set drop 4.0
    foreach {name side} {XPSP0 right XPSC right XPRC left XPRP0 left} {
        set x [mirrors::stripe $name $side]
        mirrors::via1 $x $drop
        mirrors::via2 $x $landing
        mirrors::wire m2 0.3 $x $drop $x $landing
    }
    set fpd_y [mirrors::gate XPFP0]
    mirrors::via1 95.5 $fpd_y
    mirrors::via2 95.5 $landing
    mirrors::wire m2 0.3 95.5 $fpd_y 95.5 $landing

    # Join the hold-off output to GB
    # The jumper runs in met1 under row A, below its gate bars.
    set gb_x [mirrors::stripe XPRC left]
    set pfc_x [mirrors::stripe XPFC right]
    mirrors::via1 $pfc_x $row_b
    mirrors::wire m2 0.3 $pfc_x $row_b $pfc_x 2.0
    mirrors::via1 $pfc_x 2.0
    mirrors::via1 $gb_x 2.0
    mirrors::wire m1 0.3 $gb_x 2.0 $pfc_x 2.0

    # Route VMID and VTOP from the capacitor pads to the chain
    mirrors::via2 24.7 $landing
    mirrors::wire m2 0.3 24.7 $landing 24.7 3.3
    mirrors::wire m2 0.3 24.7 3.3 [mirrors::stripe XPV4 left] 3.3
    mirrors::wire m2 0.3 [mirrors::stripe XPV4 left] 3.3 [mirrors::stripe XPV4 left] $row_b
    mirrors::via1 [mirrors::stripe XPV4 left] $row_b
    mirrors::via2 36.2 $landing
    mirrors::wire m2 0.3 36.2 $landing 36.2 2.5
    mirrors::wire m2 0.3 36.2 2.5 79.66 2.5
    mirrors::wire m2 0.3 79.66 2.5 79.66 $seam
    mirrors::via1 79.66 $seam

    # Join the capacitor plates to their pads
    um_rect m3 24.0 1.3 25.4 2.1
    um_rect m3 35.5 1.3 36.9 2.1
    um_rect m4 3.5 0.3 4.9 2.6
    um_rect m4 1.1 0.3 4.9 1.1
    mirrors::via3 1.4 0.7
    um_rect m4 30.0 10.0 31.4 18.4
    um_rect m4 37.0 8.0 38.4 18.4
    um_rect m4 30.0 17.0 38.4 18.4
    mirrors::via3 30.4 $north

    # Route CS and BUS from the resistor ends
    mirrors::via1 2.4 3.005
    mirrors::wire m2 0.3 2.4 3.005 2.4 0.7
    mirrors::wire m2 0.3 2.4 0.7 0.8 0.7
    mirrors::via2 0.8 0.7
    mirrors::via1 2.4 17.115
    mirrors::wire m2 0.3 1.05 17.115 2.4 17.115
    mirrors::via2 1.05 17.115

    # Route VSS from the resistor guard ring
    mirrors::via1 21.3 17.855
    mirrors::via2 21.9 17.4
    um_rect m2 21.12 17.2 22.1 18.035

    # Route VHV to row B
    mirrors::via2 31.0 $north
    mirrors::wire m2 0.3 31.0 $north 89.53 $north
    mirrors::wire m2 0.3 89.53 $north 89.53 $ring_top
    mirrors::via1 89.53 $ring_top

    select top cell
}

#---------------------------------------------------------------- core

namespace eval core {}

# Paint a wire of the given width along a horizontal or vertical line
proc core::wire {layer x1 y1 x2 y2 {width 0.8}} {
    set half [expr {$width / 2.0}]
    um_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Join met3 and met4 at one point
proc core::via3 {x y} {
    um_rect m3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    um_rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    um_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Label a core port on a met3 or met4 shape of the top cell
proc core::pin {net layer x y} {
    um_rect $layer [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    magic::box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    port make
}

# Run a net from block pads up or down to its channel track
proc core::riser {x y_pad y_track} {
    core::wire m3 $x $y_pad $x $y_track
    core::via3 $x $y_track
}

proc draw_core {} {
    draw_island
    draw_legs
    draw_mirrors

    load bhira_core
    select top cell
    catch {delete}
    foreach {cell x y} {bhira_legs 8 0 bhira_island 100 64 bhira_mirrors 8 108} {
        magic::box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
    }

    # Channel between the legs and the mirrors
    # Each net owns one met4 track. The order keeps every met3 riser of one net clear of
    # the risers of its neighbours, which sit as close as 0.8 um at the island.
    set tracks {
        G    94.0 {56.205 91.6} {} {105.97 91.42}
        D    95.6 {} {106.835 108.7} {103.405 91.42}
        FPD  97.2 {62.555 91.6} {103.5 108.7} {}
        RPD  98.8 {45.105 91.6} {117.285 108.7} {}
        VTOP 100.4 {37.0 91.6} {44.2 108.7} {}
        CS   102.0 {} {9.0 108.7} {108.87 91.42}
        GB   103.6 {34.005 91.6} {109.125 108.7} {111.77 91.42}
        SPD  105.2 {24.205 91.6} {98.675 108.7} {}
        VMID 106.8 {10.6 91.6} {32.7 108.7} {}
    }
    foreach {net y legs mirrors island} $tracks {
        set xs {}
        foreach pad [list $legs $mirrors $island] {
            if {$pad eq ""} { continue }
            lassign $pad x y_pad
            core::riser $x $y_pad $y
            lappend xs $x
        }
        core::wire m4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    }

    # Element on the east edge
    core::wire m3 116.94 71.355 126.0 71.355
    core::pin XDCR m3 125.4 71.355

    # Bus from the island's west side round the legs to the west edge and the CS tie
    # The bus runs under the legs, clear of their transistors, and never near XDCR.
    core::wire m3 100.8 69.775 100.8 -2.5
    core::via3 100.8 -2.5
    core::wire m4 100.8 -2.5 2.5 -2.5
    core::via3 2.5 -2.5
    core::wire m3 2.5 -2.5 2.5 125.115
    core::wire m3 2.5 125.115 8.7 125.115
    core::pin BUS m3 2.5 60.0

    # High-voltage supply from the island ring to the mirrors
    core::wire m3 115.27 91.42 115.27 129.5
    core::via3 115.27 129.5
    core::wire m4 115.27 129.5 38.7 129.5
    core::via3 38.7 129.5
    core::wire m3 38.7 129.5 38.7 125.7
    core::pin VHV m4 77.0 129.5

    # Ground from every block along the west edge and under the legs
    core::wire m3 108.87 64.8 108.87 0.6
    core::via3 108.87 0.6
    core::via3 10.0 0.6
    core::wire m4 108.87 0.6 -1.0 0.6
    core::via3 -1.0 0.6
    core::wire m3 -1.0 0.6 -1.0 132.0
    core::via3 -1.0 132.0
    core::wire m4 -1.0 132.0 29.56 132.0
    core::via3 29.56 132.0
    core::wire m3 29.56 132.0 29.56 125.7
    core::pin VSS m4 50.0 0.6

    # Logic and bias inputs on the legs' west pads
    foreach {net x y} {SET 8.9 89.11 HON 10.5 88.51 RST 12.1 87.91 HOFF 8.9 87.31 VDD 10.5 86.71 NBIAS 8.9 83.275} {
        core::pin $net m3 $x $y
    }
}

# Draw and write the core
puts "drawing bhira_core"
draw_core
file mkdir build/layout
puts "writing build/layout/bhira_core.gds"
gds write build/layout/bhira_core.gds
quit -noprompt
