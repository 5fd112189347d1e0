* BHARS read path bench
.include ../spice/bhars_cell.spice
.include ../spice/bhars_column.spice

.include read_spread.inc

* one read path on its own supply
.subckt read_path vdd vss speed wl_in meter sae dout sbl sblb wl rwl vsupply=1.8

* word line and replica from equal WL drivers
xwp wl_near wl_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xwn wl_near wl_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* the wire over the eleven columns that xwload stands for, 58 um at 0.15 fF/um;
* the four extracted columns and the meter cell carry their own
rwire wl_near wl 80
cwl wl vss 8.6f
xwload vss wl vss vss sky130_fd_pr__nfet_01v8 w=9.24 l=0.15 ad=2.68 as=2.68 pd=19.06 ps=19.06
xrp rwl_near wl_in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrn rwl_near wl_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
rrwire rwl_near rwl 80
crwl rwl vss 13f
xrload vss rwl vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.46 ps=27.46

* read current meter, one more cell on the row with its BL held at vdd
xmeter meter mblb wl vss vdd vss bhars_cell
rmblb vdd mblb 100

* selected column and three more on the same sense pair
xc0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl vss pre_n vss vss vss sbl sblb bl0 blb0 vdd vss bhars_column
xc1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl vss pre_n vdd vss vss sbl sblb bl1 blb1 vdd vss bhars_column
xc2 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl vss pre_n vdd vss vss sbl sblb bl2 blb2 vdd vss bhars_column
xc3 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl vss pre_n vdd vss vss sbl sblb bl3 blb3 vdd vss bhars_column
csbl sbl vss 3.3f
csblb sblb vss 3.3f

* precharge ends at 2 ns, through 1 kohm
vpre pre_src vss pwl(0 0 2n 0 2.1n {vsupply})
rpre pre_src pre_n 1k

* sense timing and amplifier
vrd rd_src vss {vsupply}
rrd rd_src rd 1k
rspeed speed speed_in 1k
xdly rwl rd speed_in sae vdd vss bhars_delay
xsa sbl sblb sae dout vdd vss bhars_sense
cdout dout vss 10f
.ends

* supplies, full speed and low-voltage mode
vsa sup_a 0 {vdd}
vsb sup_b 0 {vlow}
vma sup_a meter_a 0
vmb sup_b meter_b 0

* WL and replica rise at 2.5 ns through 1 kohm
vwa wlin_a 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
rwa wlin_a wlg_a 1k
vwb wlin_b 0 pwl(0 {vlow} 2.5n {vlow} 2.6n 0)
rwb wlin_b wlg_b 1k

xa sup_a 0 sup_a wlg_a meter_a sae_a dout_a sbl_a sblb_a wl_a rwl_a read_path vsupply={vdd}
xb sup_b 0 0 wlg_b meter_b sae_b dout_b sbl_b sblb_b wl_b rwl_b read_path vsupply={vlow}

