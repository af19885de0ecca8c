# ============================================================================
# stimulus.tcl  sources and macro instance of the whole-macro decks
# ============================================================================
# Sourced by the pattern, sleep and sequencer-case generators.

# ---- PWL writer: a list of (time value) breakpoints with finite edges
proc pwl {points} {
    global edge
    set level [lindex $points 1]
    set text "PWL(0 $level"
    foreach {t v} [lrange $points 2 end] {
        if {$v ne $level} {
            append text " ${t}n $level [expr {$t + $edge}]n $v"
            set level $v
        }
    }
    return "$text)"
}
proc level {bit} { return [expr {$bit ? "{vdd}" : "0"}] }

# ---- trims at their defaults (TSAE 01, TIB 01)
proc trims {} {
    puts "rtsae0 tsae0 vdd 1k"
    puts "rtsae1 tsae1 0   1k"
    puts "rtib0  tib0  vdd 1k"
    puts "rtib1  tib1  0   1k"
}

# ---- address pins, each driven by a kit buf_2 on the host's own supply
# An ideal source through 1 kOhm overdrives a fault that a logic output
# cannot, such as a macro net folded onto its pin (notes/address_pin_folded.md).
# POINTS holds one PWL point list for each of A0 to A3, DRIVER the cell.
proc address_drivers {points driver} {
    puts "vhost vhost 0 {vdd}"
    pin_drivers {a0 a1 a2 a3} $points $driver
}

# ---- any pins, each from DRIVER on the host supply vhost
proc pin_drivers {names points driver} {
    foreach name $names list $points {
        puts "v$name  ${name}_s 0 [pwl $list]"
        puts "xd$name ${name}_s 0 0 vhost vhost $name $driver"
    }
}

# ---- stand-in buf_2 for the stand-in decks: a level behind 1 kOhm
proc stand_in_buffer {} {
    puts ".subckt buffer_stand_in A VGND VNB VPB VPWR X"
    puts "bx xi VGND V=v(A,VGND) > 0.5*v(VPWR,VGND) ? v(VPWR,VGND) : 0"
    puts "rx xi X 1k"
    puts ".ends buffer_stand_in"
}

# ---- stand-in Q pins: each read's word DELAY ns after its time
# READS holds a time and a word for each read, FLIPS the read:bit pairs
# to invert.
proc stand_in_reads {reads delay flips} {
    set q [lrepeat 16 {0 0}]
    set readno 0
    foreach read $reads {
        lassign $read t data
        for {set b 0} {$b < 16} {incr b} {
            set bit [expr {(($data >> $b) & 1) ^ ("$readno:$b" in $flips)}]
            set points [lindex $q $b]
            lappend points [expr {$t + $delay}] [expr {$bit ? 1.8 : 0}]
            lset q $b $points
        }
        incr readno
    }
    for {set b 0} {$b < 16} {incr b} {
        puts "vq$b q$b vss [pwl [lindex $q $b]]"
    }
}

# ---- the macro as xdut, with the bus and Q pins by name
set qs {}
set ds {}
for {set b 0} {$b < 16} {incr b} {lappend qs q$b; lappend ds d$b}
proc macro_instance {} {
    global qs ds
    puts "xdut vddh vdd 0 clk rst_n slp rdy asleep en we a0 a1 a2 a3 [join $ds] [join $qs] tsae0 tsae1 tib0 tib1 macro"
}
