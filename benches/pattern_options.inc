* BHARS pattern bench simulator options
* Device bypass and a node-voltage tolerance of 1 mV, for the pattern benches
* only. On the seven-address walk at ss and fs, bypass moved no count, the
* order margins by 1.3 ps at most and the weakest split by 0.2 mV; vntol=1e-3
* beside it moved the order margins by 1.9 ps at most, the weakest split by
* 0.5 mV and the low-node rise by 0.002 points, inside the 10 ps, 5 mV and
* 0.05 points that the design notes allow.
.option bypass=1 vntol=1e-3
