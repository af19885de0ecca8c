# Whole-macro runs crawled in sleep at 27 C

The pattern bench at tt took 58 minutes, and the sleep bench at tt did not finish in 30 minutes,
while the same sleep bench at 70 C finished in 4 minutes. Partial runs of the pattern bench put
20 minutes into the first 5.5 us and 38 minutes into the last 2 us, which hold the sleep, the
removal of VDDH and the wake.

Cause: the trapezoidal rule rang on the high-impedance nodes of the sleep state (the holder and
reference at picoamp currents), and the time step collapsed. At 70 C the larger leakage damps
those nodes.

Fix: `method=gear` in the `[spice]` options. The sleep bench at 27 C then took 281 s of analysis
and kept every cell. KLU replaced Sparse 1.3 at the same time: the first 1.2 us of the pattern
bench took 221 s against 616 s, and the access bench gave the same figures with both solvers.

Open: Gear's method also moved the figures of the small benches. The holder's sleep overshoot at
fs_hot went from 0.05 % to 9.09 %, and the bias start-up at slow_cold from within 299 us to
942 us. Both still meet their rows, but the change is not explained yet, and Gear's numerical
damping can hide real ringing in a stability run.
