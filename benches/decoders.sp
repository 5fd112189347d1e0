* BHARS decoder bench

.include ../spice/bhars_cell.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice

* supply
vsupply vdd 0 {vdd}

* stimulus
* Cycle 1 writes row 5, word 1. Cycle 2 reads row 10, word 2, after the
* address has moved with wl_en low.
vrow0 row0_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrow0 row0_src row0 1k
vrow1 row1_src 0 pwl(0 0 10n 0 10.2n {vdd})
rrow1 row1_src row1 1k
vrow2 row2_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rrow2 row2_src row2 1k
vrow3 row3_src 0 pwl(0 0 10n 0 10.2n {vdd})
rrow3 row3_src row3 1k
vcol0 col0_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rcol0 col0_src col0 1k
vcol1 col1_src 0 pwl(0 0 10n 0 10.2n {vdd})
rcol1 col1_src col1 1k
venable enable_src 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 14n 0 14.2n {vdd} 19n {vdd} 19.2n 0)
renable enable_src enable 1k
vwe we_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
rwe we_src we 1k

* enable drivers, the controller's own cells
xwl_en enable vdd vdd 0 0 vdd vdd wl_en sky130_fd_sc_hd__and3_4
xwwl_en wl_en we 0 0 vdd vdd wwl_en sky130_fd_sc_hd__and2_2

* decoders
xrow row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 bhars_row_decoder
xcol col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3 col_n0 col_n1 col_n2 col_n3 rwwl vdd 0 bhars_column_decoder

* word line wires
rwl0 wl0 wl0_far 80
cwl0_near wl0 0 6.5f
cwl0_far wl0_far 0 6.5f
rwl1 wl1 wl1_far 80
cwl1_near wl1 0 6.5f
cwl1_far wl1_far 0 6.5f
rwl2 wl2 wl2_far 80
cwl2_near wl2 0 6.5f
cwl2_far wl2_far 0 6.5f
rwl3 wl3 wl3_far 80
cwl3_near wl3 0 6.5f
cwl3_far wl3_far 0 6.5f
rwl4 wl4 wl4_far 80
cwl4_near wl4 0 6.5f
cwl4_far wl4_far 0 6.5f
* row 5's sixteen extracted cells carry its wire capacitance
rwl5 wl5 wl5_far 80
rwl6 wl6 wl6_far 80
cwl6_near wl6 0 6.5f
cwl6_far wl6_far 0 6.5f
rwl7 wl7 wl7_far 80
cwl7_near wl7 0 6.5f
cwl7_far wl7_far 0 6.5f
rwl8 wl8 wl8_far 80
cwl8_near wl8 0 6.5f
cwl8_far wl8_far 0 6.5f
rwl9 wl9 wl9_far 80
cwl9_near wl9 0 6.5f
cwl9_far wl9_far 0 6.5f
rwl10 wl10 wl10_far 80
cwl10_near wl10 0 6.5f
cwl10_far wl10_far 0 6.5f
rwl11 wl11 wl11_far 80
cwl11_near wl11 0 6.5f
cwl11_far wl11_far 0 6.5f
rwl12 wl12 wl12_far 80
cwl12_near wl12 0 6.5f
cwl12_far wl12_far 0 6.5f
rwl13 wl13 wl13_far 80
cwl13_near wl13 0 6.5f
cwl13_far wl13_far 0 6.5f
rwl14 wl14 wl14_far 80
cwl14_near wl14 0 6.5f
cwl14_far wl14_far 0 6.5f
rwl15 wl15 wl15_far 80
cwl15_near wl15 0 6.5f
cwl15_far wl15_far 0 6.5f

