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

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* stimulus
* Five 20 ns cycles from 2 ns: read the stored 1, write 0, read it, write 1,
* read it. The precharge ends as a cycle starts, the lines rise 0.3 ns later and
* fall at 10 ns, and the precharge returns at 10.6 ns. Read flag and data move
* in the precharge phase before their cycle.
vpre pre_src 0 pwl(0 0 2n 0 2.1n {vdd} 12.6n {vdd} 12.7n 0 22n 0 22.1n {vdd} 32.6n {vdd} 32.7n 0
+ 42n 0 42.1n {vdd} 52.6n {vdd} 52.7n 0 62n 0 62.1n {vdd} 72.6n {vdd} 72.7n 0
+ 82n 0 82.1n {vdd} 92.6n {vdd} 92.7n 0)
vwlen wl_en_src 0 pwl(0 0 2.3n 0 2.4n {vdd} 12n {vdd} 12.1n 0 22.3n 0 22.4n {vdd} 32n {vdd} 32.1n 0
+ 42.3n 0 42.4n {vdd} 52n {vdd} 52.1n 0 62.3n 0 62.4n {vdd} 72n {vdd} 72.1n 0
+ 82.3n 0 82.4n {vdd} 92n {vdd} 92.1n 0)
vwwlen wwl_en_src 0 pwl(0 0 22.3n 0 22.4n {vdd} 32n {vdd} 32.1n 0 62.3n 0 62.4n {vdd} 72n {vdd} 72.1n 0)
vrd rd_src 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd})
vdin din_src 0 pwl(0 0 60n 0 60.1n {vdd})
vrow row_src 0 {vdd}
vcol col_src 0 0
vspeed speed_src 0 {vdd}

* controller outputs, kit cells from 1 kohm sources
rpre pre_src pre_in 1k
xbpre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__buf_4
rwlen wl_en_src wl_en_in 1k
xbwlen wl_en_in vss vss vdd vdd wl_en sky130_fd_sc_hd__buf_4
rwwlen wwl_en_src wwl_en_in 1k
xbwwlen wwl_en_in vss vss vdd vdd wwl_en sky130_fd_sc_hd__buf_4
rdin din_src din_in 1k
xidin0 din_in vss vss vdd vdd din_b sky130_fd_sc_hd__inv_1
xidin1 din_b vss vss vdd vdd din sky130_fd_sc_hd__inv_1
xidin2 din vss vss vdd vdd din_n sky130_fd_sc_hd__inv_1
rrd rd_src rd 1k
rspeed speed_src speed 1k
rrow row_src row 1k
rcol col_src col 1k

* decoders select row 15 and column 0
xrow row row row row wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd vss bhars_row_decoder
xcol col col wwl_en wl_en wwl wwl1 wwl2 wwl3 col_n col_n1 col_n2 col_n3 rwwl vdd vss bhars_column_decoder

* sense timing
xdly rwl rd speed sae vdd vss bhars_delay

* core under test
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wwl pre_n col_n din din_n
+ sbl sblb sae dout vdd vss bhars_core

* bitline wire, 48 um at 0.15 fF/um on the core's inner bitlines
cbl xcore.bl vss 7f
cblb xcore.blb vss 7f

* sense pair wire and the three unselected mux legs on it
csbl sbl vss 3.3f
csblb sblb vss 3.3f
xmux1 vdd vdd sbl sblb col_n1 vdd bhars_mux
xmux2 vdd vdd sbl sblb col_n2 vdd bhars_mux
xmux3 vdd vdd sbl sblb col_n3 vdd bhars_mux

* row 15 wire and the read-access gates of the other 15 cells on it
cwl15 wl15 vss 13f
xlwl0 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl1 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl2 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl3 vss wl15 vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26

* write wordline wire, three more columns and their write drivers
cwwl wwl vss 41f
xlwwl0 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl1 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl2 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl3 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl4 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl5 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl6 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl7 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl8 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl9 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl10 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwwl11 vss wwl vss vss sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xwdw1 vdd vdd wwl vss vss vss bhars_write_driver
xwdw2 vdd vdd wwl vss vss vss bhars_write_driver
xwdw3 vdd vdd wwl vss vss vss bhars_write_driver

