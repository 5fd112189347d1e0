* BHARS model bench, clock, decoders and sense timing
* One read of word 0 in the top row, the access benches' address, with the
* array, precharge and mux loads of the macro on every line the read moves.
* Parameters: vsup (supply), spd (speed pin, 0 or 1), period.
.include model.inc

.param t_clk=8n t_end={t_clk + 0.3 * period + 2n}
* clk rises 5.85 ns after reset is released. With 1.85 ns the routed
* controller gave no wl_en edge at sf, 0 C, 1.3 V.

* supply
vsupply vdd 0 {vsup}

* inputs through 500 ohm with 150 ps edges
vclk clk_source 0 pwl(0 0 {t_clk} 0 {t_clk + 0.15n} {vsup})
rclk clk_source clk 500
vrst_n rst_n_source 0 pwl(0 0 2n 0 2.15n {vsup})
rrst_n rst_n_source rst_n 500
ven en_source 0 {vsup}
ren en_source en 500
vwe we_source 0 0
rwe we_source we 500
vspeed speed_source 0 {spd * vsup}
rspeed speed_source speed 500
vlow low_source 0 0
rlow0 low_source addr0 500
rlow1 low_source addr1 500
vhigh high_source 0 {vsup}
rhigh2 high_source addr2 500
rhigh3 high_source addr3 500
rhigh4 high_source addr4 500
rhigh5 high_source addr5 500
rdin0 low_source din0 500
rdin1 low_source din1 500
rdin2 low_source din2 500
rdin3 low_source din3 500

* controller, decoders and sense enable chain as in the macro
xctrl clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 rwl rwwl
+ row0 row1 row2 row3 col0 col1 wl_en wwl_en pre_n rd speed_q
+ din_q0 din_q1 din_q2 din_q3 din_qn0 din_qn1 din_qn2 din_qn3 vdd 0 bhars_ctrl
xrow row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 bhars_row_decoder
xcol col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3 col_n0 col_n1 col_n2 col_n3 rwwl vdd 0 bhars_column_decoder
xdly rwl rd speed_q sae vdd 0 bhars_delay

* drawn cores of the four bit groups: every word line, wwl0, pre_n, col_n0 and sae
xg0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q0 din_qn0 sbl0 sblb0 sae dout0 vdd 0 bhars_core
xg1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q1 din_qn1 sbl1 sblb1 sae dout1 vdd 0 bhars_core
xg2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q2 din_qn2 sbl2 sblb2 sae dout2 vdd 0 bhars_core
xg3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl0 pre_n col_n0 din_q3 din_qn3 sbl3 sblb3 sae dout3 vdd 0 bhars_core
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* the twelve schematic columns' cells on the selected word line
xr1 vdd vdd wl15 wwl1 vdd 0 bhars_cell
xr2 vdd vdd wl15 wwl2 vdd 0 bhars_cell
xr3 vdd vdd wl15 wwl3 vdd 0 bhars_cell
xr5 vdd vdd wl15 wwl1 vdd 0 bhars_cell
xr6 vdd vdd wl15 wwl2 vdd 0 bhars_cell
xr7 vdd vdd wl15 wwl3 vdd 0 bhars_cell
xr9 vdd vdd wl15 wwl1 vdd 0 bhars_cell
xr10 vdd vdd wl15 wwl2 vdd 0 bhars_cell
xr11 vdd vdd wl15 wwl3 vdd 0 bhars_cell
xr13 vdd vdd wl15 wwl1 vdd 0 bhars_cell
xr14 vdd vdd wl15 wwl2 vdd 0 bhars_cell
xr15 vdd vdd wl15 wwl3 vdd 0 bhars_cell

* the twelve schematic columns' precharge and mux legs
xp1 vdd vdd pre_n vdd bhars_precharge
xp2 vdd vdd pre_n vdd bhars_precharge
xp3 vdd vdd pre_n vdd bhars_precharge
xp5 vdd vdd pre_n vdd bhars_precharge
xp6 vdd vdd pre_n vdd bhars_precharge
xp7 vdd vdd pre_n vdd bhars_precharge
xp9 vdd vdd pre_n vdd bhars_precharge
xp10 vdd vdd pre_n vdd bhars_precharge
xp11 vdd vdd pre_n vdd bhars_precharge
xp13 vdd vdd pre_n vdd bhars_precharge
xp14 vdd vdd pre_n vdd bhars_precharge
xp15 vdd vdd pre_n vdd bhars_precharge
xm1 vdd vdd sbl0 sblb0 col_n1 vdd bhars_mux
xm2 vdd vdd sbl0 sblb0 col_n2 vdd bhars_mux
xm3 vdd vdd sbl0 sblb0 col_n3 vdd bhars_mux
xm5 vdd vdd sbl1 sblb1 col_n1 vdd bhars_mux
xm6 vdd vdd sbl1 sblb1 col_n2 vdd bhars_mux
xm7 vdd vdd sbl1 sblb1 col_n3 vdd bhars_mux
xm9 vdd vdd sbl2 sblb2 col_n1 vdd bhars_mux
xm10 vdd vdd sbl2 sblb2 col_n2 vdd bhars_mux
xm11 vdd vdd sbl2 sblb2 col_n3 vdd bhars_mux
xm13 vdd vdd sbl3 sblb3 col_n1 vdd bhars_mux
xm14 vdd vdd sbl3 sblb3 col_n2 vdd bhars_mux
xm15 vdd vdd sbl3 sblb3 col_n3 vdd bhars_mux

