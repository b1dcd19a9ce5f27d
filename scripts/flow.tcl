#!/usr/bin/env tclsh
# Logic through the stock OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set started [clock milliseconds]

proc fail {message} {
    puts "flow: FAIL: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "missing or empty $path"
    }
    return $path
}

# Count the CPU seconds of this process and its finished children
proc cpu_seconds {} {
    set stream [open /proc/self/stat]
    set stat [read $stream]
    close $stream
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {double($ticks) / [exec getconf CLK_TCK]}]
}

# Run a command, log its output and echo what a filter makes of each line
proc run {log filter args} {
    set stream [open |[list {*}$args 2>@1] r]
    set output [open $log w]
    while {[gets $stream line] >= 0} {
        puts $output $line
        set shown [{*}$filter $line]
        if {$shown ne ""} {
            puts "flow:   $shown"
        }
    }
    close $output
    if {[catch {close $stream}]} {
        set stream [open $log]
        set lines [split [string trimright [read $stream]] "\n"]
        close $stream
        puts [join [lrange $lines end-20 end] "\n"]
        fail "[lindex $args 0] failed, see $log"
    }
}

proc quiet {line} {
    return ""
}

proc starting {prefix line} {
    return [expr {[string match $prefix* $line] ? $line : ""}]
}

proc flow_stage {line} {
    if {[regexp {^Running \S+\.tcl, stage (\S+)} $line -> stage]} {
        return "stage $stage"
    }
    if {[regexp {DRT-0199\]\s+Number of violations = (\d+)} $line -> count]} {
        return "routing pass with $count violations left"
    }
    return ""
}

# Collect the "result NAME = VALUE" lines of a log
proc results {log} {
    set stream [open $log]
    set found {}
    while {[gets $stream line] >= 0} {
        if {[regexp {^result (\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "unparsed value in '$line' of $log"
            }
            dict set found $name $value
        }
    }
    close $stream
    return $found
}

proc need {found names log} {
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "no $name in $log"
        }
    }
}

# Parse the arguments
# OUT_DIR defaults to $SIGNOFF_DIR, and the cores to $NUM_CORES or 1.
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 1}]
set power_file ""
set out ""
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        --cores { set cores [lindex $argv [incr index]] }
        --power { set power_file [file normalize [lindex $argv [incr index]]] }
        default {
            if {[string match -* $argument] || $out ne ""} {
                fail "usage: tclsh scripts/flow.tcl \[--cores N\] \[--power FILE\] \[OUT_DIR\]"
            }
            set out $argument
        }
    }
}
if {$out eq ""} {
    set out [require_env SIGNOFF_DIR]
}
if {![string is integer -strict $cores] || $cores < 1} {
    fail "cores must be a positive integer, not '$cores'"
}
set out [file normalize $out]

# Check the tools and the kit
set flow_home [require_env FLOW_HOME]
set kit [file join [require_env PDK_ROOT] sky130A]
set tools {make openroad yosys getconf}
if {$power_file ne ""} {
    lappend tools iverilog vvp
}
foreach tool $tools {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set liberty [file join $kit libs.ref sky130_fd_sc_hd lib]
set rules [file join $kit libs.tech openlane]
set sdc [require_file [file join $root flow constraint.sdc]]

# Clear the last run
set work [file join $out orfs]
set timing [file join $out timing]
file delete -force $work $timing [file join $out power]
file mkdir $work $timing
if {$power_file ne ""} {
    file delete -force $power_file
}

# Run the flow through routing and the final report
# The flow runs in its own work folder, so nothing is written into the flow's
# installation or the project's sources. A make above this one must not lend its
# job server.
puts "flow: stock flow on $cores cores in $work"
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}
set env(TMPDIR) /tmp
cd $work
run [file join $work flow.log] flow_stage \
    make -f [file join $flow_home Makefile] DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=$cores finish
cd $root
set results [file join $work results sky130hd gostrel_logic base]
set logs [file join $work logs sky130hd gostrel_logic base]
set reports [file join $work reports sky130hd gostrel_logic base]
set odb [require_file [file join $results 6_final.odb]]
set netlist [require_file [file join $results 6_final.v]]