* selected cell holds 1 so BLB falls, every other cell on the pair pulls BL;
* the columns are extracted and flat, so their cells' nodes read xr15_q
.ic v(xa.xc0.xr15_q)={vdd} v(xa.xc0.xr15_qb)=0
.ic v(xa.xc0.xr0_q)=0 v(xa.xc0.xr0_qb)={vdd}
.ic v(xa.xc0.xr1_q)=0 v(xa.xc0.xr1_qb)={vdd}
.ic v(xa.xc0.xr2_q)=0 v(xa.xc0.xr2_qb)={vdd}
.ic v(xa.xc0.xr3_q)=0 v(xa.xc0.xr3_qb)={vdd}
.ic v(xa.xc0.xr4_q)=0 v(xa.xc0.xr4_qb)={vdd}
.ic v(xa.xc0.xr5_q)=0 v(xa.xc0.xr5_qb)={vdd}
.ic v(xa.xc0.xr6_q)=0 v(xa.xc0.xr6_qb)={vdd}
.ic v(xa.xc0.xr7_q)=0 v(xa.xc0.xr7_qb)={vdd}
.ic v(xa.xc0.xr8_q)=0 v(xa.xc0.xr8_qb)={vdd}
.ic v(xa.xc0.xr9_q)=0 v(xa.xc0.xr9_qb)={vdd}
.ic v(xa.xc0.xr10_q)=0 v(xa.xc0.xr10_qb)={vdd}
.ic v(xa.xc0.xr11_q)=0 v(xa.xc0.xr11_qb)={vdd}
.ic v(xa.xc0.xr12_q)=0 v(xa.xc0.xr12_qb)={vdd}
.ic v(xa.xc0.xr13_q)=0 v(xa.xc0.xr13_qb)={vdd}
.ic v(xa.xc0.xr14_q)=0 v(xa.xc0.xr14_qb)={vdd}
.ic v(xa.xc1.xr0_q)=0 v(xa.xc1.xr0_qb)={vdd}
.ic v(xa.xc1.xr1_q)=0 v(xa.xc1.xr1_qb)={vdd}
.ic v(xa.xc1.xr2_q)=0 v(xa.xc1.xr2_qb)={vdd}
.ic v(xa.xc1.xr3_q)=0 v(xa.xc1.xr3_qb)={vdd}
.ic v(xa.xc1.xr4_q)=0 v(xa.xc1.xr4_qb)={vdd}
.ic v(xa.xc1.xr5_q)=0 v(xa.xc1.xr5_qb)={vdd}
.ic v(xa.xc1.xr6_q)=0 v(xa.xc1.xr6_qb)={vdd}
.ic v(xa.xc1.xr7_q)=0 v(xa.xc1.xr7_qb)={vdd}
.ic v(xa.xc1.xr8_q)=0 v(xa.xc1.xr8_qb)={vdd}
.ic v(xa.xc1.xr9_q)=0 v(xa.xc1.xr9_qb)={vdd}
.ic v(xa.xc1.xr10_q)=0 v(xa.xc1.xr10_qb)={vdd}
.ic v(xa.xc1.xr11_q)=0 v(xa.xc1.xr11_qb)={vdd}
.ic v(xa.xc1.xr12_q)=0 v(xa.xc1.xr12_qb)={vdd}
.ic v(xa.xc1.xr13_q)=0 v(xa.xc1.xr13_qb)={vdd}
.ic v(xa.xc1.xr14_q)=0 v(xa.xc1.xr14_qb)={vdd}
.ic v(xa.xc1.xr15_q)=0 v(xa.xc1.xr15_qb)={vdd}
.ic v(xa.xc2.xr0_q)=0 v(xa.xc2.xr0_qb)={vdd}
.ic v(xa.xc2.xr1_q)=0 v(xa.xc2.xr1_qb)={vdd}
.ic v(xa.xc2.xr2_q)=0 v(xa.xc2.xr2_qb)={vdd}
.ic v(xa.xc2.xr3_q)=0 v(xa.xc2.xr3_qb)={vdd}
.ic v(xa.xc2.xr4_q)=0 v(xa.xc2.xr4_qb)={vdd}
.ic v(xa.xc2.xr5_q)=0 v(xa.xc2.xr5_qb)={vdd}
.ic v(xa.xc2.xr6_q)=0 v(xa.xc2.xr6_qb)={vdd}
.ic v(xa.xc2.xr7_q)=0 v(xa.xc2.xr7_qb)={vdd}
.ic v(xa.xc2.xr8_q)=0 v(xa.xc2.xr8_qb)={vdd}
.ic v(xa.xc2.xr9_q)=0 v(xa.xc2.xr9_qb)={vdd}
.ic v(xa.xc2.xr10_q)=0 v(xa.xc2.xr10_qb)={vdd}
.ic v(xa.xc2.xr11_q)=0 v(xa.xc2.xr11_qb)={vdd}
.ic v(xa.xc2.xr12_q)=0 v(xa.xc2.xr12_qb)={vdd}
.ic v(xa.xc2.xr13_q)=0 v(xa.xc2.xr13_qb)={vdd}
.ic v(xa.xc2.xr14_q)=0 v(xa.xc2.xr14_qb)={vdd}
.ic v(xa.xc2.xr15_q)=0 v(xa.xc2.xr15_qb)={vdd}
.ic v(xa.xc3.xr0_q)=0 v(xa.xc3.xr0_qb)={vdd}
.ic v(xa.xc3.xr1_q)=0 v(xa.xc3.xr1_qb)={vdd}
.ic v(xa.xc3.xr2_q)=0 v(xa.xc3.xr2_qb)={vdd}
.ic v(xa.xc3.xr3_q)=0 v(xa.xc3.xr3_qb)={vdd}
.ic v(xa.xc3.xr4_q)=0 v(xa.xc3.xr4_qb)={vdd}
.ic v(xa.xc3.xr5_q)=0 v(xa.xc3.xr5_qb)={vdd}
.ic v(xa.xc3.xr6_q)=0 v(xa.xc3.xr6_qb)={vdd}
.ic v(xa.xc3.xr7_q)=0 v(xa.xc3.xr7_qb)={vdd}
.ic v(xa.xc3.xr8_q)=0 v(xa.xc3.xr8_qb)={vdd}
.ic v(xa.xc3.xr9_q)=0 v(xa.xc3.xr9_qb)={vdd}
.ic v(xa.xc3.xr10_q)=0 v(xa.xc3.xr10_qb)={vdd}
.ic v(xa.xc3.xr11_q)=0 v(xa.xc3.xr11_qb)={vdd}
.ic v(xa.xc3.xr12_q)=0 v(xa.xc3.xr12_qb)={vdd}
.ic v(xa.xc3.xr13_q)=0 v(xa.xc3.xr13_qb)={vdd}
.ic v(xa.xc3.xr14_q)=0 v(xa.xc3.xr14_qb)={vdd}
.ic v(xa.xc3.xr15_q)=0 v(xa.xc3.xr15_qb)={vdd}
.ic v(xa.xmeter.q)=0 v(xa.xmeter.qb)={vdd}
.ic v(xa.xsa.q)=0 v(xa.xsa.qb)={vdd}
.ic v(xb.xc0.xr15_q)={vlow} v(xb.xc0.xr15_qb)=0
.ic v(xb.xc0.xr0_q)=0 v(xb.xc0.xr0_qb)={vlow}
.ic v(xb.xc0.xr1_q)=0 v(xb.xc0.xr1_qb)={vlow}
.ic v(xb.xc0.xr2_q)=0 v(xb.xc0.xr2_qb)={vlow}
.ic v(xb.xc0.xr3_q)=0 v(xb.xc0.xr3_qb)={vlow}
.ic v(xb.xc0.xr4_q)=0 v(xb.xc0.xr4_qb)={vlow}
.ic v(xb.xc0.xr5_q)=0 v(xb.xc0.xr5_qb)={vlow}
.ic v(xb.xc0.xr6_q)=0 v(xb.xc0.xr6_qb)={vlow}
.ic v(xb.xc0.xr7_q)=0 v(xb.xc0.xr7_qb)={vlow}
.ic v(xb.xc0.xr8_q)=0 v(xb.xc0.xr8_qb)={vlow}
.ic v(xb.xc0.xr9_q)=0 v(xb.xc0.xr9_qb)={vlow}
.ic v(xb.xc0.xr10_q)=0 v(xb.xc0.xr10_qb)={vlow}
.ic v(xb.xc0.xr11_q)=0 v(xb.xc0.xr11_qb)={vlow}
.ic v(xb.xc0.xr12_q)=0 v(xb.xc0.xr12_qb)={vlow}
.ic v(xb.xc0.xr13_q)=0 v(xb.xc0.xr13_qb)={vlow}
.ic v(xb.xc0.xr14_q)=0 v(xb.xc0.xr14_qb)={vlow}
.ic v(xb.xc1.xr0_q)=0 v(xb.xc1.xr0_qb)={vlow}
.ic v(xb.xc1.xr1_q)=0 v(xb.xc1.xr1_qb)={vlow}
.ic v(xb.xc1.xr2_q)=0 v(xb.xc1.xr2_qb)={vlow}
.ic v(xb.xc1.xr3_q)=0 v(xb.xc1.xr3_qb)={vlow}
.ic v(xb.xc1.xr4_q)=0 v(xb.xc1.xr4_qb)={vlow}
.ic v(xb.xc1.xr5_q)=0 v(xb.xc1.xr5_qb)={vlow}
.ic v(xb.xc1.xr6_q)=0 v(xb.xc1.xr6_qb)={vlow}
.ic v(xb.xc1.xr7_q)=0 v(xb.xc1.xr7_qb)={vlow}
.ic v(xb.xc1.xr8_q)=0 v(xb.xc1.xr8_qb)={vlow}
.ic v(xb.xc1.xr9_q)=0 v(xb.xc1.xr9_qb)={vlow}
.ic v(xb.xc1.xr10_q)=0 v(xb.xc1.xr10_qb)={vlow}
.ic v(xb.xc1.xr11_q)=0 v(xb.xc1.xr11_qb)={vlow}
.ic v(xb.xc1.xr12_q)=0 v(xb.xc1.xr12_qb)={vlow}
.ic v(xb.xc1.xr13_q)=0 v(xb.xc1.xr13_qb)={vlow}
.ic v(xb.xc1.xr14_q)=0 v(xb.xc1.xr14_qb)={vlow}
.ic v(xb.xc1.xr15_q)=0 v(xb.xc1.xr15_qb)={vlow}
.ic v(xb.xc2.xr0_q)=0 v(xb.xc2.xr0_qb)={vlow}
.ic v(xb.xc2.xr1_q)=0 v(xb.xc2.xr1_qb)={vlow}
.ic v(xb.xc2.xr2_q)=0 v(xb.xc2.xr2_qb)={vlow}
.ic v(xb.xc2.xr3_q)=0 v(xb.xc2.xr3_qb)={vlow}
.ic v(xb.xc2.xr4_q)=0 v(xb.xc2.xr4_qb)={vlow}
.ic v(xb.xc2.xr5_q)=0 v(xb.xc2.xr5_qb)={vlow}
.ic v(xb.xc2.xr6_q)=0 v(xb.xc2.xr6_qb)={vlow}
.ic v(xb.xc2.xr7_q)=0 v(xb.xc2.xr7_qb)={vlow}
.ic v(xb.xc2.xr8_q)=0 v(xb.xc2.xr8_qb)={vlow}
.ic v(xb.xc2.xr9_q)=0 v(xb.xc2.xr9_qb)={vlow}
.ic v(xb.xc2.xr10_q)=0 v(xb.xc2.xr10_qb)={vlow}
.ic v(xb.xc2.xr11_q)=0 v(xb.xc2.xr11_qb)={vlow}
.ic v(xb.xc2.xr12_q)=0 v(xb.xc2.xr12_qb)={vlow}
.ic v(xb.xc2.xr13_q)=0 v(xb.xc2.xr13_qb)={vlow}
.ic v(xb.xc2.xr14_q)=0 v(xb.xc2.xr14_qb)={vlow}
.ic v(xb.xc2.xr15_q)=0 v(xb.xc2.xr15_qb)={vlow}
.ic v(xb.xc3.xr0_q)=0 v(xb.xc3.xr0_qb)={vlow}
.ic v(xb.xc3.xr1_q)=0 v(xb.xc3.xr1_qb)={vlow}
.ic v(xb.xc3.xr2_q)=0 v(xb.xc3.xr2_qb)={vlow}
.ic v(xb.xc3.xr3_q)=0 v(xb.xc3.xr3_qb)={vlow}
.ic v(xb.xc3.xr4_q)=0 v(xb.xc3.xr4_qb)={vlow}
.ic v(xb.xc3.xr5_q)=0 v(xb.xc3.xr5_qb)={vlow}
.ic v(xb.xc3.xr6_q)=0 v(xb.xc3.xr6_qb)={vlow}
.ic v(xb.xc3.xr7_q)=0 v(xb.xc3.xr7_qb)={vlow}
.ic v(xb.xc3.xr8_q)=0 v(xb.xc3.xr8_qb)={vlow}
.ic v(xb.xc3.xr9_q)=0 v(xb.xc3.xr9_qb)={vlow}
.ic v(xb.xc3.xr10_q)=0 v(xb.xc3.xr10_qb)={vlow}
.ic v(xb.xc3.xr11_q)=0 v(xb.xc3.xr11_qb)={vlow}
.ic v(xb.xc3.xr12_q)=0 v(xb.xc3.xr12_qb)={vlow}
.ic v(xb.xc3.xr13_q)=0 v(xb.xc3.xr13_qb)={vlow}
.ic v(xb.xc3.xr14_q)=0 v(xb.xc3.xr14_qb)={vlow}
.ic v(xb.xc3.xr15_q)=0 v(xb.xc3.xr15_qb)={vlow}
.ic v(xb.xmeter.q)=0 v(xb.xmeter.qb)={vlow}
.ic v(xb.xsa.q)=0 v(xb.xsa.qb)={vlow}