* row 5, real cells on bitlines held at the precharge level
xcell0 vdd vdd wl5_far wwl0_far vdd 0 bhars_cell
xcell1 vdd vdd wl5_far wwl1_far vdd 0 bhars_cell
xcell2 vdd vdd wl5_far wwl2_far vdd 0 bhars_cell
xcell3 vdd vdd wl5_far wwl3_far vdd 0 bhars_cell
xcell4 vdd vdd wl5_far wwl0_far vdd 0 bhars_cell
xcell5 vdd vdd wl5_far wwl1_far vdd 0 bhars_cell
xcell6 vdd vdd wl5_far wwl2_far vdd 0 bhars_cell
xcell7 vdd vdd wl5_far wwl3_far vdd 0 bhars_cell
xcell8 vdd vdd wl5_far wwl0_far vdd 0 bhars_cell
xcell9 vdd vdd wl5_far wwl1_far vdd 0 bhars_cell
xcell10 vdd vdd wl5_far wwl2_far vdd 0 bhars_cell
xcell11 vdd vdd wl5_far wwl3_far vdd 0 bhars_cell
xcell12 vdd vdd wl5_far wwl0_far vdd 0 bhars_cell
xcell13 vdd vdd wl5_far wwl1_far vdd 0 bhars_cell
xcell14 vdd vdd wl5_far wwl2_far vdd 0 bhars_cell
xcell15 vdd vdd wl5_far wwl3_far vdd 0 bhars_cell
.ic v(xcell0.q)=0 v(xcell0.qb)=1.3
.ic v(xcell1.q)=1.3 v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)=1.3
.ic v(xcell3.q)=1.3 v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)=1.3
.ic v(xcell5.q)=1.3 v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)=1.3
.ic v(xcell7.q)=1.3 v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)=1.3
.ic v(xcell9.q)=1.3 v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)=1.3
.ic v(xcell11.q)=1.3 v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)=1.3
.ic v(xcell13.q)=1.3 v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)=1.3
.ic v(xcell15.q)=1.3 v(xcell15.qb)=0

* other rows, read-access gates as four nfets of 8 gates each
xlwl0_0 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl0_1 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl0_2 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl0_3 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl1_0 0 wl1_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl1_1 0 wl1_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl1_2 0 wl1_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl1_3 0 wl1_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl2_0 0 wl2_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl2_1 0 wl2_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl2_2 0 wl2_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl2_3 0 wl2_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl3_0 0 wl3_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl3_1 0 wl3_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl3_2 0 wl3_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl3_3 0 wl3_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl4_0 0 wl4_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl4_1 0 wl4_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl4_2 0 wl4_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl4_3 0 wl4_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl6_0 0 wl6_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl6_1 0 wl6_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl6_2 0 wl6_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl6_3 0 wl6_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl7_0 0 wl7_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl7_1 0 wl7_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl7_2 0 wl7_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl7_3 0 wl7_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl8_0 0 wl8_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl8_1 0 wl8_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl8_2 0 wl8_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl8_3 0 wl8_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl9_0 0 wl9_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl9_1 0 wl9_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl9_2 0 wl9_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl9_3 0 wl9_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl10_0 0 wl10_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl10_1 0 wl10_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl10_2 0 wl10_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl10_3 0 wl10_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl11_0 0 wl11_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl11_1 0 wl11_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl11_2 0 wl11_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl11_3 0 wl11_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl12_0 0 wl12_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl12_1 0 wl12_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl12_2 0 wl12_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl12_3 0 wl12_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl13_0 0 wl13_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl13_1 0 wl13_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl13_2 0 wl13_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl13_3 0 wl13_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl14_0 0 wl14_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl14_1 0 wl14_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl14_2 0 wl14_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl14_3 0 wl14_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl15_0 0 wl15_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl15_1 0 wl15_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl15_2 0 wl15_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xlwl15_3 0 wl15_far 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82

* write word line wires and loads
* Each WWL carries 128 write-access gates (row 5 puts 8 of them in real cells),
* 8 write-driver gates of 1.0 um and 41 fF of wire, of which the four extracted
* cells of row 5 carry about 5 fF.
rwwl0 wwl0 wwl0_far 120
cwwl0_near wwl0 0 20.5f
cwwl0_far wwl0_far 0 15.5f
xlwwl0_0 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_1 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_2 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_3 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_4 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_5 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_6 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl0_7 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
rwwl1 wwl1 wwl1_far 120
cwwl1_near wwl1 0 20.5f
cwwl1_far wwl1_far 0 15.5f
xlwwl1_0 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_1 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_2 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_3 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_4 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_5 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_6 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl1_7 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
rwwl2 wwl2 wwl2_far 120
cwwl2_near wwl2 0 20.5f
cwwl2_far wwl2_far 0 15.5f
xlwwl2_0 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_1 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_2 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_3 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_4 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_5 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_6 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl2_7 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
rwwl3 wwl3 wwl3_far 120
cwwl3_near wwl3 0 20.5f
cwwl3_far wwl3_far 0 15.5f
xlwwl3_0 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_1 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_2 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_3 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_4 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_5 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_6 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78
xlwwl3_7 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=10.6 l=0.15 ad=3.074 as=3.074 pd=21.78 ps=21.78

* mux select loads, 8 low-Vt mux gates of 0.84/0.35 um and 13 fF of wire
xlcol0 vdd col_n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol0 col_n0 0 13f
xlcol1 vdd col_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol1 col_n1 0 13f
xlcol2 vdd col_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol2 col_n2 0 13f
xlcol3 vdd col_n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol3 col_n3 0 13f

