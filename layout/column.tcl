# ============================================================================
# column.tcl  Magic layout of one stacked-pair column
# ============================================================================

set root    [pwd]
set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/column.mag $out_dir/column.gds
drc off
cd $out_dir
load column
cd $root

# ---- device sizes (um), equal to the schematic
# Rows are placed for these sizes, so a wider device needs its row moved.
set pd_w      1.0   ;# bitcell pull-down
set pd_l      0.15
set ax_w      0.42  ;# bitcell access
set ax_l      0.15
set pu_w      0.42  ;# bitcell pull-up, lvt
set pu_l      1.5

set pre_w     1.0   ;# precharge
set pre_l     0.15
set eq_w      0.5   ;# equaliser
set eq_l      0.15

set sa_in_w   1.0   ;# StrongARM input finger, two per side
set sa_in_l   0.3
set xr_span_hi 2.3  ;# XR track length over the input pair, upper core
set xr_span_lo 0.9  ;# the same, lower core
set sa_x_w    1.0   ;# cross-coupled NMOS
set sa_x_l    0.15
set sa_px_w   1.0   ;# cross-coupled PMOS
set sa_px_l   0.15
set sa_pr_w   0.5   ;# sa_lo reset PMOS
set sa_hpr_w  0.42  ;# sa_hi reset PMOS
set sa_pr_l   0.15
set sa_lo_w   2.0   ;# sa_lo tail, two fingers
set sa_lo_l   0.15
set sa_hi_t_w 1.0   ;# sa_hi tail MNT over MNTS, one finger each
set sa_hi_t_l 0.15
set sa_ls_w   1.0   ;# output latch, Q side
set sa_lr_w   0.5   ;# output latch, QB side
set sa_lt_l   0.15

set sa_shp_w  0.42  ;# sa_hi thick PMOS MPHS, MPHR
set sa_shp_l  0.5
set sa_shn_w  0.42  ;# sa_hi thick NMOS MNRS, MNRR
set sa_shn_l  0.5
set sa_inp_w  0.42  ;# sa_hi thick inverter PMOS MPIS, MPIR
set sa_inp_l  0.5
set sa_inn_w  0.42  ;# sa_hi thick inverter NMOS MNIS, MNIR2
set sa_inn_l  0.5
set sa_idp_w  0.84  ;# sa_hi SAED inverter MPID
set sa_idn_w  0.42  ;# sa_hi SAED inverter MNID
set sa_id_l   0.15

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

# ---- finger rows
# A row is one diffusion strip with vertical gates, drawn from nets
# {n0 g0 n1 g1 ... nk}. Facing +1 puts the gate contacts above the strip,
# -1 below it. Element k of the row is found again with pin_x. A list of
# lengths, one a gate, may stand in place of l.

array set kinds {
    n  {ndiff nfet ndc}
    p  {pdiff pfet pdc}
    hn {mvndiff mvnfet mvndc}
    hp {mvpdiff mvpfet mvpdc}
}

proc fet_row {name kind x0 y0 w l nets facing {contacts all} {sd 0.34}} {
    lassign $::kinds($kind) diff fet cont
    set x $x0
    set count [llength $nets]
    set ::strips($name) [list $y0 $w $facing $l]
    set lengths $l
    for {set k 0} {$k < $count} {incr k} {
        if {$k % 2 == 0} {
            set len [expr {($k == 0 || $k == $count - 1) ? 0.29 : $sd}]
            rect $diff $x $y0 [expr {$x + $len}] [expr {$y0 + $w}]
            if {$k == 0} {
                set cx [expr {$x + 0.145}]
            } elseif {$k == $count - 1} {
                set cx [expr {$x + $len - 0.145}]
            } else {
                set cx [expr {$x + $len / 2.0}]
            }
            rect li [expr {$cx - 0.085}] [expr {$y0 - 0.02}] [expr {$cx + 0.085}] [expr {$y0 + $w + 0.02}]
            rect $cont [expr {$cx - 0.085}] [expr {$y0 + 0.06}] [expr {$cx + 0.085}] [expr {$y0 + $w - 0.06}]
            set ::pins($name,$k) $cx
            set x [expr {$x + $len}]
        } else {
            set l [lindex $lengths [expr {min(($k - 1) / 2, [llength $lengths] - 1)}]]
            rect $fet $x $y0 [expr {$x + $l}] [expr {$y0 + $w}]
            rect poly $x [expr {$y0 - 0.13}] [expr {$x + $l}] $y0
            rect poly $x [expr {$y0 + $w}] [expr {$x + $l}] [expr {$y0 + $w + 0.13}]
            set gx [expr {$x + $l / 2.0}]
            set ::pins($name,$k) $gx
            if {$contacts eq "all" || $k in $contacts} {
                set gy [gate_y $name]
                set edge [expr {$facing > 0 ? $y0 + $w : $y0}]
                rect poly $x $edge [expr {$x + $l}] $gy
                licon pc $gx $gy y
            }
            set x [expr {$x + $l}]
        }
    }
}

