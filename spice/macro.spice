* ============================================================================
* macro.spice  khastack 16x16 stacked-pair retention SRAM
* ============================================================================
* Hand-written. Needs wires.spice and one definition of seq (seq_rtl.spice
* for d_cosim, or the synthesised seq_cells.spice) from the deck.

* ============================================================================
* slice: one bit of every word
* ============================================================================
* The column stacks the upper window (words 8..15, VMID..VSTK) on the lower
* one (words 0..7, VSS..VMID). Upper write data is shifted up by its own lsu.

.subckt slice VSTK VMID VSS VDD
+ W0_0 W0_1 W0_2 W0_3 W0_4 W0_5 W0_6 W0_7
+ W1_0 W1_1 W1_2 W1_3 W1_4 W1_5 W1_6 W1_7
+ PRE0_N PRE1_N SAE0 SAE1 SAED0 DEN0 DEN1 SEL D WEU Q

* ---- stacked column
xcol VSTK VMID VSS VDD
+ W0_0 W0_1 W0_2 W0_3 W0_4 W0_5 W0_6 W0_7
+ W1_0 W1_1 W1_2 W1_3 W1_4 W1_5 W1_6 W1_7
+ PRE0_N PRE1_N SAE0 SAE1 SAED0 bl0 blb0 bl1 blb1 q0 q1 column

* ---- upper write path, shifted to VMID..VSTK
* D reaches the shifter only in an upper write. Ungated, every bus edge cost
* about 0.2 pC from VSTK and put half of it into VMID (notes/data_shift_gating.md).
xgate  D WEU VSS VSS VDD VDD dg sky130_fd_sc_hd__and2_1
xshift dg du dub VDD VSS VSTK VMID lsu
xwdhi  bl0 blb0 du dub DEN0 VMID wd_hi

* ---- lower write path
xinv   D VSS VSS VDD VDD db sky130_fd_sc_hd__inv_1
xwdlo  bl1 blb1 D db DEN1 VSS wd_lo

* ---- output select
xmux   q0 q1 SEL Q VDD VSS omux
.ends slice

* ============================================================================
* macro
* ============================================================================

.subckt macro VDDH VDD VSS CLK RST_N SLP RDY ASLEEP EN WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TSAE0 TSAE1 TIB0 TIB1

* ---- sequencer and stack-rail switch
xseq  CLK RST_N SLP EN vhok RDY ASLEEP acc hba mhon mlon VDD VSS seq
xrsw  VDDH VDD VSS vstk vmax mhon mlon vhok railsw

* ---- mid rail: reference, sleep bias and holder
xref  vstk VSS vref midref
xbias VDD VSS ibias nbias
xhold vstk vmid VSS VDD vref vmid hba TIB0 TIB1 ibias holder

* ---- CMID, both halves the same nfet at VSTK/2, with its wells
xcmid  vstk vmid VSS cmid
xcmidw vstk vmid VSS cmidwells

* ---- CSTK, thick-oxide gate under MIM, about 40 pF
xcsg  VSS vstk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=20 W=20 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=24 m=24
xcsm  vstk VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=12 m=12

* ---- upper write select, before the data shifters
xweu  WE abuf3 VSS VSS VDD VDD weu sky130_fd_sc_hd__and2_4

* ---- access timer
xctl  EN WE abuf3 acc TSAE0 TSAE1 wle0 wle1 pre0_n pre1_n den0 den1 sae0 sae1 VDD VSS ctl

* ---- address buffers, lower window in VSS..VDD
* SPICE folds case, so a buffered net spelt a0 would be the pin A0 itself.
xba0  A0 VSS VSS VDD VDD abuf0 sky130_fd_sc_hd__buf_2
xba1  A1 VSS VSS VDD VDD abuf1 sky130_fd_sc_hd__buf_2
xba2  A2 VSS VSS VDD VDD abuf2 sky130_fd_sc_hd__buf_2
xba3  A3 VSS VSS VDD VDD abuf3 sky130_fd_sc_hd__buf_2
xia0  A0 VSS VSS VDD VDD a0b sky130_fd_sc_hd__inv_2
xia1  A1 VSS VSS VDD VDD a1b sky130_fd_sc_hd__inv_2
xia2  A2 VSS VSS VDD VDD a2b sky130_fd_sc_hd__inv_2

* ---- shifts to the upper window, VMID..VSTK
xsa0  abuf0  u0 u0b     VDD VSS vstk vmid lsu
xsa1  abuf1  u1 u1b     VDD VSS vstk vmid lsu
xsa2  abuf2  u2 u2b     VDD VSS vstk vmid lsu
xswle wle0   wle0u wle0ub VDD VSS vstk vmid lsu
xspre pre0_n pre0u pre0ub VDD VSS vstk vmid lsu
xssae sae0   sae0u sae0ub VDD VSS vstk vmid lsu
xsden den0   den0u den0ub VDD VSS vstk vmid lsu