# Read the last detailed-routing count and the routed design-rule report
set route_log [require_file [file join $logs 5_2_route.log]]
set stream [open $route_log]
set route_count [regexp -all -inline {Number of violations = (\d+)\.} [read $stream]]
close $stream
if {$route_count eq ""} {
    fail "no violation count in $route_log"
}
set drc_violations [lindex $route_count end]
set drc_report [file join $reports 5_route_drc.rpt]
if {![file isfile $drc_report]} {
    fail "missing $drc_report"
}
set stream [open $drc_report]
set listed [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
if {$listed != $drc_violations} {
    fail "$drc_report lists $listed violations, the router counted $drc_violations"
}
puts "flow: detailed routing left $drc_violations violations"

# Time each corner in its own session
# Slow is ss_100C_1v60 with the kit's maximum RC, fast is ff_n40C_1v95 with its minimum.
set corners {
    slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
}
set checked {setup_slack_ns hold_slack_ns slew_violations capacitance_violations
    fanout_violations unannotated_nets}
foreach {corner lib rcx} $corners {
    puts "flow: timing at $corner"
    set env(LOGIC_ODB) $odb
    set env(LOGIC_LIB) [require_file [file join $liberty $lib]]
    set env(LOGIC_RCX) [require_file [file join $rules $rcx]]
    set env(LOGIC_SDC) $sdc
    set env(LOGIC_CORNER) $corner
    set env(LOGIC_REPORTS) $timing
    set log [file join $timing $corner.log]
    run $log {starting timing:} openroad -no_splash -threads 1 -exit [file join $root flow corner_timing.tcl]
    set found($corner) [results $log]
    need $found($corner) $checked $log
    if {[dict get $found($corner) unannotated_nets] != 0} {
        fail "[dict get $found($corner) unannotated_nets] loaded nets have no parasitics at $corner"
    }
}
need $found(slow) {antenna_violations cells} [file join $timing slow.log]

# Add up the violations
set antenna_violations [dict get $found(slow) antenna_violations]
set electrical 0
foreach corner {slow fast} {
    foreach name {slew_violations capacitance_violations fanout_violations} {
        incr electrical [dict get $found($corner) $name]
    }
}
set violations [expr {$drc_violations + $antenna_violations + $electrical}]
puts "flow: $drc_violations routing, $antenna_violations antenna and $electrical slew, capacitance or fanout violations"

# Measure the idle power at typical from a gate-level run
if {$power_file ne ""} {
    set power [file join $out power]
    file mkdir $power
    set models [file join $kit libs.ref sky130_fd_sc_hd verilog]
    set vcd [file join $power idle.vcd]
    set frames 4
    puts "flow: idle activity, gate-level run of $frames frames"
    run [file join $power iverilog.log] quiet iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
        -s idle_testbench -o [file join $power idle.vvp] \
        [file join $root flow idle_testbench.sv] $netlist \
        [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v]
    set log [file join $power idle.log]
    run $log {starting idle:} vvp -n [file join $power idle.vvp] +vcd=$vcd +frames=$frames
    set stream [open $log]
    set passed [regexp -line {^idle: passed} [read $stream]]
    close $stream
    if {!$passed} {
        fail "the idle run did not pass, see $log"
    }

    puts "flow: power at typical"
    set env(LOGIC_LIB) [require_file [file join $liberty sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set env(LOGIC_RCX) [require_file [file join $rules rules.openrcx.sky130A.nom.calibre]]
    set env(LOGIC_VCD) [require_file $vcd]
    set env(LOGIC_REPORTS) $power
    set log [file join $power power.log]
    run $log {starting power:} openroad -no_splash -threads 1 -exit [file join $root flow idle_power.tcl]
    set watts [results $log]
    need $watts {total_w internal_w switching_w leakage_w clock_tree_w} $log

    # Write the record
    set total [dict get $watts total_w]
    file mkdir [file dirname $power_file]
    set stream [open $power_file w]
    puts $stream "Gostrel logic power at tt_025C_1v80, 49.92 MHz on mclk and mclk_late,\
        idle activity from a $frames-frame gate-level Icarus run after the wake sequence"
    puts $stream [format "power_w = %.6e" $total]
    foreach name {internal switching leakage} {
        puts $stream [format "%s_w = %.6e" $name [dict get $watts ${name}_w]]
    }
    set clock_tree [dict get $watts clock_tree_w]
    puts $stream [format "clock_tree_w = %.6e" $clock_tree]
    puts $stream [format "clock_tree_share = %.4f" [expr {$clock_tree / $total}]]
    puts $stream [format "supply_ma = %.5f" [expr {$total / 1.8 * 1e3}]]
    close $stream
    puts [format "flow: logic power %.1f uW, %.4f mA at 1.8 V, in %s" [expr {$total * 1e6}] \
        [expr {$total / 1.8 * 1e3}] $power_file]
}

# Print the figures
# Setup binds at the slow corner and hold at the fast one, and each figure is the
# worse of the two corners, so that neither check can hide at the other corner.
foreach corner {slow fast} {
    puts [format "flow: %s corner, setup slack %.4f ns, hold slack %.4f ns" $corner \
        [dict get $found($corner) setup_slack_ns] [dict get $found($corner) hold_slack_ns]]
}
puts [format "flow: %d cells, %.1f CPU-seconds, %.1f s wall" [dict get $found(slow) cells] \
    [cpu_seconds] [expr {([clock milliseconds] - $started) / 1000.0}]]
set setup [expr {min([dict get $found(slow) setup_slack_ns], [dict get $found(fast) setup_slack_ns])}]
set hold [expr {min([dict get $found(slow) hold_slack_ns], [dict get $found(fast) hold_slack_ns])}]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "violations = $violations"