* data lines to the write drivers of the bit's other three columns
xwdd1 vdd vdd wwl1 din din_n vss bhars_write_driver
xwdd2 vdd vdd wwl2 din din_n vss bhars_write_driver
xwdd3 vdd vdd wwl3 din din_n vss bhars_write_driver

* precharge line, wire and the other 15 columns
cpre pre_n vss 13f
xpre1 vdd vdd pre_n vdd bhars_precharge
xpre2 vdd vdd pre_n vdd bhars_precharge
xpre3 vdd vdd pre_n vdd bhars_precharge
xpre4 vdd vdd pre_n vdd bhars_precharge
xpre5 vdd vdd pre_n vdd bhars_precharge
xpre6 vdd vdd pre_n vdd bhars_precharge
xpre7 vdd vdd pre_n vdd bhars_precharge
xpre8 vdd vdd pre_n vdd bhars_precharge
xpre9 vdd vdd pre_n vdd bhars_precharge
xpre10 vdd vdd pre_n vdd bhars_precharge
xpre11 vdd vdd pre_n vdd bhars_precharge
xpre12 vdd vdd pre_n vdd bhars_precharge
xpre13 vdd vdd pre_n vdd bhars_precharge
xpre14 vdd vdd pre_n vdd bhars_precharge
xpre15 vdd vdd pre_n vdd bhars_precharge

* column select to the other three bits' mux legs
xmuxc1 vdd vdd vdd vdd col_n vdd bhars_mux
xmuxc2 vdd vdd vdd vdd col_n vdd bhars_mux
xmuxc3 vdd vdd vdd vdd col_n vdd bhars_mux

* sense enable to the other three bits' amplifiers
xsa1 vdd vss sae dout_1 vdd vss bhars_sense
xsa2 vdd vss sae dout_2 vdd vss bhars_sense
xsa3 vdd vss sae dout_3 vdd vss bhars_sense

* next stage, one kit inverter with its wire, 10 fF in all as in the macro benches
xnext dout vss vss vdd vdd dout_next sky130_fd_sc_hd__inv_1
cdout dout vss 7.6f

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

.tran 20p 102n

.control
set num_threads=1
save v(sbl) v(sblb) v(sae) v(dout) v(wl15) v(vdd)
run
let half = v(vdd)[0]/2

* split at SAE in each read
meas tran sbl_first find v(sbl) when v(sae)=half rise=1
meas tran sblb_first find v(sblb) when v(sae)=half rise=1
meas tran sbl_zero find v(sbl) when v(sae)=half rise=2
meas tran sblb_zero find v(sblb) when v(sae)=half rise=2
meas tran sbl_one find v(sbl) when v(sae)=half rise=3
meas tran sblb_one find v(sblb) when v(sae)=half rise=3
let split_first_mv = (sbl_first - sblb_first)*1000
let split0_mv = (sblb_zero - sbl_zero)*1000
let split1_mv = (sbl_one - sblb_one)*1000

* dout late in each read cycle
meas tran sample_first find v(dout) at=19n
meas tran sample_zero find v(dout) at=59n
meas tran sample_one find v(dout) at=99n
let dout0 = sample_zero
let dout1 = sample_one

* WL to dout in the reads of 0 and 1
meas tran wl_zero when v(wl15)=half rise=3
meas tran dout_fall when v(dout)=half fall=1 from=42n
meas tran wl_one when v(wl15)=half rise=5
meas tran dout_rise when v(dout)=half rise=1 from=82n
let access0_ns = (dout_fall - wl_zero)*1e9
let access1_ns = (dout_rise - wl_one)*1e9

* count wrong reads and splits of the wrong sign
let errors = 0
if sample_first < half
  let errors = errors + 1
end
if dout0 > half
  let errors = errors + 1
end
if dout1 < half
  let errors = errors + 1
end
if split_first_mv <= 0
  let errors = errors + 1
end
if split0_mv <= 0
  let errors = errors + 1
end
if split1_mv <= 0
  let errors = errors + 1
end

echo "dout0 = $&dout0"
echo "dout1 = $&dout1"
echo "split0_mv = $&split0_mv"
echo "split1_mv = $&split1_mv"
echo "split_first_mv = $&split_first_mv"
echo "access0_ns = $&access0_ns"
echo "access1_ns = $&access1_ns"
echo "errors = $&errors"
.endc

.end
