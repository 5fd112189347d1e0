* BHARS column decoder bench

.include ../spice/bhars_column_decoder.spice

* supply
vsupply vdd 0 {vdd}

* stimulus
* Cycles 0 to 3 write words 0 to 3, cycle 4 reads word 2. The address moves
* while the enable is low, and each input is driven through 1 kOhm.
vcol0 col0_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0)
rcol0 col0_src col0 1k
vcol1 col1_src 0 pwl(0 0 20n 0 20.2n {vdd})
rcol1 col1_src col1 1k
venable enable_src 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 12n 0 12.2n {vdd} 17n {vdd} 17.2n 0 22n 0 22.2n {vdd} 27n {vdd} 27.2n 0 32n 0 32.2n {vdd} 37n {vdd} 37.2n 0 42n 0 42.2n {vdd} 47n {vdd} 47.2n 0)
renable enable_src enable 1k
vwe we_src 0 pwl(0 {vdd} 40n {vdd} 40.2n 0)
rwe we_src we 1k

* enable drivers, the controller's own cells
xwl_en enable vdd vdd 0 0 vdd vdd wl_en sky130_fd_sc_hd__and3_4
xwwl_en wl_en we 0 0 vdd vdd wwl_en sky130_fd_sc_hd__and2_2

xdut col0 col1 wwl_en wl_en wwl0 wwl1 wwl2 wwl3 col_n0 col_n1 col_n2 col_n3 rwwl vdd 0 bhars_column_decoder

