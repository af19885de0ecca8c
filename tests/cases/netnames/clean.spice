* netnames case: ports and inner nets each spelt one way
.subckt buffers A0 A3 VDD VSS
xb0 A0 VSS VSS VDD VDD abuf0 sky130_fd_sc_hd__buf_2
xb3 A3 VSS VSS VDD VDD abuf3 sky130_fd_sc_hd__buf_2
c0  abuf0 VSS 40f
r3  abuf3 far 40
.ends buffers
