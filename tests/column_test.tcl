#!/usr/bin/env tclsh
# ============================================================================
# column_test.tcl  checks of the column bench's bit-line load measurement
# ============================================================================
# A stand-in puts a known capacitor on each bit line and X node, held at its
# precharge level through 1 GOhm, and drains it with the bench's own test
# sources.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/column
file mkdir $work

# loads in fF for bl0 blb0 bl1 blb1 and for the X nodes sahi_xl sahi_xr
# salo_xl salo_xr; skip drops a test source, push reverses one
proc stand_in {name loads {skip {}} {push {}} {x_loads {5 5 5 5}}} {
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
    foreach node {sahi_xl sahi_xr salo_xl salo_xr} load $x_loads level {3.3 3.3 1.8 1.8} {
        puts $handle "v$node ${node}_s 0 $level"
        puts $handle "r$node ${node}_s x_$node 1e9"
        puts $handle "c$node x_$node 0 ${load}f"
        if {$node eq $skip} continue
        set amps [expr {$node eq $push ? "-1u" : "1u"}]
        puts $handle "vpull_$node x_$node pull_$node 0"
        puts $handle "ipull_$node pull_$node 0 PWL(0 0 9n 0 9.1n $amps)"
    }
    puts $handle ".control"
    puts $handle "tran 5p 10n"
    puts $handle ".endc"
    puts $handle ".include $root/benches/column_meas.spice"
    puts $handle ".end"
    close $handle
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {c_\w+_ff|sa_x_mismatch_pct}]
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

# ---- X nodes: known loads, the worse amplifier first or last
set upper [figures [stand_in upper {10 10 10 10} {} {} {5 6 4 4.2}]]
expect column_x_sahi_xl_5ff     $upper c_sahi_xl_ff      4.95 5.05
expect column_x_sahi_xr_6ff     $upper c_sahi_xr_ff      5.94 6.06
expect column_x_salo_xl_4ff     $upper c_salo_xl_ff      3.96 4.04
expect column_x_salo_xr_4p2ff   $upper c_salo_xr_ff      4.16 4.24
expect column_x_worse_first     $upper sa_x_mismatch_pct 19.5 20.5
set lower [figures [stand_in lower {10 10 10 10} {} {} {4.2 4 6 5}]]
expect column_x_worse_last      $lower sa_x_mismatch_pct 19.5 20.5
expect column_x_bitline_beside  $lower c_bitline_ff      9.9  10.1

# ---- a missing source, a rising node or a node that falls too far gives no figure
expect_void column_x_missing_source_fails [figures [stand_in x_missing {10 10 10 10} salo_xr]] \
    {c_sahi_xl_ff c_salo_xr_ff sa_x_mismatch_pct}
expect_void column_x_rising_node_fails [figures [stand_in x_pushed {10 10 10 10} {} sahi_xl]] \
    {c_sahi_xl_ff sa_x_mismatch_pct}
expect_void column_x_deep_fall_fails [figures [stand_in x_deep {10 10 10 10} {} {} {5 5 0.8 5}]] \
    {c_salo_xl_ff sa_x_mismatch_pct}
