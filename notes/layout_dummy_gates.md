# Input-pair dummies kept in LVS

The first drawn sa_lo failed LVS with one nfet_01v8 more in the layout than in the schematic.

Cause: the dummies at both ends of the common-centroid input pair had source and drain on XL
and the gate on the low rail. A transistor whose gate is on another net is not a shorted
device, so LVS kept it (the two dummies merged into one parallel device).

Fix: each dummy gate is tied through li and met1 to the XL node beside it, so gate, source and
drain are one net and LVS drops the device. The dummies stay in the extracted netlist, where
their junction and gate capacitance loads XL.
