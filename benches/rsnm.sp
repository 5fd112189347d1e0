* BHARS read static noise margin butterfly
.include ../spice/bhars_half.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bitlines and word lines
rbla vdd bla 1k
rblb vdd blb 1k
rwl vdd wl 1k
rwwl vss wwl 1k

* halves with the loop opened
vin in 0 0
rina in ina 1k
rinb in inb 1k
xa bla wl wwl qa ina vdd vss bhars_half
xb blb wl wwl qb inb vdd vss bhars_half

.dc vin 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata butterfly.txt v(qa) v(qb)
echo "rsnm: wrote butterfly.txt"
* quit ends the batch run here, or ngspice would run the sweep a second time
quit
.endc
.end
