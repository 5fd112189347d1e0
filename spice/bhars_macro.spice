* BHARS macro
.subckt bhars_macro clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd vss

* controller
xctrl clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 rwl rwwl
+ row0 row1 row2 row3 col0 col1 wl_en wwl_en pre_n rd speed_q
+ din_q0 din_q1 din_q2 din_q3 din_qn0 din_qn1 din_qn2 din_qn3 vdd vss bhars_ctrl

* decoders and sense timing
xrow row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd vss bhars_row_decoder
xcol col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3 col_n0 col_n1 col_n2 col_n3 rwwl vdd vss bhars_column_decoder
xdly rwl rd speed_q sae vdd vss bhars_delay

* bit 0: columns 0 to 3, word c in column 0+c
xg0c0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q0 din_qn0 sbl0 sblb0 sae dout0 vdd vss bhars_core
xg0c1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl1 pre_n col_n1 din_q0 din_qn0 sbl0 sblb0 bl0_1 blb0_1 vdd vss bhars_column
xg0c2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl2 pre_n col_n2 din_q0 din_qn0 sbl0 sblb0 bl0_2 blb0_2 vdd vss bhars_column
xg0c3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl3 pre_n col_n3 din_q0 din_qn0 sbl0 sblb0 bl0_3 blb0_3 vdd vss bhars_column

* bit 1: columns 4 to 7, word c in column 4+c
xg1c0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q1 din_qn1 sbl1 sblb1 sae dout1 vdd vss bhars_core
xg1c1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl1 pre_n col_n1 din_q1 din_qn1 sbl1 sblb1 bl1_1 blb1_1 vdd vss bhars_column
xg1c2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl2 pre_n col_n2 din_q1 din_qn1 sbl1 sblb1 bl1_2 blb1_2 vdd vss bhars_column
xg1c3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl3 pre_n col_n3 din_q1 din_qn1 sbl1 sblb1 bl1_3 blb1_3 vdd vss bhars_column

* bit 2: columns 8 to 11, word c in column 8+c
xg2c0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q2 din_qn2 sbl2 sblb2 sae dout2 vdd vss bhars_core
xg2c1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl1 pre_n col_n1 din_q2 din_qn2 sbl2 sblb2 bl2_1 blb2_1 vdd vss bhars_column
xg2c2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl2 pre_n col_n2 din_q2 din_qn2 sbl2 sblb2 bl2_2 blb2_2 vdd vss bhars_column
xg2c3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl3 pre_n col_n3 din_q2 din_qn2 sbl2 sblb2 bl2_3 blb2_3 vdd vss bhars_column

* bit 3: columns 12 to 15, word c in column 12+c
xg3c0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q3 din_qn3 sbl3 sblb3 sae dout3 vdd vss bhars_core
xg3c1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl1 pre_n col_n1 din_q3 din_qn3 sbl3 sblb3 bl3_1 blb3_1 vdd vss bhars_column
xg3c2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl2 pre_n col_n2 din_q3 din_qn3 sbl3 sblb3 bl3_2 blb3_2 vdd vss bhars_column
xg3c3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl3 pre_n col_n3 din_q3 din_qn3 sbl3 sblb3 bl3_3 blb3_3 vdd vss bhars_column

.ends
