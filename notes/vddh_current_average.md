# VDDH current average depends on where the time points fall

Moving CLK in the pattern deck so that its edges fell with the bus edges changed the printed
VDDH current over the alternating reads from 180.13 uA to 174.17 uA (-3.3 %) on a short copy of
the tt deck (schematic leaves, extracted column, plain ngspice, `xtrtol=7`), although CLK drives
no node on VDDH. Halving trtol moved the same figure by only 0.04 %.

## Cause

`i_vddh_ua` is `meas tran avg i(vvddh)`, a trapezoidal average of the branch current at the
accepted points. Under Gear's method the VDDH current comes in spikes of a few tens of
picoseconds at every access edge, and the solver takes them on steps that start at a tenth of
the last one after each source corner and then at most double. The trapezoidal sum over those
points is not the charge that the solver's own rule moved, and its error depends on how the
points sit on each spike. A charge integrator on the same current (a B source driven by
`i(vvddh)` into 1 nF, `.ic` at 0, so the solver integrates it with its own rule) gave the charge
directly.

| Short copy | `meas avg` (uA) | Integrated charge over 200 ns (uA) |
|---|---|---|
| unchanged timing | 180.13 | 187.76 |
| CLK aligned with the bus edges | 174.17 | 187.74 |

The charge drawn did not change, and the printed figure reads 4 % to 7 % below it.

## Fix

`i_vddh_ua` is now the charge that a 1 nF integrator (B source driven by `-i(vvddh)`, `.ic` at
0) gathers over the alternating reads, divided by their span. The stand-in macro of
`tests/pattern_test.tcl` draws 100 uA through a resistor and 2 mA spikes 0.5 ns wide every 50 ns,
and the figure must read 120 uA. The figure is expected to rise by about 4 % at tt against the
trapezoidal average. The clock alignment, which saves 8 % of the pattern bench's iterations, is
still not taken, because it was not run with the new figure (`notes/pattern_bench_cost.md`).
