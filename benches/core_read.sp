* BHARS core write and read, far cell
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice
.include ../spice/bhars_column.spice
.include ../spice/bhars_sense.spice
.include ../spice/bhars_core.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice
.include ../spice/bhars_delay.spice

* stimulus, decoders and the loads of the other columns
.include read_write.inc

* core under test
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n
+ sbl sblb sae dout vdd vss bhars_core


* every cell holds 1, so the read of 0 sees the most leakage onto BLB
.ic v(xcore.xcol.xr0.q)={vdd} v(xcore.xcol.xr0.qb)=0
.ic v(xcore.xcol.xr1.q)={vdd} v(xcore.xcol.xr1.qb)=0
.ic v(xcore.xcol.xr2.q)={vdd} v(xcore.xcol.xr2.qb)=0
.ic v(xcore.xcol.xr3.q)={vdd} v(xcore.xcol.xr3.qb)=0
.ic v(xcore.xcol.xr4.q)={vdd} v(xcore.xcol.xr4.qb)=0
.ic v(xcore.xcol.xr5.q)={vdd} v(xcore.xcol.xr5.qb)=0
.ic v(xcore.xcol.xr6.q)={vdd} v(xcore.xcol.xr6.qb)=0
.ic v(xcore.xcol.xr7.q)={vdd} v(xcore.xcol.xr7.qb)=0
.ic v(xcore.xcol.xr8.q)={vdd} v(xcore.xcol.xr8.qb)=0
.ic v(xcore.xcol.xr9.q)={vdd} v(xcore.xcol.xr9.qb)=0
.ic v(xcore.xcol.xr10.q)={vdd} v(xcore.xcol.xr10.qb)=0
.ic v(xcore.xcol.xr11.q)={vdd} v(xcore.xcol.xr11.qb)=0
.ic v(xcore.xcol.xr12.q)={vdd} v(xcore.xcol.xr12.qb)=0
.ic v(xcore.xcol.xr13.q)={vdd} v(xcore.xcol.xr13.qb)=0
.ic v(xcore.xcol.xr14.q)={vdd} v(xcore.xcol.xr14.qb)=0
.ic v(xcore.xcol.xr15.q)={vdd} v(xcore.xcol.xr15.qb)=0


.include read_write_control.inc

.end
