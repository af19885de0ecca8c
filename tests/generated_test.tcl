#!/usr/bin/env tclsh
# ============================================================================
# generated_test.tcl  committed generated decks match their generators
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

foreach {generator deck} {pattern_gen.tcl pattern.sp sleep_gen.tcl sleep.sp} {
    set fresh [exec tclsh $root/benches/$generator]
    set handle [open $root/benches/$deck]
    set committed [string trimright [read $handle] \n]
    close $handle
    if {$fresh eq $committed} {
        puts "PASS generated_[file rootname $deck]"
    } else {
        puts "FAIL generated_[file rootname $deck] (benches/$deck differs from benches/$generator)"
    }
}
