# Off-isolation spectrum record on the model

namespace eval spectrum {}

# Accept a finite number only
proc spectrum::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# Read wrdata columns frequency, static isolation, frequency, dynamic isolation
proc spectrum::read_rows {path} {
    if {![file readable $path]} { error "no spectrum file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} { error "$path: unreadable line: $line" }
        foreach value $fields {
            if {![finite $value]} { error "$path: unreadable line: $line" }
        }
        lassign $fields frequency static again dynamic
        if {abs($again - $frequency) > 1e-6 * $frequency} { error "$path: columns disagree: $line" }
        lappend rows [list $frequency $static $dynamic]
    }
    if {[llength $rows] < 2} { error "$path holds no spectrum" }
    return $rows
}

# Return the least isolation between two frequencies, with where and in which mode
proc spectrum::least {rows from to} {
    set least ""
    foreach row $rows {
        lassign $row frequency static dynamic
        if {$frequency < $from * (1 - 1e-9) || $frequency > $to * (1 + 1e-9)} continue
        foreach mode {static dynamic} value [list $static $dynamic] {
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $frequency $mode]
            }
        }
    }
    if {$least eq ""} { error "the spectrum holds no point between $from and $to Hz" }
    return $least
}

# Write the record: one block for the corner, frequency and the lower of both modes
proc spectrum::write_record {rows path corner stamp} {
    set handle [open $path w]
    puts $handle "# $stamp"
    puts $handle "# off-isolation from BUS to XDCR, the lower of static and dynamic off, in dB"
    puts $handle "# corner $corner"
    foreach row $rows {
        lassign $row frequency static dynamic
        puts $handle [format "%.6g %.4f" $frequency [expr {min($static, $dynamic)}]]
    }
    close $handle
}
