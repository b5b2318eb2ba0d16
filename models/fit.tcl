# bhira_core model fit

namespace eval fit {}

# Complex numbers as {re im}
proc fit::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc fit::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

# Check that every key holds a number
proc fit::numbers {what record keys} {
    foreach key $keys {
        if {![dict exists $record $key]} { error "$what has no $key" }
        set value [dict get $record $key]
        if {![string is double -strict $value]} { error "$what: $key is '$value', not a number" }
    }
}

# Fit one half's channel to the sweep
# Each sample gives the on-resistance of both halves in series (ohm) at a held vgs.
# One half's resistance is a / (vgs - vt) + b, which is the model's
# (1 + theta vgst) / (beta vgst), so beta = 1 / a and theta = b / a. Neither a nor b
# may go negative; if the least-squares answer has one below zero, a is refitted
# alone with b = 0.
proc fit::channel {samples {vt 0.8}} {
    if {[llength $samples] < 2} { error "channel fit needs two samples or more" }
    set xs {}
    set ys {}
    foreach sample $samples {
        numbers "on-resistance sample" $sample {ohm vgs}
        set vgs [dict get $sample vgs]
        set ohm [dict get $sample ohm]
        if {$vgs <= $vt + 0.1} { error "held vgs $vgs V is too close to vt $vt V" }
        if {$ohm <= 0} { error "on-resistance $ohm ohm is not positive" }
        lappend xs [expr {1.0 / ($vgs - $vt)}]
        lappend ys [expr {$ohm / 2.0}]
    }
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    set a -1
    set b -1
    if {$spread > 1e-12 * $count * $sxx} {
        set a [expr {($count * $sxy - $sx * $sy) / $spread}]
        set b [expr {($sy - $a * $sx) / $count}]
    }

    # Refit a alone where vgs does not spread or a or b comes out negative
    if {$a <= 0 || $b < 0} {
        set a [expr {$sxy / $sxx}]
        set b 0.0
    }
    return [dict create beta [expr {1.0 / $a}] theta [expr {$b / $a}] vt $vt]
}

# Return the on-resistance of both halves (ohm) at a held vgs
proc fit::ron {params vgs} {
    numbers "channel" $params {beta theta vt}
    set vgst [expr {$vgs - [dict get $params vt]}]
    if {$vgst <= 0} { error "vgs $vgs V does not turn the channel on" }
    return [expr {2.0 * (1 + [dict get $params theta] * $vgst) / ([dict get $params beta] * $vgst)}]
}

# Fit the held gate to the sweep: its level at the middle of the signal range and
# its fall per volt of signal
proc fit::gate {samples {middle 2.5}} {
    if {[llength $samples] < 2} { error "gate fit needs two samples or more" }
    set count 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach sample $samples {
        numbers "gate sample" $sample {level vgs}
        set x [expr {[dict get $sample level] - $middle}]
        set y [dict get $sample vgs]
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread <= 0} { error "gate fit needs two signal levels or more" }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    set held [expr {($sy - $slope * $sx) / $count}]
    if {$held <= 0} { error "held gate-source voltage $held V is not positive" }
    if {-$slope >= 1} { error "gate falls [expr {-$slope}] V per volt of signal" }
    return [dict create vgs_clamp $held fall [expr {-$slope}]]
}

# Fit the droop time constant (s) to two gate-source voltages a time apart
# A gate that did not droop gets the longest time constant the model takes, 1 s.
proc fit::droop {first last seconds} {
    foreach value [list $first $last $seconds] {
        if {![string is double -strict $value]} { error "droop input '$value' is not a number" }
    }
    if {$seconds <= 0} { error "droop interval $seconds s is not positive" }
    if {$first <= 0 || $last <= 0} { error "droop needs a gate that is on, got $first V and $last V" }
    if {$last >= $first} { return 1.0 }
    return [expr {min($seconds / log($first / $last), 1.0)}]
}

# Return the droop in percent over an interval for a time constant
proc fit::droop_pct {tau seconds} {
    return [expr {100 * (1 - exp(-$seconds / $tau))}]
}

