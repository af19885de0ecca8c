# N-well gaps inside the deep n-well

Two well errors came up while the upper end was drawn. The n-well of pre_hi stopped 0.19 um
short of the deep n-well ring (nwell.2a, hvi.5), and the first upper sense core left a 0.12 um
strip of p-well between its n-well and the ring on the right.

Cause: wells of the same net still need 1.27 um of space unless they merge, and the ring sits
1.03 um inside the deep n-well edge.

Fix: every VSTK n-well inside the tub (pre_hi and the sa_hi core) runs into the ring, and the
isolated p-well column on the left of the sa_hi core is exactly 1.27 um wide, which holds the
VMID rail and its p-taps.
