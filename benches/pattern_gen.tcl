#!/usr/bin/env tclsh
# ============================================================================
# pattern_gen.tcl  types out the pattern bench deck
# ============================================================================
# tclsh benches/pattern_gen.tcl             > benches/pattern.sp
# tclsh benches/pattern_gen.tcl -fake [-peak PHASE] [-sleep MV] [-pull BIT:OHMS:RAIL]... FLIPS > a stand-in deck
# The stand-in replays the expected data with FLIPS bits inverted (a list of
# read:bit pairs), VMID 60 mV high in the reads of PHASE and MV off while
# asleep, and loads pin A<BIT> with OHMS to vss or vdd behind its 1 kOhm
# stand-in driver, so the checks below can be tested without transistors.

source [file join [file dirname [file normalize [info script]]] stimulus.tcl]
source [file join [file dirname [file normalize [info script]]] start_state.tcl]

set fake  0
set peak  none
set sleep_mv 0
set pulls {}
set flips {}
if {[llength $argv] >= 1 && [lindex $argv 0] eq "-fake"} {
    set fake 1
    set flips [lrange $argv 1 end]
    while {[string match -* [lindex $flips 0]]} {
        switch -- [lindex $flips 0] {
            -peak  {set peak [lindex $flips 1]}
            -sleep {set sleep_mv [lindex $flips 1]}
            -pull  {lappend pulls [split [lindex $flips 1] :]}
            default {puts stderr "unknown option [lindex $flips 0]"; exit 1}
        }
        set flips [lrange $flips 2 end]
    }
}

# ---- timing (ns)
set cycle     50.0
set high      25.0
set offset    10.0 ;# EN rises this long after CLK rises
set setup      2.0
set hold       2.0
set edge       0.1
set sample    24.0 ;# Q is taken just before EN falls
set t_start   700.0
set t_init      2.0 ;# the starting state is released here

# ---- data
# Partner words r and r + 8 share a pair row and always hold complementary
# data, so a write that also opened the other window's row would show.
proc partner {word value} {
    return [expr {$word >= 8 ? (~$value) & 0xFFFF : $value}]
}
proc checker {word} {
    # bit b of word w is (b + w) mod 2, so neighbours differ in both directions
    return [partner $word [expr {($word % 2) ? 0xAAAA : 0x5555}]]
}
proc inverse {word} { return [expr {(~[checker $word]) & 0xFFFF}] }
proc unique {word} {
    # every word distinct, every bit toggles across words
    set row [expr {$word & 7}]
    set other [expr {(~$row) & 0xF}]
    return [partner $word [expr {($row << 12) | ($other << 8) | ($row << 4) | $other}]]
}

set alternate {0 8 1 9 2 10 3 11 4 12 5 13 6 14 7 15}
set upper     {8 9 10 11 12 13 14 15}
set lower     {0 1 2 3 4 5 6 7}
set scramble  {5 12 3 10 15 0 9 6 1 14 7 2 11 4 13 8}

# Each one-window write burst flips every bit it writes, and the other window
# is read straight after it, partner words first.
set ops {}
foreach w $alternate {lappend ops [list W $w [checker $w] write_checker]}
foreach w $alternate {lappend ops [list R $w [checker $w] read_alternate]}
foreach w $upper     {lappend ops [list W $w [inverse $w] write_upper]}
foreach w $lower     {lappend ops [list R $w [checker $w] read_lower_after_upper_writes]}
foreach w $lower     {lappend ops [list W $w [inverse $w] write_lower]}
foreach w $upper     {lappend ops [list R $w [inverse $w] read_upper_after_lower_writes]}
foreach w $lower     {lappend ops [list R $w [inverse $w] read_lower_burst]}
foreach w $scramble  {lappend ops [list W $w [unique $w] write_unique]}
lappend ops [list R 3 [unique 3] read_unique]

set reads_before_sleep 0
foreach op $ops {if {[lindex $op 0] eq "R"} {incr reads_before_sleep}}

# ---- sleep and wake (ns from the end of the active phase)
set t_active_end [expr {$t_start + [llength $ops] * $cycle}]
set t_slp_rise   [expr {$t_active_end + 50.0}]
set t_vddh_fall  [expr {$t_slp_rise + 700.0}]
set t_vddh_off   [expr {$t_vddh_fall + 50.0}]
set t_vddh_rise  [expr {$t_vddh_off + 200.0}]
set t_vddh_on    [expr {$t_vddh_rise + 50.0}]
set t_slp_fall   [expr {$t_vddh_on + 150.0}]
set wake_word    5
set t_resume     [expr {$t_slp_fall + 600.0}]
set after_wake   {}
foreach w $alternate {lappend after_wake [list R $w [unique $w] read_after_wake]}
set t_end        [expr {$t_resume + [llength $after_wake] * $cycle + 100.0}]

