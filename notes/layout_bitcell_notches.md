# Notches at the bitcell cross-coupling contacts

The first bitcell failed poly.2 and li.3 at its two cross-coupling contacts, with spacing
errors inside shapes of one net.

Cause: each poly contact pad was 0.03 um taller than the poly that joins it to the gate, and the
li pad of the Q contact stopped 0.1 um below the li that comes down from the pull-up drain. The
gaps between the pieces of one shape count as spacing.

Fix: each pad and its poly extension share one height, the Q contact sits flush with the top of
the pull-up gate, and the li covers the whole pad up to the drain.
