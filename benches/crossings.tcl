#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl  record of the short benches at the crossing corners
# ============================================================================
# Usage: tclsh benches/crossings.tcl runs CONFIG
#        tclsh benches/crossings.tcl record CONFIG LOGS RECORD LIMITS...
# LOGS holds BENCH.CORNER.log for every bench and corner of CONFIG, each the
# output of one signoff sim with "cpu = N s" and "exit = N" appended, and
# "started", the time of the first run. The record is written only whole.
# Exit status 1 means a run failed or a figure missed its limit, and 2 that
# no record was written.

set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- TOML tables
# Only the flat keys of each [[KIND]] table are read. Strings lose their
# quotes, and other values keep their text.
proc read_tables {path kind} {
    set tables {}
    set current {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend tables $current }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"([^"]*)"} $value -> text]} {
                set value $text
            } else {
                regsub {\s+#.*$} $value {} value
            }
            dict set current $key $value
        }
    }
    if {$inside} { lappend tables $current }
    return $tables
}

proc names_of {path kind} {
    set names {}
    foreach table [read_tables $path $kind] {
        if {![dict exists $table name] || ![regexp {^\w+$} [dict get $table name]]} {
            error "$path: a \[\[$kind\]\] without a plain name"
        }
        lappend names [dict get $table name]
    }
    if {$names eq {}} { error "$path: no \[\[$kind\]\]" }
    return $names
}

# ---- limits by figure
# Stretch rows gate nothing, so they give no limit here.
proc read_limits {paths} {
    set limits {}
    foreach path $paths {
        foreach row [read_tables $path spec] {
            if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} continue
            if {![dict exists $row figure]} continue
            foreach key {min max} {
                if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                    error "$path: $key of [dict get $row name] is not a number"
                }
            }
            dict lappend limits [dict get $row figure] $row
        }
    }
    return $limits
}

# ---- one run's log
proc parse_log {path bench corner} {
    global number
    set run [dict create state failed figures {} message "" cpu "" source ""]
    if {![file exists $path]} {
        dict set run message "no log"
        return $run
    }
    set text [read_text $path]
    set results [regexp -all -inline -line "^$bench $corner: (.*)\$" $text]
    set exits [regexp -all -inline -line {^exit = ([0-9]+)$} $text]
    if {[llength $results] != 2} {
        dict set run message "log unreadable: [expr {[llength $results] / 2}] result lines"
        return $run
    }
    if {[llength $exits] != 2} {
        dict set run message "log unreadable: no exit status"
        return $run
    }
    set result [lindex $results 1]
    set status [lindex $exits 1]

    # signoff cuts a long list of figures short, so they come from the run's
    # own ngspice log instead, as the lines "name = number" that it judges
    if {[regexp { and [0-9]+ more$} $result]} {
        set run_log [file join [file rootname $path] spec $bench $corner run.log]
        if {![file exists $run_log]} {
            dict set run message "figures cut short and no run log $run_log"
            return $run
        }
        set result {}
        foreach line [split [read_text $run_log] \n] {
            if {[regexp "^(\\w+) = (${number})\$" $line -> name value]} { lappend result "$name=$value" }
        }
        if {$result eq {}} {
            dict set run message "figures cut short and none in $run_log"
            return $run
        }
        set result [join $result ", "]
    }
    regexp -line {^cpu = ([0-9.]+) s$} $text -> cpu
    if {[info exists cpu]} { dict set run cpu $cpu }
    if {[regexp -line {^Not a sign-off\. (.*); runs in } $text -> source]} {
        set extracted [regexp -all -inline -line {^\* (\w+), extracted by Magic$} $text]
        foreach {line cell} $extracted { append source ", $cell extracted by Magic" }
        dict set run source $source
    }

    set figures {}
    foreach piece [split [string map {", " \x01} $result] \x01] {
        if {![regexp "^(\\w+)=(${number}(?:\\.\\.${number})?)\$" $piece -> name value]} {
            set figures {}
            break
        }
        dict set figures $name $value
    }
    if {$status != 0} {
        dict set run message "exit $status: $result"
    } elseif {$figures eq {}} {
        dict set run message $result
    } else {
        dict set run state ok
        dict set run figures $figures
    }
    return $run
}

