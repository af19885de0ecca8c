# CI over its time: whole-macro runs bound by memory

The clean-clone `.ci/run` started 00:20 UTC on 2026-12-27 took 139 minutes, and CI stops a run at
120. The sign-off of the macro took 134 of them, with 828 minutes of runs on seven jobs: pattern
318, sleep 246, access 133, wake_novddh 37, burst 31, abort 21, the rest 42. The burst run started
103 minutes in, after every locked row's runs, and ran alone for most of its 31 minutes.

## What was measured

Copies of the decks that signoff wrote in that run, run with plain ngspice on one thread and with
the start-up file that signoff writes (`set ngbehavior=hsa`), `rusage all` after the transient.

The sleep deck at tt, whole, with three to five other ngspice jobs on the machine: 612 s, of which
about 35 s netlist expansion and parsing, about 57 s the operating point (dynamic gmin stepping)
and 540 s the transient. Of its 20708 Newton iterations, 9903 fall before 100 ms and 10805 in the
quiet sleep from 100 ms to 3.2 s (373 time points). Cut at 1.3 us the deck took 7950 iterations;
matrix load was 80 % of the analysis time and factoring 10 %.

A whole-macro run holds 3.36 GB. A deck of `sky130_fd_pr__nfet_01v8` instances grew by 0.76 MB an
instance (176 MB at 200, 632 MB at 800): the kit defines its binned models inside each
transistor's subcircuit, so each instance carries model data of its own. Each Newton iteration reads the model and instance data of about 3500
transistors, and seven runs at once share the memory bus.

The deck cut at 1.3 us, run seven at a time (three plain, four with
`GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, which makes glibc ask the kernel for transparent huge
pages for the heap), gave the same 7950 iterations in each copy:

| Heap | Wall time (s) | Transient analysis (s) |
|---|---|---|
| plain (3 copies) | 405 to 428 | 308 to 323 |
| huge pages (4 copies) | 288 to 295 | 211 to 217 |

The huge-page copies ended first, so the plain copies ran their last two minutes beside three
other jobs rather than six, and the gain at seven jobs is at least the 30 % in the table. With
two to four jobs on the machine the same cut deck took 240 s of transient plain and 210 s with
huge pages (12 %).

## Cause

The measurements point to memory traffic and address translation as the bound: 3.4 GB of small heap objects in 4 kB
pages, read once per Newton iteration, and seven processes at once. The kernel here gives huge
pages only where a process asks for them (`/sys/kernel/mm/transparent_hugepage/enabled` is
`madvise`), and ngspice does not ask.

## Fix

`make test` exports `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, so every ngspice that signoff starts
has its heap in huge pages. The arithmetic is the same, and the figures do not move: each run
below printed the same `name = number` lines, every one, as the run of the same corner or sample
in the 00:20 UTC CI run.

- midop, 20 mismatch samples at tt: 11 lines each, identical.
- access at tt (175 lines), abort at tt (44 lines) and stability at tt (57 lines): identical.

`make test` also runs the project's tests and the column's sign-off on the eighth core beside the
macro's sign-off, where they took about 4 minutes before it.

Tried and not kept, on the sleep deck at tt: a 1 ms step limit in place of 10 ms (30290 iterations
and 1061 s of transient, against 20708 and 540 s); `option itl4=40` in the control section (the
same 20708 iterations); `.option itl4=30` in the deck (stopped after 12 minutes, longer than the
plain deck's whole run). KLU in place of Sparse 1.3 in the access deck ran past 19 minutes,
against 6.4 with Sparse, and was stopped. On a copy of the access deck at tt (17921 iterations), run
on 2026-12-27: a 5 ns step limit in place of 1 ns took 16515 iterations (8 % fewer) and moved
t_access_ns from 2.0977 to 2.1038, and from 3.2436 to 3.2538 on the slow_cold copy;
`.option bypass=1` took 18051. Neither was kept.

## Whole run

The clean-clone `.ci/run` started 06:48 UTC on 2026-12-27, with both changes, took 110 minutes
and gave the same `values.csv`, line for line, as the 00:20 UTC run; README section 2 gives its
bench times. With seven sleep runs at once (08:06 UTC) the ngspice processes held 24.05 GB of the
machine's 24.1 GB and 131 MB was available, so an eighth whole-macro job does not fit, and a
machine with less free memory would kill one of the seven.
