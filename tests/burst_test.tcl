#!/usr/bin/env tclsh
# ============================================================================
# burst_test.tcl  checks of the write-burst bench's measurements
# ============================================================================
# The generator's stand-in macro replays known words, RDY and mid-rail
# offsets; each case runs it through plain ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/burst
file mkdir $work

proc run_case {name args} {
    global root work
    set deck $work/$name.sp
    exec tclsh $root/benches/burst_gen.tcl -fake {*}$args > $deck
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {errors|mid_read_mv|mid_start_mv|ref_start_mv|t_rdy_ns}]
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- known answers: reads 40 mV low, writes 100 mV high and not counted
set clean [figures [run_case clean]]
expect burst_clean_errors $clean errors       0     0
expect burst_mid_40mv     $clean mid_read_mv  39.5  40.5
expect burst_start_mid    $clean mid_start_mv -10.5 -9.5
expect burst_start_ref    $clean ref_start_mv -5.5  -4.5
expect burst_rdy_400ns    $clean t_rdy_ns     399.5 400.6

# ---- the worst read wins with either sign
set high [figures [run_case high -peak read_checker:72]]
expect burst_peak_high $high mid_read_mv 71.5 72.5
set low [figures [run_case low -peak read_checker:-63]]
expect burst_peak_low  $low  mid_read_mv 62.5 63.5

# ---- a write burst's excursion stays out of the read figure
set writes [figures [run_case writes -peak write_checker:-90]]
expect burst_writes_not_read $writes mid_read_mv 39.5 40.5

# ---- flipped bits of both polarities are counted once each
set flipped [figures [run_case flipped 0:0 9:15 15:7]]
expect burst_flips_counted $flipped errors 3 3

# ---- RDY still low when the accesses begin voids every figure
set late [figures [run_case late -rdy 800]]
expect_void burst_late_rdy_fails $late {errors mid_read_mv mid_start_mv ref_start_mv t_rdy_ns}

# ---- a missing output or mid-rail probe voids what needs it
set deck [run_case missing_q]
edit_deck $deck { v\(q9\)} {}
expect_void burst_missing_q_fails [figures $deck] {errors}
set deck [run_case missing_mid]
edit_deck $deck { v\(midsign\)} {}
expect_void burst_missing_mid_fails [figures $deck] {mid_read_mv mid_start_mv}

# ---- a garbled deck gives no figure
set text [read_text $deck]
set handle [open $deck w]
puts $handle [string range $text 0 [expr {[string length $text] / 2}]]
close $handle
expect_void burst_garbled_fails [figures $deck] {errors mid_read_mv mid_start_mv ref_start_mv t_rdy_ns}
