* BHARS model bench, read charge and sensed bitline capacitance
* Parameters: vsup (supply), window (far-end WL to SAE), wl_edge (WL 10 to
* 90 % rise at the far end), both from the clock and decoder bench, and
* drop_1 to drop_5, the sensed node's drops from the supply.
.include model.inc

.param t_on=2n wl_ramp={wl_edge / 0.8} vstep=0.2 t_step=1n t_last={t_on + window + 0.9n}

* supply
vsupply vdd 0 {vsup}

* read charge: the top row's cell of the drawn column under a WL edge like the
* far end's, reading through its mux leg onto a sense pair held at each drop.
* The cell holds 0 on its bl side, so bl carries the read current.
vwl wl_source 0 pwl(0 0 {t_on - wl_ramp / 2} 0 {t_on + wl_ramp / 2} {vsup})
rwl wl_source wl_on 100
vbl_1 bl_1 0 {vsup - drop_1}
vblb_1 blb_1 0 {vsup - drop_1}
xread_1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_1 blb_1 0 dout_1 vdd 0 bhars_core
cdout_1 dout_1 0 10f
vbl_2 bl_2 0 {vsup - drop_2}
vblb_2 blb_2 0 {vsup - drop_2}
xread_2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_2 blb_2 0 dout_2 vdd 0 bhars_core
cdout_2 dout_2 0 10f
vbl_3 bl_3 0 {vsup - drop_3}
vblb_3 blb_3 0 {vsup - drop_3}
xread_3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_3 blb_3 0 dout_3 vdd 0 bhars_core
cdout_3 dout_3 0 10f
vbl_4 bl_4 0 {vsup - drop_4}
vblb_4 blb_4 0 {vsup - drop_4}
xread_4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_4 blb_4 0 dout_4 vdd 0 bhars_core
cdout_4 dout_4 0 10f
vbl_5 bl_5 0 {vsup - drop_5}
vblb_5 blb_5 0 {vsup - drop_5}
xread_5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_5 blb_5 0 dout_5 vdd 0 bhars_core
cdout_5 dout_5 0 10f

* sensed node: the drawn column with its sense amplifier and the three other
* columns' mux legs off, charged 0.2 V down through 1 kohm
vstep step 0 pwl(0 {vsup} {t_step} {vsup} {t_step + 0.1n} {vsup - vstep})
rstep step sbl 1k
vhold sblb_source 0 {vsup}
rhold sblb_source sblb 1k
xsensed 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 sbl sblb 0 dout_sensed vdd 0 bhars_core
cdout_sensed dout_sensed 0 10f
xc1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 0 sbl sblb bl1 blb1 vdd 0 bhars_column
xc2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 0 sbl sblb bl2 blb2 vdd 0 bhars_column
xc3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 0 sbl sblb bl3 blb3 vdd 0 bhars_column
csbl sbl 0 {wire_sbl3}
csblb sblb 0 {wire_sblb3}

* sensed node alone: the same with the drawn column's leg off too, the node
* that is left once the leg stops following the falling bitline
vstep_alone step_alone 0 pwl(0 {vsup} {t_step} {vsup} {t_step + 0.1n} {vsup - vstep})
rstep_alone step_alone sbl_alone 1k
rhold_alone sblb_source sblb_alone 1k
xalone 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 0 sbl_alone sblb_alone 0 dout_alone vdd 0 bhars_core
cdout_alone dout_alone 0 10f
xm1 bl1_alone blb1_alone sbl_alone sblb_alone vdd vdd bhars_mux
xm2 bl2_alone blb2_alone sbl_alone sblb_alone vdd vdd bhars_mux
xm3 bl3_alone blb3_alone sbl_alone sblb_alone vdd vdd bhars_mux
cbl1_alone bl1_alone 0 9.3f
cblb1_alone blb1_alone 0 9.3f
cbl2_alone bl2_alone 0 9.3f
cblb2_alone blb2_alone 0 9.3f
cbl3_alone bl3_alone 0 9.3f
cblb3_alone blb3_alone 0 9.3f
csbl_alone sbl_alone 0 {wire_sbl3}
csblb_alone sblb_alone 0 {wire_sblb3}

* steps of at most 10 ps: 5 ps moved the read charges by 0.03 % at most and the last, 0.04 fC, by 0.5 %
.tran 5p {t_on + window + 1n} 0 10p

* charge the cell draws from WL at half swing to SAE
.meas tran charge_1 integ i(vbl_1) from={t_on} to={t_on + window}
.meas tran charge_2 integ i(vbl_2) from={t_on} to={t_on + window}
.meas tran charge_3 integ i(vbl_3) from={t_on} to={t_on + window}
.meas tran charge_4 integ i(vbl_4) from={t_on} to={t_on + window}
.meas tran charge_5 integ i(vbl_5) from={t_on} to={t_on + window}
.meas tran read_1_fc param='-charge_1 * 1e15'
.meas tran read_2_fc param='-charge_2 * 1e15'
.meas tran read_3_fc param='-charge_3 * 1e15'
.meas tran read_4_fc param='-charge_4 * 1e15'
.meas tran read_5_fc param='-charge_5 * 1e15'

* charge of each step less its steady current at the end. At 85 C with the fast
* pfet the unselected bitlines leak into the stepped node through their legs,
* 0.5 uA at fs, which over the run would count as 8 fF more.
.meas tran step_charge integ i(vstep) from={t_step} to={t_last}
.meas tran alone_charge integ i(vstep_alone) from={t_step} to={t_last}
.meas tran step_leak find i(vstep) at={t_last}
.meas tran alone_leak find i(vstep_alone) at={t_last}
.meas tran bitline_ff param='(step_charge - step_leak * (t_last - t_step)) / vstep * 1e15'
.meas tran sensed_ff param='(alone_charge - alone_leak * (t_last - t_step)) / vstep * 1e15'
.end
