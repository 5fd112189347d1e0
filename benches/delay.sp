* BHARS sense enable delay bench

vsup vdd 0 {vdd}
vgnd vss 0 0

* replica wordline from a WL-sized inverter
vwl wlin 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 6n 0 6.15n {vdd} 11n {vdd} 11.15n 0 16n 0 16.15n {vdd} 21n {vdd} 21.15n 0 26n 0 26.15n {vdd})
rwl wlin wlg 1k
xwp rwl wlg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwn rwl wlg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
crwl rwl 0 60f

* read flag and speed pin
vrd rdin 0 pwl(0 {vdd} 18n {vdd} 18.15n 0)
rrd rdin rd 1k
vspeed speedin 0 pwl(0 {vdd} 8n {vdd} 8.15n 0)
rspeed speedin speed 1k

xdut rwl rd speed sae vdd vss bhars_delay

* four amplifiers and the sae wire
csae sae 0 13f
vsplit low 0 {vdd-0.2}
rb0 vdd sbl 1k
rbb0 low sblb 1k
cb0 sbl 0 20f
cbb0 sblb 0 20f
xsa0 sbl sblb sae dout0 vdd vss bhars_sense
xsa1 sbl sblb sae dout1 vdd vss bhars_sense
xsa2 sbl sblb sae dout2 vdd vss bhars_sense
xsa3 sbl sblb sae dout3 vdd vss bhars_sense
cd0 dout0 0 10f
cd1 dout1 0 10f
cd2 dout2 0 10f
cd3 dout3 0 10f

.tran 5p 30n

.control
run
let half = v(vdd)[0]/2

* measure full speed, low-voltage mode, then a write
meas tran t_rise_fast trig v(rwl) val=$&half rise=1 targ v(sae) val=$&half rise=1
meas tran t_fall_fast trig v(rwl) val=$&half fall=1 targ v(sae) val=$&half fall=1
meas tran t_rise_low trig v(rwl) val=$&half rise=2 targ v(sae) val=$&half rise=2
meas tran t_fall_low trig v(rwl) val=$&half fall=2 targ v(sae) val=$&half fall=2
meas tran sae_write max v(sae) from=20n to=30n

* report in ns
let delay_ns = t_rise_fast*1e9
let delay_low_ns = t_rise_low*1e9
let fall_ns = t_fall_fast*1e9
if t_fall_low > t_fall_fast
  let fall_ns = t_fall_low*1e9
end
let sae_write_pct = sae_write/v(vdd)[0]*100
echo "delay_ns = $&delay_ns"
echo "delay_low_ns = $&delay_low_ns"
echo "fall_ns = $&fall_ns"
echo "sae_write_pct = $&sae_write_pct"
.endc

.end
