# Threshold mean and sigma of the bitcell devices from the logs of the sigma study

namespace eval sigma {
    variable devices {pass pulldown pullup}
    variable samples 100
}

# Thresholds in volts by device, from the meas lines vt_DEVICE_INDEX of one
# log. Every device must have exactly the instances 1 to count.
proc sigma::read_log {path count} {
    variable devices
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # A failed meas leaves an Error line and carries on, and ngspice still exits 0
    if {[regexp -line -nocase {^\s*error\M.*$} $text line]} {
        error "$path: ngspice reported '[string trim $line]'"
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set thresholds {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {![regexp {^vt_(\w+?)_(\d+)\s*=\s*(.*?)\s*$} $line -> device index value]} {
            continue
        }
        if {$device ni $devices} {
            error "$path:$line_number: no device $device in the study"
        }
        if {![regexp $number $value]} {
            error "$path:$line_number: '$value' is not a number"
        }
        set index [scan $index %d]
        if {$index < 1 || $index > $count} {
            error "$path:$line_number: $device instance $index is outside 1 to $count"
        }
        if {[dict exists $thresholds $device $index]} {
            error "$path:$line_number: $device instance $index is given twice"
        }
        dict set thresholds $device $index [expr {double($value)}]
    }

    set result {}
    foreach device $devices {
        set found [expr {[dict exists $thresholds $device] ? [dict size [dict get $thresholds $device]] : 0}]
        if {$found != $count} {
            error "$path: $found thresholds of $device, $count expected"
        }
        dict set result $device [dict values [dict get $thresholds $device]]
    }
    return $result
}

# mean and sample sigma (n - 1)
proc sigma::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($sum / ($count - 1))}]
}

# figures in mV by device
proc sigma::figures {mismatch_log nominal_log} {
    variable devices
    variable samples
    set mismatch [read_log $mismatch_log $samples]
    set nominal [read_log $nominal_log 1]
    set figures {}
    foreach device $devices {
        lassign [statistics [dict get $mismatch $device]] mean sigma
        dict set figures $device [dict create samples $samples \
            nominal_mv [expr {1e3 * [lindex [dict get $nominal $device] 0]}] \
            mean_mv [expr {1e3 * $mean}] sigma_mv [expr {1e3 * $sigma}] three_sigma_mv [expr {3e3 * $sigma}]]
    }
    return $figures
}

proc sigma::table {figures} {
    set lines [list [format "%-9s %7s %10s %8s %8s %9s" device samples nominal_mv mean_mv sigma_mv 3sigma_mv]]
    dict for {device row} $figures {
        lappend lines [format "%-9s %7d %10.1f %8.1f %8.1f %9.1f" $device [dict get $row samples] \
            [dict get $row nominal_mv] [dict get $row mean_mv] [dict get $row sigma_mv] [dict get $row three_sigma_mv]]
    }
    join $lines \n
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/study/bitcell_sigma/post.tcl MISMATCH_LOG NOMINAL_LOG"
        exit 2
    }
    if {[catch {sigma::table [sigma::figures {*}$argv]} output]} {
        puts stderr "Error: $output"
        exit 1
    }
    puts $output
}
