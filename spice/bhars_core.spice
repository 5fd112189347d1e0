* BHARS core column
.subckt bhars_core wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n sbl sblb sae dout vdd vss
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n sbl sblb bl blb vdd vss bhars_column
xsa sbl sblb sae dout vdd vss bhars_sense
.ends