* write word lines
* Each runs 84 um of met3 across the periphery row (13 Ohm, 8.4 fF) with a
* branch down each of its four columns: 62 um of met2 (30 Ohm, and the 20 fF that
* the extracted core gives its WWL) to 32 write-access gates of 0.64 um and two
* write-driver gates of 1.0 um at the far end.
rwwl0_m0 wwl0 wwl0_m0 3.25
cwwl0_m0 wwl0_m0 0 2.1f
rwwl0_c0 wwl0_m0 wwl0_c0 30
cwwl0_n0 wwl0_m0 0 10.1f
cwwl0_f0 wwl0_c0 0 10.1f
xwa0_0 0 wwl0_c0 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd0_0 0 wwl0_c0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl0_m1 wwl0_m0 wwl0_m1 3.25
cwwl0_m1 wwl0_m1 0 2.1f
rwwl0_c1 wwl0_m1 wwl0_c1 30
cwwl0_n1 wwl0_m1 0 10.1f
cwwl0_f1 wwl0_c1 0 10.1f
xwa0_1 0 wwl0_c1 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd0_1 0 wwl0_c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl0_m2 wwl0_m1 wwl0_m2 3.25
cwwl0_m2 wwl0_m2 0 2.1f
rwwl0_c2 wwl0_m2 wwl0_c2 30
cwwl0_n2 wwl0_m2 0 10.1f
cwwl0_f2 wwl0_c2 0 10.1f
xwa0_2 0 wwl0_c2 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd0_2 0 wwl0_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl0_m3 wwl0_m2 wwl0_m3 3.25
cwwl0_m3 wwl0_m3 0 2.1f
rwwl0_c3 wwl0_m3 wwl0_c3 30
cwwl0_n3 wwl0_m3 0 10.1f
cwwl0_f3 wwl0_c3 0 10.1f
xwa0_3 0 wwl0_c3 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd0_3 0 wwl0_c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl1_m0 wwl1 wwl1_m0 3.25
cwwl1_m0 wwl1_m0 0 2.1f
rwwl1_c0 wwl1_m0 wwl1_c0 30
cwwl1_n0 wwl1_m0 0 10.1f
cwwl1_f0 wwl1_c0 0 10.1f
xwa1_0 0 wwl1_c0 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd1_0 0 wwl1_c0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl1_m1 wwl1_m0 wwl1_m1 3.25
cwwl1_m1 wwl1_m1 0 2.1f
rwwl1_c1 wwl1_m1 wwl1_c1 30
cwwl1_n1 wwl1_m1 0 10.1f
cwwl1_f1 wwl1_c1 0 10.1f
xwa1_1 0 wwl1_c1 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd1_1 0 wwl1_c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl1_m2 wwl1_m1 wwl1_m2 3.25
cwwl1_m2 wwl1_m2 0 2.1f
rwwl1_c2 wwl1_m2 wwl1_c2 30
cwwl1_n2 wwl1_m2 0 10.1f
cwwl1_f2 wwl1_c2 0 10.1f
xwa1_2 0 wwl1_c2 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd1_2 0 wwl1_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl1_m3 wwl1_m2 wwl1_m3 3.25
cwwl1_m3 wwl1_m3 0 2.1f
rwwl1_c3 wwl1_m3 wwl1_c3 30
cwwl1_n3 wwl1_m3 0 10.1f
cwwl1_f3 wwl1_c3 0 10.1f
xwa1_3 0 wwl1_c3 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd1_3 0 wwl1_c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl2_m0 wwl2 wwl2_m0 3.25
cwwl2_m0 wwl2_m0 0 2.1f
rwwl2_c0 wwl2_m0 wwl2_c0 30
cwwl2_n0 wwl2_m0 0 10.1f
cwwl2_f0 wwl2_c0 0 10.1f
xwa2_0 0 wwl2_c0 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd2_0 0 wwl2_c0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl2_m1 wwl2_m0 wwl2_m1 3.25
cwwl2_m1 wwl2_m1 0 2.1f
rwwl2_c1 wwl2_m1 wwl2_c1 30
cwwl2_n1 wwl2_m1 0 10.1f
cwwl2_f1 wwl2_c1 0 10.1f
xwa2_1 0 wwl2_c1 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd2_1 0 wwl2_c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl2_m2 wwl2_m1 wwl2_m2 3.25
cwwl2_m2 wwl2_m2 0 2.1f
rwwl2_c2 wwl2_m2 wwl2_c2 30
cwwl2_n2 wwl2_m2 0 10.1f
cwwl2_f2 wwl2_c2 0 10.1f
xwa2_2 0 wwl2_c2 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd2_2 0 wwl2_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl2_m3 wwl2_m2 wwl2_m3 3.25
cwwl2_m3 wwl2_m3 0 2.1f
rwwl2_c3 wwl2_m3 wwl2_c3 30
cwwl2_n3 wwl2_m3 0 10.1f
cwwl2_f3 wwl2_c3 0 10.1f
xwa2_3 0 wwl2_c3 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd2_3 0 wwl2_c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl3_m0 wwl3 wwl3_m0 3.25
cwwl3_m0 wwl3_m0 0 2.1f
rwwl3_c0 wwl3_m0 wwl3_c0 30
cwwl3_n0 wwl3_m0 0 10.1f
cwwl3_f0 wwl3_c0 0 10.1f
xwa3_0 0 wwl3_c0 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd3_0 0 wwl3_c0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl3_m1 wwl3_m0 wwl3_m1 3.25
cwwl3_m1 wwl3_m1 0 2.1f
rwwl3_c1 wwl3_m1 wwl3_c1 30
cwwl3_n1 wwl3_m1 0 10.1f
cwwl3_f1 wwl3_c1 0 10.1f
xwa3_1 0 wwl3_c1 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd3_1 0 wwl3_c1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl3_m2 wwl3_m1 wwl3_m2 3.25
cwwl3_m2 wwl3_m2 0 2.1f
rwwl3_c2 wwl3_m2 wwl3_c2 30
cwwl3_n2 wwl3_m2 0 10.1f
cwwl3_f2 wwl3_c2 0 10.1f
xwa3_2 0 wwl3_c2 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd3_2 0 wwl3_c2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rwwl3_m3 wwl3_m2 wwl3_m3 3.25
cwwl3_m3 wwl3_m3 0 2.1f
rwwl3_c3 wwl3_m3 wwl3_c3 30
cwwl3_n3 wwl3_m3 0 10.1f
cwwl3_f3 wwl3_c3 0 10.1f
xwa3_3 0 wwl3_c3 0 0 sky130_fd_pr__nfet_01v8 w=20.48 l=0.15 ad=5.939 as=5.939 pd=41.54 ps=41.54
xwd3_3 0 wwl3_c3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mux selects, 84 um of met1 across the row (75 Ohm, 13 fF) to the eight
* low-Vt gates of 0.84/0.35 um that each select drives
rcol0_wire col_n0 col_n0_far 75
ccol0_near col_n0 0 6.5f
ccol0_far col_n0_far 0 6.5f
xmux0_0 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_1 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_2 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_3 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_4 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_5 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_6 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux0_7 vdd col_n0_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
rcol1_wire col_n1 col_n1_far 75
ccol1_near col_n1 0 6.5f
ccol1_far col_n1_far 0 6.5f
xmux1_0 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_1 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_2 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_3 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_4 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_5 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_6 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux1_7 vdd col_n1_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
rcol2_wire col_n2 col_n2_far 75
ccol2_near col_n2 0 6.5f
ccol2_far col_n2_far 0 6.5f
xmux2_0 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_1 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_2 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_3 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_4 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_5 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_6 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux2_7 vdd col_n2_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
rcol3_wire col_n3 col_n3_far 75
ccol3_near col_n3 0 6.5f
ccol3_far col_n3_far 0 6.5f
xmux3_0 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_1 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_2 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_3 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_4 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_5 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_6 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28
xmux3_7 vdd col_n3_far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.252 as=0.252 pd=2.28 ps=2.28

