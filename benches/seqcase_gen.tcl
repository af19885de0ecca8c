#!/usr/bin/env tclsh
# ============================================================================
# seqcase_gen.tcl  types out the VDDH-less wake and aborted entry decks
# ============================================================================
# tclsh benches/seqcase_gen.tcl wake_novddh > benches/wake_novddh.sp   (after make synth)
# tclsh benches/seqcase_gen.tcl abort       > benches/abort.sp
# tclsh benches/seqcase_gen.tcl CASE -fake [-rdy NS] [-fault NAME] FLIPS > a stand-in deck
# The stand-in raises RDY NS after VDDH is back (wake_novddh) or after SLP
# falls (abort), replays the words read with FLIPS bits inverted (read:bit
# pairs), and -fault breaks one state that the checks look at (rdy, hba,
# mhon, mlon, vstk or asleep_late for wake_novddh, no_fall or asleep for abort).

source [file join [file dirname [file normalize [info script]]] start_state.tcl]
source [file join [file dirname [file normalize [info script]]] stimulus.tcl]

set usage "usage: seqcase_gen.tcl wake_novddh|abort \[-fake \[-rdy NS\] \[-fault NAME\] FLIPS\]"
set case [lindex $argv 0]
if {$case ni {wake_novddh abort}} {
    puts stderr $usage
    exit 1
}
set fake   0
set rdy_ns [expr {$case eq "abort" ? 140.0 : 300.0}]
set fault  none
set flips  {}
set options [lrange $argv 1 end]
if {[llength $options]} {
    if {[lindex $options 0] ne "-fake"} {
        puts stderr $usage
        exit 1
    }
    set fake 1
    set options [lrange $options 1 end]
    while {[string match -* [lindex $options 0]]} {
        switch -- [lindex $options 0] {
            -rdy    {set rdy_ns [lindex $options 1]}
            -fault  {set fault  [lindex $options 1]}
            default {puts stderr $usage; exit 1}
        }
        set options [lrange $options 2 end]
    }
    set flips $options
}

# ---- timing (ns)
set cycle     50.0
set edge       0.1
set high      25.0
set offset    10.0 ;# EN rises this long after CLK rises
set setup      2.0
set sample    24.0 ;# Q is taken just before EN falls
set t_init     2.0 ;# the starting state is released here
set t_reset   20.0
set t_slp_rise 510.0 ;# RDY rises at the CLK edge at 450 ns

if {$case eq "wake_novddh"} {
    # sleep entered from VDDH (ASLEEP at 1100 ns), VDDH removed, then a
    # wake request held for 400 ns before VDDH returns
    set t_vddh_fall 1150.0
    set t_vddh_off  1200.0
    set t_slp_fall  1260.0
    set t_vddh_rise 1660.0
    set t_vddh_on   1710.0
    set t_reads     2110.0
} else {
    # SLP high over two CLK edges, withdrawn long before ASLEEP could rise
    set t_slp_fall  610.0
    set t_reads     810.0
}

# ---- data: word w holds its nibble and its inverse twice (0x9696 for word 9)
# cell index 0..7 is upper row 0..7 (word 8..15), 8..15 lower row 0..7 (word 0..7)
proc cell_value {slice index} {
    return [expr {([word_data [expr {$index ^ 8}]] >> $slice) & 1}]
}
proc word_data {word} {
    set nibble [expr {$word & 0xF}]
    set inverse [expr {(~$word) & 0xF}]
    return [expr {($nibble << 12) | ($inverse << 8) | ($nibble << 4) | $inverse}]
}

# an upper and a lower word, complementary, so every Q bit toggles
set reads {}
set k 0
foreach word {9 6} {
    lappend reads [list [expr {$t_reads + $k * $cycle}] $word [word_data $word]]
    incr k
}
set t_end [expr {[lindex $reads end 0] + $cycle}]

