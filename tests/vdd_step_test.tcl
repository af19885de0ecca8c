#!/usr/bin/env tclsh
# ============================================================================
# vdd_step_test.tcl  checks of the VDD step bench's measurements
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/vdd_step
file mkdir $work
source [file join $root tests expect.tcl]

set bench [read_text $root/benches/vdd_step.sp]
set first [string first ".control" $bench]
set last  [expr {[string first ".endc" $bench] + 4}]
set control [string range $bench $first $last]
set standin [read_text $root/tests/cases/vdd_step/standin.spice]
set names {mid_step_mv|mid_down_mv|mid_up_mv|mid_start_mv|mid_settled_low_mv|c_mid_hi_pf_1v62|c_mid_lo_pf_1v62|c_mid_hi_pf_3v6|c_mid_lo_pf_3v6}

proc run {name down up {edits {}}} {
    global work standin control names
    set deck "* vdd_step stand-in $name\n.param down=$down up=$up\n$standin\n$control\n.end\n"
    set path $work/$name.sp
    write_deck $path $deck $edits
    return [deck_figures $path $names]
}

# ---- a larger pulse after the up step
set figures [run up_worst 0.030 -0.050]
expect vdd_step_down_known      $figures mid_down_mv 29 31
expect vdd_step_up_known        $figures mid_up_mv -51 -49
expect vdd_step_worst_up        $figures mid_step_mv -51 -49
expect vdd_step_start           $figures mid_start_mv 4.5 5.5
expect vdd_step_settled_low     $figures mid_settled_low_mv 4.5 5.5
expect vdd_step_c_hi_1v62       $figures c_mid_hi_pf_1v62 9.9 10.1
expect vdd_step_c_lo_1v62       $figures c_mid_lo_pf_1v62 14.85 15.15
expect vdd_step_c_hi_3v6        $figures c_mid_hi_pf_3v6 9.9 10.1
expect vdd_step_c_lo_3v6        $figures c_mid_lo_pf_3v6 14.85 15.15

# ---- the other order: the larger pulse after the down step
set figures [run down_worst -0.050 0.030]
expect vdd_step_worst_down      $figures mid_step_mv -51 -49
set figures [run down_worst_positive 0.060 -0.020]
expect vdd_step_worst_positive  $figures mid_step_mv 59 61

# ---- a cell that lost its data gives no figures
set figures [run lost 0.030 -0.050 {{xp2   vdd vmid 0 pairlo} {xp2   vdd vmid 0 pairhi}}]
expect_void vdd_step_lost_cell_fails $figures {mid_step_mv mid_down_mv mid_up_mv}