.tran 5p 50n

.control
set num_threads=1
save v(wwl0_c3) v(wwl1_c3) v(wwl2_c3) v(wwl3_c3) v(col_n0_far) v(col_n1_far) v(col_n2_far) v(col_n3_far) v(rwwl) v(wwl_en) v(wl_en) v(vdd)
run
let vdd_level = v(vdd)[0]
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level
let errors = 0

* levels while the enable is high, and with it low before the next cycle
* cycle 0, word 0, write
meas tran wwl0_at0 find v(wwl0_c3) at=6.5n
if wwl0_at0 < high
  let errors = errors + 1
end
meas tran wwl0_idle0 find v(wwl0_c3) at=9.8n
if wwl0_idle0 > low
  let errors = errors + 1
end
meas tran col_n0_at0 find v(col_n0_far) at=6.5n
if col_n0_at0 > low
  let errors = errors + 1
end
meas tran wwl1_at0 find v(wwl1_c3) at=6.5n
if wwl1_at0 > low
  let errors = errors + 1
end
meas tran wwl1_idle0 find v(wwl1_c3) at=9.8n
if wwl1_idle0 > low
  let errors = errors + 1
end
meas tran col_n1_at0 find v(col_n1_far) at=6.5n
if col_n1_at0 < high
  let errors = errors + 1
end
meas tran wwl2_at0 find v(wwl2_c3) at=6.5n
if wwl2_at0 > low
  let errors = errors + 1
end
meas tran wwl2_idle0 find v(wwl2_c3) at=9.8n
if wwl2_idle0 > low
  let errors = errors + 1
end
meas tran col_n2_at0 find v(col_n2_far) at=6.5n
if col_n2_at0 < high
  let errors = errors + 1
end
meas tran wwl3_at0 find v(wwl3_c3) at=6.5n
if wwl3_at0 > low
  let errors = errors + 1
end
meas tran wwl3_idle0 find v(wwl3_c3) at=9.8n
if wwl3_idle0 > low
  let errors = errors + 1
end
meas tran col_n3_at0 find v(col_n3_far) at=6.5n
if col_n3_at0 < high
  let errors = errors + 1
end
* cycle 1, word 1, write
meas tran wwl0_at1 find v(wwl0_c3) at=16.5n
if wwl0_at1 > low
  let errors = errors + 1
end
meas tran wwl0_idle1 find v(wwl0_c3) at=19.8n
if wwl0_idle1 > low
  let errors = errors + 1
end
meas tran col_n0_at1 find v(col_n0_far) at=16.5n
if col_n0_at1 < high
  let errors = errors + 1
end
meas tran wwl1_at1 find v(wwl1_c3) at=16.5n
if wwl1_at1 < high
  let errors = errors + 1
end
meas tran wwl1_idle1 find v(wwl1_c3) at=19.8n
if wwl1_idle1 > low
  let errors = errors + 1
end
meas tran col_n1_at1 find v(col_n1_far) at=16.5n
if col_n1_at1 > low
  let errors = errors + 1
end
meas tran wwl2_at1 find v(wwl2_c3) at=16.5n
if wwl2_at1 > low
  let errors = errors + 1
end
meas tran wwl2_idle1 find v(wwl2_c3) at=19.8n
if wwl2_idle1 > low
  let errors = errors + 1
end
meas tran col_n2_at1 find v(col_n2_far) at=16.5n
if col_n2_at1 < high
  let errors = errors + 1
end
meas tran wwl3_at1 find v(wwl3_c3) at=16.5n
if wwl3_at1 > low
  let errors = errors + 1
