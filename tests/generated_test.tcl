#!/usr/bin/env tclsh
# ============================================================================
# generated_test.tcl  committed generated decks match their generators
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

foreach {generator deck} {pattern_gen.tcl pattern.sp sleep_gen.tcl sleep.sp leakage_gen.tcl leakage.sp
                          {seqcase_gen.tcl wake_novddh} wake_novddh.sp {seqcase_gen.tcl abort} abort.sp
                          burst_gen.tcl burst.sp} {
    set fresh [exec tclsh $root/benches/[lindex $generator 0] {*}[lrange $generator 1 end]]
    set handle [open $root/benches/$deck]
    set committed [string trimright [read $handle] \n]
    close $handle
    if {$fresh eq $committed} {
        puts "PASS generated_[file rootname $deck]"
    } else {
        puts "FAIL generated_[file rootname $deck] (benches/$deck differs from benches/[lindex $generator 0])"
    }
}

# ---- leaf schematics and symbols, regenerated in a scratch folder
proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set scratch [file join $root build tests schgen]
file delete -force $scratch
file mkdir $scratch
file copy $root/cells/schgen.tcl $root/cells/blocks.tcl $scratch
exec tclsh $scratch/schgen.tcl
set written [lsort [glob -nocomplain -directory $scratch -tails *.sch *.sym]]
if {![llength $written]} {
    puts "FAIL generated_schematics (schgen.tcl wrote nothing)"
}
foreach name $written {
    if {![file exists $root/cells/$name]} {
        puts "FAIL generated_$name (cells/$name is not committed)"
    } elseif {[read_text $scratch/$name] eq [read_text $root/cells/$name]} {
        puts "PASS generated_$name"
    } else {
        puts "FAIL generated_$name (cells/$name differs from cells/schgen.tcl)"
    }
}
