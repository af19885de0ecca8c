#!/usr/bin/env tclsh
# ============================================================================
# sleep_op.tcl  settled sleep state of the macro from an operating point
# ============================================================================
# tclsh benches/sleep_op.tcl RUN_DIR         op of a finished sleep run's folder
# tclsh benches/sleep_op.tcl -deck RUN_DIR   writes RUN_DIR/op.sp and stops
# RUN_DIR is a folder that signoff sim wrote for the sleep bench, holding
# run.sp, run.log and the sleep_state.ic that the deck writes at its end.

# ---- rails that get a sense source in every block's supply pins
set sensed_rails {vstk vmid vdd}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---- run.sp: the netlist up to the deck's sources, and the closing parameters
# signoff writes the corner's header and the deck's includes inline, drops the
# comments, and puts its own parameter lines after the control section. The
# sleep deck's own part begins with the VDD source.
proc split_run {text} {
    set netlist {}
    set trailer {}
    set part netlist
    foreach line [split $text \n] {
        if {$part eq "netlist" && [regexp -nocase {^vvdd\s} $line]} {
            set part deck
        } elseif {$part eq "deck" && [string tolower [string trim $line]] eq ".endc"} {
            set part trailer
        } elseif {$part eq "netlist"} {
            lappend netlist $line
        } elseif {$part eq "trailer" && [string tolower [string trim $line]] ne ".end"} {
            lappend trailer $line
        }
    }
    if {$part ne "trailer"} {
        error "run.sp has no vvdd line or no .endc"
    }
    return [list [join $netlist \n] [join $trailer \n]]
}

# ---- join continuation lines
proc join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# ---- block group of an instance, from its subcircuit or model name
proc block_group {model} {
    set model [string tolower $model]
    if {[string match sky130_fd_sc_hd__* $model]} {
        return [string range $model 17 end]
    }
    if {[string match sky130_fd_pr__* $model]} {
        return caps
    }
    return $model
}

# ---- sense sources in the supply pins of every block of slice and macro
# Each instance's pins on a sensed rail move to RAIL_GROUP, fed from the rail
# through a 0 V source vs_GROUP_RAIL, so the source's current is what the
# group draws from that rail. The slices themselves are left whole, because
# their blocks are sensed inside them.
proc sense_rails {netlist} {
    global sensed_rails
    set out {}
    set scope {}
    set sources {}
    foreach line [join_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set scope [string tolower [lindex $words 1]]
            set sources {}
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            if {$scope in {slice macro}} {
                foreach source $sources {
                    lassign $source group rail
                    lappend out "vs_${group}_$rail $rail ${rail}_$group 0"
                }
            }
            set scope {}
            lappend out $line
            continue
        }
        if {$scope ni {slice macro} || ![string match x* $first]} {
            lappend out $line
            continue
        }
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {incr last -1}
        set model [lindex $words $last]
        if {[string tolower $model] eq "slice"} {
            lappend out $line
            continue
        }
        set group [block_group $model]
        for {set i 1} {$i < $last} {incr i} {
            set rail [string tolower [lindex $words $i]]
            if {$rail in $sensed_rails} {
                lset words $i ${rail}_$group
                if {[list $group $rail] ni $sources} {lappend sources [list $group $rail]}
            }
        }
        lappend out [join $words]
    }
    return [join $out \n]
}

# ---- groups and rails of the sense sources, as {scope group rail}
proc sense_sources {netlist} {
    set found {}
    set scope {}
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {set scope [string tolower [lindex $words 1]]}
        if {[regexp {^vs_(.+)_(vstk|vmid|vdd)$} $first -> group rail]} {
            lappend found [list $scope $group $rail]
        }
    }
    return $found
}

# ---- node voltages written by wrnodev at the end of the sleep transient
proc read_state {path} {
    set state {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.ic v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            if {![string is double -strict $value]} {
                error "[file tail $path]: '$value' for $node is not a number"
            }
            dict set state [string tolower $node] $value
        }
    }
    if {![dict size $state]} {
        error "[file tail $path] holds no node voltages"
    }
    return $state
}

