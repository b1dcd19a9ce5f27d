# Gostrel run-log reading for the sweep scripts

# Read one figure from a run's log, the last value printed under its name
proc figure {log name} {
    if {![file exists $log]} { return "" }
    set file [open $log]
    set value ""
    while {[gets $file line] >= 0} {
        if {[regexp "^$name = (\\S+)\$" $line -> number] && [string is double -strict $number]} {
            set value $number
        }
    }
    close $file
    return $value
}

# Read a whole text file
proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
