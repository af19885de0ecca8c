# CI over its time: the burst run last in signoff's queue

CI stops a run at 7200 s. The landing run on commit 33db45d was stopped there, inside the macro's
sign-off. The clean-clone `.ci/run` started 06:48 UTC on 2026-12-27 on the same design took 110
minutes on this machine, and in it signoff started the burst run 87 minutes in, after every
locked row's runs. The burst run took 22.6 minutes and ran its last 11 minutes alone.

## Cause

signoff queues a configuration's runs by row, the locked rows first. The burst bench's rows,
`burst_mid_reads` and `burst_data`, are the project's own, so in `signoff/khastack.toml` their
one whole-macro run waited for every locked run to start, and the end of CI waited for it.

## Fix

The burst bench and its two rows moved to `signoff/burst.toml`, a configuration of kind models of
its own with the macro's leaves, the extracted column, the same solver options and the fast_hot
corner as the macro's limits give it. `make test` runs it first on the eighth core, then the
project's tests and the column's sign-off, while the macro's sign-off runs on seven. No bench,
row, limit or figure changed.

Memory sets the order on the eighth core. Seven whole-macro sleep runs at once hold 24.05 GB of
the machine's 24.1 GB (`notes/huge_pages.md`), so the burst run (3.55 GB, from the resident size
of a copy of its deck run here) must not meet them. In the first hour the macro's seven jobs hold
the five pattern runs (2.9 GB each, `notes/pattern_bench_cost.md`), the access runs (1.45 GB
each, `rusage` of a copy at tt) and the short benches. The sleep runs come after the 25 access
runs and the 300 snm runs on the two remaining jobs: in the clean-clone run started 08:42 UTC on
2026-12-27 the access runs were at mismatch sample 13 of 20 after 39 minutes. The burst run took
22.6 minutes in the 06:48 UTC run.

## Whole run

The clean-clone `.ci/run` on commit c44b303, started 12:53 UTC on 2026-12-27, ended with exit 0
after 108 minutes (6502 s): 350 tests passed, burst.toml and column.toml `SIGNOFF PASS`, the
macro `SIGNOFF OPEN` with only its pending rows failing, and every figure as in README section 2.
Its times, from each run's deck and log:

- The burst run took 30.2 minutes from the start; the tests and the column's sign-off after it
  ended 35 minutes in. With the macro's seven jobs beside the burst run, 2.5 GB of memory was
  available (`free`, once a minute).
- The pattern runs took 64.5 to 72.4 minutes, against 54.8 to 62.6 in the 06:48 UTC run. The
  access runs that started in the first 46 minutes took 4.8 to 7.1 minutes, and the later ones 4.1
  to 4.9. The sleep runs began at 69 minutes and took 5.5 to 11.9; with seven of them at once 130
  to 310 MB was available, and with three abort, three wake_novddh and one sleep run 54 MB.
- The locked rows' last runs (stability and startup) started 95 to 98 minutes in, and the project
  rows' runs ran from 98 to 108 minutes. wake_novddh, at 8.6 to 8.8 minutes a run, ended last.

So the run no longer waits for the burst bench at its end, but it took only 2 minutes less than
the 06:48 UTC run. The macro's runs took 736 minutes in all, against 669 for the same runs there:
either the eighth whole-macro job slowed the other seven, whose runs are bound by memory traffic
(`notes/huge_pages.md`), or the machine was slower at that hour, and these runs do not tell the
two apart. What is left of the time is the macro's own work, about 105 minutes on each of seven
jobs here (pending row `bench-cpu-budget`).

## Tried and not kept

A coarser step limit on the sleep deck's quiet tail (`notes/sleep_settled_op.md`) and on the
access deck (`notes/huge_pages.md`), each to cut the macro's own work.