* wires between the leaves, as in the macro
cwire_col0 col0 0 {wire_col0}
cwire_col1 col1 0 {wire_col1}
cwire_col_n0 col_n0 0 {wire_col_n0}
cwire_col_n1 col_n1 0 {wire_col_n1}
cwire_col_n2 col_n2 0 {wire_col_n2}
cwire_col_n3 col_n3 0 {wire_col_n3}
cwire_din_q0 din_q0 0 {wire_din_q0}
cwire_din_q1 din_q1 0 {wire_din_q1}
cwire_din_q2 din_q2 0 {wire_din_q2}
cwire_din_q3 din_q3 0 {wire_din_q3}
cwire_din_qn0 din_qn0 0 {wire_din_qn0}
cwire_din_qn1 din_qn1 0 {wire_din_qn1}
cwire_din_qn2 din_qn2 0 {wire_din_qn2}
cwire_din_qn3 din_qn3 0 {wire_din_qn3}
cwire_dout0 dout0 0 {wire_dout0}
cwire_dout1 dout1 0 {wire_dout1}
cwire_dout2 dout2 0 {wire_dout2}
cwire_dout3 dout3 0 {wire_dout3}
cwire_pre_n pre_n 0 {wire_pre_n}
cwire_rd rd 0 {wire_rd}
cwire_row0 row0 0 {wire_row0}
cwire_row1 row1 0 {wire_row1}
cwire_row2 row2 0 {wire_row2}
cwire_row3 row3 0 {wire_row3}
cwire_rwl rwl 0 {wire_rwl}
cwire_rwwl rwwl 0 {wire_rwwl}
cwire_sae sae 0 {wire_sae}
cwire_sbl0 sbl0 0 {wire_sbl0}
cwire_sbl1 sbl1 0 {wire_sbl1}
cwire_sbl2 sbl2 0 {wire_sbl2}
cwire_sbl3 sbl3 0 {wire_sbl3}
cwire_sblb0 sblb0 0 {wire_sblb0}
cwire_sblb1 sblb1 0 {wire_sblb1}
cwire_sblb2 sblb2 0 {wire_sblb2}
cwire_sblb3 sblb3 0 {wire_sblb3}
cwire_speed_q speed_q 0 {wire_speed_q}
cwire_wl_en wl_en 0 {wire_wl_en}
cwire_wwl0 wwl0 0 {wire_wwl0}
cwire_wwl1 wwl1 0 {wire_wwl1}
cwire_wwl2 wwl2 0 {wire_wwl2}
cwire_wwl3 wwl3 0 {wire_wwl3}
cwire_wwl_en wwl_en 0 {wire_wwl_en}

* the wires that the macro's extracted columns carry and the twelve schematic
* columns here lack: WL over twelve columns of 5.24 um (63 um at 0.15 fF/um),
* except on wl15, whose twelve extracted cells carry their own, WWL down four
* columns of 62 um, and pre_n across the twelve columns
cwl0 wl0 0 9.4f
cwl1 wl1 0 9.4f
cwl2 wl2 0 9.4f
cwl3 wl3 0 9.4f
cwl4 wl4 0 9.4f
cwl5 wl5 0 9.4f
cwl6 wl6 0 9.4f
cwl7 wl7 0 9.4f
cwl8 wl8 0 9.4f
cwl9 wl9 0 9.4f
cwl10 wl10 0 9.4f
cwl11 wl11 0 9.4f
cwl12 wl12 0 9.4f
cwl13 wl13 0 9.4f
cwl14 wl14 0 9.4f
cwwl1 wwl1 0 37.2f
cwwl2 wwl2 0 37.2f
cwwl3 wwl3 0 37.2f
cpre pre_n 0 9.4f

* steps of at most 10 ps: 5 ps moved no delay by more than 0.4 ps
.tran 5p {t_end} 0 10p

* clk to wl_en, wl_en to the far-end replica, the chain, and the WL edge
.meas tran clk_up when v(clk)={vsup/2} rise=1
.meas tran wl_en_up when v(wl_en)={vsup/2} rise=1
.meas tran wl_up when v(wl15)={vsup/2} rise=1
.meas tran wl_start when v(wl15)={0.1 * vsup} rise=1
.meas tran wl_end when v(wl15)={0.9 * vsup} rise=1
.meas tran rwl_up when v(rwl)={vsup/2} rise=1
.meas tran sae_up when v(sae)={vsup/2} rise=1
.meas tran clock_ns param='(wl_en_up - clk_up) * 1e9'
.meas tran wordline_ns param='(rwl_up - wl_en_up) * 1e9'
.meas tran skew_ns param='(wl_up - rwl_up) * 1e9'
.meas tran chain_ns param='(sae_up - rwl_up) * 1e9'
.meas tran wl_edge_ns param='(wl_end - wl_start) * 1e9'
.end
