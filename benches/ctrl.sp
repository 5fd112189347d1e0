* BHARS controller bench

.include ../build/bhars_ctrl.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice

* supply
vsupply vdd 0 {vdd}

* stimulus
* Cycle 1 (clk rises at 10 ns) reads row 5, word 1. The inputs move to a
* write of 1010 to row 10, word 2 at 15 ns, while the latches must hold, and
* cycle 2 (clk rises at 30 ns) performs that write.
vclk clk_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
vrst_n rst_n_src 0 pwl(0 0 4n 0 4.2n {vdd})
ven en_src 0 pwl(0 {vdd})
vwe we_src 0 pwl(0 0 15n 0 15.2n {vdd})
vspeed speed_src 0 pwl(0 {vdd})
vaddr0 addr0_src 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vaddr1 addr1_src 0 pwl(0 0 15n 0 15.2n {vdd})
vaddr2 addr2_src 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vaddr3 addr3_src 0 pwl(0 0 15n 0 15.2n {vdd})
vaddr4 addr4_src 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vaddr5 addr5_src 0 pwl(0 0 15n 0 15.2n {vdd})
vdin0 din0_src 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vdin1 din1_src 0 pwl(0 0 15n 0 15.2n {vdd})
vdin2 din2_src 0 pwl(0 {vdd} 15n {vdd} 15.2n 0)
vdin3 din3_src 0 pwl(0 0 15n 0 15.2n {vdd})
rclk clk_src clk 1k
rrst_n rst_n_src rst_n 1k
ren en_src en 1k
rwe we_src we 1k
rspeed speed_src speed 1k
raddr0 addr0_src addr0 1k
raddr1 addr1_src addr1 1k
raddr2 addr2_src addr2 1k
raddr3 addr3_src addr3 1k
raddr4 addr4_src addr4 1k
raddr5 addr5_src addr5 1k
rdin0 din0_src din0 1k
rdin1 din1_src din1 1k
rdin2 din2_src din2 1k
rdin3 din3_src din3 1k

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

.tran 5p 46n

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]
let half = 0.5 * vdd_level
let tenth = 0.1 * vdd_level

* read cycle
meas tran read_clk_up when v(clk)=half rise=1 from=9n
meas tran read_clk_down when v(clk)=half fall=1 from=19n
meas tran read_close when v(xctrl.open)=half fall=1 from=9n
meas tran read_pre_up when v(pre_n)=half rise=1 from=9n
meas tran read_wl_en_up when v(wl_en)=half rise=1 from=9n
meas tran read_wl_en_down when v(wl_en)=half fall=1 from=9n
meas tran read_rwl_down when v(rwl)=half fall=1 from=19n
meas tran read_rwwl_down when v(rwwl)=half fall=1 from=19n
meas tran read_pre_down when v(pre_n)=half fall=1 from=19n
meas tran read_open when v(xctrl.open)=half rise=1 from=19n
meas tran read_wl_low when v(wl5_far)=tenth fall=1 from=19n
let read_pre_n_to_wl_en_ns = (read_wl_en_up - read_pre_up) * 1e9
let read_wl_en_to_pre_n_ns = (read_pre_down - read_wl_en_down) * 1e9
let read_rwl_to_pre_n_ns = (read_pre_down - read_rwl_down) * 1e9
let read_rwwl_to_pre_n_ns = (read_pre_down - read_rwwl_down) * 1e9
let read_wl_low_to_pre_n_ns = (read_pre_down - read_wl_low) * 1e9
let read_latch_close_ns = (read_close - read_clk_up) * 1e9
let read_latch_open_ns = (read_open - read_pre_down) * 1e9
let read_clk_to_wl_en_ns = (read_wl_en_up - read_clk_up) * 1e9

* write cycle
meas tran write_clk_up when v(clk)=half rise=1 from=29n
meas tran write_clk_down when v(clk)=half fall=1 from=39n
meas tran write_close when v(xctrl.open)=half fall=1 from=29n
meas tran write_pre_up when v(pre_n)=half rise=1 from=29n
meas tran write_wl_en_up when v(wl_en)=half rise=1 from=29n
meas tran write_wl_en_down when v(wl_en)=half fall=1 from=29n
meas tran write_rwl_down when v(rwl)=half fall=1 from=39n
meas tran write_rwwl_down when v(rwwl)=half fall=1 from=39n
meas tran write_pre_down when v(pre_n)=half fall=1 from=39n
meas tran write_open when v(xctrl.open)=half rise=1 from=39n
meas tran write_wl_low when v(wl10_far)=tenth fall=1 from=39n
let write_pre_n_to_wl_en_ns = (write_wl_en_up - write_pre_up) * 1e9
let write_wl_en_to_pre_n_ns = (write_pre_down - write_wl_en_down) * 1e9
let write_rwl_to_pre_n_ns = (write_pre_down - write_rwl_down) * 1e9
let write_rwwl_to_pre_n_ns = (write_pre_down - write_rwwl_down) * 1e9
let write_wl_low_to_pre_n_ns = (write_pre_down - write_wl_low) * 1e9
let write_latch_close_ns = (write_close - write_clk_up) * 1e9
let write_latch_open_ns = (write_open - write_pre_down) * 1e9
let write_clk_to_wl_en_ns = (write_wl_en_up - write_clk_up) * 1e9

* write word line against precharge
meas tran write_wwl_low when v(wwl2_far)=tenth fall=1 from=39n
let write_wwl_low_to_pre_n_ns = (write_pre_down - write_wwl_low) * 1e9

* latched inputs hold until precharge starts
meas tran addr_moved when v(row0)=half cross=1 from=10n
meas tran data_moved when v(din_q1)=half cross=1 from=10n
let address_hold_ns = (addr_moved - read_pre_down) * 1e9
let data_hold_ns = (data_moved - read_pre_down) * 1e9

* no WWL and no other WL in the read cycle
meas tran read_wwl_peak max v(wwl2_far) from=9n to=21n
meas tran read_wl10_peak max v(wl10_far) from=9n to=21n
meas tran write_wl5_peak max v(wl5_far) from=29n to=41n
let stray_lines = 0
if read_wwl_peak > tenth
  let stray_lines = stray_lines + 1
end
if read_wl10_peak > tenth
  let stray_lines = stray_lines + 1
end
if write_wl5_peak > tenth
  let stray_lines = stray_lines + 1
end

print read_pre_n_to_wl_en_ns read_wl_en_to_pre_n_ns read_rwl_to_pre_n_ns read_rwwl_to_pre_n_ns
print read_wl_low_to_pre_n_ns read_latch_close_ns read_latch_open_ns read_clk_to_wl_en_ns
print write_pre_n_to_wl_en_ns write_wl_en_to_pre_n_ns write_rwl_to_pre_n_ns write_rwwl_to_pre_n_ns
print write_wl_low_to_pre_n_ns write_wwl_low_to_pre_n_ns write_latch_close_ns write_latch_open_ns write_clk_to_wl_en_ns
print address_hold_ns data_hold_ns stray_lines
.endc

.end
