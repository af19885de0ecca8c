# ============================================================================
# column.tcl  Magic layout of one stacked-pair column
# ============================================================================

set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/column.mag $out_dir/column.gds
drc off
cd $out_dir
load column
cd [file dirname [file dirname [pwd]]]

# ---- device sizes (um), equal to the schematic
set pd_w   1.0  ;# bitcell pull-down
set pd_l   0.15
set ax_w   0.42 ;# bitcell access
set ax_l   0.15
set pu_w   0.42 ;# bitcell pull-up, lvt
set pu_l   1.5

set pre_w  1.0  ;# precharge
set pre_l  0.15
set eq_w   0.5  ;# equaliser
set eq_l   0.15

# ---- column frame
set cell_w 5.6
set rows   8

# ============================================================================
# Drawing primitives
# ============================================================================
# Every shape goes into a queue and is painted at the end in layer order,
# because painting a layer over a contact in Magic removes that contact.

set frame {0 0 1 1}
set queue {}
set label_queue {}

proc place {x y} {
    lassign $::frame ox oy sx sy
    list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]
}

# coordinates snap to the 5 nm grid
proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    lassign [place $x0 $y0] a b
    lassign [place $x1 $y1] c d
    foreach v {a b c d} {set $v [snap [set $v]]}
    lappend ::queue [list $layer [expr {min($a,$c)}] [expr {min($b,$d)}] \
                         [expr {max($a,$c)}] [expr {max($b,$d)}]]
}

# rectangle given by centre and size
proc crect {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}

proc centre {span} {
    expr {([lindex $span 0] + [lindex $span 1]) / 2.0}
}

proc in_frame {ox oy sx sy body} {
    set saved $::frame
    lassign $saved pox poy psx psy
    set ::frame [list [expr {$pox + $psx * $ox}] [expr {$poy + $psy * $oy}] \
                     [expr {$psx * $sx}] [expr {$psy * $sy}]]
    uplevel 1 $body
    set ::frame $saved
}

proc text {name layer x y} {
    lassign [place $x $y] a b
    set a [snap $a]
    set b [snap $b]
    lappend ::label_queue [list $name $layer $a $b]
}

# ---- contacts
# dir is the axis ("x" or "y") that takes the wider enclosure
proc licon {type x y {dir x}} {
    if {$dir eq "x"} {crect li $x $y 0.33 0.17} else {crect li $x $y 0.17 0.33}
    if {$type eq "pc"} {
        if {$dir eq "x"} {crect poly $x $y 0.33 0.27} else {crect poly $x $y 0.27 0.33}
    }
    crect $type $x $y 0.17 0.17
}

proc mcon {x y {dir y}} {
    crect li $x $y 0.17 0.17
    if {$dir eq "x"} {crect m1 $x $y 0.29 0.23} else {crect m1 $x $y 0.23 0.29}
    crect viali $x $y 0.17 0.17
}

proc via1 {x y {dir x}} {
    if {$dir eq "x"} {
        crect m1 $x $y 0.32 0.26
        crect m2 $x $y 0.32 0.26
    } else {
        crect m1 $x $y 0.26 0.32
        crect m2 $x $y 0.26 0.32
    }
    crect via1 $x $y 0.26 0.26
}

proc via2 {x y {dir x}} {
    if {$dir eq "x"} {crect m2 $x $y 0.37 0.28} else {crect m2 $x $y 0.28 0.37}
    crect m3 $x $y 0.33 0.33
    crect via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    crect m3 $x $y 0.38 0.38
    crect m4 $x $y 0.33 0.33
    crect via3 $x $y 0.32 0.32
}

# ============================================================================
# Bitcell
# ============================================================================
# Thin cell: NMOS strips at both edges under the bit lines, the lvt pull-ups
# in an n-well stripe down the middle. The cell's own origin is the shared
# source row (VLO, VHI); the bit-line contacts are shared at its top edge.
# Cross-coupling is all on li, so met1 carries only the bit lines, the VHI
# straps and the word-line pad.

set gate_y    0.14
set q_y       [expr {$gate_y + $pd_l + 0.14}]
set qp_y      [expr {$gate_y + $pu_l + 0.14}]
set pdiff_top [expr {$qp_y + 0.145}]
set wl_y      [expr {$pdiff_top + 0.075}]
set wlc_y     [expr {$wl_y + 0.135}]
set cell_h    [expr {$wl_y + 0.375}]

