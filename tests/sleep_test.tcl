#!/usr/bin/env tclsh
# ============================================================================
# sleep_test.tcl  checks of the sleep bench's measurements
# ============================================================================
# The generator's stand-in macro steps VMID by known offsets, draws 1 uA
# from VDD and flips chosen cells; each case runs through plain ngspice.
# The operating point of the sleep state comes from sleep_op.tcl, whose
# checks are in sleep_op_test.tcl.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/sleep
file mkdir $work

proc run_case {name steps lost} {
    global root work
    set deck $work/$name.sp
    exec tclsh $root/benches/sleep_gen.tcl -fake $steps $lost > $deck
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {[a-z_]+}]
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- known answers; the larger offset wins whatever its sign and order
set negative [figures [run_case negative "1150:-30 1250:50 1350:-60" ""]]
expect sleep_clock_share_half_ua $negative i_vdd_clock_ua 0.49 0.51
expect sleep_current_quiet_1ua   $negative i_vdd_quiet_ua 0.99 1.01
expect sleep_current_end_1ua     $negative i_vdd_end_ua   0.99 1.01
expect sleep_current_end_plus_clock $negative i_vdd_ua    1.49 1.51
expect sleep_offset_negative     $negative mid_offset_mv  -60.5 -59.5
expect sleep_cells_kept          $negative cells_lost     0     0
expect sleep_current_late_with_clock $negative i_vdd_late_ua 1.49 1.51
set positive [figures [run_case positive "1150:-20 1300:70" ""]]
expect sleep_offset_positive $positive mid_offset_mv 69.5 70.5

# ---- an offset reached only late in the run counts, in either order
set settled [figures [run_case settled "1150:20 1000000:-45" ""]]
expect sleep_offset_settled_worst $settled mid_offset_mv -45.5 -44.5
expect sleep_offset_settled_end   $settled mid_end_mv   -45.5 -44.5
set entry [figures [run_case entry "1150:50 1000000:-15" ""]]
expect sleep_offset_entry_worst   $entry mid_offset_mv 49.5 50.5
expect sleep_offset_entry_end     $entry mid_end_mv  -15.5 -14.5

# ---- offsets before ASLEEP do not count
set early [figures [run_case early "900:90 1050:20 1300:-10" ""]]
expect sleep_offset_after_asleep $early mid_offset_mv 19.5 20.5

# ---- a lost upper and a lost lower cell are both counted, and void the figures
set lost [figures [run_case lost "1150:10" "0:3 0:12"]]
expect sleep_cells_lost $lost cells_lost 2 2
if {[dict exists $lost i_vdd_ua] || [dict exists $lost mid_offset_mv]} {
    puts "FAIL sleep_lost_cells_void_figures"
} else {
    puts "PASS sleep_lost_cells_void_figures"
}

# ---- a sleep request before RDY rose gives no figures
set deck [run_case late_rdy "1150:10" ""]
edit_deck $deck {PWL\(0 0 300n 0 300.1n 1.8\)} {PWL(0 0 700n 0 700.1n 1.8)}
expect_void sleep_late_rdy_voids_figures [figures $deck] {i_vdd_ua mid_offset_mv}

# ---- RDY or ASLEEP that never rises gives no figures
set deck [run_case no_rdy "1150:10" ""]
edit_deck $deck {PWL\(0 0 300n 0 300.1n 1.8\)} {PWL(0 0 300n 0 300.1n 0)}
expect_void sleep_no_rdy_voids_figures [figures $deck] {i_vdd_ua mid_offset_mv}
set deck [run_case no_asleep "1150:10" ""]
edit_deck $deck {PWL\(0 0 1100n 0 1100.1n 1.8\)} {PWL(0 0 1100n 0 1100.1n 0)}
expect_void sleep_no_asleep_voids_figures [figures $deck] {i_vdd_ua mid_offset_mv}

# ---- a cell that cannot be read voids the data check
set deck [run_case missing "1150:10" ""]
edit_deck $deck { v\(xdut\.xb0\.xcol\.xupper5_q\)} {}
expect_void sleep_missing_cell_fails [figures $deck] {cells_lost mid_offset_mv}

# ---- VDDH removed before ASLEEP gives no figures
set deck [run_case late_asleep "1150:10" ""]
edit_deck $deck {PWL\(0 0 1100n 0 1100.1n 1.8\)} {PWL(0 0 1400n 0 1400.1n 1.8)}
expect_void sleep_vddh_before_asleep_voids_figures [figures $deck] {i_vdd_ua mid_offset_mv}
