# Operating point of the sleep state

The sleep bench took its settled offset and current from the last 0.2 ms of a 2 ms transient
with CLK stopped. `benches/sleep_op.tcl` now takes them from an operating point of the sleep
state, with each block's share of the current. Its deck is the macro from the run's `run.sp`,
with a 0 V source in every block's VDD, VSTK and VMID pins, the sleep-state supplies and inputs
(VDDH at 0 V, CLK low, SLP high), and a 1 kOhm tie on each of the 310 bistable nodes (the
rail-side node of the 256 cells, the 32 sense-amplifier output latches and the slave latches of
the 22 sequencer flip-flops), each to the rail it sits at when the transient ends. Every run
below is a copy of the deck that
`signoff sim signoff/khastack.toml sleep --corner tt --samples 0 --at temp=27` wrote (schematic
blocks, extracted column), run by hand one at a time, with `.temp` changed for 0 C and 70 C.

## Failures

The first op deck stopped after 13 s with "The needed element doesn't exist in the matrix, but
KLU mode cannot create a new element". KLU cannot place a `.nodeset` on a node that only voltage
sources touch, and VSTK and VMID are such nodes once every block's pins go through sense
sources.

With a nodeset on every node that `wrnodev` wrote (1850) and ngspice's default fallbacks, the
deck gave the results below.

| Start | Temperature | Result |
|---|---|---|
| transient at 2.2 us | 27 C | direct Newton, dynamic and true gmin stepping and source stepping failed, transient op still running after 9 CPU minutes (stopped) |
| transient at 2 ms | 70 C | direct Newton converged in 45 iterations, 113 CPU s |
| transient at 2 ms | 27 C | direct Newton and dynamic gmin stepping failed, true gmin stepping still running after 8 CPU minutes (stopped) |
| transient at 100 ms | 27 C | direct Newton not finished after 5 CPU minutes (stopped) |

Each Newton iteration spent about 1.9 s in matrix load with 1850 nodesets (86 s for the 45
iterations at 70 C), against tens of milliseconds in a transient, so the nodesets set the cost.
Without any nodeset the 27 C case failed Newton, both gmin steppings and source stepping within
2 CPU minutes. With nodesets on the 131 nodes of the holder, nbias, midref, rail switch and
sensed rails, Newton and dynamic gmin stepping still failed from the state at 2 ms.

## Cause

In sleep at 27 C and below several nodes have only femtoamp paths and move for tens of
milliseconds after the clock stops: stack nodes inside wld_hi (0.1 to 0.3 V between 2 ms and
100 ms), the tail node of every sa_lo (0.13 V), a node of the rail switch (0.16 V) and the trim
decoder node NET2 of the holder (0.82 V). VMID moved from +8.6 mV at 10 ms to +6.4 mV at 100 ms
at 27 C. From the state at 2 ms Newton starts too far from the operating point on those nodes,
and the stepping fallbacks do not converge either. At 0 C the body nodes of some devices
(wd_hi's MNDR) have no conductance left at all, and Newton ran into a singular matrix.

## Changes

- The deck runs the quiet sleep to 100 ms with steps of up to 500 us, in the same CPU time as
  2 ms with steps of up to 20 us (278 s against 281 s at 27 C), and writes its node voltages
  at 100 ms to `sleep_state.ic`.
- `sleep_op.tcl` puts nodesets on the 134 nodes of the holder, nbias, midref, rail switch and
  the nets between them only, and gives the blocks' own sensed nets the rail's value in place of
  the rails.
- Newton runs alone with up to 1000 iterations (`itl1=1000 gminsteps=0 srcsteps=0`). The script
  fails when ngspice falls back to a transient op, reports an error or no iteration count, when
  a tie has more than 1 mV across it, or when the block shares do not add up to the VDD current.

From the state at 100 ms Newton then converged in 224 iterations (61 CPU s) at 27 C and in 164
at 70 C, all tt. At 0 C (tt) it diverged into a singular matrix at the body node of wd_hi's MNDR,
which has no conductance left. With 1e15 ohm from every node to ground (`rshunt`, about 10 pA in
all) it converged at 0 C in 149 iterations (39 s) and at 70 C in 164 (45 s), but not at 27 C,
where it ran out of its 1000 iterations and ngspice fell back to a transient op (the post of the
`signoff sim` run started 07:51 UTC, which the script failed).

## Status

No one set of options converges at 0, 27 and 70 C, so the operating point is not the bench's
settled state. The sleep rows keep their figures from the transient, which now ends at 100 ms:
`mid_offset_mv` is the worst offset from ASLEEP to 100 ms and `i_vdd_ua` the current over the
last 10 ms plus the clock's share. `tclsh benches/sleep_op.tcl RUN_DIR` runs on a finished sleep
run's folder and prints the operating point, the block shares and the rows' figures with the
operating point in place of the end of the transient (`mid_offset_op_mv`, `i_vdd_op_ua`). The
comparison with long transients is in `doc/records/sleep_op.md`. The skewed corners and the
mismatch samples have not been run with the operating point.

## The quiet sleep to 3.2 s

The stability bench put the sleep loop's crossover at 0.264 Hz at slow_cold (a time constant of
0.60 s), so 100 ms covered a sixth of it. The sleep bench now runs the quiet sleep to 3.2 s with
steps of up to 10 ms. A single run at slow_cold took 381 CPU s in `signoff sim` (6.3 minutes,
shared machine) and one at fs_hot 287 CPU s, against 4.8 to 6.1 minutes for the 100 ms bench in
the last whole run. From the 3.2 s state the operating point converged at slow_cold as well
(`doc/records/sleep_op.md`), within 0.12 mV and 6 pA of the transient's last tenth, so the
transient's settled figures stand as the bench's.

## A coarser step in the quiet sleep

The quiet sleep takes about half of a run's Newton iterations (`notes/huge_pages.md`): at tt with
the 10 ms limit, copies stopped at 0.1 s and 1 s took 11785 and 14043 of the whole run's 22590,
so a time point costs 23 iterations from 0.1 s to 1 s and 33 from 1 s to 3.2 s. Each run below
is a copy of a deck that `signoff sim signoff/khastack.toml sleep --corner C --samples 0` wrote
on 2026-12-27 (schematic leaves, extracted column), run with plain ngspice on one thread beside
two to five other jobs, with only the step limit changed.

| Step limit | Corner | Iterations | mid_offset_mv | mid_end_mv | i_vdd_ua |
|---|---|---|---|---|---|
| 10 ms | tt | 22590 | 29.8154 | 0.2527 | 0.176111 |
| 40 ms | tt | 18705 | 29.8154 | 0.4135 | 0.176113 |
| 100 ms | tt | 13600 | 29.8154 | -0.0404 | 0.176109 |
| 10 ms | fast_hot | not printed | 27.5629 | 1.0369 | 1.64467 |
| 100 ms | fast_hot | 11606 | 27.5628 | 1.0380 | 1.64467 |
| 10 ms | slow_cold | not printed | 33.7437 | 2.3817 | 0.138095 |
| 100 ms | slow_cold | 15861 | 29.9390 | 2.7061 | 0.138096 |

At slow_cold the worst offset lies in the quiet sleep, at 0.24 s, and the 100 ms limit gave it
3.8 mV lower, so that step no longer resolves the figure. The limit stays at 10 ms.
