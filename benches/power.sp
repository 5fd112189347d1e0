* BHARS average power, alternating reads and writes
.include macro.inc
.include stimulus/power.inc
.include stimulus/array_state.inc
.param vsup={vdd}

* supply power over whole cycles after the first access
.meas tran supply_a avg i(vsupply) from=t_first to=t_end
.meas tran power_uw param='-supply_a*vsup*1e6'
