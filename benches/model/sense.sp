* BHARS model bench, sense amplifier regeneration and output
* Bit groups 0 and 2 sense sbl above sblb, 1 and 3 the reverse, groups 0 and 1
* by split_a and groups 2 and 3 by split_b, and each SR latch starts in the
* state the read must change. SAE comes from the sense enable chain driving the
* four amplifiers, as in the macro.
* Parameters: vsup (supply), spd (speed pin), split_a, split_b.
.include model.inc

.param t_rwl=3n

* supply
vsupply vdd 0 {vsup}

* replica word line and read flag
vrwl rwl_source 0 pwl(0 0 {t_rwl} 0 {t_rwl + 0.15n} {vsup})
rrwl rwl_source rwl 500
vrd rd_source 0 {vsup}
rrd rd_source rd 500
vspeed speed_source 0 {spd * vsup}
rspeed speed_source speed 500
xdly rwl rd speed sae vdd 0 bhars_delay

* sense pairs set through 20 kohm, slow beside the regeneration
vhigh high 0 {vsup}
vsplit_a low_a 0 {vsup - split_a}
vsplit_b low_b 0 {vsup - split_b}
rs0 high sbl0 20k
rsb0 low_a sblb0 20k
rs1 low_a sbl1 20k
rsb1 high sblb1 20k
rs2 high sbl2 20k
rsb2 low_b sblb2 20k
rs3 low_b sbl3 20k
rsb3 high sblb3 20k

* drawn cores with precharge off and the mux leg on, word lines low
xg0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sbl0 sblb0 sae dout0 vdd 0 bhars_core
xg1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sbl1 sblb1 sae dout1 vdd 0 bhars_core
xg2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sbl2 sblb2 sae dout2 vdd 0 bhars_core
xg3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sbl3 sblb3 sae dout3 vdd 0 bhars_core
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
csae sae 0 {wire_sae}
csbl0 sbl0 0 {wire_sbl0}
csblb0 sblb0 0 {wire_sblb0}
csbl1 sbl1 0 {wire_sbl1}
csblb1 sblb1 0 {wire_sblb1}
csbl2 sbl2 0 {wire_sbl2}
csblb2 sblb2 0 {wire_sblb2}
csbl3 sbl3 0 {wire_sbl3}
csblb3 sblb3 0 {wire_sblb3}


* steps of at most 10 ps: 5 ps moved no delay by more than 0.2 ps
.tran 5p {t_rwl + 7n} 0 10p

* SAE to the falling amplifier output, and that to dout, at each split
.meas tran sae_up when v(sae)={vsup/2} rise=1
.meas tran outl_a when v(xg0.xsa_outl)={vsup/2} fall=1
.meas tran outr_a when v(xg1.xsa_outr)={vsup/2} fall=1
.meas tran outl_b when v(xg2.xsa_outl)={vsup/2} fall=1
.meas tran outr_b when v(xg3.xsa_outr)={vsup/2} fall=1
.meas tran dout_rise_a when v(dout0)={vsup/2} rise=1
.meas tran dout_fall_a when v(dout1)={vsup/2} fall=1
.meas tran dout_rise_b when v(dout2)={vsup/2} rise=1
.meas tran dout_fall_b when v(dout3)={vsup/2} fall=1
.meas tran regeneration_rise_a_ns param='(outl_a - sae_up) * 1e9'
.meas tran regeneration_fall_a_ns param='(outr_a - sae_up) * 1e9'
.meas tran regeneration_rise_b_ns param='(outl_b - sae_up) * 1e9'
.meas tran regeneration_fall_b_ns param='(outr_b - sae_up) * 1e9'
.meas tran output_rise_a_ns param='(dout_rise_a - outl_a) * 1e9'
.meas tran output_fall_a_ns param='(dout_fall_a - outr_a) * 1e9'
.meas tran output_rise_b_ns param='(dout_rise_b - outl_b) * 1e9'
.meas tran output_fall_b_ns param='(dout_fall_b - outr_b) * 1e9'
.end
