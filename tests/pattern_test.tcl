#!/usr/bin/env tclsh
# ============================================================================
# pattern_test.tcl  checks of the pattern bench's measurements
# ============================================================================
# The generator's stand-in macro replays known data, timing, currents and
# mid-rail offsets; each case runs it through plain ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/pattern
file mkdir $work

proc run_case {name args} {
    global root work
    set deck $work/$name.sp
    exec tclsh $root/benches/pattern_gen.tcl -fake {*}$args > $deck
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {errors|t_wake_ns|i_vddh_ua|mid_read_mv|mid_sleep_mv|a_level_pct}]
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- known answers
set clean [figures [run_case clean]]
expect pattern_clean_errors  $clean errors      0     0
expect pattern_wake_400ns    $clean t_wake_ns   399   401
expect pattern_vddh_120ua    $clean i_vddh_ua   119   121
expect pattern_mid_40mv      $clean mid_read_mv 39.5  40.5

expect pattern_sleep_centred $clean mid_sleep_mv -0.5 0.5
expect pattern_address_clean $clean a_level_pct  0    0.5

# ---- an address pin held off its level, high or low, worst pin wins
# Behind the stand-in driver's 1 kOhm, 3 kOhm holds a pin 25 % off its level
# and 1.5 kOhm 40 %. A load to vss shows only while the pin is driven high,
# one to vdd only while it is driven low.
set high_load [figures [run_case high_load -pull 3:3k:0]]
expect pattern_address_high_25pct $high_load a_level_pct 24.5 25.5
set low_load [figures [run_case low_load -pull 1:3k:vdd]]
expect pattern_address_low_25pct  $low_load  a_level_pct 24.5 25.5
set first [figures [run_case pulls_a -pull 0:1.5k:vdd -pull 3:3k:0]]
expect pattern_address_worst_first $first a_level_pct 39.5 40.5
set last [figures [run_case pulls_b -pull 0:3k:vdd -pull 3:1.5k:0]]
expect pattern_address_worst_last  $last  a_level_pct 39.5 40.5

# ---- VMID while asleep keeps its sign and stays out of the read figure
set low [figures [run_case sleep_low -sleep -45]]
expect pattern_sleep_low      $low mid_sleep_mv -45.5 -44.5
expect pattern_sleep_not_read $low mid_read_mv  39.5  40.5
set high [figures [run_case sleep_high -sleep 30]]
expect pattern_sleep_high     $high mid_sleep_mv 29.5 30.5

# ---- flipped bits of both polarities are counted once each
set flipped [figures [run_case flipped 3:5 10:0 48:15]]
expect pattern_flips_counted $flipped errors 3 3

# ---- the worst mid-rail excursion wins, whichever phase holds it
set early [figures [run_case early -peak read_alternate]]
expect pattern_peak_first $early mid_read_mv 59.5 60.5
set late [figures [run_case late -peak read_after_wake]]
expect pattern_peak_last $late mid_read_mv 59.5 60.5
set after_writes [figures [run_case after_writes -peak read_upper_after_lower_writes]]
expect pattern_peak_after_write_burst $after_writes mid_read_mv 59.5 60.5

# ---- a failed operating point gives no figure
# A current source into a lone capacitor has no DC solution, and the deck
# allows no transient operating point in its place.
set deck [run_case no_op]
edit_deck $deck {\* ---- supplies} "ibad bad 0 1u\ncbad bad 0 1p\n* ---- supplies"
set no_op [figures $deck]
if {[dict size $no_op] == 0} {
    puts "PASS pattern_failed_op_fails"
} else {
    puts "FAIL pattern_failed_op_fails ([dict keys $no_op])"
}
edit_deck $deck {optran 0 1 1 0 0 0} {* no optran}
expect pattern_transient_op_would_pass [figures $deck] errors 0 0

# ---- a missing output voids the read checks
set deck [run_case missing]
set handle [open $deck]
set text [read $handle]
close $handle
regsub {\.save v\(q0\) v\(q1\) v\(q2\) v\(q3\) v\(q4\) v\(q5\) v\(q6\) v\(q7\)} $text {.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)} text
set handle [open $deck w]
puts $handle $text
close $handle
set missing [figures $deck]
if {[dict exists $missing errors]} {
    puts "FAIL pattern_missing_q_fails (errors = [dict get $missing errors])"
} else {
    puts "PASS pattern_missing_q_fails"
}

# ---- a missing address probe voids the address figure
set deck [run_case missing_address]
edit_deck $deck { v\(adev\)} {}
expect_void pattern_missing_address_fails [figures $deck] {a_level_pct}

# ---- a garbled deck gives no figure
set handle [open $deck w]
puts $handle [string range $text 0 [expr {[string length $text] / 2}]]
close $handle
if {[dict size [figures $deck]] == 0} {
    puts "PASS pattern_garbled_fails"
} else {
    puts "FAIL pattern_garbled_fails"
}
