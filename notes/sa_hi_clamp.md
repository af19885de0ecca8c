# sa_hi shift down never set Q

The first sa_hi passed the StrongARM decision down to VDD through a g5v0d10v5 NMOS clamp with its
gate on VDD. In a tt transient the latch side it fed stopped near 0.6 V and Q never changed.

Cause: with its gate at VDD and its body at VSS, the thick NMOS stops conducting at about 0.75 V,
below the VDD latch's trip point. Widening it and weakening the latch did not help.

Fix: a native nfet_05v0_nvt clamp, which passes up to about 1.2 V, with the latch NMOS at 1.0 um
length so the shifter can overpower it. A pull-down gated from the clamp's drain was also
removed, because that node follows the latch through the clamp and never switched it on. The
specification names g5v0d10v5 devices for level shifting, and the native device departs from
that. The clamp shift was later replaced (`sa_hi_ratioed_shift.md`).
