# bhira-mux element keeper

# Return the centre of a bar's head, bars counted from the south
proc keeper_head {x y bar side} {
    set offset [expr {$side eq "west" ? -31.0 : 31.0}]
    return [list [expr {$x + $offset}] [expr {$y - 3.32 + 0.83 * $bar}]]
}

proc draw_keeper {x y} {
    um_clear_cell bhira_keeper

    # Place the bars east to west, centred on (x, y)
    um_device XRK sky130_fd_pr__res_xhigh_po_0p35 $x $y l 60 nx 9 guard 1 rotate 1

    # Chain the bars in series
    # Links from an even bar lie at the west heads and from an odd bar at the east
    # heads, so the free ends are the lowest bar's east head and the top bar's west head.
    set west_outer [expr {$x - 32.105}]
    set west_inner [expr {$x - 29.89}]
    set east_inner [expr {$x + 29.89}]
    set east_outer [expr {$x + 32.105}]
    for {set bar 0} {$bar < 8} {incr bar} {
        set low [expr {$y - 3.32 + 0.83 * $bar - 0.125}]
        set high [expr {$y - 3.32 + 0.83 * ($bar + 1) + 0.125}]
        if {$bar % 2} {
            um_rect m1 $east_inner $low $east_outer $high
        } else {
            um_rect m1 $west_outer $low $west_inner $high
        }
    }

    select top cell
}
