#!/usr/bin/env tclsh
# ============================================================================
# leakage_test.tcl  checks of the leakage bench's measurement
# ============================================================================
# The bench deck runs on stand-in blocks whose currents are known: each cell
# draws its supply over 1.8 GOhm, the holder is ideal and midref a divider.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/leakage
file mkdir $work
source [file join [file dirname [file normalize [info script]]] expect.tcl]

proc write_deck {name edits} {
    global root work
    set deck [exec tclsh $root/benches/leakage_gen.tcl]
    set standin [read_text $root/tests/cases/leakage/standin.spice]
    foreach {pattern replacement} $edits {
        if {![regsub -- $pattern $deck $replacement deck] && ![regsub -- $pattern $standin $replacement standin]} {
            error "write_deck: no match for $pattern"
        }
    }
    set lines [split $deck \n]
    set path $work/$name.sp
    set handle [open $path w]
    puts $handle [lindex $lines 0]
    puts $handle ".param rcell=1.8e9"
    puts $handle $standin
    puts $handle [join [lrange $lines 1 end] \n]
    close $handle
    return $path
}

proc figures {deck} {
    return [deck_figures $deck {ratio|cells_held}]
}

proc expect_missing {case figures name} {
    if {[dict exists $figures $name]} {
        puts "FAIL $case ($name = [dict get $figures $name] printed)"
    } else {
        puts "PASS $case"
    }
}

# ---- known answers: 128 x 0.5 nA + 0.5 nA against 256 x 1 nA, then midref at 50 nA
set nominal [figures [write_deck nominal {}]]
expect leakage_ratio_known      $nominal ratio      0.2495 0.2545
expect leakage_cells_held       $nominal cells_held 512    512
set divider [figures [write_deck divider {{1\.8e9\n} "1.8e7\n" {(rbot vref vss  )1\.8e9} {\11.8e7}}]]
expect leakage_ratio_divider    $divider ratio      0.4400 0.4510

# ---- a lost cell voids the ratio
set lost [figures [write_deck lost {{\.nodeset v\(xu0\.q\)=\{vdd\} v\(xu0\.qb\)=\{vdd/2\}} {.nodeset v(xu0.q)={vdd/2} v(xu0.qb)={vdd}}
                                     {rtu0 xu0\.q vstk} {rtu0 xu0.qb vstk}}]]
expect          leakage_lost_cell_counted $lost cells_held 511 511
expect_missing  leakage_lost_cell_voids   $lost ratio

# ---- a cell that was not saved voids the ratio
set missing [figures [write_deck missing {{save v\(xc5\.q\) v\(xc5\.qb\)\n} {}}]]
expect_missing  leakage_missing_cell_fails $missing ratio