# ---- judging
# A printed range lo..hi meets a row only if both ends do.
proc judge {value rows} {
    set parts [split [string map {.. \x01} $value] \x01]
    set low [lindex $parts 0]
    set high [lindex $parts end]
    foreach row $rows {
        if {[dict exists $row min] && $low < [dict get $row min]} { return missed }
        if {[dict exists $row max] && $high > [dict get $row max]} { return missed }
    }
    return met
}

proc limit_text {rows} {
    set texts {}
    foreach row $rows {
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        if {[dict exists $row min] && [dict exists $row max]} {
            lappend texts "[dict get $row min] to [dict get $row max]$unit"
        } elseif {[dict exists $row min]} {
            lappend texts "at least [dict get $row min]$unit"
        } else {
            lappend texts "at most [dict get $row max]$unit"
        }
    }
    return [join $texts "; "]
}

proc row_terms {row} {
    set terms {}
    if {[dict exists $row samples]} {
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "every sample"}]
        lappend terms "$statistic of [dict get $row samples] samples"
    }
    if {[dict exists $row at]} { lappend terms "at [dict get $row at]" }
    if {[dict exists $row corners]} { lappend terms "corners [dict get $row corners]" }
    if {$terms eq {}} { return "every corner" }
    return [join $terms ", "]
}

