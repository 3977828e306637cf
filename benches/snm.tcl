# Noise margins and write trip of hydsa_bitcell from the curves that benches/snm.sp writes

namespace eval snm {
    variable min_points 4
    # Gaps below a microvolt count as zero, so that rounding in the printed curves can't
    # split a lobe or make one up next to a stable point.
    variable noise_volts 1e-6
    variable span_volts 1e-6
}

# curve files
proc snm::read_curve {path} {
    variable min_points
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set points {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$line_number: two columns expected in '$line'"
        }
        foreach field $fields {
            if {![regexp $number $field] || !(abs(double($field)) < 1e30)} {
                error "$path:$line_number: '$field' is not a number"
            }
        }
        lappend points [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
    }

    if {[llength $points] == 0} {
        error "$path: no points"
    }
    if {[llength $points] < $min_points} {
        error "$path: [llength $points] points, at least $min_points needed"
    }
    return $points
}

# sweep end points
proc snm::check_span {points from to what} {
    variable span_volts
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {abs($first - $from) > $span_volts || abs($last - $to) > $span_volts} {
        error "$what: the sweep runs from $first V to $last V, not from $from V to $to V"
    }
}

# rotated frame, u = x - y rising and w = x + y
proc snm::rotate {points mirrored what} {
    set rotated {}
    foreach point $points {
        lassign $point in out
        if {$mirrored} {
            lappend rotated [list [expr {$out - $in}] [expr {$out + $in}]]
        } else {
            lappend rotated [list [expr {$in - $out}] [expr {$in + $out}]]
        }
    }
    if {[lindex $rotated 0 0] > [lindex $rotated end 0]} {
        set rotated [lreverse $rotated]
    }
    set previous -Inf
    foreach point $rotated {
        if {!([lindex $point 0] > $previous)} {
            error "$what is not a falling transfer curve"
        }
        set previous [lindex $point 0]
    }
    return $rotated
}

proc snm::interpolate {curve u} {
    set low 0
    set high [expr {[llength $curve] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 w0
    lassign [lindex $curve $high] u1 w1
    return [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
}

# Side of the largest square in each lobe, in volts. right is the inverter driven from q
# (points q, qb) and left the one driven from qb (points qb, q), with q on the x axis.
# The far corners of a square share u, and its side is half their gap in w. We take the
# gap at the breakpoints of both curves, where it is exact for piecewise linear curves.
proc snm::butterfly {right left} {
    variable noise_volts
    set upper [rotate $right 0 "the curve driven from q"]
    set lower [rotate $left 1 "the curve driven from qb"]

    set start [expr {max([lindex $upper 0 0], [lindex $lower 0 0])}]
    set stop [expr {min([lindex $upper end 0], [lindex $lower end 0])}]
    if {!($start < $stop)} {
        error "the two curves share no range of x - y"
    }
    set breakpoints [list $start $stop]
    foreach point [concat $upper $lower] {
        set u [lindex $point 0]
        if {$u > $start && $u < $stop} {
            lappend breakpoints $u
        }
    }

    # runs of one sign of the gap
    set runs {}
    foreach u [lsort -real -unique $breakpoints] {
        set gap [expr {[interpolate $upper $u] - [interpolate $lower $u]}]
        if {abs($gap) < $noise_volts} {
            continue
        }
        set sign [expr {$gap > 0 ? 1 : -1}]
        if {[llength $runs] && [lindex $runs end 0] == $sign} {
            lset runs end 1 [expr {max([lindex $runs end 1], abs($gap))}]
        } else {
            lappend runs [list $sign [expr {abs($gap)}]]
        }
    }

    # The q = 0 lobe has the curve from q above, the q = 1 lobe has it below, and the
    # metastable point lies between them. A sign change the other way is a stable point.
    set lobes {}
    for {set index 0} {$index < [llength $runs] - 1} {incr index} {
        if {[lindex $runs $index 0] == 1 && [lindex $runs $index+1 0] == -1} {
            lappend lobes [list [lindex $runs $index 1] [lindex $runs $index+1 1]]
        }
    }
    if {[llength $lobes] == 0} {
        error "the curves do not form two lobes, so the cell holds only one state"
    }
    if {[llength $lobes] > 1} {
        error "the curves cross more than three times"
    }
    lassign [lindex $lobes 0] q0 q1
    set q0 [expr {$q0 / 2.0}]
    set q1 [expr {$q1 / 2.0}]
    return [dict create q0 $q0 q1 $q1 snm [expr {min($q0, $q1)}]]
}

# bl where q falls through vdd/2, from points (bl, q) in sweep order
proc snm::write_trip {points vdd} {
    variable min_points
    if {[llength $points] < $min_points} {
        error "write sweep: [llength $points] points, at least $min_points needed"
    }
    set half [expr {$vdd / 2.0}]
    lassign [lindex $points 0] bl q
    if {!($q > $half)} {
        error "write sweep: q = $q V at bl = $bl V, so the cell did not start at q = 1"
    }

    set previous [lindex $points 0]
    foreach point [lrange $points 1 end] {
        lassign $previous bl0 q0
        lassign $point bl1 q1
        if {!($bl1 < $bl0)} {
            error "write sweep: bl does not fall at bl = $bl1 V"
        }
        if {$q1 < $half} {
            return [expr {$bl0 + ($bl1 - $bl0) * ($half - $q0) / ($q1 - $q0)}]
        }
        set previous $point
    }
    error "write sweep: q stays above $half V down to bl = [lindex $points end 0] V, so the cell never flips"
}

proc snm::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    set curves {}
    foreach name {hold_q hold_qb read_q read_qb} {
        set path [file join $folder $name.txt]
        set points [read_curve $path]
        check_span $points 0 $vdd $path
        dict set curves $name $points
    }
    set hold [butterfly [dict get $curves hold_q] [dict get $curves hold_qb]]
    set read [butterfly [dict get $curves read_q] [dict get $curves read_qb]]

    set path [file join $folder write.txt]
    set points [read_curve $path]
    check_span $points $vdd 0 $path
    set trip [write_trip $points $vdd]

    foreach {label margins} [list hold $hold read $read] {
        puts [format "%s_lobe_q0_mv = %.2f" $label [expr {1e3 * [dict get $margins q0]}]]
        puts [format "%s_lobe_q1_mv = %.2f" $label [expr {1e3 * [dict get $margins q1]}]]
        puts [format "%s_snm_mv = %.2f" $label [expr {1e3 * [dict get $margins snm]}]]
    }
    puts [format "write_trip_mv = %.2f" [expr {1e3 * $trip}]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch snm::main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
