* BHARS array standby current
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice

* Copy of bhars_column with the cells on their own supply pin, so that array and
* bitline currents are read apart. Keep it in step with the column.
.subckt leak_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl sblb vdd_array vdd_bitline vss start=0
xr0 bl blb wl0 wwl vdd_array vss bhars_cell
xr1 bl blb wl1 wwl vdd_array vss bhars_cell
xr2 bl blb wl2 wwl vdd_array vss bhars_cell
xr3 bl blb wl3 wwl vdd_array vss bhars_cell
xr4 bl blb wl4 wwl vdd_array vss bhars_cell
xr5 bl blb wl5 wwl vdd_array vss bhars_cell
xr6 bl blb wl6 wwl vdd_array vss bhars_cell
xr7 bl blb wl7 wwl vdd_array vss bhars_cell
xr8 bl blb wl8 wwl vdd_array vss bhars_cell
xr9 bl blb wl9 wwl vdd_array vss bhars_cell
xr10 bl blb wl10 wwl vdd_array vss bhars_cell
xr11 bl blb wl11 wwl vdd_array vss bhars_cell
xr12 bl blb wl12 wwl vdd_array vss bhars_cell
xr13 bl blb wl13 wwl vdd_array vss bhars_cell
xr14 bl blb wl14 wwl vdd_array vss bhars_cell
xr15 bl blb wl15 wwl vdd_array vss bhars_cell
cbl bl vss 7f
cblb blb vss 7f
xpre bl blb pre_n vdd_bitline bhars_precharge
xwd bl blb wwl din din_n vss bhars_write_driver
xmux bl blb sbl sblb col_n vdd_bitline bhars_mux

* checkerboard, row 0 holding start
.ic v(xr0.q)={start*vdd} v(xr0.qb)={(1-start)*vdd}
.ic v(xr1.q)={(1-start)*vdd} v(xr1.qb)={start*vdd}
.ic v(xr2.q)={start*vdd} v(xr2.qb)={(1-start)*vdd}
.ic v(xr3.q)={(1-start)*vdd} v(xr3.qb)={start*vdd}
.ic v(xr4.q)={start*vdd} v(xr4.qb)={(1-start)*vdd}
.ic v(xr5.q)={(1-start)*vdd} v(xr5.qb)={start*vdd}
.ic v(xr6.q)={start*vdd} v(xr6.qb)={(1-start)*vdd}
.ic v(xr7.q)={(1-start)*vdd} v(xr7.qb)={start*vdd}
.ic v(xr8.q)={start*vdd} v(xr8.qb)={(1-start)*vdd}
.ic v(xr9.q)={(1-start)*vdd} v(xr9.qb)={start*vdd}
.ic v(xr10.q)={start*vdd} v(xr10.qb)={(1-start)*vdd}
.ic v(xr11.q)={(1-start)*vdd} v(xr11.qb)={start*vdd}
.ic v(xr12.q)={start*vdd} v(xr12.qb)={(1-start)*vdd}
.ic v(xr13.q)={(1-start)*vdd} v(xr13.qb)={start*vdd}
.ic v(xr14.q)={start*vdd} v(xr14.qb)={(1-start)*vdd}
.ic v(xr15.q)={(1-start)*vdd} v(xr15.qb)={start*vdd}
.ends leak_column

vsupply vdd 0 {vdd}
vground vss 0 0

* supply probes
varray vdd vdd_array 0
vbitline vdd vdd_bitline 0

* precharge on, word lines, write drivers and mux legs off
rpre vss pre_n 1k
rwl0 vss wl0 1k
rwl1 vss wl1 1k
rwl2 vss wl2 1k
rwl3 vss wl3 1k
rwl4 vss wl4 1k
rwl5 vss wl5 1k
rwl6 vss wl6 1k
rwl7 vss wl7 1k
rwl8 vss wl8 1k
rwl9 vss wl9 1k
rwl10 vss wl10 1k
rwl11 vss wl11 1k
rwl12 vss wl12 1k
rwl13 vss wl13 1k
rwl14 vss wl14 1k
rwl15 vss wl15 1k
rwwl vss wwl 1k
rdin vss din 1k
rdinn vss din_n 1k
rcol vdd col_n 1k

* array, even columns holding 0 in row 0, bit group b in columns 4b to 4b+3
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column start=0
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column start=1
xc2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column start=0
xc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column start=1
xc4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl1 sblb1 vdd_array vdd_bitline vss leak_column start=0
xc5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl1 sblb1 vdd_array vdd_bitline vss leak_column start=1
xc6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl1 sblb1 vdd_array vdd_bitline vss leak_column start=0
xc7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl1 sblb1 vdd_array vdd_bitline vss leak_column start=1
xc8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl2 sblb2 vdd_array vdd_bitline vss leak_column start=0
xc9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl2 sblb2 vdd_array vdd_bitline vss leak_column start=1
xc10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl2 sblb2 vdd_array vdd_bitline vss leak_column start=0
xc11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl2 sblb2 vdd_array vdd_bitline vss leak_column start=1
xc12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl3 sblb3 vdd_array vdd_bitline vss leak_column start=0
xc13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl3 sblb3 vdd_array vdd_bitline vss leak_column start=1
xc14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl3 sblb3 vdd_array vdd_bitline vss leak_column start=0
xc15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl3 sblb3 vdd_array vdd_bitline vss leak_column start=1

* sense pair loads, one pair for each bit group
csbl0 sbl0 vss 6f
csblb0 sblb0 vss 6f
csbl1 sbl1 vss 6f
csblb1 sblb1 vss 6f
csbl2 sbl2 vss 6f
csblb2 sblb2 vss 6f
csbl3 sbl3 vss 6f
csblb3 sblb3 vss 6f

.tran 1n 400n
.meas tran array_a avg i(varray) from=200n to=400n
.meas tran bitline_a avg i(vbitline) from=200n to=400n
.meas tran early_a avg i(varray) from=100n to=200n
.meas tran array_ua param='array_a*1e6'
.meas tran bitline_ua param='bitline_a*1e6'
.meas tran standby_ua param='(array_a + bitline_a)*1e6'
.meas tran drift_pct param='100*(early_a - array_a)/array_a'
.end
