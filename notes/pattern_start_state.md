# Pattern bench started from a failed operating point

The pattern deck set no cell and left the operating point to ngspice. On the sf_cold deck direct
Newton, dynamic and true gmin stepping and source stepping all failed, and ngspice fell back to a
transient operating point, which it reports only as a note in the log. The cells then started
wherever that transient left them. Every word is written before it is read, so no figure was
known to be wrong, but short copies of the deck with upper rows read before their lower partner
rows were written moved VMID by -36 to -70 mV at tt, against -17 to -29 mV once both were
written. The start state was part of the figure.

## Cause

Nothing defined the 512 storage nodes or told a failed operating point from a good one. A
`.ic` on every cell node had made the sleep bench's operating point take over 15 minutes.

## Fix

- The deck sets every cell through the start-state switches of the sleep, wake and abort decks
  (`benches/start_state.tcl`), which open 2 ns into the run, and ties VSTK to VDD as in reset.
  Each cell starts with the inverse of its first write, so the first write burst flips every
  bit. The RTL sequencer has no flip-flops to set, so the switches on them are left out.
- `optran 0 1 1 0 0 0` in the control section turns the transient operating point off. Direct
  Newton is skipped, gmin and source stepping stay, and an operating point that they do not find
  is an ngspice error that voids the run. `tests/pattern_test.tcl` checks that a stand-in deck
  with a node that has no DC solution gives no figure, and that the same deck without the
  `optran` line gives its figures through a transient operating point.

Copies of the deck stopped at 40 ns, run by `signoff sim` at tt and sf_cold with `--samples 0`
(schematic leaves, extracted column), found the operating point by true gmin stepping at tt and
dynamic gmin stepping at sf_cold, within two CPU minutes each.