end
meas tran wwl3_idle1 find v(wwl3_c3) at=19.8n
if wwl3_idle1 > low
  let errors = errors + 1
end
meas tran col_n3_at1 find v(col_n3_far) at=16.5n
if col_n3_at1 < high
  let errors = errors + 1
end
* cycle 2, word 2, write
meas tran wwl0_at2 find v(wwl0_c3) at=26.5n
if wwl0_at2 > low
  let errors = errors + 1
end
meas tran wwl0_idle2 find v(wwl0_c3) at=29.8n
if wwl0_idle2 > low
  let errors = errors + 1
end
meas tran col_n0_at2 find v(col_n0_far) at=26.5n
if col_n0_at2 < high
  let errors = errors + 1
end
meas tran wwl1_at2 find v(wwl1_c3) at=26.5n
if wwl1_at2 > low
  let errors = errors + 1
end
meas tran wwl1_idle2 find v(wwl1_c3) at=29.8n
if wwl1_idle2 > low
  let errors = errors + 1
end
meas tran col_n1_at2 find v(col_n1_far) at=26.5n
if col_n1_at2 < high
  let errors = errors + 1
end
meas tran wwl2_at2 find v(wwl2_c3) at=26.5n
if wwl2_at2 < high
  let errors = errors + 1
end
meas tran wwl2_idle2 find v(wwl2_c3) at=29.8n
if wwl2_idle2 > low
  let errors = errors + 1
end
meas tran col_n2_at2 find v(col_n2_far) at=26.5n
if col_n2_at2 > low
  let errors = errors + 1
end
meas tran wwl3_at2 find v(wwl3_c3) at=26.5n
if wwl3_at2 > low
  let errors = errors + 1
end
meas tran wwl3_idle2 find v(wwl3_c3) at=29.8n
if wwl3_idle2 > low
  let errors = errors + 1
end
meas tran col_n3_at2 find v(col_n3_far) at=26.5n
if col_n3_at2 < high
  let errors = errors + 1
end
* cycle 3, word 3, write
meas tran wwl0_at3 find v(wwl0_c3) at=36.5n
if wwl0_at3 > low
  let errors = errors + 1
end
meas tran wwl0_idle3 find v(wwl0_c3) at=39.8n
if wwl0_idle3 > low
  let errors = errors + 1
end
meas tran col_n0_at3 find v(col_n0_far) at=36.5n
if col_n0_at3 < high
  let errors = errors + 1
end
meas tran wwl1_at3 find v(wwl1_c3) at=36.5n
if wwl1_at3 > low
  let errors = errors + 1
end
meas tran wwl1_idle3 find v(wwl1_c3) at=39.8n
if wwl1_idle3 > low
  let errors = errors + 1
end
meas tran col_n1_at3 find v(col_n1_far) at=36.5n
if col_n1_at3 < high
  let errors = errors + 1
end
meas tran wwl2_at3 find v(wwl2_c3) at=36.5n
if wwl2_at3 > low
  let errors = errors + 1
end
meas tran wwl2_idle3 find v(wwl2_c3) at=39.8n
if wwl2_idle3 > low
  let errors = errors + 1
end
meas tran col_n2_at3 find v(col_n2_far) at=36.5n
if col_n2_at3 < high
  let errors = errors + 1
end
meas tran wwl3_at3 find v(wwl3_c3) at=36.5n
if wwl3_at3 < high
  let errors = errors + 1
end
meas tran wwl3_idle3 find v(wwl3_c3) at=39.8n
if wwl3_idle3 > low
  let errors = errors + 1
end
meas tran col_n3_at3 find v(col_n3_far) at=36.5n
if col_n3_at3 > low
  let errors = errors + 1
end
* cycle 4, word 2, read
meas tran wwl0_at4 find v(wwl0_c3) at=46.5n
if wwl0_at4 > low
  let errors = errors + 1
end
meas tran wwl0_idle4 find v(wwl0_c3) at=49.8n
if wwl0_idle4 > low
  let errors = errors + 1
end
meas tran col_n0_at4 find v(col_n0_far) at=46.5n
if col_n0_at4 < high
  let errors = errors + 1
end
meas tran wwl1_at4 find v(wwl1_c3) at=46.5n
if wwl1_at4 > low
  let errors = errors + 1
end
meas tran wwl1_idle4 find v(wwl1_c3) at=49.8n
if wwl1_idle4 > low
  let errors = errors + 1
