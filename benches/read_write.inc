* BHARS read and write of the far cell, stimulus and loads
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

* sense pair wire and the three unselected mux legs on it
csbl sbl vss 3.3f
csblb sblb vss 3.3f
xmux1 vdd vdd sbl sblb col_n1 vdd bhars_mux
xmux2 vdd vdd sbl sblb col_n2 vdd bhars_mux
xmux3 vdd vdd sbl sblb col_n3 vdd bhars_mux

* row 15 wire over the other 15 columns and the read-access gates of their cells
cwl15 wl15 vss 12.2f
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

* precharge line over the other 15 columns, and their precharge
cpre pre_n vss 12.2f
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

