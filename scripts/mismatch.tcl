#!/usr/bin/env tclsh
# Gostrel mismatch sweep of the short block benches

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root scripts run_logs.tcl]

# Run at most two simulations at a time unless JOBS says otherwise
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

# Read the options: another base configuration, corner or bench list
set base signoff/gostrel.toml
set corner tt
set only {}
set simulate 1
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --config { set arguments [lassign $arguments base] }
        --corner { set arguments [lassign $arguments corner] }
        --bench { set arguments [lassign $arguments bench]; lappend only $bench }
        --report { set simulate 0 }
        default {
            puts stderr "usage: mismatch.tcl ?--config FILE? ?--corner NAME? ?--bench NAME ...? ?--report?"
            exit 2
        }
    }
}

set samples 30
set work build/mismatch/$corner
set config $work/gostrel.toml
set output $work/run
set summary $work/summary.txt

# Figures where matching matters, with the limits of their nominal rows
set figures {
    {ccca_offset_mismatch ccca_offset.raw_offset_mv -50 50 mV}
    {ccca_tail_mismatch ccca_offset.tail_margin_mv 0 {} mV}
    {ccca_swing_mismatch ccca_swing.stage_margin_mv 0 {} mV}
    {comparator_full_scale_rise_mismatch comparator_delay.full_rise_ns {} 8 ns}
    {comparator_full_scale_fall_mismatch comparator_delay.full_fall_ns {} 8 ns}
    {bias_startup_mismatch bias_start.start_us {} 5 us}
}
set benches {ccca_offset comparator_delay bias_start}
if {[llength $only] > 0} {
    set benches $only
}
set kept {}
foreach figure $figures {
    if {[lindex [split [lindex $figure 1] .] 0] in $benches} { lappend kept $figure }
}
set figures $kept

# Write a scratch configuration with a mismatch row for each figure
# The project's configuration runs these benches at the corners only, so the
# sweep adds its own rows to a copy under build/.
file mkdir $work
set text [read_text $base]
append text "\n# Mismatch rows of the sweep, scratch copy\n"
foreach figure $figures {
    lassign $figure row name low high unit
    append text "\n\[\[spec\]\]\nname = \"$row\"\nfigure = \"$name\"\n"
    if {$low ne ""} { append text "min = $low\n" }
    if {$high ne ""} { append text "max = $high\n" }
    append text "unit = \"$unit\"\nsamples = $samples\n"
}
set target [open $config w]
puts -nonewline $target $text
close $target

# Run the samples, two simulations at a time, unless --report asks for the last runs
if {$simulate} {
    puts "mismatch: $samples samples of $benches at $corner"
    if {[catch {
        exec signoff sim $config {*}$benches --corner $corner --samples $samples -j $jobs --out $output >@ stdout 2>@ stderr
    } message]} {
        puts "mismatch: signoff sim ended with an error: $message"
    }
}


# Collect each figure's samples from the run logs
# The logs hold the samples that signoff leaves out of a row it could not measure.
array set values {}
foreach entry $figures {
    lassign $entry row name
    lassign [split $name .] bench quantity
    for {set index 1} {$index <= $samples} {incr index} {
        set value [figure $output/spec/$bench/${corner}_sample_$index/run.log $quantity]
        if {$value ne ""} {
            lappend values($row) [list $index $value]
        }
    }
}

# Summarise each figure and list every failing sample
set failures 0
set report [open $summary w]
set header [format "%-30s %6s %10s %10s %10s %10s %s" figure limit worst mean sigma samples unit]
puts $header
puts $report $header
foreach figure $figures {
    lassign $figure row name low high unit
    set list [expr {[info exists values($row)] ? $values($row) : {}}]
    set count [llength $list]
    if {$low ne "" && $high ne ""} {
        set limit "+-$high"
    } elseif {$low ne ""} {
        set limit ">=$low"
    } else {
        set limit "<=$high"
    }
    if {$count == 0} {
        set line [format "%-30s %6s %10s %10s %10s %10d %s" $name $limit - - - 0 $unit]
        puts $line
        puts $report $line
        puts $report "  no sample gave a value"
        puts "  no sample gave a value"
        incr failures
        continue
    }
    set sum 0.0
    set worst ""
    set failed {}
    foreach pair $list {
        lassign $pair index value
        set sum [expr {$sum + $value}]
        # Pick the worst by the side the limit bounds
        if {$low ne "" && $high ne ""} {
            set distance [expr {abs($value)}]
        } elseif {$low ne ""} {
            set distance [expr {-$value}]
        } else {
            set distance $value
        }
        if {$worst eq "" || $distance > $worst_distance} {
            set worst $value
            set worst_distance $distance
        }
        if {($low ne "" && $value < $low) || ($high ne "" && $value > $high)} {
            lappend failed "sample $index: $value $unit"
        }
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach pair $list {
        set squares [expr {$squares + ([lindex $pair 1] - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set line [format "%-30s %6s %10.4g %10.4g %10.4g %10d %s" $name $limit $worst $mean $sigma $count $unit]
    puts $line
    puts $report $line
    if {$count < $samples} {
        set present {}
        foreach pair $list { lappend present [lindex $pair 0] }
        set absent {}
        for {set index 1} {$index <= $samples} {incr index} {
            if {$index ni $present} { lappend absent $index }
        }
        set missing "  no value, counted as failing, from samples [join $absent {, }]"
        puts $missing
        puts $report $missing
        incr failures [llength $absent]
    }
    foreach entry $failed {
        puts "  fails, $entry"
        puts $report "  fails, $entry"
        incr failures
    }
}
close $report

puts "mismatch: summary in $summary"
if {$failures > 0} {
    puts "mismatch: $failures failing or missing samples"
    exit 1
}
puts "mismatch: every sample holds"
