#!/usr/bin/env tclsh
# ============================================================================
# column_test.tcl  checks of the column bench's bit-line load measurement
# ============================================================================
# A stand-in puts a known capacitor on each bit line, held at its precharge
# level through 1 GOhm, and drains it with the bench's own test sources.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/column
file mkdir $work

# loads in fF for bl0 blb0 bl1 blb1; skip drops a test source, push reverses one
proc stand_in {name loads {skip {}} {push {}}} {
    global root work
    set deck $work/$name.sp
    set handle [open $deck w]
    puts $handle "* column load measurement stand-in"
    foreach line {bl0 blb0 bl1 blb1} load $loads level {3.3 3.3 1.65 1.65} {
        puts $handle "v$line ${line}_s 0 $level"
        puts $handle "r$line ${line}_s $line 1e9"
        puts $handle "c$line $line 0 ${load}f"
        if {$line eq $skip} continue
        set amps [expr {$line eq $push ? "-2u" : "2u"}]
        puts $handle "vpull_$line $line pull_$line 0"
        puts $handle "ipull_$line pull_$line 0 PWL(0 0 6n 0 6.1n $amps)"
    }
    puts $handle ".control"
    puts $handle "tran 5p 8n"
    puts $handle ".endc"
    puts $handle ".include $root/benches/column_meas.spice"
    puts $handle ".end"
    close $handle
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {c_\w+_ff}]
}

proc expect_none {case figures name} {
    if {[dict exists $figures $name]} {
        puts "FAIL $case ($name = [dict get $figures $name])"
    } else {
        puts "PASS $case"
    }
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- known loads, the largest taken from either end of the list
set rising [figures [stand_in rising {10 12 14 16}]]
expect column_load_bl0_10ff   $rising c_bl0_ff      9.9  10.1
expect column_load_blb0_12ff  $rising c_blb0_ff     11.9 12.1
expect column_load_bl1_14ff   $rising c_bl1_ff      13.9 14.1
expect column_worst_last      $rising c_bitline_ff  15.8 16.2
set falling [figures [stand_in falling {16 12 14 10}]]
expect column_worst_first     $falling c_bitline_ff 15.8 16.2
expect column_load_blb1_10ff  $falling c_blb1_ff    9.9  10.1

# ---- a missing test source or a line that rises gives no load
expect_none column_missing_source_fails [figures [stand_in missing {10 12 14 16} blb0]] c_bitline_ff
expect_none column_rising_line_fails [figures [stand_in pushed {10 12 14 16} {} bl1]] c_bitline_ff
