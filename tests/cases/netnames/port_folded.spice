* netnames case: buffered nets spelt as the ports in lower case
.subckt buffers A0 A3 VDD VSS
xb0 A0 VSS VSS VDD VDD a0 sky130_fd_sc_hd__buf_2
xb3 A3 VSS VSS VDD VDD a3 sky130_fd_sc_hd__buf_2
xi0 A0 VSS VSS VDD VDD a0b sky130_fd_sc_hd__inv_2
.ends buffers
