# BHARS controller pin sides

# Macro inputs on the left edge, which is the macro's own pin edge, and the
# periphery's nets on the right edge, which faces the decoders
set_io_pin_constraint -region left:* -pin_names {clk rst_n en we speed addr[*] din[*]}
set_io_pin_constraint -region right:* -pin_names {rwl rwwl row[*] col[*] wl_en wwl_en pre_n rd speed_q din_q[*] din_qn[*]}