# ---- the slave latch node of each sequencer flip-flop and the net of its Q
# Q follows the latch node in all three flip-flop types. wrnodev leaves out
# the kit cells' inner nodes, whose names end in #, so the state of a latch is
# read from its Q, named as the bench sees it: a port of seq by the macro's
# net on it, and a port of the macro by the bench's net of the same name.
proc flop_latches {netlist} {
    set latches {}
    set scope {}
    set seq_ports {}
    set seq_nets {}
    set macro_ports {}
    foreach line [join_lines $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set scope [lindex $words 1]
            if {$scope eq "seq"} {set seq_ports [lrange $words 2 end]}
            if {$scope eq "macro"} {set macro_ports [lrange $words 2 end]}
            continue
        }
        if {$scope eq "macro" && [lindex $words end] eq "seq"} {
            set seq_nets [lrange $words 1 end-1]
        }
        if {$scope ne "seq"} continue
        foreach {pattern node} {*dfrtp_* a_1108_47# *dfstp_* a_1032_413# *dfxtp_* a_891_413#} {
            if {[string match $pattern [lindex $words end]]} {
                lappend latches [list xdut.xseq.$first.$node [lindex $words end-1]]
            }
        }
    }
    set named {}
    foreach latch $latches {
        lassign $latch node q
        set index [lsearch -exact $seq_ports $q]
        if {$index < 0} {
            set q xdut.xseq.$q
        } else {
            set q [lindex $seq_nets $index]
            if {$q ni $macro_ports} {set q xdut.$q}
        }
        lappend named [list $node $q]
    }
    return $named
}

proc state_value {state node} {
    if {![dict exists $state $node]} {
        error "the sleep state holds no voltage for $node"
    }
    return [dict get $state $node]
}

# ---- slices instanced in the macro
proc slices {netlist} {
    set found {}
    set inside 0
    foreach line [join_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {set inside [expr {[string tolower [lindex $words 1]] eq "macro"}]}
        if {$inside && [string match x* $first] && [string tolower [lindex $words end]] eq "slice"} {
            lappend found $first
        }
    }
    return $found
}

# ---- ties that define every bistable node of the sleep state
# Each tie is 1 kOhm from a node to the rail it sits at in the sleep state,
# taken from the end of the transient. A node that holds its state carries
# almost nothing in its tie, and the rail is the block's own sensed rail, so
# the block shares do not move. Cells: the upper cell's high node to VSTK and
# the lower cell's low node to VSS. Sense-amplifier output latches and the
# sequencer's slave latches go to VDD or VSS.
proc sleep_ties {netlist state} {
    set vdd [state_value $state vdd]
    set ties {}
    foreach slice [slices $netlist] {
        set column xdut.$slice.xcol
        for {set row 0} {$row < 8} {incr row} {
            set q  [state_value $state $column.xupper${row}_q]
            set qb [state_value $state $column.xupper${row}_qb]
            lappend ties [list $column.xupper${row}_[expr {$q > $qb ? "q" : "qb"}] xdut.$slice.vstk_column]
            set q  [state_value $state $column.xlower${row}_q]
            set qb [state_value $state $column.xlower${row}_qb]
            lappend ties [list $column.xlower${row}_[expr {$q < $qb ? "q" : "qb"}] 0]
        }
        foreach output {q0 q1} {
            set node xdut.$slice.$output
            lappend ties [list $node [expr {[state_value $state $node] > $vdd / 2 ? "xdut.$slice.vdd_column" : "0"}]]
        }
    }
    foreach latch [flop_latches $netlist] {
        lassign $latch node q
        lappend ties [list $node [expr {[state_value $state $q] > $vdd / 2 ? "xdut.vdd_seq" : "0"}]]
    }
    return $ties
}

# ---- nodes of the holder, nbias, midref and rail switch, and the nets on their pins
proc analog_nodes {netlist state} {
    set prefixes {}
    set nets {}
    set scope {}
    foreach line [join_lines $netlist] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set scope [lindex $words 1]
            if {$scope eq "macro"} {set ports [lrange $words 2 end]}
            continue
        }
        if {$scope eq "macro" && [lindex $words end] in {holder nbias midref railsw}} {
            lappend prefixes xdut.[lindex $words 0].
            foreach net [lrange $words 1 end-1] {
                if {$net ni $ports && $net ni {vstk vmid}} {lappend nets xdut.$net}
            }
        }
    }
    set nodes {}
    foreach node [dict keys $state] {
        if {$node in $nets} {
            lappend nodes $node
            continue
        }
        foreach prefix $prefixes {
            if {[string first $prefix $node] == 0} {
                lappend nodes $node
                break
            }
        }
    }
    return $nodes
}

