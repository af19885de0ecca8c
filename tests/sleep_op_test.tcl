#!/usr/bin/env tclsh
# ============================================================================
# sleep_op_test.tcl  checks of the sleep bench's operating point
# ============================================================================
# tests/cases/sleep_op holds a stand-in macro of resistors: the holder puts
# VMID at 1.0 V (100 mV above VSTK/2), each of the two columns draws 1 nA
# from VSTK and 1 nA from VMID, each lsu 1 nA from VSTK into VMID, and the
# sequencer 1 nA from VDD. Its three flip-flops hold 0, 1 and 0.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases $root/tests/cases/sleep_op
set work $root/build/tests/sleep_op
file delete -force $work
file mkdir $work
source [file join [file dirname [file normalize [info script]]] expect.tcl]
source $root/benches/sleep_op.tcl

# ---- a copy of the case, run through the post script
proc case_dir {name} {
    global cases work
    set dir $work/$name
    file mkdir $dir
    foreach path [glob $cases/*] {file copy $path $dir}
    close [open $dir/.spiceinit w]
    return $dir
}

proc run_post {dir} {
    global root env
    set env(SPICE_USERINIT_DIR) $dir
    set failed [catch {exec tclsh $root/benches/sleep_op.tcl $dir 2>@1} output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $failed $figures]
}

proc expect_failure {case result names} {
    lassign $result failed figures
    if {!$failed} {
        puts "FAIL $case (the post script passed)"
        return
    }
    expect_void $case $figures $names
}

# ---- known answers from the stand-in
lassign [run_post [case_dir known]] failed known
if {$failed} {puts "FAIL sleep_op_known_runs"} else {puts "PASS sleep_op_known_runs"}
expect sleep_op_mid_settled    $known mid_settled_mv      99.9    100.1
expect sleep_op_current_total  $known i_vdd_settled_ua    800.0   800.01
expect sleep_op_share_column   $known i_column_na        1.99    2.01
expect sleep_op_share_lsu      $known i_lsu_na           1.99    2.01
expect sleep_op_share_seq      $known i_seq_na           0.99    1.01
expect sleep_op_share_holder   $known i_holder_na        799990  800010
expect sleep_op_mid_lsu        $known i_mid_lsu_pa       1990    2010
expect sleep_op_mid_column     $known i_mid_column_pa   -2010   -1990
expect sleep_op_mid_periphery  $known i_mid_periphery_pa 1990    2010
expect sleep_op_ties_idle      $known tie_max_uv         0       1
expect sleep_op_iterations     $known op_iterations      1       100
expect sleep_op_offset_settled $known mid_offset_op_mv   99.9    100.1
expect sleep_op_current_row    $known i_vdd_op_ua        800.49  800.52

# ---- the larger offset wins in either order and with either sign
set settled [dict create mid_settled_mv 30 i_vdd_settled_ua 0.02]
set entry   [dict create mid_offset_mv -45 i_vdd_clock_ua 0.13]
expect sleep_op_entry_wins   [sleep_figures $entry $settled] mid_offset_op_mv -45.01 -44.99
expect sleep_op_sum_current  [sleep_figures $entry $settled] i_vdd_op_ua 0.1499 0.1501
set settled [dict create mid_settled_mv -45 i_vdd_settled_ua 0.02]
set entry   [dict create mid_offset_mv 30 i_vdd_clock_ua 0.13]
expect sleep_op_settled_wins [sleep_figures $entry $settled] mid_offset_op_mv -45.01 -44.99

# ---- an operating point found by a fallback, or not finished, fails
proc expect_log_error {case log} {
    if {[catch {check_op_log $log}]} {puts "PASS $case"} else {puts "FAIL $case (accepted)"}
}
expect_log_error sleep_op_transient_op_fails "Warning: source stepping failed\nNote: Transient op started\nTotal iterations = 812\n"
expect_log_error sleep_op_aborted_fails      "op simulation(s) aborted\n"
expect_log_error sleep_op_unfinished_fails   "Using KLU as Direct Linear Solver\n"
if {[catch {check_op_log "Using KLU\nTotal iterations = 45\n"} count] || $count != 45} {
    puts "FAIL sleep_op_iteration_count ($count)"
} else {
    puts "PASS sleep_op_iteration_count"
}

# ---- a latch held only by its tie fails, in the array and in the sequencer
set dir [case_dir forced]
edit_deck $dir/sleep_state.ic {(xb1\.q0\) = )0} {\11.8}
expect_failure sleep_op_forced_tie_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir forced_flop]
edit_deck $dir/sleep_state.ic {(v\(xdut\.hba\) = )1.8} {\10}
expect_failure sleep_op_forced_flop_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}

# ---- a block whose supply is not sensed fails the sum of shares
set dir [case_dir unsensed]
edit_deck $dir/run.sp {xhold vstk vmid VSS holder} {xhold vstk vmid VSS holder
rside VDD VSS 1meg}
expect_failure sleep_op_unsensed_block_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}

# ---- missing or garbled inputs fail
set dir [case_dir no_state]
file delete $dir/sleep_state.ic
expect_failure sleep_op_missing_state_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir no_entry]
edit_deck $dir/run.log {mid_offset_mv = -40\n} {}
expect_failure sleep_op_missing_entry_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir garbled_entry]
edit_deck $dir/run.log {i_vdd_clock_ua = 0.5} {i_vdd_clock_ua = 0.5x}
expect_failure sleep_op_garbled_entry_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir garbled_state]
edit_deck $dir/sleep_state.ic {(xb0\.q1\) = )1.8} {\1high}
expect_failure sleep_op_garbled_state_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir no_node]
edit_deck $dir/sleep_state.ic {\.ic v\(xdut\.xb1\.xcol\.xupper3_qb\) = 1\.8\n} {}
expect_failure sleep_op_missing_node_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir no_marker]
edit_deck $dir/run.sp {vvdd vdd 0 \{vdd\}} {vsupply vdd 0 {vdd}}
expect_failure sleep_op_missing_deck_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
set dir [case_dir op_fails]
edit_deck $dir/run.sp {rbottom VMID VSS  1.25k} {rbottom VMID VSS  1.25k badparam=}
expect_failure sleep_op_simulation_error_fails [run_post $dir] {mid_offset_op_mv i_vdd_op_ua}
