* BHARS cell read current
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* bitlines held near vdd, BL through a current probe
rbl vdd bl_hold 100
vprobe bl_hold bl 0
rblb vdd blb 100

* WL rises at 1 ns, WWL stays low
vword word_src 0 pwl(0 0 1n 0 1.2n {vdd})
rwl word_src wl 1k
rwwl vss wwl 1k

xcell bl blb wl wwl vdd vss bhars_cell

* q holds 0, so BL discharges
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.tran 10p 6n
.meas tran read_a avg i(vprobe) from=4n to=6n
.meas tran read_ua param='read_a*1e6'
.meas tran q_read find v(xcell.q) at=6n
.meas tran q_read_mv param='q_read*1e3'
.end
