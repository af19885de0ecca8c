#!/usr/bin/env tclsh
# ============================================================================
# seqcase_test.tcl  checks of the wake_novddh and abort benches
# ============================================================================
# The generator's stand-in macro moves RDY, ASLEEP, HBA, MHON, MLON and VSTK
# at known times and replays the words read; each case runs through plain
# ngspice.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/seqcase
file mkdir $work

proc run_case {case name args} {
    global root work
    set deck $work/${case}_$name.sp
    exec tclsh $root/benches/seqcase_gen.tcl $case -fake {*}$args > $deck
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {errors|stayed_asleep|t_wake_vddh_ns|rdy_back|t_back_ns}]
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- a deck without one saved vector voids the figures that need it
proc expect_missing {bench name vector voided} {
    set deck [run_case $bench missing_$name]
    edit_deck $deck " v\\($vector\\)" {}
    expect_void ${bench}_missing_${name}_fails [figures $deck] $voided
}

# ============================================================================
# wake_novddh
# ============================================================================

# ---- known answer: RDY 300 ns after VDDH is back, not after it starts to rise
set clean [figures [run_case wake_novddh clean -rdy 300]]
expect wake_novddh_clean_errors $clean errors         0     0
expect wake_novddh_stayed       $clean stayed_asleep  1     1
expect wake_novddh_wake_300ns   $clean t_wake_vddh_ns 299.5 300.6
set slow [figures [run_case wake_novddh slow -rdy 170]]
expect wake_novddh_wake_170ns   $slow  t_wake_vddh_ns 169.5 170.6

# ---- each state that leaves sleep while VDDH is absent clears the figure
foreach fault {rdy hba mhon mlon vstk} {
    set broken [figures [run_case wake_novddh $fault -fault $fault]]
    expect wake_novddh_${fault}_caught $broken stayed_asleep 0 0
}

# ---- a lost bit in an upper and in a lower word, both polarities
set flipped [figures [run_case wake_novddh flipped 0:3 1:3 1:15]]
expect wake_novddh_flips_counted $flipped errors 3 3

# ---- a read refused because RDY came late counts the whole word
set late [figures [run_case wake_novddh late -rdy 430]]
expect wake_novddh_late_rdy_read_lost $late errors 16 16

# ---- VDDH removed before ASLEEP voids the run
set early [figures [run_case wake_novddh asleep_late -fault asleep_late]]
expect_void wake_novddh_vddh_before_asleep_voids $early {stayed_asleep errors}

# ---- a missing output or probe voids its figure
expect_missing wake_novddh q    q7        {errors}
expect_missing wake_novddh vstk xdut.vstk {stayed_asleep}
expect_missing wake_novddh en   en        {errors}
expect_missing wake_novddh rdy  rdy       {errors stayed_asleep t_wake_vddh_ns}

# ---- a garbled deck gives no figure
set deck [run_case wake_novddh garbled]
set handle [open $deck]
set text [read $handle]
close $handle
set handle [open $deck w]
puts $handle [string range $text 0 [expr {[string length $text] / 2}]]
close $handle
expect_void wake_novddh_garbled_fails [figures $deck] {errors stayed_asleep t_wake_vddh_ns}

# ============================================================================
# abort
# ============================================================================

# ---- known answer: SLP withdrawn to RDY back
set clean [figures [run_case abort clean -rdy 140]]
expect abort_clean_errors $clean errors    0     0
expect abort_rdy_back     $clean rdy_back  1     1
expect abort_back_140ns   $clean t_back_ns 139.5 140.6
set quick [figures [run_case abort quick -rdy 70]]
expect abort_back_70ns    $quick t_back_ns 69.5  70.6

# ---- an entry that never dropped RDY, or that raised ASLEEP, is no return
set flat [figures [run_case abort no_fall -fault no_fall]]
expect abort_no_fall_caught $flat rdy_back 0 0
set slept [figures [run_case abort asleep -fault asleep]]
expect abort_asleep_caught $slept rdy_back 0 0

# ---- RDY back too late for the first read: no return, and the read is lost
set late [figures [run_case abort late -rdy 230]]
expect abort_late_rdy_caught    $late rdy_back 0  0
expect abort_late_rdy_read_lost $late errors  16 16

# ---- lost bits in both windows
set flipped [figures [run_case abort flipped 0:0 1:9]]
expect abort_flips_counted $flipped errors 2 2

# ---- a missing output or probe voids its figure
expect_missing abort q      q12    {errors}
expect_missing abort asleep asleep {rdy_back}
expect_missing abort rdy    rdy    {errors rdy_back t_back_ns}
