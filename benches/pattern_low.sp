* BHARS checkerboard pattern, low-voltage mode
.include macro.inc
.include pattern_options.inc
.include stimulus/pattern_low.inc
.include stimulus/array_state.inc
.include stimulus/pattern_save.inc
.param vsup={vlow}

.control
run
write pattern.raw
.endc