.tran 5p 15n

* full speed
.meas tran t_wl_a when v(wl_a)={vdd/2} rise=1
.meas tran t_rwl_a when v(rwl_a)={vdd/2} rise=1
.meas tran t_sae_a when v(sae_a)={vdd/2} rise=1
.meas tran t_dout_a when v(dout_a)={vdd/2} rise=1
.meas tran sbl_a find v(sbl_a) when v(sae_a)={vdd/2} rise=1
.meas tran sblb_a find v(sblb_a) when v(sae_a)={vdd/2} rise=1
.meas tran cell_a avg i(vma) from=3.5n to=4n
.meas tran dout_end_a find v(dout_a) at=14.5n
.meas tran split_mv param='(sbl_a - sblb_a)*1000'
.meas tran split_weak_mv param='split_mv*(1 - 3*read_spread)'
.meas tran window_ns param='(t_sae_a - t_rwl_a)*1e9'
.meas tran access_ns param='(t_dout_a - t_wl_a)*1e9'
.meas tran read_ua param='abs(cell_a)*1e6'
.meas tran errors param='dout_end_a < vdd/2 ? 1 : 0'

* low-voltage mode
.meas tran t_wl_b when v(wl_b)={vlow/2} rise=1
.meas tran t_rwl_b when v(rwl_b)={vlow/2} rise=1
.meas tran t_sae_b when v(sae_b)={vlow/2} rise=1
.meas tran t_dout_b when v(dout_b)={vlow/2} rise=1
.meas tran sbl_b find v(sbl_b) when v(sae_b)={vlow/2} rise=1
.meas tran sblb_b find v(sblb_b) when v(sae_b)={vlow/2} rise=1
.meas tran cell_b avg i(vmb) from=3.5n to=4n
.meas tran dout_end_b find v(dout_b) at=14.5n
.meas tran split_low_mv param='(sbl_b - sblb_b)*1000'
.meas tran split_weak_low_mv param='split_low_mv*(1 - 3*read_spread)'
.meas tran window_low_ns param='(t_sae_b - t_rwl_b)*1e9'
.meas tran access_low_ns param='(t_dout_b - t_wl_b)*1e9'
.meas tran read_low_ua param='abs(cell_b)*1e6'
.meas tran errors_low param='dout_end_b < vlow/2 ? 1 : 0'

.end
