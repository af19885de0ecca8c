# Sleep overshoot read from the static error

At the crossing ss, VDD 1.98 V, VDDH 3.6 V, 0 C (`ss_cold_high` in `doc/records/crossings.md`,
schematic) the `stability` bench printed `overshoot_sleep_pct` = 11.8 %, against the 10 % of the
sleep stability row. The same run gave a sleep phase margin of 81 degrees, a sleep loop gain of 14
at DC and a unity-gain frequency of 0.34 Hz. The other seven crossings gave 2.7 to 4.8 %.

Cause: the bench looks for the trough from the instant of the step onwards, so the level before
the step counts as an undershoot whenever it lies below the settled level. With a loop gain of 14
the load step leaves VMID 0.36 mV above where it started, and the 3.1 mV peak makes that 11.6 %.
A copy of that run that measured the trough from the peak onwards gave 0.32 % in sleep and 0.08 %
in active (1.46 % as printed), so the loop does not ring. At every crossing the printed trough
lies within 20 uV of the settled shift, so the overshoot figures there are mostly this static
error.

Fix, not yet made: the trough window of the stability bench starts at the peak, and the static
error stays a figure of its own (`settled_*_mv`). The crossing stands in `signoff/pending` until
the bench is mended and rerun.

Fixed: the bench now takes the trough from the time the response first reaches 99 % of its
peak, and `tests/stability_test.tcl` has a damped loop of DC gain 10 that must read under 2 %
(it read 10.2 % with the old window). `make crossings` (started 00:52 UTC on 2026-12-25) then
gave 0.001 to 0.89 % in sleep and 0.06 to 0.10 % in active at every crossing.
