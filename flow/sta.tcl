# Counter timing at one corner

foreach name {COUNTER_CORNER COUNTER_LIB COUNTER_ODB COUNTER_SPEF COUNTER_SDC COUNTER_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set corner $::env(COUNTER_CORNER)
set reports $::env(COUNTER_REPORTS)

proc figure {name value} {
    puts [format "figure %s = %.4f" $name $value]
}

# Load the routed design with its extracted parasitics
read_liberty $::env(COUNTER_LIB)
read_db $::env(COUNTER_ODB)
read_spef $::env(COUNTER_SPEF)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# Derate cells and nets by 5%
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

# Write the reports
report_parasitic_annotation -report_unannotated > $reports/parasitics_$corner.rpt
check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 20 -format full_clock_expanded \
    > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 20 -format full_clock_expanded \
    > $reports/hold_$corner.rpt
report_checks -to [get_pins count_gate/B] -path_delay min_max -format full_clock_expanded \
    > $reports/gating_$corner.rpt
report_checks -unconstrained -path_delay max -group_path_count 100 -format end \
    > $reports/unconstrained_$corner.rpt
report_disabled_edges > $reports/disabled_edges_$corner.rpt

# Worst slack over every check
figure setup_slack_ns [sta::worst_slack -max]
figure hold_slack_ns [sta::worst_slack -min]

# Clock-gating check of the stage-0 gate's enable
foreach {delay name} {max gating_setup_slack_ns min gating_hold_slack_ns} {
    set ends [find_timing_paths -to [get_pins count_gate/B] -path_delay $delay]
    if {[llength $ends] != 1} {
        error "count_gate/B has [llength $ends] $delay paths"
    }
    set end [lindex $ends 0]
    if {![$end is_gated_clock]} {
        error "the $delay check on count_gate/B is not a clock-gating check"
    }
    figure $name [get_property $end slack]
}

# Count clock pins without a clock
set unclocked 0
foreach pin [all_registers -clock_pins] {
    if {[llength [get_property $pin clocks]] == 0} {
        puts "unclocked [get_full_name $pin]"
        incr unclocked
    }
}
figure unclocked_pins $unclocked

# Count endpoints without a timed path. Reset pins are left out, as in
# check_setup, and their recovery shows in the setup slack.
set reset_pins {}
foreach pin [all_registers -async_pins] {
    lappend reset_pins [get_full_name $pin]
}
set unconstrained 0
foreach pin [concat [all_registers -data_pins] [all_outputs]] {
    if {[get_full_name $pin] in $reset_pins} {
        continue
    }
    if {[llength [find_timing_paths -to $pin -path_delay max]] == 0} {
        puts "unconstrained [get_full_name $pin]"
        incr unconstrained
    }
}
figure unconstrained_endpoints $unconstrained
puts "timing done at $corner"
