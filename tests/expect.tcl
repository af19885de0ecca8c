# ============================================================================
# expect.tcl  known-answer check shared by the measurement tests
# ============================================================================

proc expect {case figures name low high} {
    if {![dict exists $figures $name]} {
        puts "FAIL $case ($name missing)"
        return
    }
    set value [dict get $figures $name]
    if {[string is double -strict $value] && $value >= $low && $value <= $high} {
        puts "PASS $case"
    } else {
        puts "FAIL $case ($name = $value, expected $low..$high)"
    }
}

# ---- figures printed by a deck, name = value, names matching a pattern
proc deck_figures {deck names} {
    set figures {}
    catch {exec ngspice -b $deck 2>@1} log
    foreach line [split $log \n] {
        if {[regexp "^($names) = (\\S+)\$" $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ---- a voided run prints none of the named figures
proc expect_void {case figures names} {
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts "FAIL $case ($name = [dict get $figures $name])"
            return
        }
    }
    puts "PASS $case"
}

# ---- whole text of a file
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---- one edit to a written deck, which must match
proc edit_deck {deck pattern replacement} {
    set handle [open $deck]
    set text [read $handle]
    close $handle
    if {![regsub $pattern $text $replacement text]} {
        error "edit_deck: no match for $pattern"
    }
    set handle [open $deck w]
    puts $handle $text
    close $handle
}

# ---- a deck written from its text after edits, each of which must match
proc write_deck {path text edits} {
    foreach {pattern replacement} $edits {
        if {![regsub -- $pattern $text $replacement text]} { error "write_deck: no match for $pattern" }
    }
    set handle [open $path w]
    puts $handle $text
    close $handle
}
