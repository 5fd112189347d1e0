# BHARS controller timing on the routed design

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
    return $::env($name)
}

set results [require_env RESULTS_DIR]
set corners [require_env TIMING_CORNERS]
set sdc [require_env TIMING_SDC]

# Read libraries, layout and parasitics
define_corners {*}[dict keys $corners]
dict for {corner library} $corners {
    read_liberty -corner $corner $library
}
read_db $results/6_final.odb
read_sdc $sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report what the timer left out
puts "timing: disabled edges"
report_disabled_edges
puts "timing: unconstrained endpoints"
check_setup -unconstrained_endpoints -loops -generated_clocks
puts "timing: slew, capacitance and fanout violations"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report worst paths
foreach delay {max min} {
    report_checks -path_delay $delay -group_path_count 3 -format end
    report_checks -path_delay $delay -fields {slew capacitance input_pin} -digits 3
}

# Read the derate back from the worst paths
# Each arc delay on a reported path over the raw delay of that arc in the
# timing graph is the derate that the timer applied.
proc derate_ratio {delay} {
    # The body runs in another scope, so pass it as a list
    with_output_to_variable text \
        [list report_checks -path_delay $delay -fields {input_pin} -digits 6]
    set ratios {}
    set previous {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s+(-?[0-9.]+)\s+-?[0-9.]+\s+([\^v])\s+(\S+)\s+\(} \
                  $line -> arc_delay edge pin]} {
            continue
        }
        if {$previous ne ""} {
            set from [get_pins -quiet $previous]
            set to [get_pins -quiet $pin]
            if {$from ne "" && $to ne ""} {
                set edges [get_timing_edges -from $from -to $to]
                if {[llength $edges] == 1} {
                    set transition [expr {$edge eq "^" ? "rise" : "fall"}]
                    set raw [get_property $edges delay_${delay}_$transition]
                    if {$raw > 0.05} {
                        lappend ratios [expr {$arc_delay / $raw}]
                    }
                }
            }
        }
        set previous $pin
    }
    if {[llength $ratios] == 0} {
        error "timing.tcl: no arc found on the worst $delay path"
    }
    set total 0.0
    foreach ratio $ratios {
        set total [expr {$total + $ratio}]
    }
    puts "timing: $delay paths, [llength $ratios] arcs, ratios $ratios"
    return [expr {$total / [llength $ratios]}]
}

set late [derate_ratio max]
set early [derate_ratio min]

# Print figures
set setup [worst_slack -max]
set hold [worst_slack -min]
foreach value [list $setup $hold] {
    if {abs($value) > 1e6} {
        error "timing.tcl: no constrained path"
    }
}
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "derate_late_pct = %.3f" [expr {($late - 1.0) * 100.0}]]
puts [format "derate_early_pct = %.3f" [expr {(1.0 - $early) * 100.0}]]
puts [format "slew_slack_ns = %.4f" [sta::max_slew_check_slack]]
puts "slew_violations = [sta::max_slew_violation_count]"
