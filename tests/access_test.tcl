#!/usr/bin/env tclsh
# ============================================================================
# access_test.tcl  checks of the access bench's measurements
# ============================================================================
# A stand-in drives the probed nodes with known word-line and Q edges and a
# known charge into VMID, and the bench's own measurement file reads them.

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/access
file mkdir $work

# Reads at 150..850 ns, and Q settles DELAY ns after the word line of each
# read. Block k of the VMID sense sources takes (k + 1) x 0.1 pC during the
# upper read at 250 ns and -(k + 1) x 0.05 pC during the lower read at 550 ns
# (each pulse is 10.1 ns long, so 1 % more), and (k + 1) x 0.2 pC in the
# upper write at 300 ns and -(k + 1) x 0.1 pC in the lower write at 600 ns.
# At each strobe the bit lines split by the given volts toward the value
# read (upper reads at 250 and 350 ns, lower at 550 and 650 ns). Block k of the VSTK sense
# sources draws k x 10 uA for 10.1 ns in the upper read and k x 5 uA in the
# lower one. The data bus shifter draws 0.202 pC on its rise and 0.101 pC on
# its fall in each read and puts 0.101 pC into VMID, the address shifter
# draws 0.101 pC on each edge and takes 0.101 pC out of VMID.
set blocks {col cell pre sa wd row lsae lpre lwle lden ldat}
set stack_blocks {col cell pre sa row lsae lpre lwle lden ldat}

