# BHARS array enable drivers

# Upsize the port buffers of pre_n and wl_en
# They drive 65 and 50 fF, and the resizer sizes them at 1.60 V only, where
# buf_2 is fast enough. The 1.28 V cells of the low-voltage mode are about
# seven times slower, so buf_2 left 2.00 and 1.56 ns against 1.5 ns.
foreach port {pre_n wl_en} {
    set drivers [get_pins -of_objects [get_nets $port] -filter "direction == output"]
    if {[llength $drivers] != 1} {
        error "enables.tcl: $port has [llength $drivers] drivers"
    }
    set instance [get_cells -of_objects $drivers]
    set master [get_property $instance ref_name]
    puts "enables: $port driven by [get_full_name $instance] ($master), now sky130_fd_sc_hd__buf_8"
    replace_cell $instance sky130_fd_sc_hd__buf_8
}
