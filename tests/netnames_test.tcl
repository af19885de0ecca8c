#!/usr/bin/env tclsh
# ============================================================================
# netnames_test.tcl  no inner net folds onto a port by case
# ============================================================================
# SPICE node names ignore case, so an inner net spelt like a port in other
# case (a0 beside A0) is the port itself. Every subcircuit of the project's
# netlists is read, and any node spelt two ways is reported.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- node fields of one element line
# An x line ends its nodes at the subcircuit name, the last field before the
# first parameter. Other elements have a fixed node count.
proc element_nodes {fields} {
    set name [string tolower [lindex $fields 0]]
    set rest [lrange $fields 1 end]
    switch -- [string index $name 0] {
        x {
            set plain {}
            foreach field $rest {
                if {[string first = $field] >= 0} break
                lappend plain $field
            }
            if {[llength $plain] < 2} { error "no nodes in [lindex $fields 0]" }
            return [lrange $plain 0 end-1]
        }
        m - s - e - g { set count 4 }
        q             { set count 3 }
        r - c - l - d - v - i - b - f - h { set count 2 }
        a {
            set nodes {}
            foreach field [lrange $rest 0 end-1] {
                foreach node [regexp -all -inline {[^\[\]\s]+} $field] { lappend nodes $node }
            }
            return $nodes
        }
        k { return {} }
        default { error "unknown element [lindex $fields 0]" }
    }
    if {[llength $rest] < $count} { error "too few nodes in [lindex $fields 0]" }
    return [lrange $rest 0 [expr {$count - 1}]]
}

# ---- nodes spelt two ways, one "subckt: first other" entry each
proc case_folds {path} {
    set text [string map {"\n+" " "} [read_text $path]]
    set found {}
    set subckt {}
    set subckts 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s;.*$} $line {} line
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            if {$subckt ne ""} { error "$path: .subckt [lindex $fields 1] inside $subckt" }
            set subckt [lindex $fields 1]
            set spelling [dict create]
            foreach port [lrange $fields 2 end] {
                if {[string first = $port] >= 0} break
                dict set spelling [string tolower $port] $port
            }
            incr subckts
            continue
        }
        if {$head eq ".ends"} {
            if {$subckt eq ""} { error "$path: .ends outside a subcircuit" }
            set subckt {}
            continue
        }
        if {$subckt eq "" || [string index $head 0] eq "."} continue
        foreach node [element_nodes $fields] {
            set key [string tolower $node]
            if {![dict exists $spelling $key]} {
                dict set spelling $key $node
            } elseif {[dict get $spelling $key] ne $node} {
                set fold "$subckt: [dict get $spelling $key] $node"
                if {$fold ni $found} { lappend found $fold }
            }
        }
    }
    if {$subckt ne ""} { error "$path: $subckt has no .ends" }
    if {$subckts == 0} { error "$path: no subcircuit" }
    return $found
}

proc expect_folds {case path folds} {
    if {[catch {case_folds $path} found]} {
        puts "FAIL $case ($found)"
    } elseif {$found ne $folds} {
        puts "FAIL $case (found {$found}, expected {$folds})"
    } else {
        puts "PASS $case"
    }
}

# ============================================================================
# Known answers
# ============================================================================

set cases $root/tests/cases/netnames
expect_folds netnames_clean        $cases/clean.spice        {}
expect_folds netnames_port_folded  $cases/port_folded.spice  {{buffers: A0 a0} {buffers: A3 a3}}
expect_folds netnames_inner_folded $cases/inner_folded.spice {{pair: mid MID}}

# ---- a cut or unreadable netlist is an error, never a clean pass
foreach name {no_ends missing} {
    if {[catch {case_folds $cases/$name.spice} message]} {
        puts "PASS netnames_${name}_fails"
    } else {
        puts "FAIL netnames_${name}_fails (read as {$message})"
    }
}

# ============================================================================
# The project's netlists
# ============================================================================
# The leaves and the sequencer's cells come from make, which runs first.

set netlists [concat [glob -directory $root/spice *.spice] [glob -nocomplain -directory $root/build/cells *.spice]]
lappend netlists $root/build/seq/seq_cells.spice
foreach path [lsort $netlists] {
    expect_folds netnames_[file rootname [file tail $path]] $path {}
}
if {[llength [glob -nocomplain -directory $root/build/cells *.spice]] == 0} {
    puts "FAIL netnames_leaves (build/cells holds no netlist)"
}
