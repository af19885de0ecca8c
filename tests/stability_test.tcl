#!/usr/bin/env tclsh
# ============================================================================
# stability_test.tcl  checks of the stability bench's measurements
# ============================================================================
# The bench's own control block runs on analytic two-pole loops whose phase
# margin and unity-gain frequency are known in closed form.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/stability
file mkdir $work
source [file join $root tests expect.tcl]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set bench [read_text $root/benches/stability.sp]
set first [string first ".control" $bench]
set last  [expr {[string first ".endc" $bench] + 4}]
set control [string range $bench $first $last]
set standin [read_text $root/tests/cases/stability/standin.spice]

# ---- closed form of A0 / ((1 + s/p1)(1 + s/p2))
proc two_pole {a0 p1 p2} {
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set x [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set w [expr {sqrt($x)}]
    set pm [expr {180 - (atan($w / $p1) + atan($w / $p2)) * 180 / acos(-1)}]
    return [list $pm [expr {$w / (2 * acos(-1))}]]
}

proc run {name params {edits {}}} {
    global work standin control
    set deck "* stability stand-in $name\n"
    foreach {key value} $params { append deck ".param $key=$value\n" }
    append deck $standin\n$control\n.end\n
    set path $work/$name.sp
    write_deck $path $deck $edits
    set figures {}
    catch {exec ngspice -b $path 2>@1} log
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} { dict set figures $key $value }
    }
    return $figures
}

proc expect_missing {case figures name} {
    if {[dict exists $figures $name]} {
        puts "FAIL $case ($name = [dict get $figures $name] printed)"
    } else {
        puts "PASS $case"
    }
}

# Gain 100 and poles at 1e3 and 2e5 rad/s in sleep; the active copy has
# poles at 1e3 and 5e5 rad/s and gain 100 (1 + TIB0 + 2 TIB1).
set base {gm1s 1e-3 r1s 1e5 c1s 1e-8 c2s 5e-9 gm1a 1e-3 r1a 1e5 c1a 1e-8 c2a 2e-9}
set figures [run base $base]
lassign [two_pole 100 1e3 2e5] pm fu
expect stability_pm_sleep_known    $figures pm_sleep_deg [expr {$pm - 0.5}] [expr {$pm + 0.5}]
expect stability_fu_sleep_known    $figures fu_sleep_hz  [expr {$fu * 0.98}] [expr {$fu * 1.02}]
set worst 1000
foreach code {00 01 10 11} k {1 2 3 4} {
    lassign [two_pole [expr {100 * $k}] 1e3 5e5] pm fu
    expect stability_pm_active_$code $figures pm_active_deg_tib$code [expr {$pm - 0.5}] [expr {$pm + 0.5}]
    expect stability_fu_active_$code $figures fu_active_hz_tib$code [expr {$fu * 0.98}] [expr {$fu * 1.02}]
    set worst [expr {min($worst, $pm)}]
}
# the sleep loop has the larger margin here, so the worst is active TIB 11
expect stability_worst_active      $figures pm_min_deg [expr {$worst - 0.5}] [expr {$worst + 0.5}]

# ---- the other order: a sleep loop with poles at 1e3 and 2e4 rad/s is the worst
set figures [run sleep_worst [dict replace $base c2s 5e-8]]
lassign [two_pole 100 1e3 2e4] pm fu
expect stability_worst_sleep       $figures pm_min_deg [expr {$pm - 0.5}] [expr {$pm + 0.5}]

# ---- damping: a margin near 80 degrees rings little, one near 30 degrees rings a lot
set damped [run damped [dict replace $base c2s 5e-10 c2a 2e-10]]
expect stability_overshoot_damped  $damped overshoot_sleep_pct 0 2
set ringing [run ringing [dict replace $base c2s 2e-7 c2a 2e-7]]
expect stability_overshoot_ringing $ringing overshoot_sleep_pct 30 100
expect stability_step_sign         $ringing step_sleep_mv 1e-9 1e9

# ---- a damped loop of DC gain 10 settles 9 % short of its start: no overshoot
set lowgain [run lowgain [dict replace $base gm1s 1e-4 c2s 5e-10]]
expect stability_static_error_not_overshoot $lowgain overshoot_sleep_pct 0 2

# ---- the probe sees a load on SENSE: 1 kOhm halves R2 and doubles p2
set loaded [run loaded $base {{(isteps 0 vmids)} "rins senses 0 1k\n\\1"}]
lassign [two_pole 50 1e3 4e5] pm fu
expect stability_pm_loaded_probe   $loaded pm_sleep_deg [expr {$pm - 0.5}] [expr {$pm + 0.5}]
expect stability_fu_loaded_probe   $loaded fu_sleep_hz  [expr {$fu * 0.98}] [expr {$fu * 1.02}]

# ---- a loop that never reaches unity gain gives no margin
set flat [run flat [dict replace $base gm1s 1e-9]]
expect_missing stability_no_crossing_fails $flat pm_min_deg

# ---- a missing probe source fails
set missing [run missing $base {{itians 0 senses dc 0 ac 0\n} {}}]
expect_missing stability_missing_probe_fails $missing pm_min_deg

# ---- access train on the active copy
# Over the 800 ns train the stand-in's slow loop barely acts, so VMID charges
# R2 || C2 (2 us) towards 20.4 uA x 1 kOhm: 6.73 mV at the end of the train,
# reached at the last access's late lobe, 23 ns before the train ends.
set train [run train $base]
expect stability_train_up_known      $train train_up_mv 6.3 7.0
expect stability_train_down_known    $train train_down_mv -7.0 -6.3
expect stability_train_peak_edge     $train train_up_after_ns -25 -20
expect stability_f_cross_sleep       $train f_cross_sleep_hz [expr {[lindex [two_pole 100 1e3 2e5] 1] * 0.98}] [expr {[lindex [two_pole 100 1e3 2e5] 1] * 1.02}]

# ---- twice the charge gives twice the excursion
set double [run train_double $base {{q_access = 1.02p} {q_access = 2.04p}}]
expect stability_train_charge_scales $double train_up_mv 12.6 14.0

# ---- the worst sign in both orders, on a VMID that rests 20 mV off centre
set high [run train_high $base {{mida_offset = 0} {mida_offset = 0.02}}]
expect stability_train_worst_up      $high train_mv 25.5 27.5
expect stability_train_base_high     $high train_base_mv 19 21
set low [run train_low $base {{mida_offset = 0} {mida_offset = -0.02}}]
expect stability_train_worst_down    $low train_mv -27.5 -25.5

# ---- a train that never reaches VMID fails
set lost [run train_lost $base {{itra   0 trn} {itra   0 nowhere}}]
expect_missing stability_train_lost_fails $lost train_mv
