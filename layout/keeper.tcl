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
    um_series_links 9 x [expr {$y - 3.32}] 0.83 \
        [list [expr {$x - 32.105}] [expr {$x - 29.89}]] [list [expr {$x + 29.89}] [expr {$x + 32.105}]]

    select top cell
}
