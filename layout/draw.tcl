# Drawing helpers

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

# Paint a square of the given side centred on (x, y)
proc um_square {layer x y side} {
    set half [expr {$side / 2.0}]
    um_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a horizontal or vertical wire of the given width between two points
proc um_wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    um_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack a via1 on square met1 and met2 landings
proc um_via1 {x y {side 0.36}} {
    um_square m1 $x $y $side
    um_square m2 $x $y $side
    um_square via1 $x $y 0.26
}

# Stack a via2 on square met2 and met3 landings
proc um_via2 {x y {side 0.4}} {
    um_square m2 $x $y $side
    um_square m3 $x $y $side
    um_square via2 $x $y 0.28
}

# Stack a via3 on square met3 and met4 landings
proc um_via3 {x y {side 0.44}} {
    um_square m3 $x $y $side
    um_square m4 $x $y $side
    um_square via3 $x $y 0.32
}

# Label a port on a square of metal centred on (x, y)
proc um_pin {net layer x y {side 1.2}} {
    um_square $layer $x $y $side
    um_box $x $y $x $y
    label $net c $layer
    port make
}

# Draw one device from the kit's generators and centre it on (x, y)
proc um_device {name device x y args} {
    set rotate 0
    if {[dict exists $args rotate]} {
        set rotate [dict get $args rotate]
        dict unset args rotate
    }
    magic::box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    if {$rotate} {rotate 90}
    lassign [sky130::getbox] x0 y0 x1 y1
    move to [format %.3fum [expr {$x - ($x1 - $x0) / 2.0}]] \
        [format %.3fum [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# Draw a tap ring of width 0.41 um whose outer edge is the given box
proc um_tap_ring {diffusion contact x0 y0 x1 y1} {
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

# Clear a cell of everything drawn in it before
proc um_clear_cell {cell} {
    load $cell
    foreach instance [cellname list childinst $cell] {
        select cell $instance
        delete
    }
    select top cell
    erase *,labels
    select clear
}

# Stack mcon and via1 on an li line centred on (x, y)
proc um_li_via1 {x y} {
    um_square viali $x $y 0.17
    um_square m1 $x $y 0.4
    um_square m2 $x $y 0.4
    um_square via1 $x $y 0.26
}

# Join the bars of a resistor array in series with met1 links at alternate ends
# Bar k runs along the given axis with its centre line at first + pitch * k across it.
# The link from an even bar spans even along the bars, from an odd bar odd.
proc um_series_links {bars along first pitch even odd} {
    for {set bar 0} {$bar < $bars - 1} {incr bar} {
        set low [expr {$first + $pitch * $bar - 0.125}]
        set high [expr {$first + $pitch * ($bar + 1) + 0.125}]
        lassign [expr {$bar % 2 ? $odd : $even}] start stop
        if {$along eq "y"} {
            um_rect m1 $low $start $high $stop
        } else {
            um_rect m1 $start $low $stop $high
        }
    }
}
