# bhira-mux core layout

set here [file dirname [info script]]
foreach part {draw island legs mirrors keeper} {
    source [file join $here $part.tcl]
}

# Map a point of the island, drawn upright, into the core after its half turn
proc island_point {u v} {
    global island_x island_y island_box
    lassign $island_box x0 y0 x1 y1
    return [list [expr {$island_x + $x1 - $u}] [expr {$island_y + $y1 - $v}]]
}

# Run a met3 riser from a pad to a met4 track
proc riser {x y_pad y_track} {
    um_wire m3 0.44 $x $y_pad $x $y_track
    um_via3 $x $y_track
}

# Drop a met4 track onto a met2 strap
proc drop {x y} {
    um_via3 $x $y 0.5
    um_via2 $x $y
}

proc draw_core {} {
    global island_x island_y island_box

    # Set the block corners
    # The legs fill the south-west, the mirrors sit over them past a channel of
    # met4 tracks, and the island sits at the north-east with the tie below it.
    set mirrors_x 9.17
    set mirrors_y 98.2
    set core_top [expr {$mirrors_y + 16.335}]

    # Draw the blocks, the island first so that the tie can sit right under it
    # The island and the tie sit 1.5 um east of the leg array, whose width follows its leg count.
    draw_island
    load bhira_island
    select top cell
    set island_box [sky130::getbox]
    lassign $island_box x0 y0 x1 y1
    set island_x [expr {[draw_legs] + 1.5}]
    set island_y [expr {$core_top - ($y1 - $y0)}]
    set tie_x [expr {$island_x + ($x1 - $x0) / 2.0}]
    set tie_y [expr {$island_y - 0.9 - 32.855}]
    draw_mirrors
    draw_tie $tie_x $tie_y

    # Set the keeper strip over the blocks, flush with the island's east HVI edge
    # Its LV guard ring sits the 0.18 um HVI to diffusion spacing above the island's
    # HVI, which encloses the island's MV ring by 0.185 um. That leaves the two psdm
    # edges 0.115 um apart, which Magic merges on GDS output.
    set keeper_x [expr {$island_x + $x1 - $x0 + 0.185 - 32.855}]
    set keeper_y [expr {$core_top + 0.185 + 0.18 + 4.145}]
    draw_keeper $keeper_x $keeper_y

    # Place the blocks in an empty core cell
    um_clear_cell bhira_core
    foreach {cell x y} [list bhira_legs 0 0 bhira_tie 0 0 bhira_keeper 0 0 \
            bhira_mirrors $mirrors_x $mirrors_y] {
        magic::box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
    }

    # Turn the island half round, so BUS faces east and XDCR west
    magic::box values 0 0 0 0
    set instance [getcell bhira_island child 0 0 parent 0um 0um]
    select cell $instance
    rotate 180
    move to [format %.3fum $island_x] [format %.3fum $island_y]
    select clear

    # Place the bias and CS capacitors over the legs, clear of the hold-off pair
    # Their bottom plates face the legs, so XCCS, with VSS below, also screens CS.
    um_device XCVH sky130_fd_pr__cap_mim_m3_1 11.815 78.0 w 8 l 8
    um_device XCVT sky130_fd_pr__cap_mim_m3_1 22.0 78.9 w 6 l 6
    um_device XCCS sky130_fd_pr__cap_mim_m3_1 56.0 74.8 w 16 l 16

    # Find the island's straps and pads after the turn
    foreach {net u} {D 3.405 G 7.225 CS 8.87 GB 14.335 VHV 16.255} {
        set strap($net) [lindex [island_point $u 0] 0]
    }
    lassign [island_point 0.8 5.775] bus_x bus_y
    lassign [island_point 16.94 7.355] xdcr_x xdcr_y

    # Space the met4 tracks of the channel between the legs and the mirrors
    # Each net owns one track, and G and GB run between CS tracks.
    set legs_pad 91.6
    set mirror_pad [expr {$mirrors_y + 0.7}]
    set pitch 0.8
    set track [dict create]
    set k 0
    foreach net {CS0 G CS1 GB CS2 D VHV} {
        dict set track $net [expr {92.9 + $pitch * $k}]
        incr k
    }

    # Run the nets that cross the channel straight
    foreach x {11.815 14.105 29.0 36.105 54.855} {
        um_wire m3 0.4 $x $legs_pad $x $mirror_pad
    }

    # Drop VMID and VTOP to the bottom plates of their capacitors
    um_wire m3 0.4 11.815 80.0 11.815 $legs_pad
    um_wire m3 0.4 29.0 84.0 29.0 $legs_pad
    um_wire m3 0.4 22.0 84.0 29.0 84.0
    um_wire m3 0.4 22.0 80.0 22.0 84.0

    # Run G, GB and D to the island, where each track drops onto its met2 strap
    riser 46.255 $legs_pad [dict get $track G]
    um_wire m4 0.4 46.255 [dict get $track G] $strap(G) [dict get $track G]
    riser 45.715 $mirror_pad [dict get $track GB]
    um_wire m4 0.4 45.715 [dict get $track GB] $strap(GB) [dict get $track GB]
    riser 22.265 $mirror_pad [dict get $track D]
    um_wire m4 0.4 22.265 [dict get $track D] $strap(D) [dict get $track D]
    foreach net {G GB D} {
        drop $strap($net) [dict get $track $net]
    }

    # Run the CS shields from the island to the west end of D
    # The set pull cascode drains to CS from the legs' pad under them.
    foreach net {CS0 CS1 CS2} {
        set y [dict get $track $net]
        um_wire m4 0.4 21.5 $y $strap(CS) $y
        drop $strap(CS) $y
    }
    riser 23.905 $legs_pad [dict get $track CS1]

    # Join XCCS to the CS shield
    um_wire m4 0.4 62.5 74.8 62.5 [dict get $track CS0]

    # Place the tie limiter in the substrate by XDCR, tied to the mirrors' VSS ring
    # It sits by the island's XDCR pad rather than by the tie, so XDCR never crosses the
    # channel, and the tie's end RT comes up to it instead.
    set limiter_x 62.8
    set limiter_y 103.8
    um_device XMT sky130_fd_pr__nfet_g5v0d10v5 $limiter_x $limiter_y w 1 l 1 guard 1
    um_rect li [expr {$mirrors_x + 49.5}] [expr {$limiter_y - 0.3}] \
        [expr {$limiter_x - 1.4}] [expr {$limiter_y + 0.3}]

    # Take its gate from XDCR and its source from CS
    um_via3 $limiter_x $xdcr_y 0.5
    um_via2 $limiter_x $xdcr_y
    um_via1 $limiter_x $xdcr_y
    um_wire m1 0.3 $limiter_x [expr {$limiter_y + 0.8}] $limiter_x $xdcr_y
    set source [expr {$limiter_x - 0.645}]
    set drain [expr {$limiter_x + 0.645}]
    riser $source $limiter_y [dict get $track CS2]
    um_via2 $source $limiter_y
    um_via1 $source $limiter_y

    # Run RT from its drain down past the island to the last tie bar
    set rt_bar [expr {$tie_x - 7.11}]
    set bus_bar [expr {$tie_x - 7.11 + 0.83 * 17}]
    set head [expr {$tie_y + 31.0}]
    set rt_x [expr {$island_x - 0.6}]
    um_via1 $drain $limiter_y
    um_wire m2 0.3 $drain $limiter_y $rt_x $limiter_y
    um_wire m2 0.3 $rt_x $limiter_y $rt_x $head
    um_wire m2 0.3 $rt_x $head $rt_bar $head
    um_via1 $rt_bar $head

    # Join the tie to BUS
    um_via1 $bus_bar $head
    um_wire m2 0.3 $bus_bar $head $bus_x $head
    um_via2 $bus_x $head
    um_wire m3 0.4 $bus_x $head $bus_x $bus_y
    um_pin BUS m3 $bus_x 100.0 0.8

    # Run XDCR west over a VSS strip across the mirrors
    um_via3 $xdcr_x $xdcr_y
    um_wire m4 0.4 0.6 $xdcr_y $xdcr_x $xdcr_y
    um_wire m3 1.6 0.8 $xdcr_y [expr {$mirrors_x + 50.0}] $xdcr_y
    um_pin XDCR m4 0.6 $xdcr_y 0.4

    # Join the keeper's lowest bar to the BUS riser
    lassign [keeper_head $keeper_x $keeper_y 0 east] x y
    um_via1 $x $y
    um_wire m2 0.3 $x $y $bus_x $y
    um_via2 $bus_x $y
    um_wire m3 0.4 $bus_x $bus_y $bus_x $y

    # Name the keeper's middle node RK4 as in the schematic, so that a bench can watch it for
    # a false branch of the kit's res_xhigh_po model
    lassign [keeper_head $keeper_x $keeper_y 3 east] x y
    um_square m1 $x $y 0.3
    um_box $x $y $x $y
    label RK4 c m1

    # Drop the keeper's top bar onto the XDCR track
    # The drop runs west of the keeper, between the bias chain's first two pfets,
    # so XDCR passes over none of the bars.
    set drop [expr {$mirrors_x + 7.08}]
    lassign [keeper_head $keeper_x $keeper_y 8 west] x y
    um_via1 $x $y
    um_wire m2 0.3 $x $y $drop $y
    um_via2 $drop $y
    um_via3 $drop $y 0.5
    um_wire m4 0.4 $drop $y $drop $xdcr_y

    # Tie the keeper's guard ring to the island's and the mirrors' substrate rings
    set ring [expr {$keeper_y - 4.06}]
    um_rect li [expr {$island_x + 12.4}] [expr {$core_top - 0.2}] [expr {$island_x + 12.8}] $ring
    um_rect li 40.0 [expr {$mirrors_y + 15.9}] 40.4 $ring

    # Run VHV from the capacitors and the mirrors to the island's n-tap ring
    # Each capacitor brings its bottom plate up to met4 on its east side, so the
    # top plates are joined above the capacitors, and the riser starts clear of them.
    set y [dict get $track VHV]
    set over 83.0
    um_wire m4 0.4 11.0 81.0 11.0 $over
    um_wire m4 0.4 11.0 $over 21.27 $over
    um_wire m4 0.4 21.27 $over 21.27 81.0
    um_wire m4 0.4 17.5 $over 17.5 84.0
    um_via3 17.5 84.0
    um_wire m3 0.44 17.5 84.0 17.5 $y
    um_via3 17.5 $y
    riser [expr {$mirrors_x + 23.4}] $mirror_pad $y
    um_wire m4 0.4 17.5 $y $strap(VHV) $y
    um_li_via1 $strap(VHV) $y
    drop $strap(VHV) $y
    um_pin VHV m4 40.0 $y 0.4

    # Join the VSS taps of every block
    um_rect m1 0.1 83.5 0.62 [expr {$xdcr_y + 0.3}]
    um_rect m1 0.1 [expr {$mirrors_y + 0.05}] [expr {$mirrors_x + 0.3}] [expr {$mirrors_y + 0.35}]
    um_via1 0.36 $xdcr_y
    um_via2 0.36 $xdcr_y
    um_rect m1 [expr {$island_x - 2.0}] 39.8 [expr {$island_x + 1.4}] 40.2
    um_via1 [expr {$island_x - 1.6}] 70.0
    um_via2 [expr {$island_x - 1.6}] 70.0
    # XCCS's bottom plate reaches the legs' east tap in met3
    um_rect m3 64.8 69.8 [expr {$island_x - 1.4}] 70.2
    um_rect li [expr {$island_x + 12.4}] [expr {$tie_y + 32.6}] [expr {$island_x + 12.8}] [expr {$island_y + 0.4}]
    um_via1 0.36 50.0
    um_via2 0.36 50.0
    um_pin VSS m3 0.6 50.0

    # Label the logic and bias inputs on the legs' west pads
    foreach {net x y} {SET 0.9 89.11 HON 2.5 88.51 RST 4.1 87.91 HOFF 0.9 87.31 VDD 2.5 86.71 NBIAS 0.9 83.275} {
        um_pin $net m3 $x $y
    }
}

# Draw and write the core
puts "drawing bhira_core"
draw_core
file mkdir build/layout
puts "writing build/layout/bhira_core.gds"
gds write build/layout/bhira_core.gds
quit -noprompt