# differing bit between the last read before sleep (word 3) and the wake read
set wake_bit -1
for {set b 0} {$b < 16} {incr b} {
    if {(([unique 3] >> $b) & 1) != (([unique $wake_word] >> $b) & 1)} {set wake_bit $b; break}
}
set wake_dir [expr {(([unique $wake_word] >> $wake_bit) & 1) ? "rise" : "fall"}]

# ---- one timed access list: start time, op, word, data, phase
set accesses {}
set k 0
foreach op $ops {
    lappend accesses [concat [expr {$t_start + $k * $cycle + $offset}] $op]
    incr k
}
set k 0
foreach op $after_wake {
    lappend accesses [concat [expr {$t_resume + $k * $cycle + $offset}] $op]
    incr k
}

# address, data and WE: valid from setup before EN to hold after it, garbage between
proc bus_points {accesses field bit} {
    global setup hold high
    set points {0 0}
    foreach a $accesses {
        lassign $a t op word data
        switch $field {
            A  {set valid [expr {($word >> $bit) & 1}]}
            D  {set valid [expr {$op eq "W" ? (($data >> $bit) & 1) : (($bit + $word) % 2)}]}
            WE {set valid [expr {$op eq "W"}]}
        }
        lappend points [expr {$t - $setup}] [level $valid]
        lappend points [expr {$t + $high + $hold}] [level [expr {!$valid}]]
    }
    return $points
}

# ---- host with digital RDY sampling and a single wake read
# The kit flip-flop that sampled RDY cost time points at every CLK edge, and
# the host read the wake word two or three times while it waited.
proc host_once {} {
    puts ".subckt host_once clk enp rdy wake en vdd vss"
    puts ".model host_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)"
    puts ".model host_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)"
    puts ".model host_flop d_dff(clk_delay=300p set_delay=300p reset_delay=300p rise_delay=10p fall_delay=10p)"
    puts ".model host_not d_inverter(rise_delay=10p fall_delay=10p)"
    puts ".model host_and d_and(rise_delay=10p fall_delay=10p)"
    puts "ain     \[clk rdy en wake\] \[d_clk d_rdy d_en d_wake\] host_adc"
    puts "asample d_rdy d_clk null null d_ready null host_flop"
    puts "aenfall d_en d_en_fall host_not"
    puts "aclear  d_wake d_clear host_not"
    puts "aonce   d_wake d_en_fall null d_clear d_done d_open host_flop"
    puts "apass   \[d_ready d_open\] d_pass host_and"
    puts "aout    \[d_pass\] \[pass\] host_dac"
    puts "xgate   enp pass vss vss vdd vdd en sky130_fd_sc_hd__and2_1"
    puts ".ends host_once"
}