proc stand_in {name delays values {drop {}} {bypass 0} {stack_bypass 0} {splits {0.6 0.9 0.3 0.5}}} {
    global root work blocks stack_blocks
    set deck $work/$name.sp
    set handle [open $deck w]
    puts $handle "* access measurement stand-in"
    puts $handle "vvdd vdd 0 1.8"
    puts $handle "vstk vstk 0 3.3"
    puts $handle "vmid vmid 0 1.65"
    set k 0
    foreach block $blocks {
        incr k
        if {$block in $drop} continue
        puts $handle "vq$block vmid_$block vmid 0"
        puts $handle "iu$block 0 vmid_$block PULSE(0 [expr {10 * $k}]u 260n 0.1n 0.1n 10n 1)"
        puts $handle "il$block 0 vmid_$block PULSE(0 [expr {-5 * $k}]u 560n 0.1n 0.1n 10n 1)"
        puts $handle "iwu$block 0 vmid_$block PULSE(0 [expr {20 * $k}]u 310n 0.1n 0.1n 10n 1)"
        puts $handle "iwl$block 0 vmid_$block PULSE(0 [expr {-10 * $k}]u 610n 0.1n 0.1n 10n 1)"
    }
    set k 0
    foreach block $stack_blocks {
        incr k
        if {"stk_$block" in $drop} continue
        puts $handle "vs$block vstk vstk_$block 0"
        puts $handle "isu$block vstk_$block 0 PULSE(0 [expr {10 * $k}]u 262n 0.1n 0.1n 10n 1)"
        puts $handle "isl$block vstk_$block 0 PULSE(0 [expr {5 * $k}]u 562n 0.1n 0.1n 10n 1)"
    }
    if {"stk_bus" ni $drop} {
        puts $handle "vstkbd vstk_bd 0 3.3"
        puts $handle "vstkba vstk_ba 0 3.3"
    }
    puts $handle "vmidbd vmid_bd 0 1.65"
    puts $handle "vmidba vmid_ba 0 1.65"
    foreach start {250 550} {
        puts $handle "ibdr$start vstk_bd 0 PULSE(0 20u ${start}n 0.1n 0.1n 10n 1)"
        puts $handle "ibdf$start vstk_bd 0 PULSE(0 10u [expr {$start + 30}]n 0.1n 0.1n 10n 1)"
        puts $handle "ibar$start vstk_ba 0 PULSE(0 10u [expr {$start + 1}]n 0.1n 0.1n 10n 1)"
        puts $handle "ibaf$start vstk_ba 0 PULSE(0 10u [expr {$start + 31}]n 0.1n 0.1n 10n 1)"
        puts $handle "imbd$start 0 vmid_bd PULSE(0 10u [expr {$start + 2}]n 0.1n 0.1n 10n 1)"
        puts $handle "imba$start vmid_ba 0 PULSE(0 10u [expr {$start + 3}]n 0.1n 0.1n 10n 1)"
    }
    # current from VSTK outside both windows, which must not count
    if {"stk_cell" ni $drop} {
        puts $handle "islate vstk_cell 0 PULSE(0 100u 298n 0.1n 0.1n 1n 1)"
    }
    if {"stk_bus" ni $drop} {
        puts $handle "ibearly vstk_bd 0 PULSE(0 100u 245n 0.1n 0.1n 1n 1)"
    }
    if {$stack_bypass} {
        puts $handle "isbypass vstk 0 PULSE(0 ${stack_bypass}u 270n 0.1n 0.1n 10n 1)"
    }
    # charge outside both read cycles, which must not count
    puts $handle "iwrite 0 vmid_col PULSE(0 100u 205n 0.1n 0.1n 10n 1)"
    puts $handle "ilate 0 vmid_cell PULSE(0 100u 298n 0.1n 0.1n 1n 1)"
    puts $handle "iearly 0 vmid_sa PULSE(0 100u 547n 0.1n 0.1n 1n 1)"
    # charge just outside both write cycles, which must not count
    puts $handle "iwlate 0 vmid_row PULSE(0 100u 350n 0.1n 0.1n 1n 1)"
    puts $handle "iwnext 0 vmid_pre PULSE(0 100u 650n 0.1n 0.1n 1n 1)"
    # charge straight into VMID, past every sense source
    if {$bypass} {
        puts $handle "ibypass 0 vmid PULSE(0 ${bypass}u 270n 0.1n 0.1n 10n 1)"
    }
    set wlu "PWL(0 1.65"
    set wll "PWL(0 0"
    set q "PWL(0 0"
    set sae0u "PWL(0 1.65"
    set sae1 "PWL(0 0"
    foreach line {bl0 blb0 bl1 blb1} {set $line "PWL(0 [expr {$line in {bl0 blb0} ? 3.3 : 1.65}]"}
    set level 0
    foreach read {150 250 350 450 550 650 750 850} delay $delays value $values {
        set rise [expr {$read + 1}]
        if {$read < 400 || $read > 800} {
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
    # strobes cross half way 2.1 ns after each read starts, bit lines held 1.6..3 ns
    foreach read {250 350 550 650} split $splits expected {0 1 0 1} {
        if {$read < 400} {
            lassign {sae0u 1.65 3.3 bl0 blb0 3.3} strobe low high true complement precharge
        } else {
            lassign {sae1 0 1.8 bl1 blb1 1.65} strobe low high true complement precharge
        }
        append $strobe " [expr {$read + 2}]n $low [expr {$read + 2.2}]n $high [expr {$read + 4}]n $high [expr {$read + 4.2}]n $low"
        set falling [expr {$expected ? $complement : $true}]
        set split_level [expr {$precharge - $split}]
        append $falling " [expr {$read + 1.5}]n $precharge [expr {$read + 1.6}]n $split_level [expr {$read + 3}]n $split_level [expr {$read + 3.1}]n $precharge"
    }
    foreach node {wlu wll q sae0u sae1 bl0 blb0 bl1 blb1} {
        if {$node in $drop} continue
        puts $handle "v$node $node 0 [set $node])"
    }
    puts $handle ".control"
    puts $handle "tran 0.01n 900n 0 0.05n"
    puts $handle ".endc"
    puts $handle ".include $root/benches/access_meas.spice"
    puts $handle ".end"
    close $handle
    return $deck
}

proc figures {deck} {
    return [deck_figures $deck {errors|t_access_ns|q_read\w*_pc|q_write\w*_pc|split_sae_\w+_mv|i_stk\w*_ua|i_mid_net_ua}]
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

set good {1 0 1 1 0 1 1 0}

# ---- known answers: 3 ns everywhere, the slowest read wins in either order
set even [figures [stand_in even {3 3 3 3 3 3 3 3} $good]]
expect access_clean_errors $even errors      0    0
expect access_time_3ns     $even t_access_ns 2.95 3.05
set upper [figures [stand_in upper {3 5 3 3 3 3 3 3} $good]]
expect access_worst_upper  $upper t_access_ns 4.95 5.05
set lower [figures [stand_in lower {3 3 3 3 3 5 3 3} $good]]
expect access_worst_lower  $lower t_access_ns 4.95 5.05

# ---- a Q edge ahead of its word line is kept apart from the slowest read
set early [figures [stand_in early {3 5 -0.5 3 3 3 3 3} $good]]
expect access_early_q_kept_apart $early t_access_ns 4.98 5.02

# ---- a wrong read of each value is counted
set wrong [figures [stand_in wrong {3 3 3 3 3 3 3 3} {1 1 0 1 0 1 1 0}]]
expect access_wrong_reads $wrong errors 2 2

# ---- charge per block and window, signs kept apart
expect access_charge_upper_total  $even q_read_pc              6.62  6.71
expect access_charge_upper_first  $even q_read_column_pc       0.100 0.102
expect access_charge_upper_sense  $even q_read_sense_pc        0.400 0.408
expect access_charge_upper_last   $even q_read_lsu_data_pc     1.10  1.12
expect access_charge_upper_rest   $even q_read_rest_pc         -0.01 0.01
expect access_charge_lower_total  $even q_read_lo_pc           -3.37 -3.30
expect access_charge_lower_sense  $even q_read_lo_sense_pc     -0.206 -0.198
expect access_charge_lower_rows   $even q_read_lo_rows_pc      -0.307 -0.299
expect access_charge_lower_rest   $even q_read_lo_rest_pc      -0.01 0.01

# ---- charge per write, windows and signs kept apart
# The upper write also takes the 0.11 pC pulse that ends the upper read's window.
expect access_write_upper_total   $even q_write_pc              13.37 13.51
expect access_write_upper_first   $even q_write_column_pc       0.200 0.204
expect access_write_upper_cells   $even q_write_cells_pc        0.509 0.519
expect access_write_upper_last    $even q_write_lsu_data_pc     2.20  2.24
expect access_write_upper_rest    $even q_write_rest_pc         -0.01 0.01
expect access_write_lower_total   $even q_write_lo_pc           -6.70 -6.63
expect access_write_lower_sense   $even q_write_lo_sense_pc     -0.408 -0.400
expect access_write_lower_rows    $even q_write_lo_rows_pc      -0.612 -0.600
expect access_write_lower_rest    $even q_write_lo_rest_pc      -0.01 0.01

# ---- a write that reaches its partner word is counted, either way round
set partner_lower [figures [stand_in partner_lower {3 3 3 3 3 3 3 3} {1 0 1 1 0 1 0 0}]]
expect access_partner_lower_overwritten $partner_lower errors 1 1
set partner_upper [figures [stand_in partner_upper {3 3 3 3 3 3 3 3} {1 0 1 1 0 1 1 1}]]
expect access_partner_upper_overwritten $partner_upper errors 1 1

# ---- split at the strobe: the smaller of each window's two reads, in both
# orders, and a split away from the value read is negative
expect access_split_upper_first   $even split_sae_hi_mv 599 601
expect access_split_lower_first   $even split_sae_lo_mv 299 301
set split_reversed [figures [stand_in split_reversed {3 3 3 3 3 3 3 3} $good {} 0 0 {0.9 0.6 0.5 0.3}]]
expect access_split_upper_second  $split_reversed split_sae_hi_mv 599 601
expect access_split_lower_second  $split_reversed split_sae_lo_mv 299 301
set split_wrong [figures [stand_in split_wrong {3 3 3 3 3 3 3 3} $good {} 0 0 {0.6 -0.2 0.3 0.5}]]
expect access_split_wrong_way     $split_wrong split_sae_hi_mv -201 -199

# ---- a strobe or bit line that is missing leaves no split
set no_strobe [figures [stand_in no_strobe {3 3 3 3 3 3 3 3} $good sae1]]
expect_void access_split_no_strobe $no_strobe {split_sae_hi_mv split_sae_lo_mv}
expect access_split_no_strobe_charge $no_strobe q_write_pc 13.37 13.51
set no_line [figures [stand_in no_line {3 3 3 3 3 3 3 3} $good blb0]]
expect_void access_split_no_line $no_line {split_sae_hi_mv split_sae_lo_mv}

# ---- a run that stops before the last read leaves no error count, and a
# block without its sense source leaves no write charges
set short_deck [stand_in short {3 3 3 3 3 3 3 3} $good]
edit_deck $short_deck {tran 0.01n 900n} {tran 0.01n 800n}
set short [figures $short_deck]
expect_void access_short_run_errors $short {errors}
expect access_short_run_time $short t_access_ns 2.95 3.05
set write_unsensed [figures [stand_in write_unsensed {3 3 3 3 3 3 3 3} $good wd]]
expect_void access_write_unsensed $write_unsensed {q_write_pc q_write_write_pc q_write_lo_pc}
# ---- charge that bypasses the sense sources shows up as the rest
set bypass [figures [stand_in bypass {3 3 3 3 3 3 3 3} $good {} 30]]
expect access_charge_bypass_total $bypass q_read_pc      6.92 7.01
expect access_charge_bypass_rest  $bypass q_read_rest_pc 0.29 0.31

# ---- a block without its sense source leaves no charge figures
set unsensed [figures [stand_in unsensed {3 3 3 3 3 3 3 3} $good sa]]
foreach name {q_read_pc q_read_sense_pc q_read_lo_pc} {
    if {[dict exists $unsensed $name]} {
        puts "FAIL access_charge_unsensed_$name ($name = [dict get $unsensed $name])"
    } else {
        puts "PASS access_charge_unsensed_$name"
    }
}

# ---- a missing word line leaves no access time
set missing [figures [stand_in missing {3 3 3 3 3 3 3 3} $good wll]]
if {[dict exists $missing t_access_ns] && [string is double -strict [dict get $missing t_access_ns]]} {
    puts "FAIL access_missing_wl_fails (t_access_ns = [dict get $missing t_access_ns])"
} else {
    puts "PASS access_missing_wl_fails"
}

# ---- VSTK current by block, scaled to the macro
# Block k averages 1.515 k uA over the pair. The load columns' blocks count
# 16/15, the data shifter 16 times plus 24 bus edges a cycle at 0.1515 pC,
# the address shifter 5.125 bus edges a cycle at 0.101 pC.
expect access_stack_column     $even i_stk_column_ua       1.508  1.522
expect access_stack_cells      $even i_stk_cells_ua        3.216  3.248
expect access_stack_sense      $even i_stk_sense_ua        6.432  6.496
expect access_stack_rows       $even i_stk_rows_ua         7.537  7.613
expect access_stack_lsu_den    $even i_stk_lsu_den_ua      13.57  13.70
expect access_stack_lsu_data   $even i_stk_lsu_data_ua     313.5  316.7
expect access_stack_lsu_addr   $even i_stk_lsu_address_ua  10.30  10.41
expect access_stack_pair       $even i_stk_read_pair_ua    391.1  395.0
expect access_stack_rest       $even i_stk_rest_ua         -0.01  0.01

# ---- net into VMID: 116.66 uA from the bench's blocks with 15 more data
# shifters, 19.06 uA from the bus edges
expect access_mid_net          $even i_mid_net_ua          135.0  136.4

# ---- current from VSTK that bypasses the sense sources shows up as the rest
set stack_bypass [figures [stand_in stack_bypass {3 3 3 3 3 3 3 3} $good {} 0 30]]
expect access_stack_bypass_rest $stack_bypass i_stk_rest_ua 3.00 3.06
expect access_stack_bypass_pair $stack_bypass i_stk_read_pair_ua 391.1 395.0

# ---- a block or bus shifter without its source leaves no VSTK figures,
# and the charge figures still print
set stack_unsensed [figures [stand_in stack_unsensed {3 3 3 3 3 3 3 3} $good stk_sa]]
expect_void access_stack_unsensed_void $stack_unsensed {i_stk_sense_ua i_stk_read_pair_ua i_mid_net_ua}
expect access_stack_unsensed_charge $stack_unsensed q_read_pc 6.62 6.71
set stack_nobus [figures [stand_in stack_nobus {3 3 3 3 3 3 3 3} $good stk_bus]]
expect_void access_stack_nobus_void $stack_nobus {i_stk_lsu_data_ua i_stk_lsu_address_ua i_stk_read_pair_ua}
