* BHARS read access, full speed
.include macro.inc
.include stimulus/access.inc
.include stimulus/array_state.inc
.param vsup={vdd}

* clk rising to dout3, the bit farthest from the WL drivers, both directions
.meas tran rise_s trig v(clk) val={vsup/2} td=t_read_rise rise=1 targ v(dout3) val={vsup/2} td=t_read_rise rise=1
.meas tran fall_s trig v(clk) val={vsup/2} td=t_read_fall rise=1 targ v(dout3) val={vsup/2} td=t_read_fall fall=1
.meas tran access_ns param='max(rise_s, fall_s)*1e9'
