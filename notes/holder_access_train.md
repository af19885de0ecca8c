# Holder under a one-window access train

The stability bench now puts a train of 16 one-window accesses at 20 MHz on the active copy
(holder, midref, nbias, the `cmid` leaf and four stacked pairs, TIB 01), then leaves it idle for
twenty active loop periods. Each access puts `q_access` (1.02 pC) into VMID in three lobes taken
from an upper read at fast_hot in the access bench: 0.75 of it 0.3 to 2.7 ns after EN rises, then
-0.29 and +0.54 between 25.85 and 27 ns, as EN falls. The mirror image stands for the other sign.
The bench checks the charge that reached VMID against 16 `q_access` before it prints anything.

Runs: `signoff sim signoff/khastack.toml stability --corner C --samples 0`, schematic. Offsets are
VMID - VSTK/2 in mV; "after" is the time of the worst from the end of the last access cycle, and a
negative time lies inside the train.

| Corner | Base | Charge in: worst, after (ns) | Charge out: worst, after (ns) | train_mv |
|---|---|---|---|---|
| tt | -12.0 | -41.2, +130 | -43.7, -697 | -43.7 |
| slow_cold | -7.3 | -48.6, +243 | -47.5, -647 | -48.6 |
| fast_hot | -17.9 | -39.7, +88 | -45.4, -747 | -45.4 |
| sf_cold | -6.3 | +50.5, -547 | -47.6, -647 | +50.5 |
| fs_hot | -10.6 | -47.0, +180 | -46.9, -697 | -47.0 |

The `holder_train` row (within 75 mV) is met at every corner. The 50 mV design target is missed at
sf_cold (+50.5 mV inside the train), and with charge into VMID the worst at tt, slow_cold, fast_hot
and fs_hot comes 88 to 243 ns after the train has ended: the string integrator, wound up to sink
the train's average current of about 20 uA, keeps the PMOS output on after the load stops and
pulls VMID below its resting level. That is the late fall seen after a run of reads in the
extracted column, at about the same delay.

Cause: the active loop crosses over at 0.37 to 0.79 MHz over the TIB codes (0.56 MHz at tt, TIB
01), so it answers a load that stops within about 1/(2 pi fu), 280 ns at tt, and the static offset
of -6 to -18 mV takes up part of the budget before the train starts.

## With the largest access charge

The access bench then put the charge of an upper write at up to 1.28 pC (fs_hot, VDDH 3.6 V), more
than the upper read that the train first used, and the write firing table cancelled none of it
(`notes/write_charge_cancel.md`). With `q_access` at 1.28 pC the same runs gave `train_mv` of
-51.0 mV at tt, +63.3 mV at slow_cold, -52.2 mV at fast_hot, +65.8 mV at sf_cold and -58.2 mV at
fs_hot. The row is met at every corner, and the 50 mV design target is missed at every corner.
The holder was not changed in this round, because each of the means above moves the phase margin,
the active current and every whole-macro figure, which then have to be run again at every corner.

## Fix

The matched switch MPSWB removes the active offset, and the active string carries two units
of IBA, which doubles the output pair's gm and the loop's crossover (`notes/holder_burst_recovery.md`).
With that holder the train stays within 45.0 mV at every corner (worst +45.0 mV at sf_cold,
single stability runs, schematic), inside the 50 mV design target.
