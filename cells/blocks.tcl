# ============================================================================
# blocks.tcl  device lists of the generated leaf cells
# ============================================================================
# Read by cells/schgen.tcl. A block line gives the cell, its title and its
# ports in symbol order, then each device line gives
#   name  model  W  L  mult  {nets}  {reason}
# with nets in the order D G S B.

set blocks  [dict create]
set current {}

proc block {name description ports} {
    global blocks current
    dict set blocks $name [dict create description $description ports $ports devices {}]
    set current $name
}

proc device {name model width length mult nets reason} {
    global blocks current
    set devices [dict get $blocks $current devices]
    lappend devices [list $name $model $width $length $mult $nets $reason]
    dict set blocks $current devices $devices
}

# ---- static CMOS gates
# Pull-ups here take the drain on the supply and the source on the output.
# The devices are symmetric, and the order keeps the netlists as simulated.
proc inverter {tag input output rails wn wp args} {
    set option [dict merge {-length 0.15 -nmos nfet_01v8 -pmos pfet_01v8 -reason {}} $args]
    lassign $rails high low
    set length [dict get $option -length]
    set down [dict get $option -reason]
    set up   $down
    if {$down eq ""} {
        set down "inverter pull-down"
        set up   "inverter pull-up, 2x for mobility"
    }
    device MN$tag [dict get $option -nmos] $wn $length 1 [list $output $input $low $low] $down
    device MP$tag [dict get $option -pmos] $wp $length 1 [list $high $input $output $high] $up
}

proc nand {tag inputs output rails wn wp {reason {}}} {
    lassign $rails high low
    set count [llength $inputs]
    if {$reason eq ""} { set reason "series of $count, widened" }
    for {set i 0} {$i < $count} {incr i} {
        set upper [expr {$i == 0 ? $output : "${tag}_s$i"}]
        set lower [expr {$i == $count - 1 ? $low : "${tag}_s[expr {$i + 1}]"}]
        device MN$tag[string index abcdefgh $i] nfet_01v8 $wn 0.15 1 \
            [list $upper [lindex $inputs $i] $lower $low] $reason
    }
    for {set i 0} {$i < $count} {incr i} {
        device MP$tag[string index abcdefgh $i] pfet_01v8 $wp 0.15 1 \
            [list $high [lindex $inputs $i] $output $high] {parallel pull-up}
    }
}

proc nor2 {tag inputs output rails wn wp} {
    lassign $rails high low
    lassign $inputs first second
    device MN${tag}a  nfet_01v8  $wn  0.15  1  [list $output  $first   $low     $low]   {parallel pull-down}
    device MN${tag}b  nfet_01v8  $wn  0.15  1  [list $output  $second  $low     $low]   {parallel pull-down}
    device MP${tag}a  pfet_01v8  $wp  0.15  1  [list $high    $first   ${tag}_s $high]  {series of 2, widened}
    device MP${tag}b  pfet_01v8  $wp  0.15  1  [list ${tag}_s $second  $output  $high]  {series of 2, widened}
}

# ============================================================================
# Array periphery
# ============================================================================

# ---- precharge
foreach {name description} {
    pre_hi  {bit-line precharge to VSTK}
    pre_lo  {bit-line precharge to VMID}
} {
    block $name $description {BL inout BLB inout PRE_N in VHI inout}
    device MPBL   pfet_01v8  1    0.15  1  {BL  PRE_N VHI VHI}  {restores a written bit line in 0.3 ns}
    device MPBLB  pfet_01v8  1    0.15  1  {BLB PRE_N VHI VHI}  {restores a written bit line in 0.3 ns}
    device MPEQ   pfet_01v8  0.5  0.15  1  {BL  PRE_N BLB VHI}  {equaliser, half the precharge}
}

# ---- write drivers
foreach {name description} {
    wd_hi  {write driver to VMID}
    wd_lo  {write driver to VSS}
} {
    block $name $description {BL inout BLB inout D in DB in DEN in VLO inout}
    device MNENL  nfet_01v8  1  0.15  1  {BL  DEN NL  VLO}  {stack of two, flips a cell in 1 ns}
    device MNDL   nfet_01v8  1  0.15  1  {NL  DB  VLO VLO}  {stacked, so off-state leakage stays low}
    device MNENR  nfet_01v8  1  0.15  1  {BLB DEN NR  VLO}  {stack of two, flips a cell in 1 ns}
    device MNDR   nfet_01v8  1  0.15  1  {NR  D   VLO VLO}  {stacked, so off-state leakage stays low}
}

# ============================================================================
# Control and decode logic
# ============================================================================