set n_x       0.3
set nwell_x   [expr {$n_x + $pd_w + 0.34}]
set p_x       [expr {$nwell_x + 0.26}]
set bl_x      [expr {$n_x + $ax_w / 2.0}]
set vlo_x     [expr {$n_x + $pd_w - 0.3}]
set vhi_x     [expr {$p_x + $pu_w / 2.0}]
set mid_x     [expr {$cell_w / 2.0}]
set qbc_x     [expr {$mid_x - 0.1}]
set qc_x      [expr {$mid_x + 0.05}]
set qbc_y     $q_y
set qc_y      [expr {$gate_y + $pu_l - 0.135}]

# one half: N strip, P strip and the node that they drive
proc half_cell {} {
    global n_x pd_w ax_w pd_l pu_w pu_l p_x gate_y q_y qp_y pdiff_top \
        wl_y ax_l cell_h vlo_x vhi_x bl_x

    # pull-down and access strip
    rect ndiff $n_x -0.145 [expr {$n_x + $pd_w}] $gate_y
    rect nfet  $n_x $gate_y [expr {$n_x + $pd_w}] [expr {$gate_y + $pd_l}]
    rect ndiff $n_x [expr {$gate_y + $pd_l}] [expr {$n_x + $pd_w}] [expr {$q_y + 0.145}]
    rect ndiff $n_x [expr {$q_y + 0.145}] [expr {$n_x + $ax_w}] $wl_y
    rect nfet  $n_x $wl_y [expr {$n_x + $ax_w}] [expr {$wl_y + $ax_l}]
    rect ndiff $n_x [expr {$wl_y + $ax_l}] [expr {$n_x + $ax_w}] [expr {$cell_h + 0.145}]

    # pull-up strip
    rect pdiff   $p_x -0.145 [expr {$p_x + $pu_w}] $gate_y
    rect pfetlvt $p_x $gate_y [expr {$p_x + $pu_w}] [expr {$gate_y + $pu_l}]
    rect pdiff   $p_x [expr {$gate_y + $pu_l}] [expr {$p_x + $pu_w}] $pdiff_top

    # inverter gate: end caps and the bar between the strips
    rect poly [expr {$n_x - 0.13}] $gate_y $n_x [expr {$gate_y + $pd_l}]
    rect poly [expr {$n_x + $pd_w}] $gate_y $p_x [expr {$gate_y + $pd_l}]
    rect poly [expr {$p_x - 0.13}] $gate_y $p_x [expr {$gate_y + $pu_l}]
    rect poly [expr {$p_x + $pu_w}] $gate_y [expr {$p_x + $pu_w + 0.13}] [expr {$gate_y + $pu_l}]

    # source, storage and bit-line contacts
    licon ndc $vlo_x 0 x
    licon pdc $vhi_x 0 x
    licon ndc $vlo_x $q_y x
    licon pdc $vhi_x $qp_y x
    licon ndc $bl_x $cell_h y

    # storage node on li: N drain up to P drain
    rect li [expr {$vlo_x - 0.165}] [expr {$q_y - 0.085}] [expr {$vhi_x + 0.085}] [expr {$q_y + 0.085}]
    rect li [expr {$vhi_x - 0.085}] [expr {$q_y - 0.085}] [expr {$vhi_x + 0.085}] [expr {$qp_y + 0.085}]

    # sources up to met1: VLO pad with its via, VHI on the strap
    mcon $vlo_x 0 x
    via1 $vlo_x 0 x
    mcon $vhi_x 0 y
    mcon $bl_x $cell_h y
}

proc bitcell {} {
    global cell_w n_x ax_w wl_y ax_l wlc_y mid_x qbc_x qbc_y qc_x qc_y \
        vhi_x q_y qp_y p_x pu_w gate_y pu_l vlo_x

    half_cell
    in_frame $cell_w 0 -1 1 half_cell

    # word line across both access strips, contact in the middle
    rect poly [expr {$n_x - 0.13}] $wl_y $n_x [expr {$wl_y + $ax_l}]
    rect poly [expr {$n_x + $ax_w}] $wl_y [expr {$cell_w - $n_x - $ax_w}] [expr {$wl_y + $ax_l}]
    rect poly [expr {$cell_w - $n_x}] $wl_y [expr {$cell_w - $n_x + 0.13}] [expr {$wl_y + $ax_l}]
    crect poly $mid_x [expr {$wl_y + 0.135}] 0.33 0.27
    licon pc $mid_x $wlc_y x
    mcon $mid_x $wlc_y x
    via1 $mid_x $wlc_y x

    # cross-coupling: left gate (QB) takes the right node, right gate (Q) the left node
    set right_p [expr {$cell_w - $p_x - $pu_w}]
    rect poly [expr {$p_x + $pu_w + 0.13}] [expr {$qbc_y - 0.135}] [expr {$qbc_x + 0.165}] [expr {$qbc_y + 0.135}]
    licon pc $qbc_x $qbc_y x
    rect li $qbc_x [expr {$q_y - 0.085}] [expr {$cell_w - $vhi_x + 0.085}] [expr {$q_y + 0.085}]
    rect poly [expr {$qc_x - 0.165}] [expr {$qc_y - 0.135}] [expr {$right_p - 0.13}] [expr {$qc_y + 0.135}]
    licon pc $qc_x $qc_y x
    rect li [expr {$vhi_x - 0.085}] [expr {$qp_y - 0.085}] [expr {$qc_x + 0.085}] [expr {$qp_y + 0.085}]
    rect li [expr {$qc_x - 0.165}] $qc_y [expr {$qc_x + 0.165}] $qp_y
}