proc pin_x {name k} {
    return $::pins($name,$k)
}

proc gate_y {name} {
    lassign $::strips($name) y0 w facing
    expr {$facing > 0 ? $y0 + $w + 0.37 : $y0 - 0.37}
}

# S/D element k down to a track at ty, optionally with a via to met2
proc sd_to {name k ty {via 0}} {
    lassign $::strips($name) y0 w
    set x [pin_x $name $k]
    if {$ty < $y0 || $ty > $y0 + $w} {
        rect li [expr {$x - 0.085}] [expr {min($ty - 0.085, $y0 - 0.02)}] [expr {$x + 0.085}] [expr {max($ty + 0.085, $y0 + $w + 0.02)}]
    }
    mcon $x $ty x
    if {$via} {via1 $x $ty y}
}

# gate element k to a track at ty
proc gate_to {name k ty {via 0}} {
    set x [pin_x $name $k]
    set gy [gate_y $name]
    rect li [expr {$x - 0.085}] [expr {min($ty, $gy) - 0.085}] [expr {$x + 0.085}] [expr {max($ty, $gy) + 0.085}]
    mcon $x $ty x
    if {$via} {via1 $x $ty y}
}

proc track {ty x0 x1} {
    rect m1 [expr {min($x0, $x1) - 0.145}] [expr {$ty - 0.115}] [expr {max($x0, $x1) + 0.145}] [expr {$ty + 0.115}]
}

