* BHARS pattern bench simulator options
* Device bypass, for the pattern benches only. On the seven-address walk at ss
* and fs it moved no count, the order margins by 1.3 ps at most and the weakest
* split by 0.2 mV, inside the 10 ps and 5 mV that the design notes allow.
.option bypass=1
