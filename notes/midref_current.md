# midref drew nanoamps

midref built from pfet_01v8 with L = 16 um drew 3.5 nA at 1.8 V, against a sleep budget of tens
of pA for all biases together.

Cause: the long standard-Vt PMOS has a low threshold in the kit's models. The combined model
library also stops at L = 20 um, so a single longer device does not simulate.

Fix: each half is a series stack of 24 pfet_01v8_hvt devices of 0.42/20 um, 29 pA at 1.8 V.
