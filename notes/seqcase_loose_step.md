# Sleep entry lost in the wake_novddh bench under a looser time step

To cut its cost, the wake_novddh deck was given `.option trtol=14 chgtol=3e-14`. The
`signoff sim` run at tt (schematic leaves, extracted column, sequencer as kit cells) then printed
`VDDH removed before ASLEEP rose` and no figure. ASLEEP was still at 3 nV when VDDH began to
fall at 1150 ns, and HBA was at 1.80 V while VDDH was absent, where the unchanged deck had
ASLEEP high from 1100 ns and HBA low. RDY came back at 2051 ns as before. The abort deck with the
same settings gave its usual figures (`rdy_back = 1`, `t_back_ns = 140.558` against 140.509).

## Cause

Not traced to one flip-flop. The failure is of the same kind as `notes/coarse_step_flop_flip.md`:
a charge floor of 3e-14 C lies far above the charge of the kit flip-flops' few-fF inner nodes, so
their truncation error is bounded by the floor alone, and with trtol doubled as well the error
allowed on them is six times that of the defaults. The steps through a clock edge grow with it,
and a latch that is bistable while the clock is high can then settle on the wrong state.

## Fix

Both sequencer-case decks keep ngspice's default trtol and charge floor and their 2 ns maximum
step. The pattern bench, whose sequencer runs as RTL through d_cosim, takes only `xtrtol=14`
(`notes/pattern_bench_cost.md`).