# ---- row gates and word-line drivers
foreach {name description} {
    wld_hi  {upper row gate and word-line driver}
    wld_lo  {lower row gate and word-line driver}
} {
    block $name $description {
        S0 in  S1 in  S2 in  WLE in  WL out  VHI inout  VLO inout
    }
    nand      D  {S0 S1 S2 WLE}  WLB  {VHI VLO}  1.68  0.84  {series of 4, 4x the output NMOS gate load}
    inverter  W  WLB             WL   {VHI VLO}  1.5   3.0   -reason {16 access gates plus 30 fF in 0.1 ns}
}

# ---- read data multiplexer
block omux {2:1 read data multiplexer} {
    Q0 in  Q1 in  SEL in  Q out  VDD inout  VSS inout
}
inverter  S  SEL        SELB  {VDD VSS}  0.42  0.84
nand      A  {SEL Q0}   QA    {VDD VSS}  0.84  0.84
nand      B  {SELB Q1}  QB    {VDD VSS}  0.84  0.84
nand      Q  {QA QB}    Q     {VDD VSS}  1.0   1.0   {one flip-flop input and 10 fF}

# ---- access timer stages
proc delay {tag input output} {
    inverter $tag $input $output {VDD VSS} 0.42 0.84 -length 0.45 -reason {delay stage, long channel}
}

proc delay_chain {prefix input count} {
    for {set i 1} {$i <= $count} {incr i} {
        delay $prefix$i $input $prefix$i
        set input $prefix$i
    }
}

# TSAEn high sends the sense enable through the extra delay stages.
proc trim_stage {bit input count} {
    delay_chain D${bit}_ $input $count
    nand  M${bit}A  [list $input T${bit}B]          M${bit}A  {VDD VSS}  0.84  0.84
    nand  M${bit}B  [list D${bit}_$count TSAE$bit]  M${bit}B  {VDD VSS}  0.84  0.84
    nand  M$bit     [list M${bit}A M${bit}B]        TR$bit    {VDD VSS}  0.84  0.84
}

proc window_driver {tag input output} {
    inverter $tag $input $output {VDD VSS} 6.0 12.0 -pmos pfet_01v8_hvt \
        -reason {0.3 to 0.6 pF of window load, hvt pull-up for sleep leakage}
}

# ---- access timer
block ctl {access timer} {
    EN in  WE in  A3 in  ACC in  TSAE0 in  TSAE1 in
    WLE0 out  WLE1 out  PRE0_N out  PRE1_N out  DEN0 out  DEN1 out  SAE0 out  SAE1 out
    VDD inout  VSS inout
}
inverter  WE  WE        RD   {VDD VSS}  0.84  1.68
inverter  A3  A3        A3B  {VDD VSS}  1.0   2.0
inverter  T0  TSAE0     T0B  {VDD VSS}  0.42  0.84
inverter  T1  TSAE1     T1B  {VDD VSS}  0.42  0.84
nand      EB  {EN ACC}  EB   {VDD VSS}  0.84  0.84
inverter  E   EB        E    {VDD VSS}  1.5   3.0   -reason {fans out to gates and the chain}

# ---- delay chain, word-line tap at C2
delay_chain C E 4
inverter  E1   C2   E1N  {VDD VSS}  0.84  1.68
inverter  E1N  E1N  E1   {VDD VSS}  1.0   2.0

# ---- sense enable trim
trim_stage 0 C4  2
trim_stage 1 TR0 4
nand      SB   {E TR1}  SB   {VDD VSS}  0.84  0.84
inverter  S    SB       S    {VDD VSS}  1.0   2.0
delay     SD1  S        SD1
delay     SD2  SD1      SD
nand      K    {RD SD}  K    {VDD VSS}  0.84  0.84

# ---- write and precharge windows
nor2      O1   {E E1}   O1B  {VDD VSS}  0.42  1.68
inverter  O1   O1B      O1   {VDD VSS}  1.0   2.0
nor2      O2   {E C4}   O2B  {VDD VSS}  0.42  1.68
inverter  O2   O2B      O2   {VDD VSS}  1.0   2.0

# ---- drivers for each half
# The word line and precharge of the addressed pair row fire in both windows on
# every cycle, so the lower window takes back the bit-line and word-line charge
# that the upper one leaves in VMID. Sensing and write enables follow A3.
foreach {half address} {0 A3 1 A3B} {
    nand           WL$half  {E E1 K}                WLB$half  {VDD VSS}  4.0  1.5
    window_driver  WL$half  WLB$half  WLE$half
    nand           SA$half  [list S RD $address]    SAB$half  {VDD VSS}  3.0  2.0
    window_driver  SA$half  SAB$half  SAE$half
    nand           DE$half  [list O1 WE $address]   DEB$half  {VDD VSS}  3.0  2.0
    window_driver  DE$half  DEB$half  DEN$half
    inverter       PB$half  O2  PRB$half  {VDD VSS}  3.0  6.0
    inverter       PR$half  PRB$half  PRE${half}_N  {VDD VSS}  8.0  16.0  -pmos pfet_01v8_hvt \
        -reason {16 precharge pairs, off before the word line}
}
