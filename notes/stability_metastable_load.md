# Stability bench load too stiff

The first `stability` bench's stacked pairs sat at their metastable point, which made VMID far
too stiff: a 100 pA load step moved it by about 30 uV.

Fix: the cells' data is set by `.nodeset`, so the pairs load VMID as stored cells do.
