#!/usr/bin/env tclsh
# ============================================================================
# access_test.tcl  checks of the access bench's measurements
# ============================================================================
# A stand-in drives the probed nodes with known word-line and Q edges and a
# known charge into VMID, and the bench's own measurement file reads them.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/access
file mkdir $work

# reads at 150..650 ns; Q settles DELAY ns after the word line of each read
proc stand_in {name delays values {drop {}}} {
    global root work
    set deck $work/$name.sp
    set handle [open $deck w]
    puts $handle "* access measurement stand-in"
    puts $handle "vvdd vdd 0 1.8"
    puts $handle "vstk vstk 0 3.3"
    puts $handle "vmid vmid 0 1.65"
    # 50 uA for 10 ns into VMID during the second upper read: 0.5 pC
    puts $handle "imid 0 vmid PULSE(0 50u 260n 0.1n 0.1n 10n 1)"
    set wlu "PWL(0 1.65"
    set wll "PWL(0 0"
    set q "PWL(0 0"
    set level 0
    foreach read {150 250 350 450 550 650} delay $delays value $values {
        set rise [expr {$read + 1}]
        if {$read < 400} {
            append wlu " ${rise}n 1.65 [expr {$rise + 0.2}]n 3.3 [expr {$rise + 3}]n 3.3 [expr {$rise + 3.2}]n 1.65"
        } else {
            append wll " ${rise}n 0 [expr {$rise + 0.2}]n 1.65 [expr {$rise + 3}]n 1.65 [expr {$rise + 3.2}]n 0"
        }
        # Q crosses half way 0.1 ns into its edge, so it lands DELAY after the word line's
        set edge [expr {$rise + 0.1 + $delay - 0.1}]
        set next [expr {$value ? 1.8 : 0}]
        append q " ${edge}n [expr {$level ? 1.8 : 0}] [expr {$edge + 0.2}]n $next"
        set level $value
    }
    foreach node {wlu wll q} {
        if {$node in $drop} continue
        puts $handle "v$node $node 0 [set $node])"
    }
    puts $handle ".control"
    puts $handle "tran 0.01n 700n 0 0.05n"
    puts $handle ".endc"
    puts $handle ".include $root/benches/access_meas.spice"
    puts $handle ".end"
    close $handle
    return $deck
}

proc figures {deck} {
    set figures {}
    catch {exec ngspice -b $deck 2>@1} log
    foreach line [split $log \n] {
        if {[regexp {^(errors|t_access_ns|q_read_pc) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

set good {1 0 1 1 0 1}

# ---- known answers: 3 ns everywhere, the slowest read wins in either order
set even [figures [stand_in even {3 3 3 3 3 3} $good]]
expect access_clean_errors $even errors      0    0
expect access_time_3ns     $even t_access_ns 2.95 3.05
expect access_charge_0p5pc $even q_read_pc   0.49 0.51
set upper [figures [stand_in upper {3 5 3 3 3 3} $good]]
expect access_worst_upper  $upper t_access_ns 4.95 5.05
set lower [figures [stand_in lower {3 3 3 3 3 5} $good]]
expect access_worst_lower  $lower t_access_ns 4.95 5.05

# ---- a wrong read of each value is counted
set wrong [figures [stand_in wrong {3 3 3 3 3 3} {1 1 0 1 0 1}]]
expect access_wrong_reads $wrong errors 2 2

# ---- a missing word line leaves no access time
set missing [figures [stand_in missing {3 3 3 3 3 3} $good wll]]
if {[dict exists $missing t_access_ns] && [string is double -strict [dict get $missing t_access_ns]]} {
    puts "FAIL access_missing_wl_fails (t_access_ns = [dict get $missing t_access_ns])"
} else {
    puts "PASS access_missing_wl_fails"
}
