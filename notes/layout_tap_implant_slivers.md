# Implant slivers at the window end taps

The array was clean in Magic's full rules, but the kit's KLayout deck reported nsdm.2 and
psdm.2 (implant width under 0.38 um) at every end of both windows.

Cause: the n-tap under each pull-up strip and the p-tap under each pull-down strip sat 0.35 um
diagonally from the implant of the neighbouring strip of the same type. Magic fills implant
gaps under 0.38 um when it writes the GDS, which left a 0.02 um sliver between the two
regions.

Fix: the n-taps start at x = 1.95 um and the p-taps end 0.25 um past the source contact, so
both implant gaps are at least 0.38 um and nothing is filled.