# ---- stand-in macro for the tests of the checks
# Plain levels at 1.8 V and 3.3 V, with the sequencer's steps at fixed
# times near those of the transistor run.
proc stand_in {} {
    global case fault flips reads rdy_ns t_slp_rise t_slp_fall
    puts ".subckt host clk enp rdy en vdd vss"
    puts "ben en vss V=(v(enp) > 0.9 && v(rdy) > 0.9) ? 1.8 : 0"
    puts ".ends host"
    stand_in_buffer
    set qs {}
    set ds {}
    for {set b 0} {$b < 16} {incr b} {lappend qs q$b; lappend ds d$b}
    puts ".subckt macro vddh vdd vss clk rst_n slp rdy asleep en we a0 a1 a2 a3 [join $ds] [join $qs] tsae0 tsae1 tib0 tib1"

    if {$case eq "wake_novddh"} {
        global t_vddh_fall t_vddh_off t_vddh_rise t_vddh_on
        set t_asleep [expr {$fault eq "asleep_late" ? $t_vddh_fall + 20 : $t_slp_rise + 540}]
        set t_back   [expr {$t_vddh_on + $rdy_ns}]
        set middle   [expr {($t_slp_fall + $t_vddh_rise) / 2}]
        set rdy    [list 0 0 450 1.8 [expr {$t_slp_rise + 140}] 0 $t_back 1.8]
        set asleep [list 0 0 $t_asleep 1.8 [expr {$t_slp_fall + 1}] 0]
        set hba    [list 0 1.8 $t_asleep 0 [expr {$t_vddh_on + 100}] 1.8]
        set mhon   [list 0 0 250 1.8 [expr {$t_slp_rise + 340}] 0 [expr {$t_vddh_on + 150}] 1.8]
        set mlon   [list 0 1.8 200 0 [expr {$t_slp_rise + 390}] 1.8 [expr {$t_vddh_on + 100}] 0]
        set vstk   [list 0 1.8 250 3.3 [expr {$t_slp_rise + 390}] 1.8 [expr {$t_vddh_on + 150}] 3.3]
        switch $fault {
            rdy  {lappend rdy  $middle 1.8 [expr {$middle + 30}] 0}
            hba  {lappend hba  $middle 1.8 [expr {$middle + 30}] 0}
            mhon {lappend mhon $middle 1.8 [expr {$middle + 30}] 0}
            mlon {lappend mlon $middle 0 [expr {$middle + 30}] 1.8}
            vstk {lappend vstk $middle 1.5 [expr {$middle + 30}] 1.8}
        }
    } else {
        set t_back [expr {$t_slp_fall + $rdy_ns}]
        set rdy    [list 0 0 450 1.8]
        if {$fault ne "no_fall"} {
            lappend rdy [expr {$t_slp_rise + 140}] 0 $t_back 1.8
        }
        set asleep {0 0}
        if {$fault eq "asleep"} {
            lappend asleep [expr {$t_slp_fall + 20}] 1.8 [expr {$t_slp_fall + 40}] 0
        }
        set hba    {0 1.8}
        set mhon   {0 0 250 1.8}
        set mlon   {0 1.8 200 0}
        set vstk   {0 1.8 250 3.3}
    }
    foreach {name points} [list rdy $rdy asleep $asleep hba $hba mhon $mhon mlon $mlon vstk $vstk] {
        puts "v$name $name vss [pwl [lsort -real -stride 2 -index 0 $points]]"
    }

    # each read's word 5 ns after EN rises
    stand_in_reads [lmap read $reads {list [lindex $read 0] [lindex $read 2]}] 5 $flips
    puts ".ends macro"
}

# ---- deck
if {$case eq "wake_novddh"} {
    puts "* wake_novddh bench: wake request while VDDH is absent, then VDDH back, wake and reads (generated by benches/seqcase_gen.tcl)"
} else {
    puts "* abort bench: sleep entry aborted by a short SLP pulse, then reads (generated by benches/seqcase_gen.tcl)"
}
puts ""
if {!$fake} {
    puts ".include \$ROOT/spice/wires.spice"
    puts ".include \$ROOT/spice/macro.spice"
    puts ".include \$ROOT/build/seq/seq_cells.spice"
    puts ".include \$ROOT/benches/host.spice"
} else {
    puts ".param vdd=1.8 vddh=3.3"
    stand_in
}
puts ""