# ---- stand-in macro for the tests of the checks
# Q takes each read's data 5 ns after EN, the wake read's data 400 ns after
# the wake request, VMID sits 40 mV high during reads (60 mV in the peak
# phase) and 100 mV high during writes. VDDH feeds 33 kOhm (100 uA) and a
# 2 mA spike 0.5 ns wide every 50 ns (20 uA on average).
proc stand_in {} {
    global qs ds accesses flips peak reads_before_sleep t_slp_rise t_slp_fall wake_word wake_bit edge t_vddh_fall t_vddh_on sleep_mv pulls
    puts ".subckt host_once clk enp rdy wake en vdd vss"
    puts "ben en vss V=(v(enp) > 0.9 && v(rdy) > 0.9) ? 1.8 : 0"
    puts ".ends host_once"
    stand_in_buffer
    puts ".subckt macro vddh vdd vss clk rst_n slp rdy asleep en we a0 a1 a2 a3 [join $ds] [join $qs] tsae0 tsae1 tib0 tib1"
    foreach pull $pulls {
        lassign $pull bit ohms rail
        puts "rpull$bit a$bit $rail $ohms"
    }
    puts "rload vddh vss 33k"
    puts "ispike vddh vss PULSE(0 2m 3n 10p 10p 0.49n 50n)"
    puts "vstk vstk vss 3.3"
    set mid {0 1.65}
    foreach a $accesses {
        lassign $a t op word data phase
        set v [expr {$op eq "R" ? ($phase eq $peak ? 1.71 : 1.69) : 1.75}]
        lappend mid [expr {$t - 1}] $v [expr {$t + 30}] 1.65
    }
    lappend mid [expr {$t_slp_rise + 600}] [expr {1.65 + $sleep_mv / 1000.0}] [expr {$t_slp_fall + 30}] 1.65
    puts "vmid vmid vss [pwl [lsort -real -stride 2 -index 0 $mid]]"
    puts "vrdy rdy vss PWL(0 0 500n 0 [expr {500 + $edge}]n 1.8 ${t_slp_rise}n 1.8 [expr {$t_slp_rise + 20}]n 0 [expr {$t_slp_fall + 380}]n 0 [expr {$t_slp_fall + 381}]n 1.8)"
    puts "vasl asleep vss PWL(0 0 [expr {$t_slp_rise + 500}]n 0 [expr {$t_slp_rise + 501}]n 1.8 [expr {$t_slp_fall + 20}]n 1.8 [expr {$t_slp_fall + 21}]n 0)"
    set readno 0
    set q [lrepeat 16 {0 0}]
    foreach a $accesses {
        lassign $a t op word data
        if {$op ne "R"} continue
        for {set b 0} {$b < 16} {incr b} {
            set bit [expr {(($data >> $b) & 1) ^ ([lsearch -exact $flips "$readno:$b"] >= 0)}]
            set points [lindex $q $b]
            lappend points [expr {$t + 5}] [level $bit]
            lset q $b $points
        }
        incr readno
        if {$readno == $reads_before_sleep} {
            # after the last read before sleep: the wake word arrives 400 ns after the request
            set data [unique $wake_word]
            for {set b 0} {$b < 16} {incr b} {
                set points [lindex $q $b]
                lappend points [expr {$t_slp_fall + 400}] [level [expr {($data >> $b) & 1}]]
                lset q $b $points
            }
        }
    }
    for {set b 0} {$b < 16} {incr b} {
        puts "vq$b q$b vss [string map {\{vdd\} 1.8} [pwl [lindex $q $b]]]"
    }
    puts ".ends macro"
}

# ---- deck
puts "* pattern bench: write, read, sleep without VDDH, wake, read (generated by benches/pattern_gen.tcl)"
puts ""
if {!$fake} {
    puts ".include \$ROOT/spice/wires.spice"
    puts ".include \$ROOT/spice/macro.spice"
    puts ".include \$ROOT/spice/seq_rtl.spice"
    host_once
} else {
    puts ".param vdd=1.8 vddh=3.3"
    stand_in
}
puts ""
puts "* ---- supplies (VDDH removed during sleep)"
puts "vvdd  vdd  0 {vdd}"
puts "vvddh vddh 0 PWL(0 {vddh} ${t_vddh_fall}n {vddh} ${t_vddh_off}n 0 ${t_vddh_rise}n 0 ${t_vddh_on}n {vddh})"
puts ""
puts "* ---- clock, reset and sleep request through 1 kOhm"
puts "vclk  clk_s  0 PULSE(0 {vdd} 0 ${edge}n ${edge}n [expr {$cycle / 2 - $edge}]n ${cycle}n)"
puts "rclk  clk_s  clk 1k"
puts "vrst  rst_s  0 PWL(0 0 200n 0 [expr {200 + $edge}]n {vdd})"
puts "rrst  rst_s  rst_n 1k"
puts "vslp  slp_s  0 PWL(0 0 ${t_slp_rise}n 0 [expr {$t_slp_rise + $edge}]n {vdd} ${t_slp_fall}n {vdd} [expr {$t_slp_fall + $edge}]n 0)"
puts "rslp  slp_s  slp 1k"
puts ""
puts "* ---- host: EN pulses every cycle, passed only while the sampled RDY is high"
puts "* In the wake window only the first pulse that passes reaches the macro."
set starts {}
foreach a $accesses {lappend starts [lindex $a 0]}
# pulses while waiting for RDY after the wake request
for {set t [expr {ceil(($t_slp_fall + 1.0) / $cycle) * $cycle + $offset}]} {$t < $t_resume - $cycle} {set t [expr {$t + $cycle}]} {
    lappend starts $t
}
set en_points {0 0}
foreach t [lsort -real $starts] {
    lappend en_points $t "{vdd}" [expr {$t + $high}] 0
}
puts "venp  enp_s  0 [pwl $en_points]"
puts "renp  enp_s  enp 1k"
puts "vwake wake 0 PWL(0 0 ${t_slp_fall}n 0 [expr {$t_slp_fall + $edge}]n {vdd} [expr {$t_resume - 30}]n {vdd} [expr {$t_resume - 30 + $edge}]n 0)"
puts "xhost clk enp rdy wake en vdd 0 host_once"
puts ""
puts "* ---- address from kit buffers on the host's supply"
# the wake read: A held at the wake word from the sleep request on
set a_points {}
for {set b 0} {$b < 4} {incr b} {
    set wake_level [level [expr {($wake_word >> $b) & 1}]]
    set points [concat [bus_points $accesses A $b] [list $t_slp_rise $wake_level [expr {$t_resume - 30}] $wake_level]]
    lappend a_points [lsort -real -stride 2 -index 0 $points]
}
address_drivers $a_points [expr {$fake ? "buffer_stand_in" : "sky130_fd_sc_hd__buf_2"}]
puts ""
puts "* ---- data and write enable through 1 kOhm"
for {set b 0} {$b < 16} {incr b} {
    puts "vd$b  d${b}_s 0 [pwl [bus_points $accesses D $b]]"
    puts "rd$b  d${b}_s d$b 1k"
}
set we_points [bus_points $accesses WE 0]
lappend we_points $t_slp_rise 0
puts "vwe   we_s 0 [pwl [lsort -real -stride 2 -index 0 $we_points]]"
puts "rwe   we_s we 1k"
puts ""
puts "* ---- trims at their defaults (TSAE 01, TIB 01)"
trims
puts ""
puts "* ---- macro, Q loaded by a flip-flop input and 10 fF"
macro_instance
for {set b 0} {$b < 16} {incr b} {
    if {!$fake} {
        puts "xqload$b clk q$b 0 0 vdd vdd qload$b sky130_fd_sc_hd__dfxtp_1"
    }
    puts "cq$b q$b 0 10f"
}
puts ""

