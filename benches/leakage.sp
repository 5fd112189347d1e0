* BHARS array standby current
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice
.include ../spice/bhars_column.spice
.include stimulus/leakage_state.inc
.param vsup={vdd}

* supply
vsupply vdd 0 {vsup}

* precharge on, word lines, write drivers and mux legs off, each through 1 kohm
rpre 0 pre_n 1k
rwwl 0 wwl 1k
rdin 0 din 1k
rdinn 0 din_n 1k
rcol vdd col_n 1k
rwl0 0 wl0 1k
rwl1 0 wl1 1k
rwl2 0 wl2 1k
rwl3 0 wl3 1k
rwl4 0 wl4 1k
rwl5 0 wl5 1k
rwl6 0 wl6 1k
rwl7 0 wl7 1k
rwl8 0 wl8 1k
rwl9 0 wl9 1k
rwl10 0 wl10 1k
rwl11 0 wl11 1k
rwl12 0 wl12 1k
rwl13 0 wl13 1k
rwl14 0 wl14 1k
rwl15 0 wl15 1k

* 16 columns in checkerboard, sense pairs of four columns joined as in the macro
xc0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl0 sblb0 bl0 blb0 vdd 0 bhars_column
xc1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl0 sblb0 bl1 blb1 vdd 0 bhars_column
xc2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl0 sblb0 bl2 blb2 vdd 0 bhars_column
xc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl0 sblb0 bl3 blb3 vdd 0 bhars_column
xc4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl1 sblb1 bl4 blb4 vdd 0 bhars_column
xc5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl1 sblb1 bl5 blb5 vdd 0 bhars_column
xc6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl1 sblb1 bl6 blb6 vdd 0 bhars_column
xc7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl1 sblb1 bl7 blb7 vdd 0 bhars_column
xc8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl2 sblb2 bl8 blb8 vdd 0 bhars_column
xc9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl2 sblb2 bl9 blb9 vdd 0 bhars_column
xc10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl2 sblb2 bl10 blb10 vdd 0 bhars_column
xc11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl2 sblb2 bl11 blb11 vdd 0 bhars_column
xc12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl3 sblb3 bl12 blb12 vdd 0 bhars_column
xc13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl3 sblb3 bl13 blb13 vdd 0 bhars_column
xc14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl3 sblb3 bl14 blb14 vdd 0 bhars_column
xc15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15  wwl pre_n col_n din din_n sbl3 sblb3 bl15 blb15 vdd 0 bhars_column
* sense pair wire
csbl0 sbl0 0 3.3f
csblb0 sblb0 0 3.3f
csbl1 sbl1 0 3.3f
csblb1 sblb1 0 3.3f
csbl2 sbl2 0 3.3f
csblb2 sblb2 0 3.3f
csbl3 sbl3 0 3.3f
csblb3 sblb3 0 3.3f

* settled supply current, with its drift as a check that it has settled
.tran 1n 400n
.meas tran standby_a avg i(vsupply) from=200n to=400n
.meas tran early_a avg i(vsupply) from=100n to=200n
.meas tran standby_ua param='-standby_a*1e6'
.meas tran drift_pct param='100*(early_a - standby_a)/standby_a'
