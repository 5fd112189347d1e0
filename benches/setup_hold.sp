* BHARS input setup and hold

.include ../build/bhars_ctrl.spice
.include ../spice/bhars_row_decoder.spice
.include ../spice/bhars_column_decoder.spice

* case under test
* pin: 0 addr2 (row bit), 1 addr0 (column bit), 2 din0, 3 we, 4 en
* hold = 0 moves the pin offset before clk rises, hold = 1 offset after it
* low = 1 is the low-voltage mode: vlow, speed low and a 40 ns period
.param low=0 hold=0 pin=0 rising=1 offset=1n tmax=20p

* Each setting is used once in the {name} form, which is what signoff looks
* for before it lets a run set the parameter.
.param slow={low} after={hold} moving_pin={pin} moving_up={rising} shift={offset}

* mode, supply and timing
.param vsup={vdd + slow*(vlow - vdd)}
.param half={10n*(1 + slow)}
.param t_edge=4n
.param t_end={t_edge + half + 5n*(1 + slow)}
.param t_move={t_edge + shift*(2*after - 1)}
.param edge=150p

* levels before and after the move, and the value the access must take
.param old_level={1 - moving_up}
.param new_level={moving_up}
.param kept={after*old_level + (1 - after)*new_level}
.param sel_addr2={moving_pin == 0} sel_addr0={moving_pin == 1} sel_din0={moving_pin == 2} sel_we={moving_pin == 3} sel_en={moving_pin == 4}
.param want_row={4 + sel_addr2*kept + (1 - sel_addr2)}
.param want_col={sel_addr0*kept + (1 - sel_addr0)}
.param want_din={sel_din0*kept}
.param want_we={sel_we*kept + (1 - sel_we)}
.param want_en={sel_en*kept + (1 - sel_en)}

* supply
vsupply vdd 0 {vsup}

* wanted access, read back in the checks
vwant_row want_row 0 {want_row}
vwant_col want_col 0 {want_col}
vwant_din want_din 0 {want_din}
vwant_we want_we 0 {want_we}
vwant_en want_en 0 {want_en}
vsettings settings 0 {after}
vsample sample 0 {t_edge + half/2}

* stimulus
* One access at clk rising (t_edge): a write of din 1010 to row 5, word 1.
* The pin under test moves once, at t_move, and every other input is static.
vclk clk_src 0 pwl(0 0 {t_edge - edge/2} 0 {t_edge + edge/2} {vsup} {t_edge + half - edge/2} {vsup} {t_edge + half + edge/2} 0)
vrst_n rst_n_src 0 pwl(0 0 0.5n 0 {0.5n + edge} {vsup})
vspeed speed_src 0 {(1 - slow)*vsup}
vaddr0 addr0_src 0 pwl(0 {(sel_addr0*old_level + 1 - sel_addr0)*vsup} {t_move - edge/2} {(sel_addr0*old_level + 1 - sel_addr0)*vsup} {t_move + edge/2} {(sel_addr0*new_level + 1 - sel_addr0)*vsup})
vaddr1 addr1_src 0 0
vaddr2 addr2_src 0 pwl(0 {(sel_addr2*old_level + 1 - sel_addr2)*vsup} {t_move - edge/2} {(sel_addr2*old_level + 1 - sel_addr2)*vsup} {t_move + edge/2} {(sel_addr2*new_level + 1 - sel_addr2)*vsup})
vaddr3 addr3_src 0 0
vaddr4 addr4_src 0 {vsup}
vaddr5 addr5_src 0 0
vdin0 din0_src 0 pwl(0 {sel_din0*old_level*vsup} {t_move - edge/2} {sel_din0*old_level*vsup} {t_move + edge/2} {sel_din0*new_level*vsup})
vdin1 din1_src 0 {vsup}
vdin2 din2_src 0 0
vdin3 din3_src 0 {vsup}
vwe we_src 0 pwl(0 {(sel_we*old_level + 1 - sel_we)*vsup} {t_move - edge/2} {(sel_we*old_level + 1 - sel_we)*vsup} {t_move + edge/2} {(sel_we*new_level + 1 - sel_we)*vsup})
ven en_src 0 pwl(0 {(sel_en*old_level + 1 - sel_en)*vsup} {t_move - edge/2} {(sel_en*old_level + 1 - sel_en)*vsup} {t_move + edge/2} {(sel_en*new_level + 1 - sel_en)*vsup})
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

* moving pin, for its crossing at the pin
bmoving moving 0 v={sel_addr2}*v(addr2) + {sel_addr0}*v(addr0) + {sel_din0}*v(din0) + {sel_we}*v(we) + {sel_en}*v(en)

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

