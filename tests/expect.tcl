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
