* BHARS din setup on the whole macro, full speed

.include macro.inc
.include stimulus/array_state.inc
.param vsup={vdd}

* setup of din0 to clk rising, source midpoints
.param offset=200p
.param shift={offset}
.param edge=150p
.param t_write=5n
.param t_read=25n

* stimulus
* Cycle 1 writes din 1011 to row 5, word 0, whose bit 0 holds 0, while din0
* rises from 0 shift before clk. Cycle 2 reads the word back.
vclk clk_src 0 pwl(0 0 {t_write - edge/2} 0 {t_write + edge/2} {vsup} {t_write + 10n - edge/2} {vsup} {t_write + 10n + edge/2} 0
+ {t_read - edge/2} 0 {t_read + edge/2} {vsup} {t_read + 10n - edge/2} {vsup} {t_read + 10n + edge/2} 0)
vrst_n rst_n_src 0 pwl(0 0 1n 0 {1n + edge} {vsup})
ven en_src 0 {vsup}
vwe we_src 0 pwl(0 {vsup} 17n {vsup} {17n + edge} 0)
vspeed speed_src 0 {vsup}
vaddr0 addr0_src 0 0
vaddr1 addr1_src 0 0
vaddr2 addr2_src 0 {vsup}
vaddr3 addr3_src 0 0
vaddr4 addr4_src 0 {vsup}
vaddr5 addr5_src 0 0
vdin0 din0_src 0 pwl(0 0 {t_write - shift - edge/2} 0 {t_write - shift + edge/2} {vsup})
vdin1 din1_src 0 {vsup}
vdin2 din2_src 0 0
vdin3 din3_src 0 {vsup}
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

.tran 10p 38n 0 20p

.control
set num_threads=1
run
let vdd_level = v(vdd)[0]
let half_level = 0.5 * vdd_level
meas tran clk_at when v(clk)=$&half_level rise=1
meas tran din_at when v(din0)=$&half_level rise=1
meas tran stored find v(xmacro.xg0c0.xcol_xr5_q) at=20n
meas tran read_back find v(dout0) at=37n
let setup_at_pins_ns = (clk_at - din_at) * 1e9
let written_bit = stored gt half_level
let read_bit = read_back gt half_level
print setup_at_pins_ns stored read_back written_bit read_bit
.endc

.end
