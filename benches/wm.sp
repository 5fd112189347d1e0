* BHARS write margin, WL and WWL lowered together
.include ../spice/bhars_half.spice
.include ../spice/bhars_cell.spice
.include ../spice/bhars_precharge.spice
.include ../spice/bhars_write_driver.spice
.include ../spice/bhars_mux.spice
.include ../spice/bhars_column.spice

.param level={vdd}
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vground vss 0 0

* precharge released at 3 ns, before WL rises
vpre pre_src 0 pwl(0 0 3n 0 3.2n {vdd})
rpre pre_src pre_n 1k

* WL of row 15 and WWL share one level, high for 15 ns
vword word_src 0 pulse(0 {level} 5n 0.2n 0.2n 15n 100n)
rwl word_src wl15 1k
rwwl word_src wwl 1k
rwloff vss wl_off 1k

* write 0 into row 15
rdin vss din 1k
rdinn vdd din_n 1k
rcol vss col_n 1k

xcol wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15
+ wwl pre_n col_n din din_n sbl sblb bl blb vdd vss bhars_column

* sense pair load
csbl sbl vss 6f
csblb sblb vss 6f

* checkerboard down the column, row 15 holding 1
.ic v(xcol.xr0.q)=0 v(xcol.xr0.qb)={vdd}
.ic v(xcol.xr1.q)={vdd} v(xcol.xr1.qb)=0
.ic v(xcol.xr2.q)=0 v(xcol.xr2.qb)={vdd}
.ic v(xcol.xr3.q)={vdd} v(xcol.xr3.qb)=0
.ic v(xcol.xr4.q)=0 v(xcol.xr4.qb)={vdd}
.ic v(xcol.xr5.q)={vdd} v(xcol.xr5.qb)=0
.ic v(xcol.xr6.q)=0 v(xcol.xr6.qb)={vdd}
.ic v(xcol.xr7.q)={vdd} v(xcol.xr7.qb)=0
.ic v(xcol.xr8.q)=0 v(xcol.xr8.qb)={vdd}
.ic v(xcol.xr9.q)={vdd} v(xcol.xr9.qb)=0
.ic v(xcol.xr10.q)=0 v(xcol.xr10.qb)={vdd}
.ic v(xcol.xr11.q)={vdd} v(xcol.xr11.qb)=0
.ic v(xcol.xr12.q)=0 v(xcol.xr12.qb)={vdd}
.ic v(xcol.xr13.q)={vdd} v(xcol.xr13.qb)=0
.ic v(xcol.xr14.q)=0 v(xcol.xr14.qb)={vdd}
.ic v(xcol.xr15.q)={vdd} v(xcol.xr15.qb)=0

.control
save v(xcol.xr15.q) v(xcol.xr15.qb)

* bisect the level, keeping the highest one that fails
* The margin is vdd minus that level, the word-line write trip point of "Stable, Low Power
* and Bit-Interleaving Aware SRAM Memory for Multi-Core Processing Elements", section 4.1.
let failing = 0
let passing = supply
let step = 0
let trip_level = vector(10)
let trip_q = vector(10)
let trip_qb = vector(10)
while step < 10
  let middle = (failing + passing) / 2
  alterparam level = $&middle
  reset
  tran 20p 30n
  let q_end = v(xcol.xr15.q)[length(v(xcol.xr15.q)) - 1]
  let qb_end = v(xcol.xr15.qb)[length(v(xcol.xr15.qb)) - 1]
  let trip_level[step] = middle
  let trip_q[step] = q_end
  let trip_qb[step] = qb_end
  if q_end < supply / 2 and qb_end > supply / 2
    let passing = middle
    echo "wm: level $&middle V writes"
  else
    let failing = middle
    echo "wm: level $&middle V fails"
  end
  destroy all
  let step = step + 1
end

let wm = (supply - failing) * 1000
echo "wm_mv = $&wm"

* storage nodes at the end of each step, for the datasheet
setplot new
let level = trip_level
setscale level
let q = trip_q
let qb = trip_qb
set wr_singlescale
set wr_vecnames
wrdata trip.txt q qb
.endc
.end
