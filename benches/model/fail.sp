* BHARS read-failure bench, reads at shifted thresholds
* Groups of four drawn cores share one row decoder, one sense enable chain and
* the twelve schematic columns' cells on the selected word line, as the macro's
* four bit groups do. Each core reads row 15 with its own threshold shifts after
* pre_n rises, its output latch set the wrong way. fail.inc holds the groups,
* the cores, the saved nodes and the guesses from the operating point bench.
* Parameters: vsup (supply), spd (speed pin), t_end.
.include model.inc
.include fail.inc

* supply
vsupply vdd 0 {vsup}

* start from a 10 fs step, since the 12.5 fs that a 10 ps print step gives
* left some batches at ss, 85 C without convergence in their first 0.5 ps
.tran 1p {t_end} 0 40p

.control
run
write fail.raw
quit
.endc
.end