# Solve an overdetermined linear system in the least-squares sense
# rows is a list of equal-length coefficient lists and rhs the right-hand sides. The
# columns are scaled to a largest entry of 1 before the normal equations are formed,
# and these are solved by Gaussian elimination with partial pivoting.
proc fit::least_squares {rows rhs} {
    set width [llength [lindex $rows 0]]
    if {[llength $rows] < $width} { error "least squares needs $width equations or more" }
    set scales {}
    for {set k 0} {$k < $width} {incr k} {
        set largest 0.0
        foreach row $rows { set largest [expr {max($largest, abs([lindex $row $k]))}] }
        if {$largest == 0} { error "least squares: unknown $k appears in no equation" }
        lappend scales $largest
    }

    # Form the normal equations
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j < $width} {incr j} { set normal($i,$j) 0.0 }
        set vector($i) 0.0
    }
    foreach row $rows value $rhs {
        set scaled {}
        foreach entry $row scale $scales { lappend scaled [expr {$entry / $scale}] }
        for {set i 0} {$i < $width} {incr i} {
            set a [lindex $scaled $i]
            if {$a == 0} { continue }
            for {set j 0} {$j < $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $a * [lindex $scaled $j]}]
            }
            set vector($i) [expr {$vector($i) + $a * $value}]
        }
    }

    # Eliminate
    for {set k 0} {$k < $width} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} { set pivot $i }
        }
        if {abs($normal($pivot,$k)) < 1e-12 * abs($normal(0,0))} {
            error "least squares: the equations do not fix unknown $k"
        }
        if {$pivot != $k} {
            for {set j 0} {$j < $width} {incr j} {
                set swap $normal($k,$j)
                set normal($k,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
            set swap $vector($k)
            set vector($k) $vector($pivot)
            set vector($pivot) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $width} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j < $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
            set vector($i) [expr {$vector($i) - $factor * $vector($k)}]
        }
    }
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        set sum $vector($k)
        for {set j [expr {$k + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $normal($k,$j) * $solution($j)}]
        }
        set solution($k) [expr {$sum / $normal($k,$k)}]
    }
    set result {}
    for {set k 0} {$k < $width} {incr k} {
        lappend result [expr {$solution($k) / [lindex $scales $k]}]
    }
    return $result
}

