# Input offset of sa_latch from the bisection log that benches/offset_bisect.inc writes

namespace eval offset {
    variable log_name offset_steps.txt
    variable range_mv 150.0
    variable bracket_mv 0.2
    # ngspice echoes six significant digits, so a logged step can sit up to about 0.1 uV
    # off the midpoint of the rounded ends. A wrong step is off by half a bracket or more.
    variable slack_mv 1e-3
}

# log lines: dv in mV and the output that is high
proc offset::read_log {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] eq ""} {
        error "$path: empty log"
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {dv_mv high}} {
        error "$path:1: header 'dv_mv high' expected, not '[lindex $lines 0]'"
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set steps {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$line_number: two fields expected in '$line'"
        }
        lassign $fields dv high
        if {![regexp $number $dv] || !(abs(double($dv)) < 1e30)} {
            error "$path:$line_number: '$dv' is not a number"
        }
        if {$high ni {dout dout_n}} {
            error "$path:$line_number: '$high' is neither dout nor dout_n"
        }
        lappend steps [list [expr {double($dv)}] $high]
    }
    if {[llength $steps] == 0} {
        error "$path: no steps"
    }
    return $steps
}

# Replays the search and returns the final bracket. The first two steps are the ends of
# the range and every later one the midpoint of the bracket that the steps before it left.
proc offset::bisect {steps} {
    variable range_mv
    variable bracket_mv
    variable slack_mv
    if {[llength $steps] < 2} {
        error "one step only, so the log does not hold both ends of the range"
    }
    lassign [lindex $steps 0] low low_high
    lassign [lindex $steps 1] high high_high
    if {!($low <= -$range_mv && $high >= $range_mv)} {
        error "the range $low mV to $high mV does not cover -$range_mv mV to +$range_mv mV"
    }
    if {$low_high eq $high_high} {
        error "$low_high is high at both ends of the range, $low mV and $high mV, so the decision never flips"
    }
    if {$low_high ne "dout_n"} {
        error "dout is high at $low mV and dout_n at $high mV, so the outputs are swapped"
    }

    set index 2
    foreach step [lrange $steps 2 end] {
        incr index
        lassign $step dv output
        set middle [expr {($low + $high) / 2.0}]
        if {abs($dv - $middle) > $slack_mv} {
            error "step $index at $dv mV is not the midpoint [format %.6g $middle] mV of the bracket $low mV to $high mV"
        }
        if {$output eq $low_high} {
            set low $dv
        } else {
            set high $dv
        }
    }

    if {$high - $low > $bracket_mv + $slack_mv} {
        error "the search stopped at a bracket of [expr {$high - $low}] mV, wider than $bracket_mv mV"
    }
    return [list $low $high]
}

# signed offset: the split v(dl) - v(dlb) at which the decision flips
proc offset::offset_mv {steps} {
    lassign [bisect $steps] low high
    return [expr {($low + $high) / 2.0}]
}

proc offset::main {} {
    variable log_name
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) $log_name]
    puts [format "offset_mv = %.4f" [offset_mv [read_log $path]]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch offset::main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