# ---- every cell starts with the inverse of its first write
# Cell index 0..7 is upper row r (word r + 8), 8..15 lower row r (word r).
proc start_value {slice index} {
    set word [expr {$index < 8 ? $index + 8 : $index - 8}]
    return [expr {(~[checker $word] >> $slice) & 1}]
}
if {!$fake} {
    start_state $t_init $edge start_value 0
}
puts "* ---- VDDH charge, integrated by the solver's own rule"
puts "* A trapezoidal average of i(vvddh) over the accepted points read 4 to 7 %"
puts "* low on the current spikes under Gear's method (notes/vddh_current_average.md)."
puts "bqdd  0 qvddh I=-i(vvddh)"
puts "cqdd  qvddh 0 1n"
puts ".ic v(qvddh)=0"
puts ""
puts "* ---- mid-rail deviation probe"
puts "bmid  middev 0 V=abs(v(xdut.vmid) - 0.5*v(xdut.vstk))"
puts "bmids midsign 0 V=v(xdut.vmid) - 0.5*v(xdut.vstk)"
puts ""
puts "* ---- address pin probe: distance from the host's source level over VDD"
puts "* The host's EN pulse lies inside the window where A must be valid."
set terms {}
for {set b 0} {$b < 4} {incr b} {lappend terms "abs(v(a$b) - v(a${b}_s))"}
puts "badr  adev 0 V=(v(enp_s) > {vdd/2}) * max(max([lindex $terms 0], [lindex $terms 1]), max([lindex $terms 2], [lindex $terms 3])) / {vdd}"
puts ""
puts ".save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)"
puts ".save v(vdd) v(rdy) v(asleep) v(slp) v(en) v(adev) v(middev) v(midsign) i(vvddh) v(xdut.vstk) v(xdut.vmid) v(qvddh)"
puts ""
puts "* ---- time step"
puts "* d_cosim makes ngspice cut trtol to 1. Twice the analog default saves 15 % of"
puts "* the iterations and moved the VDDH current by 0.1 % (notes/pattern_bench_cost.md)."
puts ".option xtrtol=14"
puts ""
puts ".control"
puts "set num_threads=1"
puts "* No transient operating point: a failed one leaves the start state"
puts "* undefined, so the run fails instead. Direct Newton on the whole macro"
puts "* does not converge, and gmin stepping does."
puts "optran 0 1 1 0 0 0"
puts "tran 0.05n ${t_end}n 0 5n"
puts "meas tran vdd_at find v(vdd) at=1n"
puts "let half = 0.5 * vdd_at"
puts ""
puts "* ---- read checks: every bit of every read, sampled before EN falls"
puts "let errors = 0"
puts "let checked = 0"
set readno 0
set phases {}
foreach a $accesses {
    lassign $a t op word data phase
    if {$op ne "R"} continue
    set ts [expr {$t + $sample}]
    for {set b 0} {$b < 16} {incr b} {
        set expect [expr {($data >> $b) & 1}]
        puts "meas tran s_${readno}_$b find v(q$b) at=${ts}n"
        puts "let errors = errors + abs((s_${readno}_$b gt half) - $expect)"
        puts "let checked = checked + (s_${readno}_$b gt -1)"
    }
    dict lappend phases $phase $t
    incr readno
}
puts ""
puts "* ---- worst address pin distance from its driven level while EN is high"
puts "meas tran a_level max v(adev)"
puts "let a_measured = a_level gt -1"
puts "let a_level_pct = 100 * a_level"
puts ""
puts "* ---- the sleep really removed VDDH only after ASLEEP, and wake needed RDY"
puts "meas tran asleep_at find v(asleep) at=[expr {$t_vddh_fall - 1}]n"
puts "let errors = errors + 16 * (asleep_at lt half)"
puts "meas tran rdy_asleep find v(rdy) at=[expr {$t_vddh_off}]n"
puts "let errors = errors + 16 * (rdy_asleep gt half)"
puts ""
puts "* ---- wake: request to the first read's data, bit $wake_bit"
puts "meas tran t_q when v(q$wake_bit)=half $wake_dir=1 from=${t_slp_fall}n"
puts "let t_wake_ns = t_q * 1e9 - [expr {$t_slp_fall + $edge / 2}]"
puts ""
puts "* ---- VDDH current over the alternating reads, mid-rail excursion over reads"
set alt [dict get $phases read_alternate]
set alt_from [lindex $alt 0]
set alt_to [expr {[lindex $alt end] + $cycle}]
puts "meas tran q_alt_from find v(qvddh) at=${alt_from}n"
puts "meas tran q_alt_to find v(qvddh) at=${alt_to}n"
puts "let i_vddh_ua = 1e6 * (q_alt_to - q_alt_from) / [expr {$alt_to - $alt_from}]"
set names {}
foreach phase {read_alternate read_lower_after_upper_writes read_upper_after_lower_writes read_lower_burst read_after_wake} {
    set times [dict get $phases $phase]
    puts "meas tran mid_$phase max v(middev) from=[lindex $times 0]n to=[expr {[lindex $times end] + $high + 15}]n"
    lappend names "\$&mid_$phase"
}
puts "compose mids values [join $names]"
puts ""
puts "* ---- VMID while asleep, from ASLEEP to the wake request, worst with its sign"
puts "meas tran t_asleep when v(asleep)=half rise=1 from=${t_slp_rise}n"
puts "meas tran sleep_high max v(midsign) from=\$&t_asleep to=${t_slp_fall}n"
puts "meas tran sleep_low min v(midsign) from=\$&t_asleep to=${t_slp_fall}n"
puts "if abs(sleep_high) ge abs(sleep_low)"
puts "  let mid_sleep_mv = 1000 * sleep_high"
puts "else"
puts "  let mid_sleep_mv = 1000 * sleep_low"
puts "end"
puts "let mid_read_mv = 1000 * vecmax(mids)"
puts ""
puts "* ---- words read back"
set readno 0
foreach a $accesses {
    lassign $a t op word data phase
    if {$op ne "R"} continue
    set terms {}
    for {set b 0} {$b < 16} {incr b} {
        lappend terms "(s_${readno}_$b gt half) * [expr {1 << $b}]"
    }
    puts "let word_$readno = [join $terms { + }]"
    puts "echo \"read $readno, $phase, word $word: \$&word_$readno, written $data\""
    incr readno
}
puts ""
puts "if checked = [expr {$readno * 16}]"
puts "  echo \"errors = \$&errors\""
puts "else"
puts "  echo \"read checks incomplete: \$&checked of [expr {$readno * 16}]\""
puts "end"
puts "echo \"t_wake_ns = \$&t_wake_ns\""
puts "echo \"i_vddh_ua = \$&i_vddh_ua\""
puts "echo \"mid_read_mv = \$&mid_read_mv\""
puts "echo \"mid_sleep_mv = \$&mid_sleep_mv\""
puts "if a_measured"
puts "  echo \"a_level_pct = \$&a_level_pct\""
puts "else"
puts "  echo \"address level not measured\""
puts "end"
puts ".endc"
puts ".end"
