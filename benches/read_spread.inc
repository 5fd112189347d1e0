* BHARS cell read-current spread
* Sigma over mean of one cell's read current, the widest that cell_read measured:
* 0.16 with 30 samples at ss and 1.3 V. The weakest cell reads with the mean
* less 3 sigma, in the read bench and in the pattern analysis alike.
.param read_spread=0.16
