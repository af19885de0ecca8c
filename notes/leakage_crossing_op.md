# Leakage bench lost its cells in gmin stepping

At three crossings the `leakage` bench printed `cells_held` = 256 of 512 and no ratio:
`tt_vdd_high` (tt, 1.98 V, 27 C), `ss_cold_rclow` (ss, 1.62 V, 0 C) and `sf_cold_vddh_high`
(sf, 1.62 V, 0 C), in `doc/records/crossings.md` (schematic). The stacked current read 0.53 nA,
86 nA and 183 nA. The runs took 732, 165 and 407 CPU seconds, against 52 to 81 s at the other
crossings.

Cause: Newton did not converge from the `.nodeset` values, ngspice fell back to dynamic gmin
stepping, and the point it found had every cell at its metastable point (Q = QB = 0.75 V in the
plain array and 1.52 V in the upper cells at tt). The cells then resolved at random in the
200 ns transient, and the large stacked currents are the crowbar current of cells still
undecided. A copy of the `ss_cold_rclow` run with `itl1=1000` fell back to gmin stepping all the
same (14 CPU minutes). The bench voids the ratio when a cell is lost, so no figure was wrong.

Fix, not yet made: the operating point holds each cell's data by a 1 kOhm resistor from its rail-side node, as
the `midop` and `stability` benches do, so that no fallback can settle on a metastable cell. The
leakage row itself is judged at tt and 1.8 V, where the operating point converges.

Fixed: the bench ties each cell's rail-side storage node to its rail through 1 kOhm, as midop
does. In `make crossings` (started 00:52 UTC on 2026-12-25) every crossing held all 512 cells.
