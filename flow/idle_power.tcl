# Routed logic power from the idle activity

# Load the design at typical
set prefix power
set corner typical
set needed {LOGIC_VCD}
source [file join [file dirname [info script]] load_routed.tcl]

# Annotate every pin from the gate-level run
# Antenna diodes are left out of the flow's netlist, so their pins are missing from
# the run. They have no power of their own.
read_vcd -scope idle_testbench/dut $::env(LOGIC_VCD)
with_output_to_variable annotation { report_activity_annotation -report_unannotated }
if {![regexp -line {^\s*vcd\s+(\d+)\s*$} $annotation -> annotated]
    || ![regexp -line {^\s*unannotated\s+(\d+)\s*$} $annotation -> unannotated]} {
    puts $annotation
    puts "power: unparsed activity annotation"
    exit 1
}
set diodes 0
set listed [lindex [regexp -inline {Unannotated pins:\s*\n(.*)$} $annotation] 1]
foreach name [split [string trim $listed] "\n"] {
    set pin [get_pins -quiet [string trim $name]]
    if {$pin ne "" && [string match *__diode_* [get_full_name [get_lib_cells -of_objects [$pin instance]]]]} {
        incr diodes
    }
}
if {$annotated == 0 || $unannotated != $diodes} {
    puts $annotation
    puts "power: [expr {$unannotated - $diodes}] pins have no activity from the run"
    exit 1
}
puts "power: $annotated pins annotated, $diodes antenna diode pins left out"

# Report the groups
# design_power lists internal, switching, leakage and total for the whole design,
# then for the sequential, combinational, clock, macro and pad groups.
report_power > $reports/power.rpt
set power [sta::design_power [sta::cmd_scene]]
if {[llength $power] != 24} {
    puts "power: design_power gave [llength $power] numbers"
    exit 1
}
lassign $power internal switching leakage total
set clock [lindex $power 15]
if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
    puts "power: parts do not add up ($internal + $switching + $leakage against $total)"
    exit 1
}
puts "result pins = $annotated"
foreach {name value} [list total $total internal $internal switching $switching leakage $leakage \
        clock_tree $clock sequential [lindex $power 7] combinational [lindex $power 11]] {
    puts [format "result %s_w = %.6e" $name $value]
}
