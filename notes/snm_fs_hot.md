# Hold SNM collapsed at fs_hot

The first bitcell had lvt pull-ups of 0.42/0.35 um and pull-downs of 0.63/0.15 um. At fs_hot
with the cell at 0.735 V the hold SNM was 53 mV without mismatch (`snm` bench, schematic).

Cause: the short lvt pull-up leaked more than the pull-down at fs, so the inverter trip point sat
at about 0.65 of the cell supply and one butterfly lobe closed.

Fix: pull-up length 1.5 um and pull-down width 1.0 um. The same bench then gave 183 mV at fs_hot
without mismatch and 241 mV at mean - 3 sigma at tt (30 samples, 0 C and 70 C).
