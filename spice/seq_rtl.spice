* ============================================================================
* seq_rtl.spice  sequencer RTL through d_cosim with kit output buffers
* ============================================================================
* Needs the global parameter vdd, the kit's sky130_fd_sc_hd.spice and
* build/seq/seq.vvp (make vvp). Bridge and model delays are set explicitly
* because XSPICE defaults to 1 ns.

.subckt seq CLK RST_N SLP EN VHOK RDY ASLEEP ACC HBA MHON MLON VDD VSS

.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model seq_rtl d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/seq/seq.vvp"]

* ---- inputs
ain [CLK RST_N SLP EN VHOK] [d_clk d_rst_n d_slp d_en d_vhok] seq_adc

* ---- sequencer, ports in module order
aseq [d_clk d_rst_n d_slp d_en d_vhok] [d_rdy d_asleep d_acc d_hba d_mhon d_mlon] seq_rtl

* ---- outputs through kit buffers
aout [d_rdy d_asleep d_acc d_hba d_mhon d_mlon] [a_rdy a_asleep a_acc a_hba a_mhon a_mlon] seq_dac
xrdy    a_rdy    VSS VSS VDD VDD RDY    sky130_fd_sc_hd__buf_2
xasleep a_asleep VSS VSS VDD VDD ASLEEP sky130_fd_sc_hd__buf_2
xacc    a_acc    VSS VSS VDD VDD ACC    sky130_fd_sc_hd__buf_2
xhba    a_hba    VSS VSS VDD VDD HBA    sky130_fd_sc_hd__buf_2
xmhon   a_mhon   VSS VSS VDD VDD MHON   sky130_fd_sc_hd__buf_2
xmlon   a_mlon   VSS VSS VDD VDD MLON   sky130_fd_sc_hd__buf_2

.ends
