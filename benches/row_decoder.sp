* BHARS row decoder bench

.include ../spice/bhars_row_decoder.spice

* supply
vsupply vdd 0 {vdd}

* address, rows 0, 5, 10, 15, 3, 12 in turn, moved while wl_en is low
vrow0 row0_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0)
rrow0 row0_src row0 1k
vrow1 row1_src 0 pwl(0 0 20n 0 20.2n {vdd} 50n {vdd} 50.2n 0)
rrow1 row1_src row1 1k
vrow2 row2_src 0 pwl(0 0 10n 0 10.2n {vdd} 20n {vdd} 20.2n 0 30n 0 30.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd})
rrow2 row2_src row2 1k
vrow3 row3_src 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0 50n 0 50.2n {vdd})
rrow3 row3_src row3 1k
venable enable_src 0 pwl(0 0 2n 0 2.2n {vdd} 7n {vdd} 7.2n 0 12n 0 12.2n {vdd} 17n {vdd} 17.2n 0 22n 0 22.2n {vdd} 27n {vdd} 27.2n 0 32n 0 32.2n {vdd} 37n {vdd} 37.2n 0 42n 0 42.2n {vdd} 47n {vdd} 47.2n 0 52n 0 52.2n {vdd} 57n {vdd} 57.2n 0)
renable enable_src enable 1k

* wl_en from the controller's own cell
xwl_en enable vdd vdd 0 0 vdd vdd wl_en sky130_fd_sc_hd__and3_4

* decoder
xrow row0 row1 row2 row3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 bhars_row_decoder

* rows: 84 um of met1 0.23 um wide (46 ohm, 12.6 fF at 0.15 fF/um) and 32 read-access gates as four nfets of eight
rw0 wl0 far0 46
cw0_near wl0 0 6.3f
cw0_far far0 0 6.3f
xl0_0 0 far0 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl0_1 0 far0 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl0_2 0 far0 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl0_3 0 far0 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw1 wl1 far1 46
cw1_near wl1 0 6.3f
cw1_far far1 0 6.3f
xl1_0 0 far1 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl1_1 0 far1 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl1_2 0 far1 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl1_3 0 far1 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw2 wl2 far2 46
cw2_near wl2 0 6.3f
cw2_far far2 0 6.3f
xl2_0 0 far2 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl2_1 0 far2 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl2_2 0 far2 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl2_3 0 far2 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw3 wl3 far3 46
cw3_near wl3 0 6.3f
cw3_far far3 0 6.3f
xl3_0 0 far3 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl3_1 0 far3 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl3_2 0 far3 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl3_3 0 far3 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw4 wl4 far4 46
cw4_near wl4 0 6.3f
cw4_far far4 0 6.3f
xl4_0 0 far4 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl4_1 0 far4 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl4_2 0 far4 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl4_3 0 far4 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw5 wl5 far5 46
cw5_near wl5 0 6.3f
cw5_far far5 0 6.3f
xl5_0 0 far5 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl5_1 0 far5 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl5_2 0 far5 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl5_3 0 far5 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw6 wl6 far6 46
cw6_near wl6 0 6.3f
cw6_far far6 0 6.3f
xl6_0 0 far6 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl6_1 0 far6 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl6_2 0 far6 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl6_3 0 far6 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw7 wl7 far7 46
cw7_near wl7 0 6.3f
cw7_far far7 0 6.3f
xl7_0 0 far7 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl7_1 0 far7 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl7_2 0 far7 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl7_3 0 far7 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw8 wl8 far8 46
cw8_near wl8 0 6.3f
cw8_far far8 0 6.3f
xl8_0 0 far8 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl8_1 0 far8 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl8_2 0 far8 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl8_3 0 far8 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw9 wl9 far9 46
cw9_near wl9 0 6.3f
cw9_far far9 0 6.3f
xl9_0 0 far9 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl9_1 0 far9 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl9_2 0 far9 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl9_3 0 far9 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw10 wl10 far10 46
cw10_near wl10 0 6.3f
cw10_far far10 0 6.3f
xl10_0 0 far10 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl10_1 0 far10 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl10_2 0 far10 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl10_3 0 far10 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw11 wl11 far11 46
cw11_near wl11 0 6.3f
cw11_far far11 0 6.3f
xl11_0 0 far11 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl11_1 0 far11 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl11_2 0 far11 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl11_3 0 far11 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw12 wl12 far12 46
cw12_near wl12 0 6.3f
cw12_far far12 0 6.3f
xl12_0 0 far12 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl12_1 0 far12 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl12_2 0 far12 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl12_3 0 far12 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw13 wl13 far13 46
cw13_near wl13 0 6.3f
cw13_far far13 0 6.3f
xl13_0 0 far13 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl13_1 0 far13 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl13_2 0 far13 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl13_3 0 far13 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw14 wl14 far14 46
cw14_near wl14 0 6.3f
cw14_far far14 0 6.3f
xl14_0 0 far14 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl14_1 0 far14 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl14_2 0 far14 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl14_3 0 far14 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
rw15 wl15 far15 46
cw15_near wl15 0 6.3f
cw15_far far15 0 6.3f
xl15_0 0 far15 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl15_1 0 far15 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl15_2 0 far15 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82
xl15_3 0 far15 0 0 sky130_fd_pr__nfet_01v8 w=5.12 l=0.15 ad=1.4848 as=1.4848 pd=10.82 ps=10.82

* rwl into the delay chain's input gate and 20 um of strap
xrwl_p vdd rwl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrwl_n 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
crwl_strap rwl 0 3f

.tran 5p 60n

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]
let high = 0.9 * vdd_level
let low = 0.1 * vdd_level
let half = 0.5 * vdd_level

* each cycle: the selected row and rwl reach 90 %, every other row stays under 10 %,
* and rwl is back under 10 % before the next cycle
let errors = 0
let start = 0
let worst_lag = 0
foreach selected 0 5 10 15 3 12
  let on = start + 2n
  let off = start + 9n
  let finish = start + 9.9n
  let selected_peak = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran peak max v(far$row) from=$&start to=$&finish
    if $row eq $selected
      let selected_peak = peak
      if peak < high
        let errors = errors + 1
        echo cycle from $&start selected row $row reaches only $&peak
      end
    else
      if peak > low
        let errors = errors + 1
        echo cycle from $&start unselected row $row rises to $&peak
      end
    end
  end
  meas tran rwl_peak max v(rwl) from=$&on to=$&off
  meas tran rwl_end find v(rwl) at=$&finish
  if rwl_peak < high
    let errors = errors + 1
    echo cycle from $&start rwl reaches only $&rwl_peak
  end
  if rwl_end > low
    let errors = errors + 1
    echo cycle from $&start rwl still at $&rwl_end
  end
  if selected_peak > half
    if rwl_peak > half
      meas tran t_wl when v(far$selected)=half rise=1 from=$&start
      meas tran t_rwl when v(rwl)=half rise=1 from=$&start
      let lag = abs(t_rwl - t_wl)
      if lag > worst_lag
        let worst_lag = lag
      end
    end
  end
  let start = start + 10n
end

let rwl_lag_ns = worst_lag * 1e9
print errors rwl_lag_ns
.endc

.end
