#!/usr/bin/env tclsh
# Gostrel block benches at crossed corners

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts run_logs.tcl]

# Run at most two simulations at a time unless JOBS says otherwise
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

set work build/crossed_corners
set config $work/gostrel.toml
set output $work/run
set table $work/table.rst

# Crossings inside the specification's supply and temperature ranges
# name process vdd temp rc
set crossings {
    {ff_cold_1v98 ff 1.98 -20 low}
    {ss_cold_1v98 ss 1.98 -20 high}
    {ff_hot_1v62 ff 1.62 85 low}
    {ss_hot_low_rc ss 1.62 85 low}
    {ff_hot_high_rc ff 1.98 85 high}
    {sf_cold sf 1.62 -20 {}}
    {fs_cold fs 1.62 -20 {}}
}
set every_crossing {ff_cold_1v98 ss_cold_1v98 ff_hot_1v62 ss_hot_low_rc ff_hot_high_rc}
set skewed_crossings {sf_cold fs_cold}

# Benches and the figures each is held to
# bench figure low high source, where source is the row or the design budget
set figures {
    {bias_start start_us {} 5 bias_startup}
    {opamp_ac dc_gain_db 70 {} budget}
    {opamp_ac gbw_mhz 30 {} budget}
    {filter_loop pm_deg 60 {} filter_phase_margin}
    {filter_loop cm_pm_deg 45 {} filter_cm_phase_margin}
    {triangle_amp tri_peak_over_vdd 0.35 0.675 budget}
    {comparator_delay idle_rise_ns {} 8 budget}
    {comparator_delay idle_fall_ns {} 8 budget}
    {comparator_delay full_rise_ns {} 8 comparator_full_scale_rise}
    {comparator_delay full_fall_ns {} 8 comparator_full_scale_fall}
    {bridge_switch ron_pa_ohm {} 3 budget}
    {bridge_switch ron_na_ohm {} 3 budget}
    {bridge_switch dead_rise_ns 1 3 budget}
    {bridge_switch dead_fall_ns 1 3 budget}
    {ccca_settle settle_ns {} 250 ccca_settling}
    {ccca_noise noise_nv {} 20 ccca_noise}
    {ccca_loop pm_deg 60 {} ccca_phase_margin}
    {ccca_loop cm_pm_deg 45 {} ccca_cm_phase_margin}
    {ccca_offset raw_offset_mv -50 50 ccca_dc_feedback}
    {ccca_swing stage_margin_mv 0 {} ccca_swing_margin}
    {frame_timing lead_min_ns 1 {} frame_timing_lead_min}
    {frame_timing lead_max_ns {} 3 frame_timing_lead_max}
}
set short_benches {bias_start opamp_ac filter_loop triangle_amp comparator_delay bridge_switch
    ccca_settle ccca_noise ccca_loop ccca_offset ccca_swing frame_timing}
set skewed_benches {bridge_switch comparator_delay ccca_settle frame_timing}

# Write a scratch configuration with the crossings as corners
file mkdir $work
set text [read_text signoff/gostrel.toml]
append text "\n# Crossed corners, scratch copy\n"
foreach crossing $crossings {
    lassign $crossing name process vdd temp rc
    append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    if {$rc ne ""} { append text "res = \"$rc\"\ncap = \"$rc\"\n" }
}
set target [open $config w]
puts -nonewline $target $text
close $target

# Run every short bench at the full crossings, then the switch benches at the skewed ones
proc simulate {config output benches corners} {
    global jobs
    puts "crossed corners: [join $benches { }] at [join $corners {, }]"
    if {[catch {
        exec signoff sim $config {*}$benches --corner [join $corners ,] -j $jobs --out $output >@ stdout 2>@ stderr
    } message]} {
        puts "crossed corners: signoff sim ended with an error: $message"
    }
}
# Tabulate the last runs again without simulating when asked with --report
if {"--report" ni $argv} {
    simulate $config $output/full $short_benches $every_crossing
    simulate $config $output/skewed $skewed_benches $skewed_crossings
}


# Tabulate each figure against its limit
set misses 0
set rows {}
foreach entry $figures {
    lassign $entry bench name low high source
    set corners [expr {$bench in $skewed_benches ? [concat $every_crossing $skewed_crossings] : $every_crossing}]
    set cells {}
    foreach corner $corners {
        set folder [expr {$corner in $skewed_crossings ? "skewed" : "full"}]
        set value [figure $output/$folder/spec/$bench/$corner/run.log $name]
        if {$value eq ""} {
            lappend cells "$corner=none"
            incr misses
            continue
        }
        set mark ""
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            set mark " MISS"
            if {$source ne "budget"} { incr misses }
        }
        lappend cells "$corner=[format %.4g $value]$mark"
    }
    set limit [expr {$low ne "" && $high ne "" ? "$low to $high" : ($low ne "" ? ">= $low" : "<= $high")}]
    puts [format "%-17s %-17s %-12s %-26s %s" $bench $name $limit $source [join $cells {  }]]
    lappend rows [list $bench $name $limit $source $cells]
}

# Write the table for the document as an RST list table
set columns [concat $every_crossing $skewed_crossings]
set file [open $table w]
puts $file ".. list-table::\n   :header-rows: 1\n"
puts $file "   * - Bench\n     - Figure\n     - Limit"
foreach column $columns { puts $file "     - $column" }
foreach row $rows {
    lassign $row bench name limit source cells
    puts $file "   * - $bench\n     - $name\n     - $limit ($source)"
    foreach column $columns {
        set value -
        foreach cell $cells {
            if {[string match "$column=*" $cell]} { set value [string range $cell [string length $column=] end] }
        }
        puts $file "     - $value"
    }
}
close $file
puts "crossed corners: table in $table"

if {$misses > 0} {
    puts "crossed corners: $misses figures miss their row or gave no value"
    exit 1
}
puts "crossed corners: every row holds at every crossing"