* ---- upper row drivers (word line r of words 8+r)
xrh0  u0b u1b u2b wle0u wh0 vstk vmid wld_hi
xrh1  u0  u1b u2b wle0u wh1 vstk vmid wld_hi
xrh2  u0b u1  u2b wle0u wh2 vstk vmid wld_hi
xrh3  u0  u1  u2b wle0u wh3 vstk vmid wld_hi
xrh4  u0b u1b u2  wle0u wh4 vstk vmid wld_hi
xrh5  u0  u1b u2  wle0u wh5 vstk vmid wld_hi
xrh6  u0b u1  u2  wle0u wh6 vstk vmid wld_hi
xrh7  u0  u1  u2  wle0u wh7 vstk vmid wld_hi

* ---- lower row drivers (word line r of words r)
xrl0  a0b   a1b   a2b   wle1 wl0 vmid VSS wld_lo
xrl1  abuf0 a1b   a2b   wle1 wl1 vmid VSS wld_lo
xrl2  a0b   abuf1 a2b   wle1 wl2 vmid VSS wld_lo
xrl3  abuf0 abuf1 a2b   wle1 wl3 vmid VSS wld_lo
xrl4  a0b   a1b   abuf2 wle1 wl4 vmid VSS wld_lo
xrl5  abuf0 a1b   abuf2 wle1 wl5 vmid VSS wld_lo
xrl6  a0b   abuf1 abuf2 wle1 wl6 vmid VSS wld_lo
xrl7  abuf0 abuf1 abuf2 wle1 wl7 vmid VSS wld_lo

* ---- word-line and control wires: columns 0..7 near, 8..15 far
xwh0  wh0 whf0 VSS wlwire
xwh1  wh1 whf1 VSS wlwire
xwh2  wh2 whf2 VSS wlwire
xwh3  wh3 whf3 VSS wlwire
xwh4  wh4 whf4 VSS wlwire
xwh5  wh5 whf5 VSS wlwire
xwh6  wh6 whf6 VSS wlwire
xwh7  wh7 whf7 VSS wlwire
xwl0  wl0 wlf0 VSS wlwire
xwl1  wl1 wlf1 VSS wlwire
xwl2  wl2 wlf2 VSS wlwire
xwl3  wl3 wlf3 VSS wlwire
xwl4  wl4 wlf4 VSS wlwire
xwl5  wl5 wlf5 VSS wlwire
xwl6  wl6 wlf6 VSS wlwire
xwl7  wl7 wlf7 VSS wlwire
xwp0  pre0u  pre0f  VSS ctlwire
xwp1  pre1_n pre1f  VSS ctlwire
xws0  sae0u  sae0f  VSS ctlwire
xws1  sae1   sae1f  VSS ctlwire
xwsd  sae0   sae0df VSS ctlwire
xwd0  den0u  den0f  VSS ctlwire
xwd1  den1   den1f  VSS ctlwire
xwsel abuf3  abuf3f VSS ctlwire
xwweu weu    weuf   VSS ctlwire

* ---- sixteen bit slices
xb0  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D0 weu Q0 slice
xb1  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D1 weu Q1 slice
xb2  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D2 weu Q2 slice
xb3  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D3 weu Q3 slice
xb4  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D4 weu Q4 slice
xb5  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D5 weu Q5 slice
xb6  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D6 weu Q6 slice
xb7  vstk vmid VSS VDD wh0 wh1 wh2 wh3 wh4 wh5 wh6 wh7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ pre0u pre1_n sae0u sae1 sae0 den0u den1 abuf3 D7 weu Q7 slice
xb8  vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D8 weuf Q8 slice
xb9  vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D9 weuf Q9 slice
xb10 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D10 weuf Q10 slice
xb11 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D11 weuf Q11 slice
xb12 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D12 weuf Q12 slice
xb13 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D13 weuf Q13 slice
xb14 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D14 weuf Q14 slice
xb15 vstk vmid VSS VDD whf0 whf1 whf2 whf3 whf4 whf5 whf6 whf7 wlf0 wlf1 wlf2 wlf3 wlf4 wlf5 wlf6 wlf7
+ pre0f pre1f sae0f sae1f sae0df den0f den1f abuf3f D15 weuf Q15 slice

* ---- wells of both windows
xwells vstk vmid VSS wells
.ends macro