# ---- record
proc record {config logs output limit_paths} {
    set benches [names_of $config bench]
    set corners [read_tables $config corner]
    set corner_names [names_of $config corner]
    set limits [read_limits $limit_paths]
    set started [string trim [read_text [file join $logs started]]]
    if {$started eq ""} { error "$logs/started is empty" }

    set runs {}
    set total_cpu 0.0
    set failed 0
    set missed 0
    set findings {}
    foreach bench $benches {
        foreach corner $corner_names {
            set run [parse_log [file join $logs $bench.$corner.log] $bench $corner]
            if {[dict get $run cpu] ne ""} {
                set total_cpu [expr {$total_cpu + [dict get $run cpu]}]
            }
            if {[dict get $run state] ne "ok"} {
                incr failed
                lappend findings "$bench at $corner failed: [dict get $run message]"
            }
            dict set runs $bench $corner $run
        }
    }

    set text "# Benches at the crossings of the ranges\n\n"
    append text "The sign-off corners slow_cold and fast_hot pair slow devices with the cold end and the low\n"
    append text "supplies, and fast devices with the hot end and the high supplies. The crossings pair them the\n"
    append text "other way, set the passives against the devices, and split VDD from VDDH. Each bench ran once\n"
    append text "at each crossing without mismatch, by\n`signoff sim $config BENCH --corner CROSSING --samples 0`. This record is\n"
    append text "not a sign-off, and CI does not run it.\n\n"
    append text "The record was written by `make [string map {_ -} [file rootname [file tail $output]]]` from the run started $started. The\n"
    append text "[expr {[llength $benches] * [llength $corner_names]}] runs took [format %.0f $total_cpu] CPU seconds in all.\n\n"

    append text "## 1 Crossings\n\n"
    append text "The crossing corners are listed below, with the reasons in `$config`.\n\n"
    append text "| Crossing | Process | VDD (V) | VDDH (V) | Temperature (C) | Resistors and capacitors |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach corner $corners {
        set vddh ""
        if {[dict exists $corner params]} { regexp {vddh\s*=\s*([0-9.]+)} [dict get $corner params] -> vddh }
        set passives [expr {[dict exists $corner res] ? "[dict get $corner res]" : "typical"}]
        append text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | $vddh | [dict get $corner temp] | $passives |\n"
    }

    append text "\n## 2 Results\n\n"
    append text "Each table gives every figure that a bench printed at each crossing, with the limit of the\n"
    append text "sign-off row on that figure. A figure outside its limit is marked missed, and a figure with a\n"
    append text "limit that a run did not print is marked not printed. Each row holds at its own corners and\n"
    append text "conditions, listed under each table, and at a crossing the one nominal figure is held to the\n"
    append text "same limit.\n"
    set section 0
    foreach bench $benches {
        incr section
        set names {}
        set sources {}
        foreach corner $corner_names {
            set run [dict get $runs $bench $corner]
            foreach name [dict keys [dict get $run figures]] {
                if {[lsearch -exact $names $name] < 0} { lappend names $name }
            }
            if {[dict get $run source] ne "" && [lsearch -exact $sources [dict get $run source]] < 0} {
                lappend sources [dict get $run source]
            }
        }
        append text "\n### 2.$section $bench\n\n"
        set from [expr {$sources eq {} ? "no run named its netlists" : [string tolower [join $sources "; "] 0 0]}]
        append text "The $bench bench printed the figures below ($from).\n\n"
        append text "| Figure | Limit | [join $corner_names { | }] |\n"
        append text "|---|---|[string repeat ---| [llength $corner_names]]\n"
        set line "| Run | |"
        foreach corner $corner_names {
            append line " [expr {[dict get $runs $bench $corner state] eq {ok} ? {ok} : {failed}}] |"
        }
        append text $line\n
        set used {}
        foreach name $names {
            set rows {}
            if {[dict exists $limits $bench.$name]} { set rows [dict get $limits $bench.$name] }
            set line "| $name | [limit_text $rows] |"
            foreach corner $corner_names {
                set run [dict get $runs $bench $corner]
                if {[dict get $run state] ne "ok"} {
                    append line " failed |"
                } elseif {![dict exists [dict get $run figures] $name]} {
                    if {$rows ne {}} {
                        append line " not printed |"
                        incr missed
                        lappend findings "$bench.$name was not printed at $corner, limit [limit_text $rows]"
                    } else {
                        append line " none |"
                    }
                } else {
                    set value [dict get [dict get $run figures] $name]
                    if {$rows ne {} && [judge $value $rows] eq "missed"} {
                        append line " $value missed |"
                        incr missed
                        lappend findings "$bench.$name = $value at $corner, limit [limit_text $rows]"
                    } else {
                        append line " $value |"
                    }
                }
            }
            append text $line\n
            foreach row $rows { lappend used $row }
        }
        set line "| CPU (s) | |"
        foreach corner $corner_names {
            set cpu [dict get [dict get $runs $bench $corner] cpu]
            append line " [expr {$cpu eq {} ? {none} : $cpu}] |"
        }
        append text $line\n
        if {$used ne {}} {
            append text "\nSign-off rows on these figures:\n\n"
            foreach row $used {
                append text "- `[dict get $row name]` ([dict get $row figure]): [limit_text [list $row]], [row_terms $row]\n"
            }
        }
    }

    append text "\n## 3 Failed runs and missed limits\n\n"
    if {$findings eq {}} {
        append text "Every run printed its figures, and every figure met its limit.\n"
    } else {
        append text "The following runs failed or missed a limit.\n\n"
        foreach finding $findings { append text "- $finding\n" }
    }

    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "crossings: [expr {[llength $benches] * [llength $corner_names]}] runs, $failed failed, $missed figures missed, record in $output"
    return [expr {$failed + $missed > 0}]
}

# ---- main
proc runs {config} {
    set corners [names_of $config corner]
    foreach bench [names_of $config bench] {
        foreach corner $corners { puts "$bench $corner" }
    }
    return 0
}

set mode [lindex $argv 0]
if {$mode eq "runs" && $argc == 2} {
    set command [list runs [lindex $argv 1]]
} elseif {$mode eq "record" && $argc >= 5} {
    set command [list record {*}[lrange $argv 1 3] [lrange $argv 4 end]]
} else {
    puts stderr "usage: crossings.tcl runs CONFIG | record CONFIG LOGS RECORD LIMITS..."
    exit 2
}
if {[catch $command status]} {
    puts stderr "crossings.tcl: $status"
    exit 2
}
exit $status
