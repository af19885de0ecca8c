# ============================================================================
# snm_test.tcl  known-answer and bad-input tests of benches/snm.tcl
# ============================================================================
# Step VTCs with the forward step at A and the reverse step at B give lobes
# of min(A, S - B) and min(S - A, B) for a cell supply S.

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches snm.tcl]
set cases  [file join $root tests cases]
set failures 0

proc run_script {folder} {
    global script
    set status [catch {exec tclsh $script $folder 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return {}
}

proc fail {message} {
    global failures
    puts "FAIL $message"
    incr failures
}

# ---- known answers
# case  upper  lower  worst (mV); the script is exact to one sweep step
set tolerance 4.0
foreach {name upper lower worst} {
    snm_steps_lobe_order_a  300  250  250
    snm_steps_lobe_order_b  200  300  200
    snm_steps_sleep_supply  235  235  235
} {
    lassign [run_script [file join $cases $name]] status output
    if {$status != 0} {
        fail "$name (script failed: $output)"
        continue
    }
    foreach {figure expected} [list hold_snm_upper_mv $upper hold_snm_lower_mv $lower hold_snm_mv $worst] {
        set value [figure $output $figure]
        if {$value eq "" || abs($value - $expected) > $tolerance} {
            fail "${name}_$figure ($figure = '$value', expected $expected)"
        } else {
            puts "PASS ${name}_$figure"
        }
    }
}

# ---- inputs that must fail
foreach name {snm_missing_reverse snm_garbled snm_not_numbers snm_no_such_case} {
    lassign [run_script [file join $cases $name]] status output
    if {$status == 0 || [figure $output hold_snm_mv] ne ""} {
        fail "${name}_rejected (accepted bad input: $output)"
    } else {
        puts "PASS ${name}_rejected"
    }
}
