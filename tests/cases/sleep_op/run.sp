* stand-in macro for the sleep operating point, 1.8 V
.param vdd=1.8
.option klu
.subckt column VSTK VMID VSS VDD Q0 Q1
rstack VSTK VSS 1.8g
rmid   VMID VSS 1g
rq0  xupper0_q  VMID 1k
rqb0 xupper0_qb VSTK 1k
rl0  xlower0_q  VMID 1k
rlb0 xlower0_qb VSS  1k
rq1  xupper1_q  VMID 1k
rqb1 xupper1_qb VSTK 1k
rl1  xlower1_q  VMID 1k
rlb1 xlower1_qb VSS  1k
rq2  xupper2_q  VMID 1k
rqb2 xupper2_qb VSTK 1k
rl2  xlower2_q  VMID 1k
rlb2 xlower2_qb VSS  1k
rq3  xupper3_q  VMID 1k
rqb3 xupper3_qb VSTK 1k
rl3  xlower3_q  VMID 1k
rlb3 xlower3_qb VSS  1k
rq4  xupper4_q  VMID 1k
rqb4 xupper4_qb VSTK 1k
rl4  xlower4_q  VMID 1k
rlb4 xlower4_qb VSS  1k
rq5  xupper5_q  VMID 1k
rqb5 xupper5_qb VSTK 1k
rl5  xlower5_q  VMID 1k
rlb5 xlower5_qb VSS  1k
rq6  xupper6_q  VMID 1k
rqb6 xupper6_qb VSTK 1k
rl6  xlower6_q  VMID 1k
rlb6 xlower6_qb VSS  1k
rq7  xupper7_q  VMID 1k
rqb7 xupper7_qb VSTK 1k
rl7  xlower7_q  VMID 1k
rlb7 xlower7_qb VSS  1k
rout0 Q0 VSS 1k
rout1 Q1 VDD 1k
.ends column
.subckt lsu VSTK VMID
rshift VSTK VMID 0.8g
.ends lsu
.subckt sky130_fd_sc_hd__dfrtp_1 VDD VSS Q
rslave a_1108_47# VSS 1k
rout Q VSS 1k
.ends sky130_fd_sc_hd__dfrtp_1
.subckt sky130_fd_sc_hd__dfstp_1 VDD VSS Q
rslave a_1032_413# VDD 1k
rout Q VDD 1k
.ends sky130_fd_sc_hd__dfstp_1
.subckt seq RDY HBA VDD VSS
rlogic VDD VSS 1.8g
x_1_ VDD VSS n_state sky130_fd_sc_hd__dfrtp_1
x_2_ VDD VSS HBA sky130_fd_sc_hd__dfstp_1
x_3_ VDD VSS RDY sky130_fd_sc_hd__dfrtp_1
.ends seq
.subckt railsw VDD VSTK
rml VDD VSTK 1m
.ends railsw
.subckt holder VSTK VMID VSS
rtop    VSTK VMID 1k
rbottom VMID VSS  1.25k
.ends holder
.subckt slice VSTK VMID VSS VDD
xcol VSTK VMID VSS VDD q0 q1 column
xshift VSTK VMID lsu
.ends slice
.subckt macro VDDH VDD VSS CLK RST_N SLP RDY ASLEEP EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 TSAE0 TSAE1 TIB0 TIB1
xseq RDY hba VDD VSS seq
xrsw VDD vstk railsw
xhold vstk vmid VSS holder
xb0 vstk vmid VSS VDD slice
xb1 vstk vmid VSS VDD
+ slice
.ends macro
vvdd vdd 0 {vdd}
xdut vddh vdd vss clk rst_n slp rdy asleep en we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tsae0 tsae1 tib0 tib1 macro
.control
tran 1n 10n
.endc
.param signoff_spare0=0
.end