# ============================================================================
# Windows of eight cells
# ============================================================================
# Cells alternate in y so that neighbours share the source row or the
# bit-line contact row. Both windows have the VLO row at each end, with a
# p-tap on each NMOS strip and an n-tap on each PMOS strip tied to it.

set strap_a {0.7 1.6}   ;# met3, VLO of the window
set strap_b {4.0 4.9}   ;# met3, VHI of the window
set strap_c {2.4 3.2}   ;# met3, VDD
set link_y  1.05

proc end_taps {} {
    global vlo_x vhi_x p_x pu_w
    foreach flip {0 1} {
        set frame_x [expr {$flip ? $::cell_w : 0}]
        in_frame $frame_x 0 [expr {$flip ? -1 : 1}] 1 {
            rect psd [expr {$vlo_x - 0.3}] 0.415 [expr {$vlo_x + 0.25}] 0.835
            licon psc $vlo_x 0.625 y
            rect li [expr {$vlo_x - 0.085}] 0 [expr {$vlo_x + 0.085}] 0.625
            rect nsd 1.95 0.415 [expr {$p_x + $pu_w}] 0.835
            licon nsc $vhi_x 0.625 y
            rect li [expr {$vhi_x - 0.085}] 0 [expr {$vhi_x + 0.085}] 0.625
        }
    }
}

proc window {y0 word_prefix} {
    global rows cell_h cell_w wlc_y vlo_x vhi_x bl_x nwell_x link_y strap_a strap_b
    set top [expr {$y0 + $rows * $cell_h}]

    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2 == 0} {
            set frame_y [expr {$y0 + $k * $cell_h}]
            set sign 1
        } else {
            set frame_y [expr {$y0 + ($k + 1) * $cell_h}]
            set sign -1
        }
        in_frame 0 $frame_y 1 $sign {
            bitcell
            # word line and VHI link on met2
            rect m2 0.3 [expr {$wlc_y - 0.13}] [expr {$cell_w - 0.3}] [expr {$wlc_y + 0.13}]
            text ${word_prefix}$k m2 0.5 $wlc_y
            via1 $vhi_x $link_y x
            via1 [expr {$cell_w - $vhi_x}] $link_y x
            rect m2 [expr {$vhi_x - 0.16}] [expr {$link_y - 0.13}] 4.585 [expr {$link_y + 0.13}]
            via2 4.4 $link_y x
        }
    }

    # source rows: VLO rail on met2 down to strap A
    for {set k 0} {$k <= $rows} {incr k 2} {
        set y [expr {$y0 + $k * $cell_h}]
        rect m2 [expr {$vlo_x - 0.16}] [expr {$y - 0.13}] [expr {$cell_w - $vlo_x + 0.16}] [expr {$y + 0.13}]
        via2 1.3 $y x
    }

    in_frame 0 $y0 1 -1 end_taps
    in_frame 0 $top 1 1 end_taps

    # VHI straps on met1
    foreach x [list $vhi_x [expr {$cell_w - $vhi_x}]] {
        rect m1 [expr {$x - 0.115}] [expr {$y0 - 0.145}] [expr {$x + 0.115}] [expr {$top + 0.145}]
    }

    # n-well stripe of the pull-ups
    rect nwell $nwell_x [expr {$y0 - 1.015}] [expr {$cell_w - $nwell_x}] [expr {$top + 1.015}]
}

proc bit_line {x y0 y1 name} {
    rect m1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    text $name m1 $x [expr {($y0 + $y1) / 2.0}]
}

# ============================================================================
# Precharge
# ============================================================================
# Drawn outward from a window's end row (local y = 0). The equaliser lies
# nearest the cells with a vertical gate; the two precharge devices sit under
# the bit lines with one horizontal gate that also feeds the equaliser.