# Fit the off-state network to two AC runs over several frequencies
# Run one drives XDCR and holds BUS, run two the other way round. Each point is a dict
# of the frequency (Hz) and, as {re im}, the currents into the pins per volt (y11, y21
# of run one, y12, y22 of run two), the voltages of cs and g (cs1, g1, cs2, g2) and the
# same pin currents of the keeper's bars alone (keeper_y11, keeper_y21, keeper_y12,
# keeper_y22).
# The network has XDCR and BUS to cs (c_xdcr, c_bus with the tie conductance g_tie),
# the tie limiter's transconductance g_follow (a current from BUS into cs set by XDCR
# against cs, since the limiter's gate is XDCR), XDCR and BUS to g (c_ov_xdcr, c_ov_bus), g to cs (c_gate with the latch conductance), cs and g to
# ground (c_cs_total and the given c_couple) and a shunt at each pin. With cs and g
# probed, every pin current and node balance is linear in these, so a least-squares
# solve over both runs and every frequency gives them all. A part that comes out
# below zero is held at zero and the rest are solved again.
# The keeper is taken out of the pin currents before the solve. It carries more than the
# rest of the network between the pins, and above a few MHz its bars' own capacitance
# makes it an RC line, which none of the parts can stand for.
proc fit::offstate {points c_couple} {
    set names {c_xdcr c_bus g_tie g_follow c_cs_total c_ov_xdcr c_ov_bus c_gate g_latch
        c_xdcr_vss c_bus_vss}
    if {[llength $points] < 2} { error "off-state fit needs two frequencies or more" }
    if {![string is double -strict $c_couple] || $c_couple < 0} {
        error "c_couple '$c_couple' is not a capacitance"
    }
    set rows {}
    set rhs {}
    set lowest_frequency {}
    foreach point $points {
        if {![dict exists $point frequency] || ![string is double -strict [dict get $point frequency]]
                || [dict get $point frequency] <= 0} {
            error "off-state point has no positive frequency"
        }
        foreach key {y11 y21 cs1 g1 y12 y22 cs2 g2 keeper_y11 keeper_y21 keeper_y12 keeper_y22} {
            if {![dict exists $point $key]} { error "off-state point has no $key" }
            set value [dict get $point $key]
            if {[llength $value] != 2 || ![string is double -strict [lindex $value 0]]
                    || ![string is double -strict [lindex $value 1]]} {
                error "off-state $key is '$value', not a complex number"
            }
            set $key $value
        }

        # Note the transfer between the pins at the lowest frequency
        if {$lowest_frequency eq "" || [dict get $point frequency] < $lowest_frequency} {
            set lowest_frequency [dict get $point frequency]
            set transfer [expr {hypot([lindex $y21 0], [lindex $y21 1])}]
            set keeper_transfer [expr {hypot([lindex $keeper_y21 0], [lindex $keeper_y21 1])}]
        }

        # Take the keeper out of the pin currents
        set y11 [csub $y11 $keeper_y11]
        set y21 [csub $y21 $keeper_y21]
        set y12 [csub $y12 $keeper_y12]
        set y22 [csub $y22 $keeper_y22]

        set jw [list 0 [expr {2 * acos(-1) * [dict get $point frequency]}]]
        set one {1 0}
        set minus {-1 0}
        set couple [list 0 [expr {[lindex $jw 1] * $c_couple}]]

        # Pin currents and node balances of both runs, each scaled by its pin admittance
        set equations [list \
            [list [list c_xdcr [cmul $jw [csub $one $cs1]] c_ov_xdcr [cmul $jw [csub $one $g1]] \
                c_xdcr_vss $jw] $y11 $y11] \
            [list [list c_bus [cmul $jw $cs1] g_tie $cs1 g_follow [csub $cs1 $one] c_ov_bus [cmul $jw $g1]] \
                [cmul $minus $y21] $y21] \
            [list [list c_xdcr [cmul $jw [csub $one $cs1]] c_gate [cmul $jw [csub $g1 $cs1]] \
                g_latch [csub $g1 $cs1] c_bus [cmul $jw [cmul $minus $cs1]] g_tie [cmul $minus $cs1] \
                g_follow [csub $one $cs1] c_cs_total [cmul $jw [cmul $minus $cs1]]] {0 0} $y11] \
            [list [list c_ov_xdcr [cmul $jw [csub $one $g1]] c_ov_bus [cmul $jw [cmul $minus $g1]] \
                c_gate [cmul $jw [csub $cs1 $g1]] g_latch [csub $cs1 $g1]] \
                [cmul $couple $g1] $y11] \
            [list [list c_bus [cmul $jw [csub $one $cs2]] g_tie [csub $one $cs2] g_follow [cmul $minus $cs2] \
                c_ov_bus [cmul $jw [csub $one $g2]] c_bus_vss $jw] $y22 $y22] \
            [list [list c_xdcr [cmul $jw $cs2] c_ov_xdcr [cmul $jw $g2]] [cmul $minus $y12] $y12] \
            [list [list c_bus [cmul $jw [csub $one $cs2]] g_tie [csub $one $cs2] g_follow [cmul $minus $cs2] \
                c_gate [cmul $jw [csub $g2 $cs2]] g_latch [csub $g2 $cs2] \
                c_xdcr [cmul $jw [cmul $minus $cs2]] c_cs_total [cmul $jw [cmul $minus $cs2]]] {0 0} $y22] \
            [list [list c_ov_bus [cmul $jw [csub $one $g2]] c_ov_xdcr [cmul $jw [cmul $minus $g2]] \
                c_gate [cmul $jw [csub $cs2 $g2]] g_latch [csub $cs2 $g2]] \
                [cmul $couple $g2] $y22]]
        foreach equation $equations {
            lassign $equation coefficients value reference
            set scale [expr {1.0 / hypot([lindex $reference 0], [lindex $reference 1])}]
            foreach part {0 1} {
                set row {}
                foreach name $names { dict set row $name 0.0 }
                foreach {name coefficient} $coefficients {
                    dict set row $name [expr {[dict get $row $name] + $scale * [lindex $coefficient $part]}]
                }
                lappend rows $row
                lappend rhs [expr {$scale * [lindex $value $part]}]
            }
        }
    }

    # Check that the core carries its keeper
    # At the lowest frequency the keeper carries nearly all of the transfer between the
    # pins. A core that carries less than half of the bars' transfer there has no keeper
    # (an extraction without the bars), and the solve would give false parts.
    if {$transfer < 0.5 * $keeper_transfer} {
        error [format "off-state runs carry %.3g S from XDCR to BUS at %.3g Hz, the keeper bars alone\
            %.3g S: the core has no keeper" $transfer $lowest_frequency $keeper_transfer]
    }

    # Solve, holding at zero whatever comes out negative
    set free $names
    while 1 {
        set matrix {}
        foreach row $rows {
            set entries {}
            foreach name $free { lappend entries [dict get $row $name] }
            lappend matrix $entries
        }
        set solution [least_squares $matrix $rhs]
        set lowest {}
        set lowest_value 0.0
        foreach name $free value $solution {
            if {$value < $lowest_value} {
                set lowest $name
                set lowest_value $value
            }
        }
        if {$lowest eq ""} { break }
        set free [lsearch -all -inline -not -exact $free $lowest]
        if {$lowest in {g_latch c_gate c_cs_total}} {
            error "off-state fit finds no $lowest"
        }
    }
    set result [dict create c_couple $c_couple]
    foreach name $names { dict set result $name 0.0 }
    foreach name $free value $solution { dict set result $name $value }
    if {[dict get $result g_tie] + [dict get $result g_follow] <= 0} {
        error "off-state fit finds no tie from BUS to cs"
    }
    return $result
}

