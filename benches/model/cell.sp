* BHARS model bench, read charge and sensed bitline capacitance
* Parameters: vsup (supply), window (far-end WL to SAE), wl_edge (WL 10 to
* 90 % rise at the far end), both from the clock and decoder bench.
.include model.inc

.param t_on=2n wl_ramp={wl_edge / 0.8} drop_a=0.1 drop_b=0.6 vstep=0.2 t_step=1n

* supply
vsupply vdd 0 {vsup}

* read charge: the top row's cell of the drawn column under a WL edge like the
* far end's, its sense pair held 0.1 V and 0.6 V below the supply. The cell
* holds 0 on its bl side, so bl carries the read current.
vwl wl_source 0 pwl(0 0 {t_on - wl_ramp / 2} 0 {t_on + wl_ramp / 2} {vsup})
rwl wl_source wl_on 100
vbl_a bl_a 0 {vsup - drop_a}
vblb_a blb_a 0 {vsup - drop_a}
xread_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_a blb_a 0 dout_a vdd 0 bhars_core
cdout_a dout_a 0 10f
vbl_b bl_b 0 {vsup - drop_b}
vblb_b blb_b 0 {vsup - drop_b}
xread_b 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl_on 0 vdd 0 0 0 bl_b blb_b 0 dout_b vdd 0 bhars_core
cdout_b dout_b 0 10f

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
cbl1 bl1 0 9.3f
cblb1 blb1 0 9.3f
cbl2 bl2 0 9.3f
cblb2 blb2 0 9.3f
cbl3 bl3 0 9.3f
cblb3 blb3 0 9.3f
csbl sbl 0 3.3f
csblb sblb 0 3.3f

.tran 5p {t_on + window + 1n} 0 5p

* charge the cell draws from WL at half swing to SAE, and the step's charge
.meas tran charge_a integ i(vbl_a) from={t_on} to={t_on + window}
.meas tran charge_b integ i(vbl_b) from={t_on} to={t_on + window}
.meas tran step_charge integ i(vstep) from={t_step} to={t_on + window + 1n}
.meas tran read_a_fc param='-charge_a * 1e15'
.meas tran read_b_fc param='-charge_b * 1e15'
.meas tran bitline_ff param='step_charge / vstep * 1e15'
.end
