#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  runs the project's own tests
# ============================================================================
# Each tests/*_test.tcl prints "PASS case" or "FAIL case" lines. A failing
# case listed in tests/misses stays a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
cd [file dirname $here]

set misses {}
if {[file exists $here/misses]} {
    set handle [open $here/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {lappend misses [lindex $line 0]}
    }
    close $handle
}

set passed 0
set failed 0
set listed 0
foreach script [lsort [glob -directory $here *_test.tcl]] {
    set name [file rootname [file tail $script]]
    if {[catch {exec tclsh $script 2>@1} output]} {
        # a test script that dies counts as one failed case
        if {![regexp -line {^(PASS|FAIL) } $output]} {
            puts "FAIL $name (script error)"
            puts $output
            incr failed
            continue
        }
    }
    if {![regexp -line {^(PASS|FAIL) } $output]} {
        puts "FAIL $name (no case reported)"
        incr failed
        continue
    }
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (\S+)} $line -> verdict case]} {
            if {$verdict eq "PASS"} {
                incr passed
            } elseif {[lsearch -exact $misses $case] >= 0} {
                puts "listed miss: $case"
                incr listed
            } else {
                incr failed
            }
        }
        puts $line
    }
}

puts "$passed passed, $failed failed, $listed skipped"
exit [expr {$failed > 0}]