if {$case eq "wake_novddh"} {
    puts "* ---- supplies: VDDH removed after ASLEEP, back after the wake request"
    puts "vvdd  vdd  0 {vdd}"
    puts "vvddh vddh 0 PWL(0 {vddh} ${t_vddh_fall}n {vddh} ${t_vddh_off}n 0 ${t_vddh_rise}n 0 ${t_vddh_on}n {vddh})"
} else {
    puts "* ---- supplies"
    puts "vvdd  vdd  0 {vdd}"
    puts "vvddh vddh 0 {vddh}"
}
puts ""
puts "* ---- clock runs throughout, reset released at ${t_reset} ns"
puts "vclk  clk_s  0 PULSE(0 {vdd} 0 ${edge}n ${edge}n [expr {$cycle / 2 - $edge}]n ${cycle}n)"
puts "rclk  clk_s  clk 1k"
puts "vrst  rst_s  0 PWL(0 0 ${t_reset}n 0 [expr {$t_reset + $edge}]n {vdd})"
puts "rrst  rst_s  rst_n 1k"
puts ""
if {$case eq "wake_novddh"} {
    puts "* ---- sleep request at ${t_slp_rise} ns, wake request at ${t_slp_fall} ns with VDDH absent"
} else {
    puts "* ---- sleep request at ${t_slp_rise} ns, withdrawn at ${t_slp_fall} ns"
}
puts "vslp  slp_s  0 [pwl [list 0 0 $t_slp_rise {{vdd}} $t_slp_fall 0]]"
puts "rslp  slp_s  slp 1k"
puts ""

# ---- host: one EN pulse a read, passed only while the sampled RDY is high
puts "* ---- host reads, EN passed only while the sampled RDY is high"
set en_points {0 0}
set a_points [lrepeat 4 {0 0}]
foreach read $reads {
    lassign $read t word data
    puts "* read word $word at ${t} ns, expect [format 0x%04X $data]"
    lappend en_points $t "{vdd}" [expr {$t + $high}] 0
    for {set b 0} {$b < 4} {incr b} {
        set points [lindex $a_points $b]
        lappend points [expr {$t - $setup}] [level [expr {($word >> $b) & 1}]]
        lset a_points $b $points
    }
}
puts "venp  enp_s  0 [pwl $en_points]"
puts "renp  enp_s  enp 1k"
puts "xhost clk enp rdy en vdd 0 host"
puts ""
puts "* ---- address from kit buffers on the host's supply"
address_drivers $a_points [expr {$fake ? "buffer_stand_in" : "sky130_fd_sc_hd__buf_2"}]
puts ""
puts "* ---- write enable and data idle, trims at their defaults"
set idle {we}
for {set b 0} {$b < 16} {incr b} {lappend idle d$b}
foreach name $idle {puts "r$name $name 0 1k"}
trims
puts ""
puts "* ---- macro, Q loaded by 10 fF"
macro_instance
for {set b 0} {$b < 16} {incr b} {puts "cq$b q$b 0 10f"}
puts ""

if {!$fake} {
    start_state $t_init $edge cell_value
}

# Direct Newton on the whole macro fails after minutes; gmin stepping converges.
puts ".option gmin=1e-15 noopiter"
set saves "v(vdd) v(vddh) v(slp) v(rdy) v(asleep) v(en) v(xdut.vstk) v(xdut.hba) v(xdut.mhon) v(xdut.mlon)"
puts ".save $saves"
puts ".save [join [lmap q $qs {string cat v( $q )}]]"
puts ""
puts ".control"
puts "set num_threads=1"
# The step is held to 2 ns as in the sleep bench. With 5 ns the first step
# after a quiet stretch crossed a clock edge too coarsely, and at slow_cold
# the HBA flip-flop settled on the wrong state of its master latch.
puts "tran 0.1n [expr {$t_end + 1}]n 0 2n"
puts "meas tran vdd_at find v(vdd) at=1n"
puts "let half = 0.5 * vdd_at"
puts ""

puts "* ---- every read took place and returned its word, each bit sampled before EN falls"
puts "let errors = 0"
puts "let checked = 0"
set readno 0
foreach read $reads {
    lassign $read t word data
    puts "meas tran en_$readno max v(en) from=${t}n to=[expr {$t + $high}]n"
    puts "let errors = errors + 16 * (en_$readno lt half)"
    puts "let checked = checked + (en_$readno gt -1)"
    set ts [expr {$t + $sample}]
    for {set b 0} {$b < 16} {incr b} {
        puts "meas tran s_${readno}_$b find v(q$b) at=${ts}n"
        puts "let errors = errors + abs((s_${readno}_$b gt half) - [expr {($data >> $b) & 1}])"
        puts "let checked = checked + (s_${readno}_$b gt -1)"
    }
    incr readno
}
set checks [expr {$readno * 17}]
puts ""