.tran 5p 24n

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]
let half = 0.5 * vdd_level
let tenth = 0.1 * vdd_level

* delays through the decoders, cycle 1
meas tran wl_rise trig v(wl_en) val=half rise=1 targ v(wl5_far) val=half rise=1
meas tran wl_fall trig v(wl_en) val=half fall=1 targ v(wl5_far) val=half fall=1
meas tran wwl_rise trig v(wwl_en) val=half rise=1 targ v(wwl1_far) val=half rise=1
meas tran wwl_fall trig v(wwl_en) val=half fall=1 targ v(wwl1_far) val=half fall=1
meas tran wl_en_rise trig v(enable) val=half rise=1 targ v(wl_en) val=half rise=1

* replica lines against the real ones
meas tran t_wl_up when v(wl5_far)=half rise=1
meas tran t_rwl_up when v(rwl)=half rise=1
meas tran t_wl_low when v(wl5_far)=tenth fall=1
meas tran t_rwl_low when v(rwl)=tenth fall=1
meas tran t_wwl_up when v(wwl1_far)=half rise=1
meas tran t_rwwl_up when v(rwwl)=half rise=1
meas tran t_wwl_low when v(wwl1_far)=tenth fall=1
meas tran t_rwwl_low when v(rwwl)=tenth fall=1

* unselected lines above 10% of vdd
let wl_glitches = 0
meas tran peak_wl0 max v(wl0_far) from=0 to=24n
if peak_wl0 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl1 max v(wl1_far) from=0 to=24n
if peak_wl1 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl2 max v(wl2_far) from=0 to=24n
if peak_wl2 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl3 max v(wl3_far) from=0 to=24n
if peak_wl3 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl4 max v(wl4_far) from=0 to=24n
if peak_wl4 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl5 max v(wl5_far) from=10n to=24n
if peak_wl5 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl6 max v(wl6_far) from=0 to=24n
if peak_wl6 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl7 max v(wl7_far) from=0 to=24n
if peak_wl7 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl8 max v(wl8_far) from=0 to=24n
if peak_wl8 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl9 max v(wl9_far) from=0 to=24n
if peak_wl9 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl10 max v(wl10_far) from=0 to=10n
if peak_wl10 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl11 max v(wl11_far) from=0 to=24n
if peak_wl11 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl12 max v(wl12_far) from=0 to=24n
if peak_wl12 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl13 max v(wl13_far) from=0 to=24n
if peak_wl13 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl14 max v(wl14_far) from=0 to=24n
if peak_wl14 > tenth
  let wl_glitches = wl_glitches + 1
end
meas tran peak_wl15 max v(wl15_far) from=0 to=24n
if peak_wl15 > tenth
  let wl_glitches = wl_glitches + 1
end
let wwl_glitches = 0
meas tran peak_wwl0 max v(wwl0_far) from=0 to=24n
if peak_wwl0 > tenth
  let wwl_glitches = wwl_glitches + 1
end
meas tran peak_wwl1 max v(wwl1_far) from=10n to=24n
if peak_wwl1 > tenth
  let wwl_glitches = wwl_glitches + 1
end
meas tran peak_wwl2 max v(wwl2_far) from=0 to=24n
if peak_wwl2 > tenth
  let wwl_glitches = wwl_glitches + 1
end
meas tran peak_wwl3 max v(wwl3_far) from=0 to=24n
if peak_wwl3 > tenth
  let wwl_glitches = wwl_glitches + 1
end

* results in ns
let wl_en_to_wl_rise_ns = wl_rise * 1e9
let wl_en_to_wl_fall_ns = wl_fall * 1e9
let wwl_en_to_wwl_rise_ns = wwl_rise * 1e9
let wwl_en_to_wwl_fall_ns = wwl_fall * 1e9
let wl_en_driver_rise_ns = wl_en_rise * 1e9
let rwl_rise_lag_ns = (t_rwl_up - t_wl_up) * 1e9
let rwl_fall_lag_ns = (t_rwl_low - t_wl_low) * 1e9
let rwwl_rise_lag_ns = (t_rwwl_up - t_wwl_up) * 1e9
let rwwl_fall_lag_ns = (t_rwwl_low - t_wwl_low) * 1e9
print wl_en_to_wl_rise_ns wl_en_to_wl_fall_ns wwl_en_to_wwl_rise_ns wwl_en_to_wwl_fall_ns
print wl_en_driver_rise_ns rwl_rise_lag_ns rwl_fall_lag_ns rwwl_rise_lag_ns rwwl_fall_lag_ns
print wl_glitches wwl_glitches
.endc

.end
