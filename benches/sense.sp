* BHARS sense amplifier bench

.param tw=0.3n trise=3.5n rser=1
.param tsae1={13.5n+tw} tsae2={23.5n+tw}

vsup vdd 0 {vdd}
vgnd vss 0 0

* precharge low in the first 3 ns of each 10 ns cycle
vpre pre_src 0 pwl(0 0 3n 0 3.1n {vdd} 8.5n {vdd} 8.6n 0 13n 0 13.1n {vdd} 18.5n {vdd} 18.6n 0 23n 0 23.1n {vdd} 28.5n {vdd} 28.6n 0)
rpre pre_src pre_n 1k
rcol vss col_n 1k

* bitlines, about 20 fF each with the mux leg and the amplifier input
xpre bl blb pre_n vdd bhars_precharge
xmux bl blb sbl sblb col_n vdd bhars_mux
cbl bl vss 15f
cblb blb vss 15f
csbl sbl vss 2f
csblb sblb vss 2f

* cell-like read stacks, BL in cycle 1 and BLB in cycles 0 and 2
* The stack stays on through the sense, as a cell does under WL. The search
* turns the stack on during precharge and puts 300 kohm under it, so the split
* grows slowly from the end of precharge with no charge sharing step.
vwla wla_src 0 pwl(0 0 {10n+trise} 0 {10.1n+trise} {vdd} 17.5n {vdd} 17.6n 0)
rwla wla_src wla 1k
xra bl wla xa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa xa vdd xas vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vwlb wlb_src 0 pwl(0 0 3.5n 0 3.6n {vdd} 7.5n {vdd} 7.6n 0 {20n+trise} 0 {20.1n+trise} {vdd} 27.5n {vdd} 27.6n 0)
rwlb wlb_src wlb 1k
xrb blb wlb xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb xb vdd xbs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rsera xas vss {rser}
rserb xbs vss {rser}

* sae from a two-inverter buffer, a set time after the stack turns on
vsae sae_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 7.5n {vdd} 7.6n 0 {tsae1} 0 {tsae1+0.1n} {vdd} 17.5n {vdd} 17.6n 0 {tsae2} 0 {tsae2+0.1n} {vdd} 27.5n {vdd} 27.6n 0)
rsae sae_src sae_in 1k
xbp1 sae_mid sae_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 sae_mid sae_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp2 sae sae_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbn2 sae sae_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
csae sae vss 13f

xdut sbl sblb sae dout vdd vss bhars_sense
cdout dout vss 10f

.tran 5p 30n

.control
* Declare every vector used across runs here, because a vector made after a
* run belongs to that run's plot and is gone after the next one.
let half = 0
let target = 0.2
let errors = 0
let n = 0
let delay = 0
let split = 0
let rate = 0
let buffer = 0
let start = 0
let low = 0
let high = 0
let try = 0
let smallest = 0
let sae_dout_ns = 0

* calibrate the sae time against the discharge of cycle 1
alterparam tw = 1n
reset
run
let half = v(vdd)[0]/2
let diff = v(sblb) - v(sbl)
meas tran tlow when diff=0.1 td=13n
meas tran thigh when diff=0.2 td=13n
meas tran tfire when v(sae)=$&half rise=2
let rate = 0.1/(thigh - tlow)
let buffer = tfire - 14.5e-9
let start = thigh - 13.5e-9 - buffer
let delay = start
echo "discharge $&rate V/s, sae buffer $&buffer s"
alterparam tw = $&delay
reset
run

* check both results and the delay at 200 mV
meas tran vbl1 find v(sbl) when v(sae)=$&half rise=2
meas tran vblb1 find v(sblb) when v(sae)=$&half rise=2
meas tran vbl2 find v(sbl) when v(sae)=$&half rise=3
meas tran vblb2 find v(sblb) when v(sae)=$&half rise=3
meas tran dout0 find v(dout) at=17n
meas tran dout1 find v(dout) at=27n
meas tran tzero trig v(sae) val=$&half rise=2 targ v(dout) val=$&half fall=1 td=10n
meas tran tone trig v(sae) val=$&half rise=3 targ v(dout) val=$&half rise=1 td=20n
let split_zero_mv = (vblb1 - vbl1)*1000
let split_one_mv = (vbl2 - vblb2)*1000
if dout0 > half
  let errors = errors + 1
end
if dout1 < half
  let errors = errors + 1
end
let sae_dout_ns = tzero*1e9
if tone > tzero
  let sae_dout_ns = tone*1e9
end
echo "split_zero_mv = $&split_zero_mv"
echo "split_one_mv = $&split_one_mv"
echo "dout_zero_v = $&dout0"
echo "dout_one_v = $&dout1"
echo "errors = $&errors"
echo "sae_dout_ns = $&sae_dout_ns"

* calibrate a slow discharge that starts with precharge off
alterparam rser = 300k
alterparam trise = 0
alterparam tw = 3.8n
reset
run
let diff = v(sblb) - v(sbl)
meas tran tlow when diff=0.025 td=13n
meas tran thigh when diff=0.05 td=13n
let rate = 0.025/(thigh - tlow)
let start = thigh - 13.5e-9 - buffer
echo "slow discharge $&rate V/s"

* bisect the smallest split read correctly both ways
let low = 0
let high = target
let smallest = target
let n = 0
while n < 8
  let try = (low + high)/2
  let delay = start - (0.05 - try)/rate
  alterparam tw = $&delay
  reset
  run
  meas tran d0 find v(dout) at=17n
  meas tran d1 find v(dout) at=27n
  meas tran vbl1 find v(sbl) when v(sae)=$&half rise=2
  meas tran vblb1 find v(sblb) when v(sae)=$&half rise=2
  meas tran vbl2 find v(sbl) when v(sae)=$&half rise=3
  meas tran vblb2 find v(sblb) when v(sae)=$&half rise=3
  let split = vblb1 - vbl1
  if vbl2 - vblb2 < split
    let split = vbl2 - vblb2
  end
  if d0 < half & d1 > half
    let high = try
    let smallest = split
  else
    let low = try
  end
  echo "search $&n: split $&split V, dout $&d0 then $&d1"
  let n = n + 1
end
let min_split_mv = smallest*1000
echo "min_split_mv = $&min_split_mv"
.endc

.end
