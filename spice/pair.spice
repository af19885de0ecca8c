.subckt pair top mid bot bl0 blb0 bl1 blb1 wl0 wl1
xu top mid mid top bl0 blb0 wl0 bitcell
xl mid bot bot mid bl1 blb1 wl1 bitcell
.ends
