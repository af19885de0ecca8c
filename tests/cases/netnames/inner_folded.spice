* netnames case: one inner net spelt two ways, ports clean
.subckt pair TOP BOT BL BLB WL0 WL1
xu TOP mid mid TOP BL BLB WL0 bitcell
xl MID BOT BOT MID BL BLB WL1 bitcell W=1
.ends pair
