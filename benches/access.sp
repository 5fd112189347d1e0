* BHARS read access, full speed
.include macro.inc
.include stimulus/access.inc
.include stimulus/array_state.inc
.param vsup={vdd}

* clk rising to dout3, the bit farthest from the WL drivers, both directions
.meas tran rise_s trig v(clk) val={vsup/2} td=t_read_rise rise=1 targ v(dout3) val={vsup/2} td=t_read_rise rise=1
.meas tran fall_s trig v(clk) val={vsup/2} td=t_read_fall rise=1 targ v(dout3) val={vsup/2} td=t_read_fall fall=1
.meas tran access_ns param='max(rise_s, fall_s)*1e9'

* both reads resampled at 50 ps into read.txt, for the datasheet
* quit ends the batch run here, or ngspice would run the transient a second time.
.control
run
setplot new
compose time start=105n stop=160n step=50p
setscale time
let clk = interpolate(tran1.v(clk))
let wl = interpolate(tran1.v(xmacro.wl15))
let sbl = interpolate(tran1.v(xmacro.sbl3))
let sblb = interpolate(tran1.v(xmacro.sblb3))
let sae = interpolate(tran1.v(xmacro.sae))
let dout = interpolate(tran1.v(dout3))
set wr_singlescale
set wr_vecnames
option numdgt=5
wrdata read.txt clk wl sbl sblb sae dout
quit
.endc