# Fit the keeper's bars as two halves of r_keep with c_keep to ground between them
# For that tee, the current into the held pin per volt at the driven one is
# -1 / (r (2 + j w c_keep r)) with r = r_keep / 2, so Im(-1 / (r y)) = w c_keep r at every
# frequency of both runs. A straight line through the origin gives c_keep. The drawn
# keeper is a line, whose phase passes 90 degrees toward 20 MHz at slow, so the tee is a
# fit over the band and not exact at any one frequency.
proc fit::keeper {points r_keep} {
    if {![string is double -strict $r_keep] || $r_keep <= 0} {
        error "keeper resistance '$r_keep' is not positive"
    }
    if {![llength $points]} { error "keeper fit needs one frequency or more" }
    set half [expr {0.5 * $r_keep}]
    set sum_xy 0.0
    set sum_xx 0.0
    set lowest {}
    foreach point $points {
        if {![dict exists $point frequency] || ![string is double -strict [dict get $point frequency]]
                || [dict get $point frequency] <= 0} {
            error "keeper point has no positive frequency"
        }
        set x [expr {2 * acos(-1) * [dict get $point frequency] * $half}]
        foreach key {keeper_y21 keeper_y12} {
            if {![dict exists $point $key]} { error "keeper point has no $key" }
            lassign [dict get $point $key] re im
            if {![string is double -strict $re] || ![string is double -strict $im]
                    || [llength [dict get $point $key]] != 2} {
                error "keeper $key is '[dict get $point $key]', not a complex number"
            }
            set size [expr {$re * $re + $im * $im}]
            if {$size == 0} { error "keeper $key carries no current between the pins" }
            if {![dict exists $lowest $key] || [dict get $point frequency] < [lindex [dict get $lowest $key] 0]} {
                dict set lowest $key [list [dict get $point frequency] $re]
            }

            # Im(-1 / (r y)) for y = re + j im is im / (r |y|^2)
            set y [expr {$im / ($half * $size)}]
            set sum_xy [expr {$sum_xy + $x * $y}]
            set sum_xx [expr {$sum_xx + $x * $x}]
        }
    }

    # Check that each run carries the keeper's current through it at the lowest frequency
    dict for {key record} $lowest {
        if {[lindex $record 1] >= 0} { error "keeper $key flows the wrong way at [lindex $record 0] Hz" }
    }
    set c_keep [expr {$sum_xy / $sum_xx}]
    if {$c_keep < 0} { error "keeper fit gives a negative capacitance, $c_keep F" }
    return $c_keep
}

# Fit the off-state network together with the gate's coupling to ground
# The held gate falls by c_couple / (c_couple + c_gate + c_ov_xdcr + c_ov_bus) per volt
# of signal, and the off-state fit takes c_couple as given, so the two are iterated
# to agreement.
proc fit::island {points fall} {
    if {![string is double -strict $fall] || $fall < 0 || $fall >= 1} {
        error "gate fall '$fall' per volt is out of range"
    }
    set c_couple 0.0
    for {set pass 0} {$pass < 50} {incr pass} {
        set network [offstate $points $c_couple]
        set others [expr {[dict get $network c_gate] + [dict get $network c_ov_xdcr]
            + [dict get $network c_ov_bus]}]
        set next [expr {$fall / (1 - $fall) * $others}]
        if {abs($next - $c_couple) < 1e-19} { return $network }
        set c_couple $next
    }
    error "gate coupling did not settle in 50 passes"
}

# Return the worst |model - transistor| / transistor in percent over matching samples
# Samples match by mode and level. Returns {percent mode level}.
proc fit::worst_error {model transistor} {
    if {![llength $transistor]} { error "no transistor sample" }
    set worst {-1 {} {}}
    foreach reference $transistor {
        numbers "transistor sample" $reference {ohm level}
        set mode [dict get $reference mode]
        set level [dict get $reference level]
        set match {}
        foreach sample $model {
            if {[dict get $sample mode] eq $mode && [dict get $sample level] == $level} {
                set match $sample
            }
        }
        if {$match eq ""} { error "model has no sample at $mode $level V" }
        numbers "model sample" $match {ohm}
        set expected [dict get $reference ohm]
        if {$expected <= 0} { error "transistor on-resistance $expected ohm is not positive" }
        set percent [expr {100.0 * abs([dict get $match ohm] - $expected) / $expected}]
        if {$percent > [lindex $worst 0]} { set worst [list $percent $mode $level] }
    }
    return $worst
}

# Write the parameters as a .model card
proc fit::model_card {name params} {
    set line ".model $name bhira_core"
    foreach key [lsort [dict keys $params]] {
        numbers "model parameters" $params [list $key]
        append line "\n+ $key=[format %.6g [dict get $params $key]]"
    }
    return $line
}
