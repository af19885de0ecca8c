#!/usr/bin/env tclsh
# ============================================================================
# crossings_test.tcl  checks of the crossing record writer
# ============================================================================
# Hand-written logs of two benches at two crossings, judged against the rows
# in tests/cases/crossings/limits.toml.

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches crossings.tcl]
set cases  [file join $root tests cases crossings]
set work   [file join $root build tests crossings]
file mkdir $work

proc run_case {name} {
    global script cases work
    set record [file join $work $name.md]
    file delete $record
    set status [catch {exec tclsh $script record $cases/crossings.toml $cases/$name $record \
                           $cases/limits.toml 2>@1} output]
    set code [expr {$status ? [lindex $::errorCode 2] : 0}]
    set text ""
    if {[file exists $record]} {
        set handle [open $record]
        set text [read $handle]
        close $handle
    }
    return [list $code $text $output]
}

# ---- table cells by bench, figure and column
proc cells {text} {
    set table {}
    set bench ""
    foreach line [split $text \n] {
        if {[regexp {^### [0-9.]+ (\w+)$} $line -> bench]} continue
        if {$bench eq "" || ![string match |* $line]} continue
        set fields {}
        foreach field [lrange [split $line |] 1 end-1] { lappend fields [string trim $field] }
        if {[lindex $fields 0] eq "Figure"} {
            set header $fields
            continue
        }
        foreach column $header value $fields {
            dict set table $bench [lindex $fields 0] $column $value
        }
    }
    return $table
}

proc check {case condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        puts "PASS $case"
    } else {
        puts "FAIL $case ($detail)"
    }
}

proc cell {table bench figure column} {
    if {[catch {dict get $table $bench $figure $column} value]} { return "(absent)" }
    return $value
}

# ---- known answer: every figure met, two on their limits
lassign [run_case met] code text output
set table [cells $text]
check crossings_met_exit {$code == 0} "exit $code: $output"
check crossings_met_value {[cell $table midop mid_sleep_mv cold_a] eq "-4.5096"} \
    "[cell $table midop mid_sleep_mv cold_a]"
check crossings_met_on_limit {[cell $table midop mid_sleep_mv hot_b] eq "75" && [cell $table startup t_start_us cold_a] eq "1000" && [cell $table startup i_bias_pa cold_a] eq "5"} \
    "values on a limit: [cell $table midop mid_sleep_mv hot_b] [cell $table startup t_start_us cold_a] [cell $table startup i_bias_pa cold_a]"
check crossings_met_range {[cell $table midop mid_active_mv cold_a] eq "-10.8..12.5"} \
    "[cell $table midop mid_active_mv cold_a]"
check crossings_met_two_sided {[cell $table midop mid_sleep_mv Limit] eq "-75 to 75 mV"} \
    "[cell $table midop mid_sleep_mv Limit]"
check crossings_met_stretch_ignored {[cell $table startup t_start_us Limit] eq "at most 1000 us"} \
    "[cell $table startup t_start_us Limit]"
check crossings_met_lower_limit {[cell $table startup i_bias_pa Limit] eq "at least 5 pA"} \
    "[cell $table startup i_bias_pa Limit]"
check crossings_met_no_limit {[cell $table midop iq_sleep_pa Limit] eq "" && [cell $table midop iq_sleep_pa cold_a] eq "476.36"} \
    "[cell $table midop iq_sleep_pa Limit] [cell $table midop iq_sleep_pa cold_a]"
check crossings_met_cpu {[string match "*19 CPU seconds*" $text] && [cell $table startup "CPU (s)" cold_a] eq "6.25"} \
    "total or bench CPU time wrong"
check crossings_met_runs {[cell $table midop Run cold_a] eq "ok" && [cell $table startup Run hot_b] eq "ok"} \
    "runs not ok"
check crossings_met_date {[string match "*started 2026-12-24 23:22 UTC*" $text]} "no start time"
check crossings_met_nothing_missed {![string match "*missed |*" $text] && [string match "*every figure met its limit*" $text]} \
    "a miss flagged"

# ---- misses at the first crossing, then the same at the last
lassign [run_case missed_first] code text output
set table [cells $text]
check crossings_missed_first_exit {$code == 1} "exit $code: $output"
check crossings_missed_first_lower {[cell $table midop mid_sleep_mv cold_a] eq "-80.5 missed" && [cell $table midop mid_sleep_mv hot_b] eq "75"} \
    "[cell $table midop mid_sleep_mv cold_a] / [cell $table midop mid_sleep_mv hot_b]"
check crossings_missed_first_upper {[cell $table startup t_start_us cold_a] eq "1500 missed" && [cell $table startup t_start_us hot_b] eq "19.335"} \
    "[cell $table startup t_start_us cold_a] / [cell $table startup t_start_us hot_b]"
check crossings_missed_first_range {[cell $table midop mid_active_mv cold_a] eq "-90.1..10 missed"} \
    "[cell $table midop mid_active_mv cold_a]"
check crossings_missed_first_listed {[string match "*startup.t_start_us = 1500 at cold_a, limit at most 1000 us*" $text]} \
    "miss not listed"

lassign [run_case missed_last] code text output
set table [cells $text]
check crossings_missed_last_exit {$code == 1} "exit $code: $output"
check crossings_missed_last_upper {[cell $table midop mid_sleep_mv hot_b] eq "80.5 missed" && [cell $table midop mid_sleep_mv cold_a] eq "-4.5096"} \
    "[cell $table midop mid_sleep_mv cold_a] / [cell $table midop mid_sleep_mv hot_b]"
check crossings_missed_last_lower {[cell $table startup i_bias_pa hot_b] eq "4.9 missed" && [cell $table startup i_bias_pa cold_a] eq "5"} \
    "[cell $table startup i_bias_pa cold_a] / [cell $table startup i_bias_pa hot_b]"
check crossings_missed_last_range {[cell $table midop mid_active_mv hot_b] eq "-10.8..90.1 missed"} \
    "[cell $table midop mid_active_mv hot_b]"

# ---- a figure with a limit that a run did not print
lassign [run_case unprinted] code text output
set table [cells $text]
check crossings_unprinted_exit {$code == 1} "exit $code: $output"
check crossings_unprinted_flagged {[cell $table midop mid_sleep_mv hot_b] eq "not printed" && [cell $table midop mid_sleep_mv cold_a] eq "-4.5096" && [string match "*midop.mid_sleep_mv was not printed at hot_b*" $text]} \
    "[cell $table midop mid_sleep_mv hot_b]"

# ---- runs that failed are written down
lassign [run_case missing_log] code text output
set table [cells $text]
check crossings_missing_log_exit {$code == 1} "exit $code: $output"
check crossings_missing_log_written {[cell $table startup Run hot_b] eq "failed" && [cell $table startup t_start_us hot_b] eq "failed" && [string match "*startup at hot_b failed: no log*" $text]} \
    "missing log not written down"

lassign [run_case garbled] code text output
set table [cells $text]
check crossings_garbled_exit {$code == 1} "exit $code: $output"
check crossings_garbled_crash {[cell $table midop Run cold_a] eq "failed" && [string match "*midop at cold_a failed: exit 1*" $text]} \
    "crashed run not written down"
check crossings_garbled_silent {[cell $table midop Run hot_b] eq "failed" && [string match "*midop at hot_b failed: no line*" $text]} \
    "silent run not written down"
check crossings_garbled_cut {[cell $table startup Run cold_a] eq "failed" && [string match "*startup at cold_a failed: log unreadable*" $text]} \
    "cut log read as a run"
check crossings_garbled_figure {[cell $table startup Run hot_b] eq "failed" && [string match "*startup at hot_b failed: i_bias_pa=481.58, drift_pct=0.1x*" $text]} \
    "mangled figure read as a run"
check crossings_garbled_no_figures {[cell $table startup t_start_us Limit] eq "(absent)" && ![string match "*| ok |*" $text]} \
    "a figure of a failed run was printed"

# ---- no record without a start time or a limits file
lassign [run_case no_started] code text output
check crossings_no_started_fails {$code == 2 && $text eq ""} "exit $code, record [string length $text] characters"
set record [file join $work no_limits.md]
file delete $record
set status [catch {exec tclsh $script record $cases/crossings.toml $cases/met $record $cases/no_such_limits.toml 2>@1} output]
check crossings_no_limits_fails {$status != 0 && ![file exists $record]} "accepted a missing limits file: $output"

# ---- figures that signoff cut short come from the run's own log
lassign [run_case cut] code text output
set table [cells $text]
check crossings_cut_from_run_log {[cell $table midop Run cold_a] eq "ok" && [cell $table midop iq_sleep_pa cold_a] eq "476.36" && [cell $table midop mid_active_mv cold_a] eq "-10.8"} \
    "[cell $table midop Run cold_a] [cell $table midop iq_sleep_pa cold_a] [cell $table midop mid_active_mv cold_a]"
check crossings_cut_meas_line_ignored {[cell $table midop mid_trace cold_a] eq "(absent)"} "[cell $table midop mid_trace cold_a]"
lassign [run_case cut_no_run_log] code text output
set table [cells $text]
check crossings_cut_without_run_log_fails {$code == 1 && [cell $table midop Run cold_a] eq "failed" && [string match "*figures cut short and no run log*" $text]} \
    "exit $code, [cell $table midop Run cold_a]"
lassign [run_case cut_empty_run_log] code text output
set table [cells $text]
check crossings_cut_empty_run_log_fails {$code == 1 && [cell $table midop Run cold_a] eq "failed" && [string match "*figures cut short and none in*" $text]} \
    "exit $code, [cell $table midop Run cold_a]"