puts "* ---- active before the sleep request"
puts "meas tran rdy_before find v(rdy) at=${t_slp_rise}n"
puts ""

if {$case eq "wake_novddh"} {
    puts "* ---- asleep before VDDH starts to fall"
    puts "meas tran asleep_before find v(asleep) at=${t_vddh_fall}n"
    puts ""
    puts "* ---- while VDDH is absent: RDY and HBA low, MH open, ML closed, VSTK on VDD"
    set from "from=${t_vddh_off}n to=${t_vddh_rise}n"
    puts "let stack_error = abs(v(xdut.vstk) - v(vdd))"
    puts "meas tran rdy_high  max v(rdy) $from"
    puts "meas tran hba_high  max v(xdut.hba) $from"
    puts "meas tran mhon_high max v(xdut.mhon) $from"
    puts "meas tran mlon_low  min v(xdut.mlon) $from"
    puts "meas tran stack_off max stack_error $from"
    puts "meas tran asleep_low min v(asleep) from=${t_slp_fall}n to=${t_vddh_rise}n"
    puts "let stayed = (rdy_high lt half) * (hba_high lt half) * (mhon_high lt half) * (mlon_low gt half) * (stack_off lt 0.1)"
    puts ""
    puts "* ---- wake: VDDH back at ${t_vddh_on} ns to RDY"
    puts "meas tran t_rdy when v(rdy)=half rise=1 from=${t_vddh_rise}n"
    puts "let t_wake_vddh_ns = t_rdy * 1e9 - $t_vddh_on"
    puts ""
    puts "* ---- figures only from a sleep entered from the active state"
    puts "* A vector that a failed measure left undefined makes an if false, so"
    puts "* every figure sits in the branch of a condition that must hold."
    puts "if rdy_before gt half"
    puts "  if asleep_before gt half"
    puts "    echo \"stayed_asleep = \$&stayed\""
    puts "    echo \"t_wake_vddh_ns = \$&t_wake_vddh_ns\""
    puts "    echo \"RDY \$&rdy_high V, HBA \$&hba_high V, MHON \$&mhon_high V at most; MLON \$&mlon_low V at least; VSTK within \$&stack_off V of VDD\""
    puts "    echo \"ASLEEP during the wake request \$&asleep_low V at least\""
} else {
    set t_sampled [expr {$t_reads - $offset - 1}]
    puts "* ---- RDY fell after the request and was back before the host sampled it for the first read"
    puts "meas tran rdy_low min v(rdy) from=${t_slp_rise}n to=${t_sampled}n"
    puts "meas tran rdy_sampled find v(rdy) at=${t_sampled}n"
    puts "meas tran asleep_high max v(asleep) from=${t_slp_rise}n to=${t_end}n"
    puts "let back = (rdy_low lt half) * (rdy_sampled gt half) * (asleep_high lt half)"
    puts "meas tran t_down when v(rdy)=half fall=1 from=${t_slp_rise}n"
    puts "meas tran t_up when v(rdy)=half rise=1 from=\$&t_down"
    puts "let t_back_ns = t_up * 1e9 - $t_slp_fall"
    puts ""
    puts "* ---- figures only from an entry started in the active state"
    puts "* A vector that a failed measure left undefined makes an if false, so"
    puts "* every figure sits in the branch of a condition that must hold."
    puts "if rdy_before gt half"
    puts "  echo \"rdy_back = \$&back\""
    puts "  echo \"t_back_ns = \$&t_back_ns\""
    puts "  echo \"ASLEEP \$&asleep_high V at most\""
}
puts "  if checked = $checks"
puts "    echo \"errors = \$&errors\""
puts "  else"
puts "    echo \"read checks incomplete: \$&checked of $checks\""
puts "  end"
if {$case eq "wake_novddh"} {
    puts "  else"
    puts "    echo \"VDDH removed before ASLEEP rose\""
    puts "  end"
}
puts "else"
puts "  echo \"no active state before the sleep request\""
puts "end"
puts ".endc"
puts ".end"