# ---- operating point deck of the sleep state
proc op_deck {netlist trailer state} {
    set sensed [sense_rails $netlist]
    set lines [list $sensed ""]
    lappend lines "* ---- sleep state: VDDH removed, CLK stopped low, SLP high"
    lappend lines "vvdd  vdd  0 {vdd}"
    lappend lines "vvddh vddh 0 0"
    lappend lines "rclk  clk   0   1k"
    lappend lines "rrst  rst_n vdd 1k"
    lappend lines "rslp  slp   vdd 1k"
    set bus {en we a0 a1 a2 a3}
    for {set b 0} {$b < 16} {incr b} {lappend bus d$b}
    foreach name $bus {lappend lines "r$name $name 0 1k"}
    lappend lines "rtsae0 tsae0 vdd 1k" "rtsae1 tsae1 0 1k" "rtib0 tib0 vdd 1k" "rtib1 tib1 0 1k"
    set qs {}
    set ds {}
    for {set b 0} {$b < 16} {incr b} {lappend qs q$b; lappend ds d$b}
    lappend lines "xdut vddh vdd 0 clk rst_n slp rdy asleep en we a0 a1 a2 a3 [join $ds] [join $qs] tsae0 tsae1 tib0 tib1 macro"
    lappend lines ""
    lappend lines "* ---- ties of the bistable nodes"
    set count 0
    set ties [sleep_ties $netlist $state]
    foreach tie $ties {
        lassign $tie node rail
        lappend lines "rtie$count $node $rail 1k"
        incr count
    }
    lappend lines ""
    # Nodesets go on the slow analog nodes only, because with one on every
    # node each Newton iteration took about 2 s. KLU stops on a nodeset at a
    # node that only voltage sources touch, which the sensed rails now are, so
    # the macro's blocks get the rail's value on their own nets instead.
    lappend lines "* ---- start the analog blocks from the end of the transient"
    set rails {vdd vdd vstk xdut.vstk vmid xdut.vmid}
    foreach node [analog_nodes $netlist $state] {
        lappend lines ".nodeset v($node)=[dict get $state $node]"
    }
    foreach source [sense_sources $sensed] {
        lassign $source scope group rail
        if {$scope eq "macro"} {
            lappend lines ".nodeset v(xdut.${rail}_$group)=[state_value $state [dict get $rails $rail]]"
        }
    }
    # Newton alone, with room: the stepping fallbacks did not converge in the
    # sleep state at 27 C, and Newton took 224 iterations there.
    lappend lines ".option gmin=1e-15 itl1=1000 gminsteps=0 srcsteps=0"
    lappend lines "" ".control" "op" "rusage totiter"
    set prints "v(xdut.vmid) v(xdut.vstk) i(vvdd) i(vvddh)"
    foreach source [sense_sources $sensed] {
        lassign $source scope group rail
        if {$scope eq "macro"} {
            append prints " i(v.xdut.vs_${group}_$rail)"
        } else {
            foreach slice [slices $netlist] {
                append prints " i(v.xdut.$slice.vs_${group}_$rail)"
            }
        }
    }
    set rails {}
    foreach tie $ties {
        lassign $tie node rail
        append prints " v($node)"
        if {$rail ne "0" && $rail ni $rails} {lappend rails $rail}
    }
    foreach rail $rails {append prints " v($rail)"}
    foreach name $prints {lappend lines "print $name"}
    lappend lines ".endc" $trailer ".end"
    return [join $lines \n]
}

# ---- name = value lines of an ngspice log, names as the sources' own
# "i(vvdd) = x" and "vvdd#branch = x" both give vvdd.
proc printed_values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+=\s+(\S+)\s*$} [string trim $line] -> name value]} {
            set name [string tolower $name]
            regexp {^i\((.+)\)$} $name -> name
            regexp {^(.+)#branch$} $name -> name
            dict set values $name $value
        }
    }
    return $values
}

proc dict_add {name key value} {
    upvar $name table
    if {[dict exists $table $key]} {
        dict set table $key [expr {[dict get $table $key] + $value}]
    } else {
        dict set table $key [expr {double($value)}]
    }
}

proc number {values name} {
    if {![dict exists $values $name]} {
        error "no value for $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "'$value' for $name is not a number"
    }
    return $value
}

