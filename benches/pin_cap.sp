* BHARS input pin capacitance

.include ../build/bhars_ctrl.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice

.param vsup={vdd}
.param edge=150p
.param slot=8n

* supply
vsupply vdd 0 {vsup}

* stimulus
* The macro idles (en low, clk low, latches open) and each pin in turn steps
* away from its idle level at 2 ns into its own slot and back 4 ns later.
vclk clk_src 0 pwl(0 0 {2n + 0*slot - edge/2} 0 {2n + 0*slot + edge/2} {vsup} {6n + 0*slot - edge/2} {vsup} {6n + 0*slot + edge/2} 0)
vrst_n rst_n_src 0 pwl(0 {vsup} {2n + 1*slot - edge/2} {vsup} {2n + 1*slot + edge/2} 0 {6n + 1*slot - edge/2} 0 {6n + 1*slot + edge/2} {vsup})
ven en_src 0 pwl(0 0 {2n + 2*slot - edge/2} 0 {2n + 2*slot + edge/2} {vsup} {6n + 2*slot - edge/2} {vsup} {6n + 2*slot + edge/2} 0)
vwe we_src 0 pwl(0 0 {2n + 3*slot - edge/2} 0 {2n + 3*slot + edge/2} {vsup} {6n + 3*slot - edge/2} {vsup} {6n + 3*slot + edge/2} 0)
vspeed speed_src 0 pwl(0 {vsup} {2n + 4*slot - edge/2} {vsup} {2n + 4*slot + edge/2} 0 {6n + 4*slot - edge/2} 0 {6n + 4*slot + edge/2} {vsup})
vaddr0 addr0_src 0 pwl(0 0 {2n + 5*slot - edge/2} 0 {2n + 5*slot + edge/2} {vsup} {6n + 5*slot - edge/2} {vsup} {6n + 5*slot + edge/2} 0)
vaddr1 addr1_src 0 pwl(0 0 {2n + 6*slot - edge/2} 0 {2n + 6*slot + edge/2} {vsup} {6n + 6*slot - edge/2} {vsup} {6n + 6*slot + edge/2} 0)
vaddr2 addr2_src 0 pwl(0 0 {2n + 7*slot - edge/2} 0 {2n + 7*slot + edge/2} {vsup} {6n + 7*slot - edge/2} {vsup} {6n + 7*slot + edge/2} 0)
vaddr3 addr3_src 0 pwl(0 0 {2n + 8*slot - edge/2} 0 {2n + 8*slot + edge/2} {vsup} {6n + 8*slot - edge/2} {vsup} {6n + 8*slot + edge/2} 0)
vaddr4 addr4_src 0 pwl(0 0 {2n + 9*slot - edge/2} 0 {2n + 9*slot + edge/2} {vsup} {6n + 9*slot - edge/2} {vsup} {6n + 9*slot + edge/2} 0)
vaddr5 addr5_src 0 pwl(0 0 {2n + 10*slot - edge/2} 0 {2n + 10*slot + edge/2} {vsup} {6n + 10*slot - edge/2} {vsup} {6n + 10*slot + edge/2} 0)
vdin0 din0_src 0 pwl(0 0 {2n + 11*slot - edge/2} 0 {2n + 11*slot + edge/2} {vsup} {6n + 11*slot - edge/2} {vsup} {6n + 11*slot + edge/2} 0)
vdin1 din1_src 0 pwl(0 0 {2n + 12*slot - edge/2} 0 {2n + 12*slot + edge/2} {vsup} {6n + 12*slot - edge/2} {vsup} {6n + 12*slot + edge/2} 0)
vdin2 din2_src 0 pwl(0 0 {2n + 13*slot - edge/2} 0 {2n + 13*slot + edge/2} {vsup} {6n + 13*slot - edge/2} {vsup} {6n + 13*slot + edge/2} 0)
vdin3 din3_src 0 pwl(0 0 {2n + 14*slot - edge/2} 0 {2n + 14*slot + edge/2} {vsup} {6n + 14*slot - edge/2} {vsup} {6n + 14*slot + edge/2} 0)
vreference reference_src 0 pwl(0 0 {2n + 15*slot - edge/2} 0 {2n + 15*slot + edge/2} {vsup} {6n + 15*slot - edge/2} {vsup} {6n + 15*slot + edge/2} 0)
rclk clk_src clk 500
rrst_n rst_n_src rst_n 500
ren en_src en 500
rwe we_src we 500
rspeed speed_src speed 500
raddr0 addr0_src addr0 500
raddr1 addr1_src addr1 500
raddr2 addr2_src addr2 500
raddr3 addr3_src addr3 500
raddr4 addr4_src addr4 500
raddr5 addr5_src addr5 500
rdin0 din0_src din0 500
rdin1 din1_src din1 500
rdin2 din2_src din2 500
rdin3 din3_src din3 500
rreference reference_src reference 500