.tran 10p {t_end} 0 {tmax}

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]
let half_level = 0.5 * vdd_level
let tenth = 0.1 * vdd_level
let ninety = 0.9 * vdd_level
let want_row = v(want_row)[0]
let want_col = v(want_col)[0]
let want_din = v(want_din)[0]
let want_we = v(want_we)[0]
let want_en = v(want_en)[0]
let hold = v(settings)[0]
let sample_at = v(sample)[0]

* word lines, near ends for stray pulses
let wrong_wl = 0
let index = 0
foreach line wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
  let peak = vecmax(v($line))
  if (want_en = 0 | index <> want_row) & peak > wrong_wl
    let wrong_wl = peak
  end
  let index = index + 1
end

* word lines, far ends
let right_wl = 0
let index = 0
foreach line wl0_far wl1_far wl2_far wl3_far wl4_far wl5_far wl6_far wl7_far wl8_far wl9_far wl10_far wl11_far wl12_far wl13_far wl14_far wl15_far
  let peak = vecmax(v($line))
  if want_en = 1 & index = want_row
    let right_wl = peak
  end
  if (want_en = 0 | index <> want_row) & peak > wrong_wl
    let wrong_wl = peak
  end
  let index = index + 1
end

* write word lines, near ends for stray pulses
let wrong_wwl = 0
let index = 0
foreach line wwl0 wwl1 wwl2 wwl3
  let peak = vecmax(v($line))
  if (want_en = 0 | want_we = 0 | index <> want_col) & peak > wrong_wwl
    let wrong_wwl = peak
  end
  let index = index + 1
end

* write word lines, far ends
let right_wwl = 0
let index = 0
foreach line wwl0_far wwl1_far wwl2_far wwl3_far
  let peak = vecmax(v($line))
  if want_en = 1 & want_we = 1 & index = want_col
    let right_wwl = peak
  end
  if (want_en = 0 | want_we = 0 | index <> want_col) & peak > wrong_wwl
    let wrong_wwl = peak
  end
  let index = index + 1
end

* write data while any WWL is above a tenth of the supply
let window = (v(wwl0) gt tenth) | (v(wwl1) gt tenth) | (v(wwl2) gt tenth) | (v(wwl3) gt tenth)
let window = window | (v(wwl0_far) gt tenth) | (v(wwl1_far) gt tenth) | (v(wwl2_far) gt tenth) | (v(wwl3_far) gt tenth)
let din_high = vecmin(v(din_q0) + (1 - window) * vdd_level)
let din_low = vecmax(v(din_q0) * window)
let dinn_high = vecmin(v(din_qn0) + (1 - window) * vdd_level)
let dinn_low = vecmax(v(din_qn0) * window)

* read strobe in the middle of the high phase
meas tran rd_mid find v(rd) at=$&sample_at

* crossings at the pins
meas tran clk_at when v(clk)=$&half_level rise=1
meas tran move_at when v(moving)=$&half_level cross=1
let offset_at_pins_ns = (clk_at - move_at) * 1e9
if hold = 1
  let offset_at_pins_ns = -offset_at_pins_ns
end

* verdict
* The wanted WL, and in a write the wanted WWL, must pass 90 % of the supply at
* the far end, and no other WL or WWL may pass 10 % at either end. In a write,
* din_q0 and din_qn0 must hold the wanted levels while any WWL is above 10 %.
let failures = 0
if wrong_wl > tenth
  let failures = failures + 1
end
if wrong_wwl > tenth
  let failures = failures + 1
end
if want_en = 1 & right_wl < ninety
  let failures = failures + 1
end
if want_en = 1 & want_we = 1 & right_wwl < ninety
  let failures = failures + 1
end
if want_en = 1 & want_we = 1 & want_din = 1 & (din_high < ninety | dinn_low > tenth)
  let failures = failures + 1
end
if want_en = 1 & want_we = 1 & want_din = 0 & (din_low > tenth | dinn_high < ninety)
  let failures = failures + 1
end
if want_en = 1 & want_we = 0 & rd_mid < ninety
  let failures = failures + 1
end
if (want_en = 0 | want_we = 1) & rd_mid > tenth
  let failures = failures + 1
end
let access_pass = 0
if failures = 0
  let access_pass = 1
end
let right_wl_pct = 100 * right_wl / vdd_level
let wrong_wl_pct = 100 * wrong_wl / vdd_level
let right_wwl_pct = 100 * right_wwl / vdd_level
let wrong_wwl_pct = 100 * wrong_wwl / vdd_level

print right_wl_pct wrong_wl_pct right_wwl_pct wrong_wwl_pct
print din_high din_low dinn_high dinn_low rd_mid
print offset_at_pins_ns failures access_pass
.endc

.end