# ---- settled figures from the operating point
# SOURCES lists {scope group rail}; a slice-scope source is summed over SLICES.
# A block's share is what it draws from VDD and VSTK (VSTK is fed from VDD
# through the rail switch, whose own VSTK pin counts negative), and its
# current into VMID is what leaves it through its VMID pins.
proc settled_figures {printed ties sources slices} {
    set figures {}
    set vmid [number $printed v(xdut.vmid)]
    set vstk [number $printed v(xdut.vstk)]
    set total [expr {-[number $printed vvdd]}]
    dict set figures mid_settled_mv [expr {1000 * ($vmid - $vstk / 2)}]
    dict set figures i_vdd_settled_ua [expr {1e6 * $total}]
    dict set figures i_vddh_settled_na [expr {-1e9 * [number $printed vvddh]}]

    # ties that carry current mean a state the circuit does not hold
    set worst 0.0
    set worst_node {}
    foreach tie $ties {
        lassign $tie node rail
        set across [expr {abs([number $printed v($node)] - ($rail eq "0" ? 0 : [number $printed v($rail)]))}]
        if {$across > $worst} {
            set worst $across
            set worst_node $node
        }
    }
    if {$worst > 1e-3} {
        error "the operating point holds $worst_node only by its tie ([format %.3g [expr {1000 * $worst}]] mV across 1 kOhm)"
    }
    dict set figures tie_max_uv [expr {1e6 * $worst}]

    # shares by block
    set draw {}
    set into_mid {}
    foreach source $sources {
        lassign $source scope group rail
        set names [expr {$scope eq "macro" ? [list v.xdut.vs_${group}_$rail] : {}}]
        if {$scope ne "macro"} {
            foreach slice $slices {lappend names v.xdut.$slice.vs_${group}_$rail}
        }
        foreach name $names {
            set current [number $printed $name]
            if {$rail eq "vmid"} {
                dict_add into_mid $group [expr {-$current}]
            } else {
                dict_add draw $group $current
            }
        }
    }
    set sum 0.0
    foreach group [lsort [dict keys $draw]] {
        set current [dict get $draw $group]
        dict set figures i_${group}_na [expr {1e9 * $current}]
        set sum [expr {$sum + $current}]
    }
    if {abs($sum - $total) > 1e-3 * abs($total) + 1e-11} {
        error "the block shares add up to [format %.4g [expr {1e9 * $sum}]] nA against [format %.4g [expr {1e9 * $total}]] nA from VDD"
    }
    set periphery 0.0
    foreach group [lsort [dict keys $into_mid]] {
        set current [dict get $into_mid $group]
        dict set figures i_mid_${group}_pa [expr {1e12 * $current}]
        if {$group ni {column holder caps}} {
            set periphery [expr {$periphery + $current}]
        }
    }
    dict set figures i_mid_periphery_pa [expr {1e12 * $periphery}]
    return $figures
}

# ---- the sleep rows' figures with the operating point as the settled state
# The offset is the larger of the transient's worst from ASLEEP on and the
# settled offset, whatever their signs, and the current is the settled
# current plus the clock's share.
proc sleep_figures {entry settled} {
    set entry_mv   [number $entry mid_offset_mv]
    set settled_mv [number $settled mid_settled_mv]
    set offset [expr {abs($entry_mv) >= abs($settled_mv) ? $entry_mv : $settled_mv}]
    set current [expr {[number $settled i_vdd_settled_ua] + [number $entry i_vdd_clock_ua]}]
    return [dict create mid_offset_op_mv $offset i_vdd_op_ua $current]
}

# ---- an operating point that ngspice found by a fallback is not one
proc check_op_log {log} {
    foreach pattern {{Transient op started} {simulation\(s\) aborted} {[Ee]rror[: ]} {[Ss]ingular matrix}} {
        if {[regexp -line ".*$pattern.*" $log line]} {
            error "op.log: [string trim $line]"
        }
    }
    if {![regexp -line {^\s*Total iterations\s*=\s*(\d+)} $log -> iterations]} {
        error "op.log holds no iteration count, so the operating point did not finish"
    }
    return $iterations
}

# ---- the start-up file that signoff writes for its own ngspice runs
proc spice_init {dir} {
    global env
    if {[info exists env(SPICE_USERINIT_DIR)] && [file exists $env(SPICE_USERINIT_DIR)/.spiceinit]} {
        return
    }
    set folder [file normalize [file join $dir .. .. .. spice]]
    if {![file exists $folder/.spiceinit]} {
        error "no .spiceinit in \$SPICE_USERINIT_DIR or $folder"
    }
    set env(SPICE_USERINIT_DIR) $folder
}

proc main {argv} {
    global env
    set deck_only 0
    if {[lindex $argv 0] eq "-deck"} {
        set deck_only 1
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] == 1} {
        set dir [file normalize [lindex $argv 0]]
    } elseif {![llength $argv] && [info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        error "usage: tclsh benches/sleep_op.tcl ?-deck? ?RUN_DIR?"
    }
    set entry [printed_values [read_text $dir/run.log]]
    number $entry mid_offset_mv
    number $entry i_vdd_clock_ua
    lassign [split_run [read_text $dir/run.sp]] netlist trailer
    set state [read_state $dir/sleep_state.ic]
    set handle [open $dir/op.sp w]
    puts $handle [op_deck $netlist $trailer $state]
    close $handle
    if {$deck_only} return

    spice_init $dir
    cd $dir
    if {[catch {exec -ignorestderr ngspice -b op.sp > op.log 2>@1} message]} {
        error "ngspice op.sp failed: $message"
    }
    set log [read_text $dir/op.log]
    set iterations [check_op_log $log]
    set settled [settled_figures [printed_values $log] [sleep_ties $netlist $state] \
                     [sense_sources [sense_rails $netlist]] [slices $netlist]]
    puts "op_iterations = $iterations"
    dict for {name value} $settled {puts "$name = $value"}
    dict for {name value} [sleep_figures $entry $settled] {puts "$name = $value"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "sleep_op: $message"
        exit 1
    }
}
