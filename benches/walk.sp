* BHARS single-address-bit walk, full speed
.include macro.inc
.include pattern_options.inc
.include stimulus/walk.inc
.include stimulus/array_state.inc
.include stimulus/pattern_save.inc
.param vsup={vdd}

.control
run
write walk.raw
.endc
