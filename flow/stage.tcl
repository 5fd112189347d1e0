# BHARS controller settings for each flow stage

# Read the platform's layer parasitics
source $::env(PLATFORM_DIR)/setRC.tcl

# Restore the derate and the slew limit
# Each stage reads the SDC that the stage before wrote, and write_sdc drops
# both, so take them from the project's SDC again.
set constraints [open $::env(PROJECT_SDC)]
foreach line [split [read $constraints] "\n"] {
    if {[regexp {^(set period |set_timing_derate |set_max_transition )} $line]} {
        eval $line
    }
}
close $constraints
