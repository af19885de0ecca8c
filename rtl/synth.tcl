# ============================================================================
# synth.tcl  sequencer synthesis to sky130_fd_sc_hd cells
# ============================================================================

yosys -import

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# ---- read
read_liberty -lib $liberty
read_slang rtl/seq.sv
hierarchy -check -top seq

# ---- map
synth -top seq -flatten -nofsm
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# ---- clean up for SPICE
# Constants become tie cells and every port gets its own driver, so the
# netlist holds nothing but cell instances.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge
check -assert

# ---- write
tee -o build/seq/seq_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec build/seq/seq_syn.v