proc riser {x y0 y1} {
    via1 $x $y0 y
    via1 $x $y1 y
    rect m2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# ============================================================================
# Bitcell
# ============================================================================
# Thin cell: NMOS strips at both edges under the bit lines, the lvt pull-ups
# in an n-well stripe down the middle. The cell's own origin is the shared
# source row (VLO, VHI); the bit-line contacts are shared at its top edge.
# Cross-coupling is all on li, so met1 carries only the bit lines, the VHI
# straps and the word-line pad.

set pd_y      0.14
set q_y       [expr {$pd_y + $pd_l + 0.14}]
set qp_y      [expr {$pd_y + $pu_l + 0.14}]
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
set qc_y      [expr {$pd_y + $pu_l - 0.135}]

# one half: N strip, P strip and the node that they drive
proc half_cell {} {
    global n_x pd_w ax_w pd_l pu_w pu_l p_x pd_y q_y qp_y pdiff_top \
        wl_y ax_l cell_h vlo_x vhi_x bl_x

    # pull-down and access strip
    rect ndiff $n_x -0.145 [expr {$n_x + $pd_w}] $pd_y
    rect nfet  $n_x $pd_y [expr {$n_x + $pd_w}] [expr {$pd_y + $pd_l}]
    rect ndiff $n_x [expr {$pd_y + $pd_l}] [expr {$n_x + $pd_w}] [expr {$q_y + 0.145}]
    rect ndiff $n_x [expr {$q_y + 0.145}] [expr {$n_x + $ax_w}] $wl_y
    rect nfet  $n_x $wl_y [expr {$n_x + $ax_w}] [expr {$wl_y + $ax_l}]
    rect ndiff $n_x [expr {$wl_y + $ax_l}] [expr {$n_x + $ax_w}] [expr {$cell_h + 0.145}]

    # pull-up strip
    rect pdiff   $p_x -0.145 [expr {$p_x + $pu_w}] $pd_y
    rect pfetlvt $p_x $pd_y [expr {$p_x + $pu_w}] [expr {$pd_y + $pu_l}]
    rect pdiff   $p_x [expr {$pd_y + $pu_l}] [expr {$p_x + $pu_w}] $pdiff_top

    # inverter gate: end caps and the bar between the strips
    rect poly [expr {$n_x - 0.13}] $pd_y $n_x [expr {$pd_y + $pd_l}]
    rect poly [expr {$n_x + $pd_w}] $pd_y $p_x [expr {$pd_y + $pd_l}]
    rect poly [expr {$p_x - 0.13}] $pd_y $p_x [expr {$pd_y + $pu_l}]
    rect poly [expr {$p_x + $pu_w}] $pd_y [expr {$p_x + $pu_w + 0.13}] [expr {$pd_y + $pu_l}]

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
        vhi_x q_y qp_y p_x pu_w pd_y pu_l vlo_x

    half_cell
    in_frame $cell_w 0 -1 1 half_cell

    # word line across both access strips, contact in the middle
    rect poly [expr {$n_x - 0.13}] $wl_y $n_x [expr {$wl_y + $ax_l}]
    rect poly [expr {$n_x + $ax_w}] $wl_y [expr {$cell_w - $n_x - $ax_w}] [expr {$wl_y + $ax_l}]
    rect poly [expr {$cell_w - $n_x}] $wl_y [expr {$cell_w - $n_x + 0.13}] [expr {$wl_y + $ax_l}]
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
    set gate_row [expr {$bl_row + 0.14}]
    set vhi_row [expr {$gate_row + $pre_l + 0.14}]
    foreach flip {0 1} {
        in_frame [expr {$flip ? $cell_w : 0}] 0 [expr {$flip ? -1 : 1}] 1 {
            set x1 [expr {$n_x + $pre_w}]
            rect pdiff $n_x [expr {$bl_row - 0.145}] $x1 $gate_row
            rect pfet  $n_x $gate_row $x1 [expr {$gate_row + $pre_l}]
            rect pdiff $n_x [expr {$gate_row + $pre_l}] $x1 [expr {$vhi_row + 0.145}]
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
    rect poly [expr {$n_x - 0.13}] $gate_row [expr {$cell_w - $n_x + 0.13}] [expr {$gate_row + $pre_l}]
    rect poly $g0 [expr {$eq_y - 0.13}] $g1 $eq_y
    rect poly $g0 [expr {$eq_y + $eq_w}] $g1 $gate_row
    set pc_y [expr {$gate_row + $pre_l + 0.135}]
    licon pc $mid_x $pc_y x
    rect poly [expr {$mid_x - 0.165}] [expr {$gate_row + $pre_l}] [expr {$mid_x + 0.165}] $pc_y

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
# Sense amplifiers
# ============================================================================
# Drawn outward from the end of a precharge block (local y grows away from
# the cells). Each row has its own met1 tracks; nets that cross rows rise on
# met2 at fixed x. The core's low supply runs down a met1 rail at the left
# edge and its high supply down one at the right edge.

set riser_x [dict create OUTP 1.88 SAE 2.34 XR 2.8 Q 3.2 OUTN 3.68 XL 4.6 QB 1.4 TAIL 2.16]

# rows after the tail move up by the tail strip's height over 1 um
proc core_shift {stacked} {
    global sa_lo_w sa_hi_t_w
    if {$stacked} {
        expr {$sa_hi_t_w - 1.0}
    } else {
        expr {$sa_lo_w / 2.0 - 1.0}
    }
}

# StrongARM core: input pair, tail, cross-coupled pair and reset devices.
# The upper core has a two-device tail stack (MNT over MNTS) in one strip
# and smaller reset devices.
proc sense_core {stacked well_x1} {
    global bl_x cell_w sa_in_w sa_in_l sa_x_w sa_x_l sa_px_w sa_px_l sa_pr_w sa_hpr_w \
        sa_pr_l riser_x xr_span_hi xr_span_lo sa_lo_w sa_lo_l sa_hi_t_w sa_hi_t_l
    set r $riser_x
    set blb_x [expr {$cell_w - $bl_x}]

    # ---- input pair, common centroid, a dummy beside each X diffusion
    # Each dummy runs from an X diffusion to TAIL and is held off by the low
    # rail, so XL and XR see the same diffusions and dummy gate edges.
    # The dummies are minimum length to fit the cell width; the middle two
    # share one gate contact on a poly bar, too close for one each.
    set du_l 0.15
    fet_row in n 0.76 1.61 $sa_in_w [list $du_l $sa_in_l $sa_in_l $du_l $du_l $sa_in_l $sa_in_l $du_l] \
        {TAIL LOW XL BL TAIL BLB XR LOW TAIL LOW XR BLB TAIL BL XL LOW TAIL} -1 {1 3 5 11 13 15} 0.3
    rect m1 [expr {$bl_x - 0.115}] -0.1 [expr {$bl_x + 0.115}] 0.4
    rect m1 [expr {$blb_x - 0.115}] -0.1 [expr {$blb_x + 0.115}] 0.82
    gate_to in 3 0.4
    gate_to in 13 0.4
    track 0.4 $bl_x [pin_x in 13]
    gate_to in 5 0.82
    gate_to in 11 0.82
    track 0.82 [pin_x in 5] $blb_x
    set bar_y [gate_y in]
    rect poly [expr {[pin_x in 7] - $du_l / 2.0}] [expr {$bar_y - 0.165}] [expr {[pin_x in 9] + $du_l / 2.0}] [expr {$bar_y + 0.165}]
    foreach k {7 9} {
        rect poly [expr {[pin_x in $k] - $du_l / 2.0}] $bar_y [expr {[pin_x in $k] + $du_l / 2.0}] 1.61
    }
    licon pc [pin_x in 8] $bar_y y
    mcon [pin_x in 8] $bar_y x
    foreach k {1 15} {gate_to in $k $bar_y}
    track $bar_y 0.45 [pin_x in 15]
    foreach k {0 4 8 12 16} {sd_to in $k 1.86}
    track 1.86 [pin_x in 0] [pin_x in 16]

    # XR runs over the diffusion, where it crosses the TAIL contacts, and
    # XL above it, where it crosses nothing. The XL riser runs under strap
    # B and XR's does not, and the span of the XR track balances that.
    set xr_track_y 2.36
    set xr_span [expr {$stacked ? $xr_span_hi : $xr_span_lo}]
    set xl_track_y 2.96
    foreach k {6 10} {sd_to in $k $xr_track_y}
    track $xr_track_y [expr {3.0 - $xr_span / 2.0}] [expr {3.0 + $xr_span / 2.0}]
    foreach k {2 14} {sd_to in $k $xl_track_y}
    track $xl_track_y [pin_x in 2] [pin_x in 14]

    # ---- tail: two fingers, or the stack of two devices
    if {$stacked} {
        fet_row tail n 1.085 3.3 $sa_hi_t_w $sa_hi_t_l {LOW SAE TS SAE TAIL} 1
        set tail_k 4
        set low_k {0}
        set gates {1 3}
    } else {
        set tail_h [expr {$sa_lo_w / 2.0}]
        fet_row tail n 1.55 3.3 $tail_h $sa_lo_l {LOW SAE TAIL SAE LOW} 1
        set tail_k 2
        set low_k {0 4}
        set gates {1 3}
    }
    set d [core_shift $stacked]
    sd_to tail $tail_k 3.55 1
    riser [dict get $r TAIL] 1.86 3.55
    foreach k $low_k {sd_to tail $k 4.05}
    track 4.05 0.45 [pin_x tail [lindex $low_k end]]
    set sae_y [gate_y tail]
    foreach k $gates {gate_to tail $k $sae_y}
    track $sae_y [pin_x tail [lindex $gates 0]] [expr {max([pin_x tail [lindex $gates end]], [dict get $r SAE])}]

    # ---- cross-coupled NMOS, gates shared with the PMOS row above
    set y [expr {5.0 + $d}]
    fet_row mnxr n 2.655 $y $sa_x_w $sa_x_l {XR OUTN OUTP} 1 {}
    fet_row mnxl n 4.025 $y $sa_x_w $sa_x_l {OUTN OUTP XL} 1 {}
    sd_to mnxr 0 [expr {$y + 0.25}] 1
    sd_to mnxl 2 [expr {$y + 0.25}] 1
    riser [dict get $r XR] $xr_track_y [expr {$y + 0.25}]
    riser [dict get $r XL] $xl_track_y [expr {$y + 0.25}]
    sd_to mnxr 2 [expr {$y + 0.75}]
    track [expr {$y + 0.75}] [dict get $r OUTP] [pin_x mnxr 2]
    sd_to mnxl 0 [expr {$y + 0.75}]
    track [expr {$y + 0.75}] [dict get $r OUTN] [pin_x mnxl 0]

    # ---- cross-coupled PMOS
    set y [expr {7.1 + $d}]
    fet_row mpx p 2.655 $y $sa_px_w $sa_px_l {OUTP OUTN HIGH OUTP OUTN} -1 {} 1.22
    set gc [expr {6.37 + $d}]
    foreach k {1 3} {
        set x [pin_x mpx $k]
        rect poly [expr {$x - 0.075}] [expr {$y - 1.1}] [expr {$x + 0.075}] $y
        licon pc $x $gc y
    }
    mcon [pin_x mpx 1] $gc x
    track $gc [pin_x mpx 1] [dict get $r OUTN]
    rect li [expr {[pin_x mpx 3] - 0.085}] $gc [expr {[pin_x mpx 3] + 0.085}] [expr {$gc + 0.42}]
    mcon [pin_x mpx 3] [expr {$gc + 0.42}] x
    track [expr {$gc + 0.42}] [dict get $r OUTP] [pin_x mpx 3]
    sd_to mpx 2 [expr {$y + 0.25}]
    track [expr {$y + 0.25}] [pin_x mpx 2] 5.15
    sd_to mpx 0 [expr {$y + 0.75}]
    track [expr {$y + 0.75}] [dict get $r OUTP] [pin_x mpx 0]
    sd_to mpx 4 [expr {$y + 0.75}]
    track [expr {$y + 0.75}] [dict get $r OUTN] [pin_x mpx 4]
    foreach {net yv} [list OUTP [expr {$gc + 0.42}] OUTP [expr {$y + 0.75}] OUTN $gc OUTN [expr {$y + 0.75}]] {
        via1 [dict get $r $net] $yv y
    }

    # ---- reset PMOS, all gates on SAE
    set y [expr {8.97 + $d}]
    set bar [expr {8.6 + $d}]
    set reset_w [expr {$stacked ? $sa_hpr_w : $sa_pr_w}]
    fet_row mprr p 1.735 $y $reset_w $sa_pr_l {OUTP SAE HIGH SAE XR} -1 {}
    fet_row mprl p 3.535 $y $reset_w $sa_pr_l {OUTN SAE HIGH SAE XL} -1 {}
    foreach row {mprr mprl} {
        foreach k {1 3} {
            set x [pin_x $row $k]
            rect poly [expr {$x - 0.075}] [expr {$bar - 0.135}] [expr {$x + 0.075}] $y
        }
    }
    rect poly [expr {[pin_x mprr 1] - 0.075}] [expr {$bar - 0.135}] [expr {[pin_x mprl 3] + 0.075}] [expr {$bar + 0.135}]
    licon pc [dict get $r SAE] $bar x
    mcon [dict get $r SAE] $bar x
    riser [dict get $r SAE] $sae_y $bar
    set land [expr {$y + 0.25}]
    foreach {row k} {mprr 0 mprr 4 mprl 0 mprl 4} {
        sd_to $row $k $land 1
    }
    riser [dict get $r XR] [expr {5.25 + $d}] $land
    riser [dict get $r XL] [expr {5.25 + $d}] $land
    riser [dict get $r OUTP] [expr {5.75 + $d}] $land
    riser [dict get $r OUTN] [expr {5.75 + $d}] $land
    sd_to mprr 2 [expr {$y + 0.85}]
    sd_to mprl 2 [expr {$y + 0.85}]
    track [expr {$y + 0.85}] [pin_x mprr 2] 5.15

    # ---- rails and taps
    set top [expr {10.1 + $d}]
    rect m1 0.3 1.1 0.6 $top
    rect m1 5.0 [expr {7.0 + $d}] 5.3 $top
    foreach y [list 2.1 3.8 [expr {5.5 + $d}]] {
        rect psd 0.2 [expr {$y - 0.225}] 0.49 [expr {$y + 0.225}]
        licon psc 0.345 $y y
        mcon 0.345 $y y
    }
    foreach y [list [expr {7.6 + $d}] [expr {9.5 + $d}]] {
        rect nsd 5.03 [expr {$y - 0.225}] 5.35 [expr {$y + 0.225}]
        licon nsc 5.19 $y y
        mcon 5.19 $y y
    }
    rect nwell 1.2 [expr {6.92 + $d}] $well_x1 [expr {$top + 0.1}]
    return $d
}

# Set/reset latch of two NAND2 on VDD. Local y = 0 is the bottom of the PMOS
# strips; the set input lands at (OUTN riser, 1.37), the reset input at
# (OUTP riser, 1.37). Q side on the right, QB side on the left.
proc nand_latch {q_name} {
    global sa_ls_w sa_lr_w sa_lt_l riser_x
    set r $riser_x
    fet_row mps p 3.32 0 $sa_ls_w $sa_lt_l {Q SET VDD QB Q} 1 {}
    fet_row mpr p 1.52 [expr {1.0 - $sa_lr_w}] $sa_lr_w $sa_lt_l {QB RESET VDD Q QB} 1 {}
    fet_row mns n 3.32 1.74 $sa_ls_w $sa_lt_l {Q SET NS QB VSS} 1 {}
    fet_row mnr n 1.52 1.74 $sa_lr_w $sa_lt_l {QB RESET NR Q VSS} 1 {}
    foreach {row k} {mps 1 mps 3 mpr 1 mpr 3} {
        set x [pin_x $row $k]
        rect poly [expr {$x - 0.075}] 1.0 [expr {$x + 0.075}] 1.74
    }
    foreach x [list [pin_x mpr 1] [pin_x mps 1]] {
        licon pc $x 1.37 y
        mcon $x 1.37 x
        via1 $x 1.37 y
    }
    sd_to mpr 2 0.25
    sd_to mps 2 0.25
    track 0.25 [pin_x mpr 2] 5.15
    sd_to mpr 0 0.75
    sd_to mpr 4 0.75
    track 0.75 [dict get $r QB] [pin_x mpr 4]
    sd_to mps 0 0.75
    sd_to mps 4 0.75
    track 0.75 [dict get $r Q] [pin_x mps 4]
    riser [dict get $r Q] 0.75 3.11
    riser [dict get $r QB] 0.75 3.53
    set q_gate [pin_x mpr 3]
    set qb_gate [pin_x mps 3]
    rect poly [expr {$q_gate - 0.075}] [expr {1.74 + $sa_lr_w}] [expr {$q_gate + 0.075}] 3.11
    rect poly [expr {$qb_gate - 0.075}] [expr {1.74 + $sa_ls_w}] [expr {$qb_gate + 0.075}] 3.11
    licon pc $q_gate 3.11 y
    licon pc $qb_gate 3.11 y
    mcon $q_gate 3.11 x
    sd_to mns 0 3.11
    track 3.11 $q_gate [pin_x mns 0]
    text $q_name m1 [expr {$q_gate + 0.3}] 3.11
    rect li [expr {$qb_gate - 0.085}] 3.11 [expr {$qb_gate + 0.085}] 3.53
    mcon $qb_gate 3.53 x
    sd_to mnr 0 3.53
    track 3.53 [dict get $r QB] $qb_gate
    sd_to mnr 4 1.99
    sd_to mns 4 1.99
    track 1.99 0.45 [pin_x mns 4]

    # rails, taps and well
    rect m1 0.3 -0.2 0.6 4.0
    rect m1 5.0 -0.2 5.3 4.0
    rect psd 0.2 2.075 0.49 2.525
    licon psc 0.345 2.3 y
    mcon 0.345 2.3 y
    rect nsd 5.03 0.575 5.35 1.025
    licon nsc 5.19 0.8 y
    mcon 5.19 0.8 y
    rect nwell 1.2 -0.2 5.55 1.4
}

# ---- lower sense amplifier: core and latch on VDD
proc sense_lo {} {
    global strap_a riser_x
    set r $riser_x
    sense_core 0 5.55
    riser [dict get $r OUTP] 9.22 11.57
    riser [dict get $r OUTN] 9.22 11.57
    in_frame 0 10.2 1 1 {nand_latch Q1}
    text SAE1 m1 [expr {[pin_x tail 1] + 0.25}] 4.67

    # supplies up to the straps: VSS on met3 A and met4, VDD on met4
    rect m1 0.3 14.18 1.6 14.42
    via1 1.0 14.3 x
    via2 1.35 14.3 x
    rect m2 0.84 14.16 1.535 14.44
    via3 1.15 14.9
    rect m3 [lindex $strap_a 0] 14.0 [lindex $strap_a 1] 15.1
    rect m1 4.0 14.18 5.3 14.42
    via1 4.2 14.3 x
    via2 4.55 14.3 x
    rect m2 4.04 14.16 4.735 14.44
    rect m3 4.0 14.0 4.9 15.1
    via3 4.45 14.9
    rect m1 0.3 10.0 0.6 14.42
    rect m1 5.0 10.0 5.3 14.42
}

# ---- upper sense amplifier: core in the deep n-well, shift down outside it
# The core ends below the tub's top edge at local y = 12.03. The thick PMOS
# sit in their own n-wells, which must stay 4.5 um from the deep n-well and
# 2 um from each other and from the thin VDD n-well.
proc sense_hi {} {
    global strap_a strap_b riser_x dnw_x1 sa_shp_w sa_shp_l sa_shn_w sa_shn_l \
        sa_inp_w sa_inp_l sa_inn_w sa_inn_l sa_idp_w sa_idn_w sa_id_l
    set r $riser_x
    set d [sense_core 1 $dnw_x1]
    text SAE0 m1 [expr {[pin_x tail 1] + 0.25}] [gate_y tail]

    # everything past the core is drawn as if the core shift were 1 um
    in_frame 0 [expr {$d - 1.0}] 1 1 {

        # core supplies to their straps: VMID on A, VSTK on B
        rect m1 0.3 10.705 1.6 10.935
        via1 1.0 10.82 x
        via2 1.35 10.82 x
        rect m2 0.84 10.68 1.535 10.96
        via1 4.2 10.82 x
        via2 4.55 10.82 x
        rect m2 4.04 10.68 4.735 10.96

        # ---- thick PMOS from VSTK, gated by the latch outputs: YR | OUTP | VSTK | OUTN | YS
        riser [dict get $r OUTP] 10.22 16.53
        riser [dict get $r OUTN] 10.22 16.53
        fet_row mph hp 1.34 16.9 $sa_shp_w $sa_shp_l {YR OUTP VSTK OUTN YS} -1 all 1.3
        gate_to mph 1 16.53
        gate_to mph 3 16.53
        sd_to mph 0 17.15
        sd_to mph 4 17.15
        sd_to mph 2 17.65
        track 17.65 [pin_x mph 2] 4.725
        via1 4.45 17.65 x
        via2 4.7 17.65 x
        rect m2 4.29 17.51 4.885 17.79
        rect mvnsd 4.5 17.2 4.95 17.9
        licon mvnsc 4.725 17.65 y
        mcon 4.725 17.65 x
        rect nwell 1.01 16.57 5.28 18.23

        # ---- thick NMOS that clear YR and YS while SAED is low
        fet_row mnrst hn 1.34 18.6 $sa_shn_w $sa_shn_l {YR SAEDB VSS SAEDB YS} 1
        sd_to mnrst 0 18.81
        sd_to mnrst 4 18.81
        track 18.81 [pin_x mnrst 4] 4.0
        sd_to mnrst 2 18.25
        track 18.25 0.45 [pin_x mnrst 2]
        gate_to mnrst 1 19.39
        gate_to mnrst 3 19.39
        track 19.39 [pin_x mnrst 1] [pin_x mnrst 3]
        riser 1.55 17.15 20.99
        via1 1.55 18.81 y
        riser 4.0 17.15 20.99
        via1 4.0 18.81 y

        # ---- thick inverters on VDD, YR to RB and YS to SB, gates shared
        fet_row mninv hn 1.01 20.2 $sa_inn_w $sa_inn_l {RB YR VSS YS SB} 1 {} 1.95
        fet_row mpinv hp 1.01 21.33 $sa_inp_w $sa_inp_l {RB YR VDD YS SB} -1 {} 1.95
        foreach k {1 3} {
            set x [pin_x mninv $k]
            rect poly [expr {$x - $sa_inn_l / 2.0}] 20.62 [expr {$x + $sa_inn_l / 2.0}] 21.33
            licon pc $x 20.99 y
            mcon $x 20.99 x
        }
        sd_to mninv 0 20.41
        sd_to mninv 4 20.41
        sd_to mninv 2 19.85
        track 19.85 0.45 [pin_x mninv 2]
        sd_to mpinv 0 21.54
        sd_to mpinv 4 21.54
        sd_to mpinv 2 22.1
        track 22.1 [pin_x mpinv 2] 5.15
        rect mvnsd 4.81 21.33 5.25 21.99
        licon mvnsc 5.03 21.66 y
        mcon 5.03 21.66 y
        rect nwell 0.68 20.96 5.58 22.32

        # ---- thin inverter SAED to SAEDB
        fet_row mnid n 2.575 22.85 $sa_idn_w $sa_id_l {SAEDB SAED VSS} 1 {}
        fet_row mpid p 2.575 24.6 $sa_idp_w $sa_id_l {SAEDB SAED VDD} -1 {}
        set x [pin_x mnid 1]
        rect poly [expr {$x - 0.075}] 23.27 [expr {$x + 0.075}] 24.6
        licon pc $x 23.72 y
        mcon $x 23.72 x
        track 23.72 0.9 $x
        text SAED0 m1 1.0 23.72
        sd_to mnid 0 23.06 1
        sd_to mpid 0 24.85 1
        riser 2.72 19.39 24.85
        sd_to mnid 2 22.5
        track 22.5 0.45 [pin_x mnid 2]
        sd_to mpid 2 25.2
        track 25.2 [pin_x mpid 2] 5.15
        rect nwell 1.2 24.35 5.55 26.0
        rect nsd 5.03 24.675 5.35 25.125
        licon nsc 5.19 24.9 y
        mcon 5.19 24.9 y

        # ---- latch, set from SB and reset from RB
        riser 0.95 20.41 27.37
        via1 0.95 21.54 y
        riser 4.45 20.41 27.37
        via1 4.45 21.54 y
        track 27.37 0.95 [dict get $r OUTP]
        track 27.37 [dict get $r OUTN] 4.45
        in_frame 0 26.0 1 1 {nand_latch Q0}

        # ---- rails, taps and the way up to the met4 straps
        rect m1 0.3 18.0 0.6 30.42
        rect m1 5.0 21.3 5.3 30.42
        foreach y {18.8 20.4 22.7} {
            rect psd 0.2 [expr {$y - 0.225}] 0.49 [expr {$y + 0.225}]
            licon psc 0.345 $y y
            mcon 0.345 $y y
        }
        rect m1 0.3 30.18 1.6 30.42
        via1 1.0 30.3 x
        via2 1.35 30.3 x
        rect m2 0.84 30.16 1.535 30.44
        rect m3 0.7 30.0 1.6 31.1
        via3 1.15 30.9
        rect m1 4.0 30.18 5.3 30.42
        via1 4.2 30.3 x
        via2 4.55 30.3 x
        rect m2 4.04 30.16 4.735 30.44
        rect m3 4.0 30.0 4.9 31.1
        via3 4.45 30.9
    }
}

# ============================================================================
# Output
# ============================================================================

proc finish {} {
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

# The lower window's n-well stripe ends 1.015 um past its last row and must
# stay 4.5 um from the deep n-well.
set lo_y   0.0
set lo_top [expr {$lo_y + $rows * $cell_h}]
set dnw_y0 [expr {$lo_top + 1.015 + 4.6}]
set hi_y   [expr {$dnw_y0 + 2.0}]
set hi_top [expr {$hi_y + $rows * $cell_h}]
set pre_h  3.6
set dnw_y1 [expr {$hi_top + $pre_h + 11.03 + [core_shift 1]}]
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

# ---- upper sense amplifier beyond pre_hi
in_frame 0 [expr {$hi_top + $pre_h}] 1 1 sense_hi

# ---- lower sense amplifier beyond pre_lo
in_frame 0 [expr {$lo_y - $pre_h}] 1 -1 sense_lo

# ---- VDD and VSS straps on met4, end to end
set col_y0 [expr {$lo_y - $pre_h - 15.1}]
set col_y1 [expr {$dnw_y1 - 12.03 + 31.1}]
rect m4 [lindex $strap_a 0] $col_y0 [lindex $strap_a 1] $col_y1
text VSS m4 [centre $strap_a] [expr {$col_y0 + 0.5}]
rect m4 [lindex $strap_b 0] $col_y0 [lindex $strap_b 1] $col_y1
text VDD m4 [centre $strap_b] [expr {$col_y0 + 0.5}]

# ---- supply straps on met3
rect m3 [lindex $strap_a 0] [expr {$lo_y - $pre_h - 14.5}] [lindex $strap_a 1] [expr {$lo_top + 0.3}]
rect m3 [lindex $strap_b 0] [expr {$lo_y - 3.0}] [lindex $strap_b 1] [expr {$lo_top + 3.0}]
rect m3 [lindex $strap_a 0] [expr {$lo_top + 2.4}] [lindex $strap_b 1] [expr {$lo_top + 3.0}]
rect m3 [lindex $strap_a 0] [expr {$lo_top + 2.4}] [lindex $strap_a 1] [expr {$dnw_y1 - 1.03}]
text VMID m3 [expr {$cell_w / 2.0}] [expr {$lo_top + 2.7}]
rect m3 [lindex $strap_b 0] [expr {$dnw_y0}] [lindex $strap_b 1] [expr {$dnw_y1 - 12.03 + 17.8}]
text VSTK m3 [centre $strap_b] [expr {$hi_y + 1.6}]

# ============================================================================
# Write
# ============================================================================

finish
select top cell
cd $out_dir
save column
gds write column
quit -noprompt
