# BHARS controller constraints

# Clock
# The full-speed period is the default. The low-voltage mode runs at 40 ns, but
# the slow cells at 1.28 V are more than twice as slow as at 1.60 V, so 20 ns
# does not cover it. scripts/flow.sh times it separately with CLOCK_PERIOD_NS
# set to 40 and the 1.28 V library.
set period 20.0
if {[info exists ::env(CLOCK_PERIOD_NS)]} {
    set period $::env(CLOCK_PERIOD_NS)
}
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cell and net delays by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the pins
# pre_n drives the precharge devices of 16 columns and wl_en 17 NAND3 inputs.
set inputs [get_ports {rst_n en we speed addr[*] din[*]}]
set replicas [get_ports {rwl rwwl}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.065 [get_ports pre_n]
set_load 0.050 [get_ports wl_en]
set_load 0.025 [get_ports {wwl_en din_q[*] din_qn[*]}]
set_max_transition [expr {0.0375 * $period}] [current_design]

# Macro inputs, latched at clk rising
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Replica returns
# They fall after clk falls, once WL and WWL are low at the far end, and that
# fall releases pre_n. Their rise comes while clk & en_q already holds pre_n
# high and cannot move it, so their delay is counted from clk falling.
set_input_delay -clock clk -clock_fall -max [expr {0.15 * $period}] $replicas
set_input_delay -clock clk -clock_fall -min 0.0 $replicas

# Replica paths into the word line enables
# wl_en is already low when a replica falls, because clk is low, so these
# paths are false. The replica fall is timed to pre_n. It also opens the input
# latches through pre_n, which the timer cannot launch from, so the latch
# outputs are timed from clk falling and the order is left to the pattern benches.
set_false_path -from $replicas -to [get_ports {wl_en wwl_en}]

# Latch loop
# en_q reaches the precharge gate only while the latches are open, with clk
# low and clk & en_q at 0, so it cannot move pre_n. Cut the loop there. The
# setup of en_q to clk rising is still timed through wl_en and rd.
set loop_pin [get_pins -of_objects [get_nets en_q] -filter "direction == input && full_name =~ u_precharge/*"]
if {[llength $loop_pin] != 1} {
    error "bhars_ctrl.sdc: en_q input of the precharge gate not found"
}
set_disable_timing $loop_pin

# Decoder and array inputs, needed by the next clk rising
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
