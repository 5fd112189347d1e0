* BHARS model bench, read access of the whole macro
* Word 0 of the top row, which holds 0, is read with dout preset high, then
* written with 1 and read again, so that dout3 falls and then rises.
.include model.inc

* clk rising to dout3, the bit farthest from the WL drivers, both directions
.meas tran rise_s trig v(clk) val={vsup/2} td=t_read_rise rise=1 targ v(dout3) val={vsup/2} td=t_read_rise rise=1
.meas tran fall_s trig v(clk) val={vsup/2} td=t_read_fall rise=1 targ v(dout3) val={vsup/2} td=t_read_fall fall=1
.meas tran access_rise_ns param='rise_s * 1e9'
.meas tran access_fall_ns param='fall_s * 1e9'

* sense pair split at SAE in both reads, for comparison with the model
.meas tran sbl_rise find v(xmacro.sbl3) when v(xmacro.sae)={vsup/2} td=t_read_rise rise=1
.meas tran sblb_rise find v(xmacro.sblb3) when v(xmacro.sae)={vsup/2} td=t_read_rise rise=1
.meas tran sbl_fall find v(xmacro.sbl3) when v(xmacro.sae)={vsup/2} td=t_read_fall rise=1
.meas tran sblb_fall find v(xmacro.sblb3) when v(xmacro.sae)={vsup/2} td=t_read_fall rise=1
.meas tran split_rise_mv param='abs(sbl_rise - sblb_rise) * 1e3'
.meas tran split_fall_mv param='abs(sbl_fall - sblb_fall) * 1e3'
.end