end
meas tran col_n1_at4 find v(col_n1_far) at=46.5n
if col_n1_at4 < high
  let errors = errors + 1
end
meas tran wwl2_at4 find v(wwl2_c3) at=46.5n
if wwl2_at4 > low
  let errors = errors + 1
end
meas tran wwl2_idle4 find v(wwl2_c3) at=49.8n
if wwl2_idle4 > low
  let errors = errors + 1
end
meas tran col_n2_at4 find v(col_n2_far) at=46.5n
if col_n2_at4 > low
  let errors = errors + 1
end
meas tran wwl3_at4 find v(wwl3_c3) at=46.5n
if wwl3_at4 > low
  let errors = errors + 1
end
meas tran wwl3_idle4 find v(wwl3_c3) at=49.8n
if wwl3_idle4 > low
  let errors = errors + 1
end
meas tran col_n3_at4 find v(col_n3_far) at=46.5n
if col_n3_at4 < high
  let errors = errors + 1
end

* the replica WWL must rise in each cycle and stay above 10% until every real WWL is below it
meas tran rwwl_peak0 max v(rwwl) from=2n to=10n
if rwwl_peak0 < high
  let errors = errors + 1
end
let window = (time gt 7e-9) and (time lt 10e-9)
let early = window * (v(rwwl) lt low) * ((v(wwl0_c3) gt low) or (v(wwl1_c3) gt low) or (v(wwl2_c3) gt low) or (v(wwl3_c3) gt low))
if vecmax(early) > 0
  let errors = errors + 1
end
meas tran rwwl_peak1 max v(rwwl) from=12n to=20n
if rwwl_peak1 < high
  let errors = errors + 1
end
let window = (time gt 17e-9) and (time lt 20e-9)
let early = window * (v(rwwl) lt low) * ((v(wwl0_c3) gt low) or (v(wwl1_c3) gt low) or (v(wwl2_c3) gt low) or (v(wwl3_c3) gt low))
if vecmax(early) > 0
  let errors = errors + 1
end
meas tran rwwl_peak2 max v(rwwl) from=22n to=30n
if rwwl_peak2 < high
  let errors = errors + 1
end
let window = (time gt 27e-9) and (time lt 30e-9)
let early = window * (v(rwwl) lt low) * ((v(wwl0_c3) gt low) or (v(wwl1_c3) gt low) or (v(wwl2_c3) gt low) or (v(wwl3_c3) gt low))
if vecmax(early) > 0
  let errors = errors + 1
end
meas tran rwwl_peak3 max v(rwwl) from=32n to=40n
if rwwl_peak3 < high
  let errors = errors + 1
end
let window = (time gt 37e-9) and (time lt 40e-9)
let early = window * (v(rwwl) lt low) * ((v(wwl0_c3) gt low) or (v(wwl1_c3) gt low) or (v(wwl2_c3) gt low) or (v(wwl3_c3) gt low))
if vecmax(early) > 0
  let errors = errors + 1
end
meas tran rwwl_peak4 max v(rwwl) from=42n to=50n
if rwwl_peak4 < high
  let errors = errors + 1
end
let window = (time gt 47e-9) and (time lt 50e-9)
let early = window * (v(rwwl) lt low) * ((v(wwl0_c3) gt low) or (v(wwl1_c3) gt low) or (v(wwl2_c3) gt low) or (v(wwl3_c3) gt low))
if vecmax(early) > 0
  let errors = errors + 1
end

* delays of the write cycle of word 1, in ns
meas tran t_wwl_en_fall when v(wwl_en)=0.5*vdd_level fall=2
meas tran t_wwl_low when v(wwl1_c3)=0.1*vdd_level fall=1
meas tran t_rwwl_low when v(rwwl)=0.1*vdd_level fall=2
meas tran t_wwl_en_rise when v(wwl_en)=0.5*vdd_level rise=2
meas tran t_wwl_up when v(wwl1_c3)=0.5*vdd_level rise=1
let wwl_rise_ns = (t_wwl_up - t_wwl_en_rise) * 1e9
let wwl_fall_ns = (t_wwl_low - t_wwl_en_fall) * 1e9
let rwwl_fall_lag_ns = (t_rwwl_low - t_wwl_low) * 1e9
print wwl_rise_ns wwl_fall_ns rwwl_fall_lag_ns
print errors
.endc

.end
