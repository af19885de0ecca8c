#!/usr/bin/env tclsh
# ============================================================================
# wells_test.tcl  well junction cards hold charge in a transient
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set work $root/build/tests/wells
file mkdir $work
set combined $::env(PDK_ROOT)/sky130A/libs.tech/combined

set handle [open $work/.spiceinit w]
puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $handle

# ---- VMID on 30 pF and 1 GOhm to 0.9 V, VSTK at 1.8 V, 2 us of Gear
proc drift {name wells} {
    global root work combined
    set deck $work/$name.sp
    set handle [open $deck w]
    puts $handle "* well junction drift, $name"
    foreach file {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_diodes} {
        puts $handle ".include $combined/continuous/$file.spice"
    }
    puts $handle ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1 MC_MM_SWITCH=0 MC_PR_SWITCH=0"
    puts $handle $wells
    puts $handle "vstk vstk 0 1.8"
    puts $handle "vref ref 0 0.9"
    puts $handle "rref ref vmid 1g"
    puts $handle "cmid vmid 0 30p"
    puts $handle "xdut vstk vmid 0 wells"
    puts $handle ".ic v(vmid)=0.9"
    puts $handle ".option gmin=1e-15 method=gear klu"
    puts $handle ".control\ntran 1n 2u 0 2n\nlet drift_mv = 1000 * (v(vmid)\[length(time)-1\] - 0.9)\necho \"drift_mv = \$&drift_mv\"\n.endc\n.end"
    close $handle
    catch {exec sh -c "cd $work && SPICE_USERINIT_DIR=$work ngspice -b $deck" 2>@1} log
    if {[regexp -line {^drift_mv = (\S+)$} $log -> value]} {return $value}
    return ""
}

proc wells_of {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {\.subckt wells .*?\.ends wells} $text block]} {error "no wells subcircuit in $path"}
    return $block
}

source [file join [file dirname [file normalize [info script]]] expect.tcl]

# ---- the project's wells hold VMID
set value [drift project [wells_of $root/spice/wires.spice]]
expect wells_project_drift [dict create drift_mv $value] drift_mv -10 10

# ---- the kit's p-well to deep n-well card still fails the same check
set bad ".subckt wells VSTK VMID VSS\nxpwdn VMID VSTK sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=140\n.ends wells"
set value [drift pw2dn $bad]
if {[string is double -strict $value] && abs($value) > 100} {
    puts "PASS wells_pw2dn_card_drifts"
} else {
    puts "FAIL wells_pw2dn_card_drifts (drift_mv = '$value')"
}

# ---- a deck that cannot run gives no figure
set value [drift broken ".subckt wells VSTK VMID VSS\nxpwdn VMID VSTK no_such_card area=600\n.ends wells"]
if {$value eq ""} {puts "PASS wells_broken_deck_fails"} else {puts "FAIL wells_broken_deck_fails ($value)"}
