* OpenRAM dual-port cell read static noise margin butterfly
* halves written from the kit's cell by scripts/openram_dp_half.py
.include ../build/spice/openram_dp_half.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bitlines of both ports
rbl0a vdd bl0a 1k
rbl1a vdd bl1a 1k
rbl0b vdd bl0b 1k
rbl1b vdd bl1b 1k

* read port high, read-write port low
rwl1 vdd wl1 1k
rwl0 vss wl0 1k

* halves with the loop opened
vin in 0 0
rina in ina 1k
rinb in inb 1k
xa bl0a bl1a wl0 wl1 qa ina vdd vss openram_dp_half_q
xb bl0b bl1b wl0 wl1 qb inb vdd vss openram_dp_half_qb

.dc vin 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata butterfly.txt v(qa) v(qb)
echo "rsnm_dp: wrote butterfly.txt"
* quit ends the batch run here, or ngspice would run the sweep a second time
quit
.endc
.end
