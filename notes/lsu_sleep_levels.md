# lsu output stuck near VMID in sleep

The first lsu restored the level with thin inverters between VMID and VSTK. At ss, 0 C, with VSTK
at 1.62 V, OUT hung near VMID and 60 nA flowed (`make lsu-check`, schematic).

Cause: the thin pfet_01v8 has a threshold near 0.9 V at ss and 0 C, above the 0.81 V of gate drive
that a sleep supply of VSTK - VMID gives.

Fix: g5v0d10v5 output inverters driven 0..VSTK from the DCVS stage. Their NMOS also had only
0.81 V of drive, so thin cross-coupled keeper NMOS on OUT and OUTB finish the pull-down. The lsu
OUT fall in sleep is still 36 ns at slow_cold, which is static in sleep but listed for the corners.
