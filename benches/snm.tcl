# ============================================================================
# snm.tcl  largest-square hold SNM from the snm bench's VTCs
# ============================================================================
# Usage: tclsh benches/snm.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR)
# Reads snm_forward.txt (Q forced, QB read) and snm_reverse.txt (QB forced,
# Q read). Each line holds wrdata pairs of scale and value; the values are
# the upper cell's forced and read nodes, then the lower cell's.

# ---- input
proc read_curves {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "$path: expected 8 columns, got [llength $fields]: $line"
        }
        set values {}
        foreach {scale value} $fields {
            foreach field [list $scale $value] {
                if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                    error "$path: not a number: $field"
                }
            }
            lappend values $value
        }
        lappend columns $values
    }
    if {[llength $columns] < 10} {
        error "$path: only [llength $columns] points"
    }
    return $columns
}

proc column_of {rows index} {
    set out {}
    foreach row $rows { lappend out [lindex $row $index] }
    return $out
}

# ---- rotated frame
# A point (x, y) of the butterfly, with x = Q and y = QB, maps to
# u = (x - y)/sqrt2 and v = (x + y)/sqrt2. Both falling VTCs are single
# valued in u, and an axis-aligned square with its diagonal corners on
# the two curves has side |dv|/sqrt2.
proc rotate {xs ys} {
    set root [expr {sqrt(2.0)}]
    set points {}
    foreach x $xs y $ys {
        lappend points [list [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]]
    }
    return [lsort -real -index 0 $points]
}

proc interpolate {points u} {
    set first [lindex $points 0]
    if {$u <= [lindex $first 0]} { return {} }
    set previous $first
    foreach point [lrange $points 1 end] {
        lassign $previous u0 v0
        lassign $point u1 v1
        if {$u <= $u1} {
            if {$u1 == $u0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
        }
        set previous $point
    }
    return {}
}

# ---- one cell
# forward: x forced Q, y read QB. reverse: x forced QB, y read Q.
# Returns the smaller lobe's square side in volts; negative when a lobe
# is missing (the cell is monostable).
proc cell_snm {forced_q read_qb forced_qb read_q} {
    set curve_a [rotate $forced_q $read_qb]
    set curve_b [rotate $read_q $forced_qb]
    set low  [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set high [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    if {$high <= $low} { error "VTCs do not overlap" }
    set steps 2000
    set positive -1e9
    set negative -1e9
    for {set i 1} {$i < $steps} {incr i} {
        set u [expr {$low + ($high - $low) * $i / double($steps)}]
        set va [interpolate $curve_a $u]
        set vb [interpolate $curve_b $u]
        if {$va eq "" || $vb eq ""} continue
        set side [expr {($va - $vb) / sqrt(2.0)}]
        set positive [expr {max($positive, $side)}]
        set negative [expr {max($negative, -$side)}]
    }
    return [expr {min($positive, $negative)}]
}

# ---- main
set folder [expr {$argc > 0 ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} {
    puts stderr "snm.tcl: no folder given and SIGNOFF_DIR unset"
    exit 1
}
if {[catch {
    set forward [read_curves [file join $folder snm_forward.txt]]
    set reverse [read_curves [file join $folder snm_reverse.txt]]
    set upper [cell_snm [column_of $forward 0] [column_of $forward 1] \
                        [column_of $reverse 0] [column_of $reverse 1]]
    set lower [cell_snm [column_of $forward 2] [column_of $forward 3] \
                        [column_of $reverse 2] [column_of $reverse 3]]
} message]} {
    puts stderr "snm.tcl: $message"
    exit 1
}
puts [format "hold_snm_upper_mv = %.2f" [expr {1000 * $upper}]]
puts [format "hold_snm_lower_mv = %.2f" [expr {1000 * $lower}]]
puts [format "hold_snm_mv = %.2f" [expr {1000 * min($upper, $lower)}]]
