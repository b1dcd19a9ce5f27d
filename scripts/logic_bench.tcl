# Gostrel logic bench

proc fail {message} {
    puts stderr "logic_bench: $message"
    exit 1
}

proc progress {message} {
    puts "logic_bench: $message"
    flush stdout
}

# Find the project and the run folder
set root [pwd]
if {![file exists [file join $root rtl gostrel_logic.sv]]} {
    fail "run this from the project root"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set directory $env(SIGNOFF_DIR)
} else {
    set directory [file join $root build logic_bench]
}
file mkdir $directory

# Read the model's block figures as plusargs, failing on any line that is not name = number
proc read_parameters {path} {
    if {[catch {open $path} stream]} {
        fail "cannot read $path"
    }
    set plusargs {}
    set number 0
    foreach line [split [read $stream] \n] {
        incr number
        set text [string trim [lindex [split $line #] 0]]
        if {$text eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]\w*)\s*=\s*(\S+)$} $text -> name value] || ![string is double -strict $value]} {
            fail "$path:$number: not a name = number line: $line"
        }
        lappend plusargs +$name=$value
    }
    close $stream
    if {[llength $plusargs] == 0} {
        fail "$path holds no parameters"
    }
    return $plusargs
}

# Run a command, hand each line of its output to a handler, and return its CPU-seconds
# The shell's times builtin gives the child's CPU time after a marker line.
proc run {label command handler} {
    set script {"$@"; status=$?; echo logic_bench_cpu; times; exit $status}
    if {[catch {open |[list sh -c $script sh {*}$command 2>@1] r} stream]} {
        fail "$label: cannot start: $stream"
    }
    set marker 0
    set times {}
    while {[gets $stream line] >= 0} {
        if {$marker} {
            lappend times $line
        } elseif {$line eq "logic_bench_cpu"} {
            set marker 1
        } else {
            {*}$handler $line
        }
    }
    if {[catch {close $stream} message]} {
        fail "$label failed: $message"
    }
    set words [regexp -all -inline {([0-9]+)m([0-9.]+)s} [lindex $times 1]]
    if {[llength $times] != 2 || [llength $words] != 6} {
        fail "$label: cannot read the CPU time from '[join $times { / }]'"
    }
    set cpu 0.0
    foreach {all minutes seconds} $words {
        set cpu [expr {$cpu + 60 * $minutes + $seconds}]
    }
    return $cpu
}

proc echo_compiler {line} {
    progress "iverilog: $line"
}

# Keep the benches' progress and figures, and count every other line
proc read_bench {line} {
    global figures unparsed counts
    if {[regexp {^(failures|unknown_outputs) = ([0-9]+)$} $line -> name value]} {
        lappend figures($name) $value
    } elseif {[regexp {^(logic_tb|reset_tb): } $line]} {
        puts $line
        flush stdout
        if {[regexp {^logic_tb: ([0-9]+) checks made} $line -> count]} {
            set counts(logic) $count
        } elseif {[regexp {^reset_tb: ([0-9]+) checks made} $line -> count]} {
            set counts(reset) $count
        }
    } else {
        progress "unparsed: $line"
        lappend unparsed $line
    }
}

set parameters [read_parameters [file join $root tests cases model_tt.txt]]
set model {model/gostrel_model_pkg.sv model/cdac_ccca.sv model/loop_filter.sv model/pwm.sv model/bridge.sv model/channel.sv}
set bench_program [file join $directory gostrel_logic_tb.vvp]
set reset_program [file join $directory gostrel_logic_reset_tb.vvp]
set unparsed {}
set cpu 0.0

# Compile both benches
progress "compiling the testbench around the channel model into $bench_program"
file delete $bench_program $reset_program
set cpu [expr {$cpu + [run "iverilog of the testbench" [list iverilog -g2012 -Wall -s gostrel_logic_tb \
    -o $bench_program {*}$model rtl/gostrel_logic.sv rtl/tests/gostrel_logic_tb.sv] echo_compiler]}]
progress "compiling the reset test into $reset_program"
set cpu [expr {$cpu + [run "iverilog of the reset test" [list iverilog -g2012 -Wall -s gostrel_logic_reset_tb \
    -o $reset_program rtl/gostrel_logic.sv rtl/tests/gostrel_logic_reset_tb.sv] echo_compiler]}]
foreach program [list $bench_program $reset_program] {
    if {![file exists $program]} {
        fail "iverilog wrote no $program"
    }
}

# Run them
progress "running the testbench with the parameters of tests/cases/model_tt.txt"
set cpu [expr {$cpu + [run "the testbench" [list vvp -n $bench_program {*}$parameters] read_bench]}]
progress "running the reset test"
set cpu [expr {$cpu + [run "the reset test" [list vvp -n $reset_program] read_bench]}]

# Take exactly one figure from each, and nothing unread
if {[llength $unparsed] > 0} {
    fail "[llength $unparsed] output lines were not understood, the first: [lindex $unparsed 0]"
}
foreach name {failures unknown_outputs} {
    if {![info exists figures($name)] || [llength $figures($name)] != 1} {
        fail "expected one line '$name = N', got [expr {[info exists figures($name)] ? [llength $figures($name)] : 0}]"
    }
}
foreach name {logic reset} {
    if {![info exists counts($name)]} {
        fail "the $name bench did not say how many checks it made"
    }
}
progress [format "%d checks in the testbench and %d in the reset test, %.1f CPU-seconds" \
    $counts(logic) $counts(reset) $cpu]
puts "failures = $figures(failures)"
puts "unknown_outputs = $figures(unknown_outputs)"
