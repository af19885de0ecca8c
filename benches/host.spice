* ============================================================================
* host.spice  bench host that waits for RDY before each access
* ============================================================================
* RDY is sampled on the rising clock edge, and the host's EN pulse for the
* cycle passes only while the sampled RDY is high.

.subckt host clk enp rdy en vdd vss
xsample clk rdy vss vss vdd vdd ready sky130_fd_sc_hd__dfxtp_1
xgate   enp ready vss vss vdd vdd en sky130_fd_sc_hd__and2_1
.ends host
