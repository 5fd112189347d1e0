* BHARS column
.subckt bhars_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n sbl sblb bl blb vdd vss

* cells, row 0 nearest the periphery
xr0 bl blb wl0 wwl vdd vss bhars_cell
xr1 bl blb wl1 wwl vdd vss bhars_cell
xr2 bl blb wl2 wwl vdd vss bhars_cell
xr3 bl blb wl3 wwl vdd vss bhars_cell
xr4 bl blb wl4 wwl vdd vss bhars_cell
xr5 bl blb wl5 wwl vdd vss bhars_cell
xr6 bl blb wl6 wwl vdd vss bhars_cell
xr7 bl blb wl7 wwl vdd vss bhars_cell
xr8 bl blb wl8 wwl vdd vss bhars_cell
xr9 bl blb wl9 wwl vdd vss bhars_cell
xr10 bl blb wl10 wwl vdd vss bhars_cell
xr11 bl blb wl11 wwl vdd vss bhars_cell
xr12 bl blb wl12 wwl vdd vss bhars_cell
xr13 bl blb wl13 wwl vdd vss bhars_cell
xr14 bl blb wl14 wwl vdd vss bhars_cell
xr15 bl blb wl15 wwl vdd vss bhars_cell

* periphery
xpre bl blb pre_n vdd bhars_precharge
xwd bl blb wwl din din_n vss bhars_write_driver
xmux bl blb sbl sblb col_n vdd bhars_mux
.ends
