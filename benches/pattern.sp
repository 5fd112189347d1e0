* BHARS checkerboard pattern, full speed
.include macro.inc
.include pattern_options.inc
.include stimulus/pattern.inc
.include stimulus/array_state.inc
.include stimulus/pattern_save.inc
.param vsup={vdd}

.control
run
write pattern.raw
.endc