* known 10 fF, to check the integration
creference reference 0 10f

* controller
xctrl clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ rwl rwwl row0 row1 row2 row3 col0 col1 wl_en wwl_en pre_n rd speed_q
+ din_q0 din_q1 din_q2 din_q3 din_qn0 din_qn1 din_qn2 din_qn3 vdd 0 bhars_ctrl

* decoders, closing the loop through the replica lines
xrow row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 bhars_row_decoder
xcol col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3 col_n0 col_n1 col_n2 col_n3 rwwl vdd 0 bhars_column_decoder

* word line loads, 32 read-access gates and 13 fF each
rwl0 wl0 wl0_far 80
cwl0_near wl0 0 6.5f
cwl0_far wl0_far 0 6.5f
xlwl0 0 wl0_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl1 wl1 wl1_far 80
cwl1_near wl1 0 6.5f
cwl1_far wl1_far 0 6.5f
xlwl1 0 wl1_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl2 wl2 wl2_far 80
cwl2_near wl2 0 6.5f
cwl2_far wl2_far 0 6.5f
xlwl2 0 wl2_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl3 wl3 wl3_far 80
cwl3_near wl3 0 6.5f
cwl3_far wl3_far 0 6.5f
xlwl3 0 wl3_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl4 wl4 wl4_far 80
cwl4_near wl4 0 6.5f
cwl4_far wl4_far 0 6.5f
xlwl4 0 wl4_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl5 wl5 wl5_far 80
cwl5_near wl5 0 6.5f
cwl5_far wl5_far 0 6.5f
xlwl5 0 wl5_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl6 wl6 wl6_far 80
cwl6_near wl6 0 6.5f
cwl6_far wl6_far 0 6.5f
xlwl6 0 wl6_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl7 wl7 wl7_far 80
cwl7_near wl7 0 6.5f
cwl7_far wl7_far 0 6.5f
xlwl7 0 wl7_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl8 wl8 wl8_far 80
cwl8_near wl8 0 6.5f
cwl8_far wl8_far 0 6.5f
xlwl8 0 wl8_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl9 wl9 wl9_far 80
cwl9_near wl9 0 6.5f
cwl9_far wl9_far 0 6.5f
xlwl9 0 wl9_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl10 wl10 wl10_far 80
cwl10_near wl10 0 6.5f
cwl10_far wl10_far 0 6.5f
xlwl10 0 wl10_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl11 wl11 wl11_far 80
cwl11_near wl11 0 6.5f
cwl11_far wl11_far 0 6.5f
xlwl11 0 wl11_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl12 wl12 wl12_far 80
cwl12_near wl12 0 6.5f
cwl12_far wl12_far 0 6.5f
xlwl12 0 wl12_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl13 wl13 wl13_far 80
cwl13_near wl13 0 6.5f
cwl13_far wl13_far 0 6.5f
xlwl13 0 wl13_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl14 wl14 wl14_far 80
cwl14_near wl14 0 6.5f
cwl14_far wl14_far 0 6.5f
xlwl14 0 wl14_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54
rwl15 wl15 wl15_far 80
cwl15_near wl15 0 6.5f
cwl15_far wl15_far 0 6.5f
xlwl15 0 wl15_far 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.9392 as=5.9392 pd=41.54 ps=41.54