proc precharge {pre_name well_x0 well_x1} {
    global pre_w pre_l eq_w eq_l cell_w bl_x mid_x n_x strap_b

    # equaliser: BL | PRE_N | BLB
    set eq_y 1.2
    set eq_c [expr {$eq_y + $eq_w / 2.0}]
    set g0 [expr {$mid_x - $eq_l / 2.0}]
    set g1 [expr {$mid_x + $eq_l / 2.0}]
    rect pdiff [expr {$g0 - 0.29}] $eq_y $g0 [expr {$eq_y + $eq_w}]
    rect pfet  $g0 $eq_y $g1 [expr {$eq_y + $eq_w}]
    rect pdiff $g1 $eq_y [expr {$g1 + 0.29}] [expr {$eq_y + $eq_w}]
    set sd_l [expr {$g0 - 0.145}]
    set sd_r [expr {$g1 + 0.145}]
    licon pdc $sd_l $eq_c y
    licon pdc $sd_r $eq_c y
    rect li [expr {$bl_x - 0.085}] [expr {$eq_c - 0.085}] [expr {$sd_l + 0.085}] [expr {$eq_c + 0.085}]
    rect li [expr {$sd_r - 0.085}] [expr {$eq_c - 0.085}] [expr {$cell_w - $bl_x + 0.085}] [expr {$eq_c + 0.085}]
    mcon $bl_x $eq_c y
    mcon [expr {$cell_w - $bl_x}] $eq_c y

    # precharge devices: BL | PRE_N | VHI, one per bit line
    set bl_row [expr {$eq_y + $eq_w + 0.5}]
    set gate_y [expr {$bl_row + 0.14}]
    set vhi_row [expr {$gate_y + $pre_l + 0.14}]
    foreach flip {0 1} {
        in_frame [expr {$flip ? $cell_w : 0}] 0 [expr {$flip ? -1 : 1}] 1 {
            set x1 [expr {$n_x + $pre_w}]
            rect pdiff $n_x [expr {$bl_row - 0.145}] $x1 $gate_y
            rect pfet  $n_x $gate_y $x1 [expr {$gate_y + $pre_l}]
            rect pdiff $n_x [expr {$gate_y + $pre_l}] $x1 [expr {$vhi_row + 0.145}]
            rect li [expr {$n_x - 0.02}] [expr {$bl_row - 0.085}] [expr {$x1 + 0.02}] [expr {$bl_row + 0.085}]
            rect li [expr {$n_x - 0.02}] [expr {$vhi_row - 0.085}] [expr {$x1 + 0.02}] [expr {$vhi_row + 0.085}]
            rect pdc [expr {$n_x + 0.06}] [expr {$bl_row - 0.085}] [expr {$x1 - 0.06}] [expr {$bl_row + 0.085}]
            rect pdc [expr {$n_x + 0.06}] [expr {$vhi_row - 0.085}] [expr {$x1 - 0.06}] [expr {$vhi_row + 0.085}]
            mcon $bl_x $bl_row y
            mcon 1.0 $vhi_row x
            via1 1.0 $vhi_row x
        }
    }

    # one gate poly for all three devices
    rect poly [expr {$n_x - 0.13}] $gate_y [expr {$cell_w - $n_x + 0.13}] [expr {$gate_y + $pre_l}]
    rect poly $g0 [expr {$eq_y - 0.13}] $g1 $eq_y
    rect poly $g0 [expr {$eq_y + $eq_w}] $g1 $gate_y
    set pc_y [expr {$gate_y + $pre_l + 0.135}]
    licon pc $mid_x $pc_y x
    rect poly [expr {$mid_x - 0.165}] [expr {$gate_y + $pre_l}] [expr {$mid_x + 0.165}] $pc_y

    # VHI bar on met2 to strap B, PRE_N line above it
    rect m2 0.84 [expr {$vhi_row - 0.13}] [expr {$cell_w - 0.84}] [expr {$vhi_row + 0.13}]
    via2 [centre $strap_b] $vhi_row x
    set pre_y [expr {$vhi_row + 0.7}]
    rect li [expr {$mid_x - 0.085}] $pc_y [expr {$mid_x + 0.085}] $pre_y
    mcon $mid_x $pre_y x
    via1 $mid_x $pre_y x
    rect m2 0.3 [expr {$pre_y - 0.13}] [expr {$cell_w - 0.3}] [expr {$pre_y + 0.13}]
    text $pre_name m2 0.5 $pre_y

    # n-well over the three devices
    rect nwell $well_x0 1.0 $well_x1 [expr {$vhi_row + 0.145 + 0.2}]
}

# ============================================================================
# Output
# ============================================================================

