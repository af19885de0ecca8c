# ============================================================================
# start_state.tcl  whole-macro starting state through rail switches
# ============================================================================
# Sourced by the generators of the whole-macro decks that start from data.

set start_root [file dirname [file dirname [file normalize [info script]]]]

# ---- switches that open at T_INIT ns
# VALUE is a command prefix called with a slice and a cell index (0..7 upper
# rows, 8..15 lower rows) that returns the bit to store. The cell nodes are
# named as in the column's extraction (xupper1_q), which the macro simulates;
# the schematic's xupper1.q is not reached. The three flip-flops without reset
# hold the break-before-make state, because left free the operating point
# finds both rail switches open and VSTK floating. A deck that runs the
# sequencer as RTL has no such flops and passes FLOPS 0.
proc start_state {t_init edge value {flops 1}} {
    global start_root
    puts "* ---- starting state, set through switches that open at ${t_init} ns"
    puts "vinit init 0 PWL(0 \{vdd\} ${t_init}n \{vdd\} [expr {$t_init + $edge}]n 0)"
    puts ".model init_switch sw vt=0.8 vh=0 ron=100 roff=1e18"
    set count 0

    # stored data
    for {set slice 0} {$slice < 16} {incr slice} {
        for {set row 0} {$row < 8} {incr row} {
            foreach index [list $row [expr {$row + 8}]] name [list xupper$row xlower$row] \
                    low {xdut.vmid 0} high {xdut.vstk xdut.vmid} {
                set bit [{*}$value $slice $index]
                set node xdut.xb$slice.xcol.$name
                puts "sinit$count ${node}_q [expr {$bit ? $high : $low}] init 0 init_switch"
                incr count
                puts "sinit$count ${node}_qb [expr {$bit ? $low : $high}] init 0 init_switch"
                incr count
            }
        }
    }

    # rail switch and its interlock flops
    puts "sinit$count xdut.vstk vdd init 0 init_switch"
    incr count
    if {$flops} {
        set handle [open [file join $start_root build seq seq_cells.spice]]
        set netlist [read $handle]
        close $handle
        foreach {net q} {n_mh_off 1 n_mh_off_d 1 n_ml_off 0} {
            if {![regexp -line "^X(\\S+) .* $net sky130_fd_sc_hd__dfxtp_1\$" $netlist -> flop]} {
                puts stderr "[file tail $::argv0]: no dfxtp drives $net in build/seq/seq_cells.spice"
                exit 1
            }
            set flop xdut.xseq.[string tolower x$flop]
            puts "sinit$count $flop.a_891_413# [expr {$q ? "vdd" : "0"}] init 0 init_switch"
            incr count
            puts "sinit$count $flop.a_1059_315# [expr {$q ? "0" : "vdd"}] init 0 init_switch"
            incr count
        }
    }
    puts ".nodeset v(xdut.vmid)=\{vdd/2\} v(xdut.vref)=\{vdd/2\}"
    puts ""
}
