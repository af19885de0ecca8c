# Tail gate contacts under the cross-coupled pair

When the sa_hi tail went from W = 4 to W = 1, the first redrawn core failed poly.2 and li.3 in
both Magic and KLayout at one gate contact of the tail.

Cause: the stacked tail was drawn as one 1 um strip at its old x position, so its right-hand
gate contact came to lie under the first gate of the cross-coupled NMOS. With the shorter strip
the core no longer moves up, and that gate's poly now ends 0.035 um above the contact pad. The
old four-finger tail was kept clear only by the 0.2 um of extra height that was added for its
contacts.

Fix: the stack is drawn from the low rail towards the tail node ({LOW SAE TS SAE TAIL}), with
the tail node under its riser at x = 2.16 um, so both gate contacts sit left of the cross-coupled
pair as in sa_lo. The SAE track is carried on to the SAE riser at x = 2.34 um. The core shift is
now the tail strip's height over 1 um for both amplifiers, and the upper end of the column is
1.2 um shorter.
