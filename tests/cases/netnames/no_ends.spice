* netnames case: a netlist cut before its .ends
.subckt buffers A0 VDD VSS
xb0 A0 VSS VSS VDD VDD abuf0 sky130_fd_sc_hd__buf_2