proc finish {name} {
    set order {dnwell pwell nwell ndiff pdiff mvndiff mvpdiff psd nsd mvpsd mvnsd
        nfet pfet pfetlvt mvnfet mvpfet poly li m1 m2 m3 m4
        ndc pdc psc nsc mvndc mvpdc mvpsc mvnsc pc viali via1 via2 via3}
    foreach layer $order {
        foreach shape $::queue {
            lassign $shape l x0 y0 x1 y1
            if {$l ne $layer} continue
            box ${x0}um ${y0}um ${x1}um ${y1}um
            paint $l
        }
    }
    foreach shape $::queue {
        if {[lindex $shape 0] ni $order} {error "unknown layer [lindex $shape 0]"}
    }
    foreach item $::label_queue {
        lassign $item text layer x y
        box ${x}um ${y}um ${x}um ${y}um
        label $text c $layer
    }
}

# ============================================================================
# Column
# ============================================================================

set lo_y   0.0
set lo_top [expr {$lo_y + $rows * $cell_h}]
set dnw_y0 [expr {$lo_top + 1.015 + 4.6}]
set hi_y   [expr {$dnw_y0 + 2.0}]
set hi_top [expr {$hi_y + $rows * $cell_h}]
set pre_h  3.6
set dnw_y1 [expr {$hi_top + $pre_h + 0.3}]
set dnw_x0 -1.1
set dnw_x1 [expr {$cell_w + 1.1}]

# ---- lower window, VMID..VSS
window $lo_y WL1_
bit_line $bl_x [expr {$lo_y - $pre_h}] [expr {$lo_top + 0.3}] BL1
bit_line [expr {$cell_w - $bl_x}] [expr {$lo_y - $pre_h}] [expr {$lo_top + 0.3}] BLB1

# ---- upper window, VSTK..VMID, in the deep n-well
window $hi_y WL0_
bit_line $bl_x [expr {$hi_y - 0.3}] [expr {$hi_top + $pre_h}] BL0
bit_line [expr {$cell_w - $bl_x}] [expr {$hi_y - 0.3}] [expr {$hi_top + $pre_h}] BLB0

# deep n-well with its n-well ring; the isolated p-well is tied at both
# window ends through the end taps
rect dnwell $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
rect pwell  $dnw_x0 $dnw_y0 $dnw_x1 $dnw_y1
rect nwell [expr {$dnw_x0 - 0.4}] [expr {$dnw_y0 - 0.4}] [expr {$dnw_x1 + 0.4}] [expr {$dnw_y0 + 1.03}]
rect nwell [expr {$dnw_x0 - 0.4}] [expr {$dnw_y1 - 1.03}] [expr {$dnw_x1 + 0.4}] [expr {$dnw_y1 + 0.4}]
rect nwell [expr {$dnw_x0 - 0.4}] [expr {$dnw_y0 - 0.4}] [expr {$dnw_x0 + 1.03}] [expr {$dnw_y1 + 0.4}]
rect nwell [expr {$dnw_x1 - 1.03}] [expr {$dnw_y0 - 0.4}] [expr {$dnw_x1 + 0.4}] [expr {$dnw_y1 + 0.4}]

# ---- precharge at the outer end of each window
in_frame 0 $lo_y 1 -1 {precharge PRE1_N 0.12 [expr {$cell_w - 0.12}]}
in_frame 0 $hi_top 1 1 {precharge PRE0_N $dnw_x0 $dnw_x1}

# ---- supply straps on met3
rect m3 [lindex $strap_a 0] [expr {$lo_y - 0.3}] [lindex $strap_a 1] [expr {$lo_top + 0.3}]
text VSS m3 [centre $strap_a] [expr {$lo_y + 1.0}]
rect m3 [lindex $strap_b 0] [expr {$lo_y - 3.0}] [lindex $strap_b 1] [expr {$lo_top + 3.0}]
rect m3 [lindex $strap_a 0] [expr {$lo_top + 2.4}] [lindex $strap_b 1] [expr {$lo_top + 3.0}]
rect m3 [lindex $strap_a 0] [expr {$lo_top + 2.4}] [lindex $strap_a 1] [expr {$hi_top + 0.3}]
text VMID m3 [expr {$cell_w / 2.0}] [expr {$lo_top + 2.7}]
rect m3 [lindex $strap_b 0] [expr {$dnw_y0}] [lindex $strap_b 1] [expr {$hi_top + 3.0}]
text VSTK m3 [centre $strap_b] [expr {$hi_y + 1.0}]

# ============================================================================
# Write
# ============================================================================

finish column
select top cell
cd $out_dir
save column
gds write column
quit -noprompt
