* BHARS sense enable delay chain bench

.include ../spice/bhars_sense.spice

vsupply vdd 0 {vdd}

* replica word line from a WL-sized inverter driven through 1 kOhm, four reads at
* full speed and then four in the low-voltage setting
vwl wl_src 0 pwl(0 {vdd} 1n {vdd} 1.15n 0 5n 0 5.15n {vdd} 9n {vdd} 9.15n 0 13n 0 13.15n {vdd} 17n {vdd} 17.15n 0 21n 0 21.15n {vdd} 25n {vdd} 25.15n 0 29n 0 29.15n {vdd})
rwl wl_src wl_gate 1k
xwlp rwl wl_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwln rwl wl_gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the replica row's 16 read-access gates
xrwl_load 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=10.24 l=0.15 ad=2.9696 as=2.9696 pd=21.06 ps=21.06

* read flag held high, speed high for the first two reads
vrd rd_src 0 {vdd}
rrd rd_src rd 1k
vspeed speed_src 0 pwl(0 {vdd} 16n {vdd} 16.15n 0)
rspeed speed_src speed 1k

xdut rwl rd speed sae vdd 0 bhars_delay

* sae strap, 84 um of met3 1 um wide (4 Ohm, 13 fF), to four sense amplifiers
* with a 200 mV bitline split
vsplit split 0 {vdd-0.2}
rsae0 sae sae0 1
csae0 sae0 0 3.25f
rbl0 vdd sbl0 1k
rblb0 split sblb0 1k
cbl0 sbl0 0 20f
cblb0 sblb0 0 20f
xsa0 sbl0 sblb0 sae0 dout0 vdd 0 bhars_sense
cdout0 dout0 0 10f
rsae1 sae0 sae1 1
csae1 sae1 0 3.25f
rbl1 vdd sbl1 1k
rblb1 split sblb1 1k
cbl1 sbl1 0 20f
cblb1 sblb1 0 20f
xsa1 sbl1 sblb1 sae1 dout1 vdd 0 bhars_sense
cdout1 dout1 0 10f
rsae2 sae1 sae2 1
csae2 sae2 0 3.25f
rbl2 vdd sbl2 1k
rblb2 split sblb2 1k
cbl2 sbl2 0 20f
cblb2 sblb2 0 20f
xsa2 sbl2 sblb2 sae2 dout2 vdd 0 bhars_sense
cdout2 dout2 0 10f
rsae3 sae2 sae3 1
csae3 sae3 0 3.25f
rbl3 vdd sbl3 1k
rblb3 split sblb3 1k
cbl3 sbl3 0 20f
cblb3 sblb3 0 20f
xsa3 sbl3 sblb3 sae3 dout3 vdd 0 bhars_sense
cdout3 dout3 0 10f

.tran 5p 32n

.control
set num_threads=1
save v(rwl) v(sae) v(sae3) v(vdd)
run
let vdd_level = v(vdd)[0]
let half = 0.5 * vdd_level
let errors = 0

* each read must fire sae at the far amplifier and return it before the next
meas tran sae_peak0 max v(sae3) from=1n to=5n
if sae_peak0 < 0.9 * vdd_level
  let errors = errors + 1
end
meas tran sae_rest0 max v(sae3) from=7.5n to=8n
if sae_rest0 > 0.1 * vdd_level
  let errors = errors + 1
end
meas tran sae_peak1 max v(sae3) from=9n to=13n
if sae_peak1 < 0.9 * vdd_level
  let errors = errors + 1
end
meas tran sae_rest1 max v(sae3) from=15.5n to=16n
if sae_rest1 > 0.1 * vdd_level
  let errors = errors + 1
end
meas tran sae_peak2 max v(sae3) from=17n to=21n
if sae_peak2 < 0.9 * vdd_level
  let errors = errors + 1
end
meas tran sae_rest2 max v(sae3) from=23.5n to=24n
if sae_rest2 > 0.1 * vdd_level
  let errors = errors + 1
end
meas tran sae_peak3 max v(sae3) from=25n to=29n
if sae_peak3 < 0.9 * vdd_level
  let errors = errors + 1
end
meas tran sae_rest3 max v(sae3) from=31.5n to=32n
if sae_rest3 > 0.1 * vdd_level
  let errors = errors + 1
end

* delays from rwl to the far amplifier's sae, in ns
meas tran t_fire trig v(rwl) val=half rise=2 targ v(sae3) val=half rise=2
meas tran t_return trig v(rwl) val=half fall=2 targ v(sae3) val=half fall=2
meas tran t_fire_low trig v(rwl) val=half rise=4 targ v(sae3) val=half rise=4
meas tran t_return_low trig v(rwl) val=half fall=4 targ v(sae3) val=half fall=4
let delay_ns = t_fire * 1e9
let return_ns = t_return * 1e9
let delay_low_ns = t_fire_low * 1e9
let return_low_ns = t_return_low * 1e9
print delay_ns return_ns delay_low_ns return_low_ns
print errors
.endc

.end
