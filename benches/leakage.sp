* BHARS array standby current
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice

* The column's cells and periphery sit on separate supplies so that the array and bitline currents can be read apart.
.subckt leak_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wwl pre_n col_n din din_n sbl sblb vdd_array vdd_bitline vss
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
.ends leak_column

* supplies with their own probes
vsupply vdd 0 {vdd}
varray vdd vdd_array 0
vbitline vdd vdd_bitline 0
vground vss 0 0

* precharge on, word lines and write drivers off, mux legs off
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

* columns, even ones starting with 0 in row 0
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n sbl0 sblb0 vdd_array vdd_bitline vss leak_column
