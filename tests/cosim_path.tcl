# Sequencer include in a checkout with capitals

source benches/records/scanline.tcl

# Lay out a small checkout under a folder whose name holds capitals
set home [pwd]
set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set checkout [file join $scratch bhira-Cosim-[pid] Checkout]
file delete -force [file dirname $checkout]
file mkdir [file join $checkout build/rtl] [file join $checkout benches/common] [file join $checkout run]
file copy build/rtl/bhira_sequencer_cosim.vvp [file join $checkout build/rtl]
file copy benches/common/seq_cosim.spice [file join $checkout benches/common]

# Write the include there and run the sequencer from it
cd $checkout
set include [file join $checkout run seq_cosim.spice]
set written [expr {![catch {scanline::write_sequencer $checkout $include} message]}]
set model_line ""
if {$written} {
    set handle [open $include]
    regexp -line {^\.model seq_logic d_cosim.*$} [read $handle] model_line
    close $handle
    set handle [open [file join $home tests/cases/cosim_path/deck.sp]]
    set deck [string map [list @INCLUDE@ $include] [read $handle]]
    close $handle
    set handle [open run/deck.sp w]
    puts -nonewline $handle $deck
    close $handle
    catch {exec ngspice -b run/deck.sp 2>@1} output
} else {
    set output $message
}
cd $home
file delete -force [file dirname $checkout]

set ok [expr {$written && $model_line ne "" && [string tolower $model_line] eq $model_line}]
report "cosim include survives lowercasing" $ok "model line: '$model_line' ($message)"
set ok [expr {[regexp -line {^rst_high = (\S+)} $output -> level] && [string is double -strict $level] && $level > 1.7}]
report "cosim sequencer runs from a checkout with capitals" $ok "[string range $output end-300 end]"

# Writing from another folder must fail
set ok [catch {scanline::write_sequencer [file join $scratch elsewhere] [file join $scratch unused.spice]}]
report "cosim include refuses a root that is not the working folder" $ok "no error raised"
