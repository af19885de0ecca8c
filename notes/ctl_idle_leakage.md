# ctl idle leakage at 70 C

The first ctl drew 185 nA from VDD when idle at tt and 70 C, most of the 2 uA sleep row.

Cause: the thin PMOS of the large output drivers.

Fix: hvt PMOS in the drivers, 40 nA at tt and 70 C. At fast_hot ctl still idles at 0.41 uA.