* write word line loads, 128 write-access and 8 write-driver gates and 41 fF each
rwwl0 wwl0 wwl0_far 120
cwwl0_near wwl0 0 20.5f
cwwl0_far wwl0_far 0 20.5f
xlwwl0 0 wwl0_far 0 0 sky130_fd_pr__nfet_01v8 w=89.92 l=0.15 ad=26.0768 as=26.0768 pd=180.42 ps=180.42
rwwl1 wwl1 wwl1_far 120
cwwl1_near wwl1 0 20.5f
cwwl1_far wwl1_far 0 20.5f
xlwwl1 0 wwl1_far 0 0 sky130_fd_pr__nfet_01v8 w=89.92 l=0.15 ad=26.0768 as=26.0768 pd=180.42 ps=180.42
rwwl2 wwl2 wwl2_far 120
cwwl2_near wwl2 0 20.5f
cwwl2_far wwl2_far 0 20.5f
xlwwl2 0 wwl2_far 0 0 sky130_fd_pr__nfet_01v8 w=89.92 l=0.15 ad=26.0768 as=26.0768 pd=180.42 ps=180.42
rwwl3 wwl3 wwl3_far 120
cwwl3_near wwl3 0 20.5f
cwwl3_far wwl3_far 0 20.5f
xlwwl3 0 wwl3_far 0 0 sky130_fd_pr__nfet_01v8 w=89.92 l=0.15 ad=26.0768 as=26.0768 pd=180.42 ps=180.42

* precharge of 16 columns, two pull-ups and an equaliser each, and 20 fF of wire
xlpre vdd pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=51.2 l=0.15 ad=14.848 as=14.848 pd=102.98 ps=102.98
cpre pre_n 0 20f

* mux select loads, 8 low-Vt mux gates of 0.84/0.35 um and 13 fF of wire
xlcol0 vdd col_n0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol0 col_n0 0 13f
xlcol1 vdd col_n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol1 col_n1 0 13f
xlcol2 vdd col_n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol2 col_n2 0 13f
xlcol3 vdd col_n3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 ad=2.016 as=2.016 pd=18.24 ps=18.24
ccol3 col_n3 0 13f

* write data, 4 write-driver gates and 7 fF each
xldin0 0 din_q0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdin0 din_q0 0 7f
xldinn0 0 din_qn0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdinn0 din_qn0 0 7f
xldin1 0 din_q1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdin1 din_q1 0 7f
xldinn1 0 din_qn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdinn1 din_qn1 0 7f
xldin2 0 din_q2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdin2 din_q2 0 7f
xldinn2 0 din_qn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdinn2 din_qn2 0 7f
xldin3 0 din_q3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdin3 din_q3 0 7f
xldinn3 0 din_qn3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cdinn3 din_qn3 0 7f

* sense timing inputs, one sky130_fd_sc_hd input each
xlrd rd 0 0 vdd vdd rd_load sky130_fd_sc_hd__inv_1
xlspeed speed_q 0 0 vdd vdd speed_load sky130_fd_sc_hd__inv_1

.tran 10p {2n + 16*slot} 0 20p

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]

* charge over swing, each edge integrated over 3.5 ns from 0.5 ns before it
let index = 0
foreach pin clk rst_n en we speed addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 reference
  let first_from = 1.5e-9 + index * 8e-9
  let first_to = first_from + 3.5e-9
  let second_from = first_from + 4e-9
  let second_to = second_from + 3.5e-9
  meas tran charge_first integ i(v$pin) from=$&first_from to=$&first_to
  meas tran charge_second integ i(v$pin) from=$&second_from to=$&second_to
  let first_ff = abs(charge_first) / vdd_level * 1e15
  let second_ff = abs(charge_second) / vdd_level * 1e15
  echo cap_first_ff_$pin = $&first_ff
  echo cap_second_ff_$pin = $&second_ff
  let index = index + 1
end
.endc

.end
