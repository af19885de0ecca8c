#!/usr/bin/env tclsh
# ============================================================================
# midop_test.tcl  checks of the midop bench's active block currents
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/midop
file mkdir $work
source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- the bench deck on stand-in blocks, with edits
proc write_deck {name edits} {
    global root work
    set deck [read_text $root/benches/midop.sp]
    set standin [read_text $root/tests/cases/midop/standin.spice]
    set deck [string map [list {$ROOT} $root] $deck]
    regsub -line {^\.include .*/spice/wires\.spice$} $deck {} deck
    foreach {pattern replacement} $edits {
        if {![regsub -line -- $pattern $deck $replacement deck] && ![regsub -line -- $pattern $standin $replacement standin]} {
            error "write_deck: no match for $pattern"
        }
    }
    set lines [split $deck \n]
    set path $work/$name.sp
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    puts $handle $standin
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    return $path
}

proc figures {deck} {
    return [deck_figures $deck {i_stk_\w+_ua|cells_held}]
}

# ---- known answers, each block apart
set nominal [figures [write_deck nominal {}]]
expect midop_cells_held        $nominal cells_held         16     16
expect midop_holder_20ua       $nominal i_stk_holder_ua    19.9   20.1
expect midop_midref_1ua        $nominal i_stk_midref_ua    0.99   1.01
expect midop_railsw_both_sides $nominal i_stk_railsw_ua    1.485  1.515
expect midop_wells             $nominal i_stk_wells_ua     0.1485 0.1515
expect midop_quiescent_sum     $nominal i_stk_quiescent_ua 22.42  22.88

# ---- VDDH and VSTK of the rail switch apart, so neither side is lost
set vddh_only [figures [write_deck vddh_only {{^(rmax +vstk vss +)6\.6meg} {\11e15}}]]
expect midop_railsw_vddh_side  $vddh_only i_stk_railsw_ua  0.99  1.01

# ---- a missing sense source leaves no block figures
set unsensed [figures [write_deck unsensed {{^vqra +vstka +hrefa +0$} {rqra vstka hrefa 1m}}]]
expect_void midop_unsensed_void $unsensed {i_stk_holder_ua i_stk_midref_ua i_stk_railsw_ua i_stk_wells_ua i_stk_quiescent_ua}
set nowells [figures [write_deck nowells {{^vstkw .*$} {}}]]
expect_void midop_nowells_void $nowells {i_stk_wells_ua i_stk_quiescent_ua}
