# Routed logic timing at one corner

# Load the design at this corner
if {![info exists ::env(LOGIC_CORNER)]} {
    puts "timing: LOGIC_CORNER is not set"
    exit 1
}
set prefix timing
set corner $::env(LOGIC_CORNER)
set needed {}
source [file join [file dirname [info script]] load_routed.tcl]

# Check that every loaded net has parasitics
# Drivers that reach no load (spare adder outputs, the tree's dummy loads) carry none.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        set pin [get_ports -quiet $name]
    }
    if {$pin eq ""} {
        puts "timing: unparsed annotation line '$line'"
        exit 1
    }
    set net [$pin net]
    if {$net eq "NULL" || $net eq ""} continue
    set loads 0
    set pins [$net pin_iterator]
    while {[$pins has_next]} {
        if {[[$pins next] is_load]} { incr loads }
    }
    $pins finish
    if {$loads > 0} {
        puts "timing: no parasitics on the net of $name"
        incr unannotated
    }
}

# Check the constraints
with_output_to_variable setup_check {
    check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks
}
if {[string trim $setup_check] ne ""} {
    puts $setup_check
    puts "timing: check_setup is not clean"
    exit 1
}
set endpoints [sta::endpoint_count]
if {$endpoints == 0} {
    puts "timing: no timing endpoints"
    exit 1
}

# Record the paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $reports/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} > $reports/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/$corner.electrical.rpt

# Judge the corner
set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        puts "timing: no slack found at $corner ($setup, $hold)"
        exit 1
    }
}
puts [format "result endpoints = %d" $endpoints]
puts [format "result setup_slack_ns = %.4f" $setup]
puts [format "result hold_slack_ns = %.4f" $hold]
puts [format "result slew_violations = %d" [sta::max_slew_violation_count]]
puts [format "result capacitance_violations = %d" [sta::max_capacitance_violation_count]]
puts [format "result fanout_violations = %d" [sta::max_fanout_violation_count]]
puts [format "result unannotated_nets = %d" $unannotated]

# Count antennas and cells once, with the slow corner
if {$corner eq "slow"} {
    puts [format "result antenna_violations = %d" [check_antennas]]
    set cells 0
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
    }
    puts [format "result cells = %d" $cells]
}
