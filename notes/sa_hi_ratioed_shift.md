# sa_hi clamp shift replaced

The clamp version of sa_hi (see `sa_hi_clamp.md`) passed the StrongARM decision through native
nfet_05v0_nvt clamps into a thin VDD latch whose NMOS were made long so that the clamps could
overpower them. It read correctly at tt, but the pattern bench gave no value at any cold corner,
and the upper read that sets Q took 3.2 ns at tt against 1.4 ns for the one that clears it
(access bench, schematic).

Cause: the shift was a ratioed fight. The clamp's drive falls with VDD and temperature while the
latch it must flip stays put, so the margin shrinks at ss, 1.62 V, 0 C. The native device also
departs from the g5v0d10v5 devices that the specification names for level shifting.

Fix: a ratio-free shift of g5v0d10v5 devices only. Small thick PMOS (MPHS, MPHR) from VSTK,
gated by OUTN and OUTP, pull YS or YR up from VSS. Thick NMOS clear both nodes while SAED (the
sense strobe before its shift up) is low, and thick inverters on VDD drive the set and reset
inputs of a thin NAND latch. Nothing fights while the decision is shifted. When SAED falls, the
clearing NMOS meet the conducting PMOS for the lsu delay, but the latch holds Q whatever YS
does then, and that current flows from VSTK to VSS, not into VMID.

Access bench, schematic, TSAE 01: 1.32 ns at tt, 1.98 ns at slow_cold and 1.00 ns at fast_hot,
no read errors (the clamp version gave 3.20 ns at tt and 5.19 ns at slow_cold).
