# Post step of the slice benches: tclsh benches/slice.tcl BENCH
# Each deck prints its figures for both data values, and some write waveforms
# with wrdata. This step checks that every read and write came out right,
# prints the worse data value under the row's name, and holds the hand figure
# of hydsa size against it where there is one.

source [file join [file dirname [file normalize [info script]]] hand.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib latch.tcl]

namespace eval slice {
    # outputs count as low under 10 % and high over 90 % of the supply
    variable low 0.1
    variable high 0.9

    # the kick is watched for 500 ps after sae, the residual read 1 ns into the restore
    variable window 500e-12
    variable restore 1e-9

    # the second read of latch_recovery is checked t_sae and row 2's 300 ps
    # after its wordline
    variable second_check 300e-12
}

# wrdata output of count vectors: a list of times, then one list per vector
proc slice::read_waves {path count} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "$path:$number: [llength $fields] fields, [expr {2 * $count}] expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: $field is not a number"
            }
        }
        set time [lindex $fields 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times $time
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index [list {*}[lindex $columns $index] [lindex $fields [expr {2 * $index + 1}]]]
        }
    }
    if {[llength $times] < 2} {
        error "$path: no waveform"
    }
    list $times {*}$columns
}

# value at time t by linear interpolation
proc slice::value_at {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "no value at [format %.1f [expr {$t * 1e12}]] ps, the waveform runs from\
            [format %.1f [expr {[lindex $times 0] * 1e12}]] to [format %.1f [expr {[lindex $times end] * 1e12}]] ps"
    }
    set index 0
    while {[lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# largest abs(a - b) from start to stop, with b a waveform or a constant
proc slice::largest_difference {times a b start stop} {
    if {$stop > [lindex $times end]} {
        error "the waveform ends before [format %.1f [expr {$stop * 1e12}]] ps"
    }
    if {[llength $b] == 1} {
        set b [lrepeat [llength $times] $b]
    }
    set largest [expr {abs([value_at $times $a $start] - [value_at $times $b $start])}]
    foreach time $times value_a $a value_b $b {
        if {$time > $start && $time <= $stop} {
            set largest [expr {max($largest, abs($value_a - $value_b))}]
        }
    }
    return $largest
}

# the largest rise of a waveform after its lowest point between start and stop
proc slice::rise_after_low {times values start stop} {
    if {$stop > [lindex $times end]} {
        error "the waveform ends before [format %.1f [expr {$stop * 1e12}]] ps"
    }
    set low [value_at $times $values $start]
    set rise 0.0
    foreach time $times value $values {
        if {$time > $start && $time <= $stop} {
            if {$value < $low} {
                set low $value
            }
            set rise [expr {max($rise, $value - $low)}]
        }
    }
    return $rise
}

proc slice::worse {values} {
    tcl::mathfunc::max {*}$values
}

proc slice::figure {figures name} {
    hand::simulated $figures $name
}

proc slice::vdd {} {
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "SIGNOFF_VDD = $vdd is not a supply"
    }
    return $vdd
}

# An output that should stay low must stay under 10 % of the supply.
proc slice::check_low {figures name what} {
    variable low
    set value [figure $figures $name]
    if {$value > $low * [vdd]} {
        error "$what: the other output reached [format %.3f $value] V"
    }
}

proc slice::size_values {} {
    hydsa::latch::size_file_values $hand::size_file
}

proc slice::hand_figure {name} {
    set hands [hand::read_size $hand::size_file $::env(SIGNOFF_CORNER)]
    hand::hand $hands $name
}

proc slice::print {name value {format %.2f}} {
    puts [format "%s = $format" $name $value]
}

# Row 2: sae to the rising output, with sae at the 100 mV split
proc slice::bench_sense {figures} {
    foreach value {0 1} {
        check_low $figures wrong${value}_v "read of a $value"
    }
    print sae_to_out_ps [worse [list [figure $figures sense0_ps] [figure $figures sense1_ps]]]
}

# Row 3 and the read energy. A read counts only when the split between the
# latch nodes at the sae edge reached the split that t_sae was sized for.
proc slice::bench_read {figures} {
    set values [size_values]
    if {![dict exists $values figures split_mv]} {
        error "$hand::size_file has no split_mv"
    }
    set least [dict get $values figures split_mv]
    set reaches {}
    foreach value {0 1} {
        check_low $figures wrong${value}_v "read of a $value"
        set split [figure $figures split${value}_mv]
        if {$split < $least} {
            error "read of a $value: the split at sae was [format %.1f $split] mV, under the $least mV of t_sae"
        }
        set reach [figure $figures reach${value}_ps]
        if {!($reach > 0)} {
            error "read of a $value: the split reached 100 mV [format %.1f $reach] ps after the wordline"
        }
        lappend reaches $reach
    }
    set access [worse [list [figure $figures access0_ps] [figure $figures access1_ps]]]
    set energy [worse [list [figure $figures energy0_fj] [figure $figures energy1_fj]]]
    print wl_to_data_ps $access

    # the split at sae, and the sae edge that the deck measured against the
    # slower read's 100 mV split, with the half-selected columns holding the
    # opposite data
    set least_split [tcl::mathfunc::min [figure $figures split0_mv] [figure $figures split1_mv]]
    print sae_split_mv $least_split
    print sae_margin_pct [expr {100.0 * ([figure $figures sae_ps] / [worse $reaches] - 1.0)}]
    print opposed_error_pct [hand::error_pct [hand_figure t_opposed_ps] [worse $reaches]]
    print sae_split_error_pct [hand::error_pct [hand_figure sae_split_mv] $least_split]
    print energy_fj $energy
    print access_error_pct [hand::error_pct [hand_figure access_ps] $access]
    print energy_error_pct [hand::error_pct [expr {1000.0 * [hand_figure energy_pj]}] $energy]
}

# Row 4: per data value, the larger of the excursion of the bitline that
# stays up and the difference on the falling bitline between the firing copy
# and the copy whose footer stays off
proc slice::bench_kickback {figures} {
    variable window
    set start [expr {1e-12 * ([figure $figures wl_ps] + [figure $figures sae_ps])}]
    set stop [expr {$start + $window}]
    set kicks {}
    set jumps {}
    foreach value {0 1} {
        lassign [read_waves [file join $::env(SIGNOFF_DIR) kick$value.txt] 3] times steady firing held
        set excursion [largest_difference $times $steady [value_at $times $steady $start] $start $stop]
        set difference [largest_difference $times $firing $held $start $stop]
        print excursion${value}_mv [expr {1000 * $excursion}]
        print difference${value}_mv [expr {1000 * $difference}]
        lappend kicks [expr {1000 * max($excursion, $difference)}]
        set jump [expr {1000 * [rise_after_low $times $steady $start $stop]}]
        print jump${value}_mv $jump
        lappend jumps $jump
    }
    set kick [worse $kicks]
    print kickback_mv $kick

    # The steady line drifts down with its neighbours before the isolation
    # pfets open, and the row takes that drift in. The hand kick is held
    # against the rise that the opening makes from the lowest point instead.
    set jump [worse $jumps]
    print jump_mv $jump
    print kickback_error_pct [hand::error_pct [hand_figure kickback_mv] $jump]
}

# Row 5: abs(bl - blb) 1 ns after pre_n falls, on the written and the
# half-selected column, after a write that flipped its cell
proc slice::bench_equalise {figures} {
    variable low
    variable high
    variable restore
    set vdd [vdd]
    if {[figure $figures stored0_v] > $low * $vdd} {
        error "the write of a 0 left q at [format %.3f [figure $figures stored0_v]] V"
    }
    if {[figure $figures stored1_v] < $high * $vdd} {
        error "the write of a 1 left q at [format %.3f [figure $figures stored1_v]] V"
    }
    set at [expr {1e-12 * [figure $figures restore_ps] + $restore}]
    lassign [read_waves [file join $::env(SIGNOFF_DIR) equalise.txt] 4] times written0 half0 written1 half1
    set residuals {}
    foreach name {written0 half0 written1 half1} {
        set residual [expr {1000 * abs([value_at $times [set $name] $at])}]
        print ${name}_mv $residual %.4g
        lappend residuals $residual
    }
    set residual [worse $residuals]
    print residual_mv $residual %.4g
    print residual_error_pct [hand::error_pct [hand_figure residual_mv] $residual]

    # the slowest of the four restores, timed where the difference is far
    # above the simulator's tolerance
    print_decay $figures $times [dict create written0 $written0 half0 $half0 written1 $written1 half1 $half1] residual_tau_ps
}

# the slowest time constant of named differences after the restore, and its
# error against the hand figure
proc slice::print_decay {figures times waves hand_name} {
    set taus [lmap {name values} $waves {
        decay_ps $times $values [expr {1e-12 * [figure $figures restore_ps]}] $name
    }]
    set tau [worse $taus]
    print tau_ps $tau
    print tau_error_pct [hand::error_pct [hand_figure $hand_name] $tau]
}

# Time constant of a difference that decays towards 0 after start: the time
# from 100 to 30 mV over ln(10 / 3). Both crossings are interpolated between
# samples, and a difference already under 100 mV at start is refused.
proc slice::decay_ps {times values start name} {
    set crossings {}
    set from $start
    foreach level {0.1 0.03} {
        set previous [list $from [expr {abs([value_at $times $values $from])}]]
        if {[lindex $previous 1] < $level} {
            error "$name: the difference is under [format %.0f [expr {1000 * $level}]] mV at the restore already"
        }
        set found {}
        foreach time $times value $values {
            if {$time <= $from} {
                continue
            }
            set size [expr {abs($value)}]
            if {$size < $level} {
                lassign $previous t0 v0
                set found [expr {$t0 + ($v0 - $level) * ($time - $t0) / ($v0 - $size)}]
                break
            }
            set previous [list $time $size]
        }
        if {$found eq ""} {
            error "$name: the difference never falls under [format %.0f [expr {1000 * $level}]] mV after the restore"
        }
        lappend crossings $found
        set from $found
    }
    lassign $crossings high low
    expr {1e12 * ($low - $high) / log(10.0 / 3.0)}
}

# write: the flip inside the wordline, and the value held after it
proc slice::bench_write {figures} {
    variable low
    variable high
    set vdd [vdd]
    if {[figure $figures held0_v] > $low * $vdd} {
        error "the written 0 did not hold, q ends at [format %.3f [figure $figures held0_v]] V"
    }
    if {[figure $figures held1_v] < $high * $vdd} {
        error "the written 1 did not hold, q ends at [format %.3f [figure $figures held1_v]] V"
    }
    print write_ps [worse [list [figure $figures write0_ps] [figure $figures write1_ps]]]
}

# latch_recovery: abs(sa - sab) 1 ns into the restore, counted only when the
# read of the opposite value after it comes out right
proc slice::bench_latch_recovery {figures} {
    variable low
    variable high
    variable restore
    variable second_check
    set vdd [vdd]
    set at [expr {1e-12 * [figure $figures restore_ps] + $restore}]
    set values [size_values]
    if {![dict exists $values figures t_sae_ps]} {
        error "$hand::size_file has no t_sae_ps"
    }
    set check [expr {1e-12 * ([figure $figures second_ps] + [dict get $values figures t_sae_ps]) + $second_check}]
    lassign [read_waves [file join $::env(SIGNOFF_DIR) recovery.txt] 6] times latch0 latch1 dout0 dout_n0 dout1 dout_n1

    # the second read reads a 1 in copy 0 and a 0 in copy 1
    foreach {value rising falling} [list 0 $dout0 $dout_n0 1 $dout_n1 $dout1] {
        set up [value_at $times $rising $check]
        set down [value_at $times $falling $check]
        if {$up < $high * $vdd || $down > $low * $vdd} {
            error "the read of a [expr {!$value}] after a $value came out wrong, outputs at\
                [format %.3f $up] and [format %.3f $down] V"
        }
    }
    set residuals {}
    foreach value {0 1} {
        set residual [expr {1000 * abs([value_at $times [set latch$value] $at])}]
        print recovery${value}_mv $residual %.4g
        lappend residuals $residual
    }
    print recovery_mv [worse $residuals] %.4g
    print_decay $figures $times [dict create "latch of a 0" $latch0 "latch of a 1" $latch1] latch_tau_ps
}

proc slice::main {words} {
    if {[llength $words] != 1 || [lindex $words 0] ni {sense read kickback equalise write latch_recovery}} {
        error "usage: tclsh benches/slice.tcl sense|read|kickback|equalise|write|latch_recovery"
    }
    hand::require_env {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    set figures [hand::read_log [file join $::env(SIGNOFF_DIR) run.log]]
    bench_[lindex $words 0] $figures
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {slice::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
