# Post step of read_core: the hand split time against the bench, and the split
# between the latch nodes at t_sae, which must reach the -split of hydsa size.

source [file join [file dirname [file normalize [info script]]] hand.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib latch.tcl]

# value of a two-column waveform at time t, by linear interpolation
proc hand::value_at {path t} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set previous {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "$path: '$line' is not a time and a value"
        }
        lassign $fields time value
        if {$previous ne "" && $time >= $t} {
            lassign $previous t0 v0
            if {$time == $t0} {
                return $value
            }
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    error "$path ends before [expr {$t * 1e12}] ps"
}

proc hand::read_core_main {} {
    variable size_file
    require_env {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    set simulated [read_log [file join $::env(SIGNOFF_DIR) run.log]]
    set hands [read_size $size_file $::env(SIGNOFF_CORNER)]
    puts [format "split_error_pct = %.2f" [error_pct [hand $hands t_split_ps] [simulated $simulated split_ps]]]

    # t_sae counts from the wordline's 50 % crossing, which the deck measures
    set values [hydsa::latch::size_file_values $size_file]
    if {![dict exists $values figures t_sae_ps]} {
        error "$size_file has no t_sae_ps"
    }
    set t_sae_ps [dict get $values figures t_sae_ps]
    set t [expr {1e-12 * ([simulated $simulated wl_ps] + $t_sae_ps)}]
    set splits {}
    foreach value {0 1} {
        set split [value_at [file join $::env(SIGNOFF_DIR) latch_split$value.txt] $t]
        lappend splits [expr {1e3 * $split}]
        puts [format "sae_split%d_mv = %.2f" $value [expr {1e3 * $split}]]
    }
    puts [format "sae_split_mv = %.2f" [tcl::mathfunc::min {*}$splits]]
    puts [format "sae_split_error_pct = %.2f" [error_pct [hand $hands sae_split_core_mv] [tcl::mathfunc::min {*}$splits]]]

    # Time margin of t_sae over the slower read's split time
    puts [format "sae_margin_pct = %.2f" [expr {100.0 * ($t_sae_ps / [simulated $simulated split_ps] - 1.0)}]]

    # restore energy by hand, VDD (sum(C dV) + Q_pre), with the drops of the
    # same run on the falling bitline, data line and latch node of each read,
    # and the charge of the pfets that pre_n turns on
    set c_bl [hand $hands c_bl_ff]
    set c_dl [hand $hands c_dl_ff]
    set c_sa [expr {[hand $hands c_read_ff] - $c_bl - $c_dl}]
    set pre_gate [hand $hands pre_gate_fc]
    set errors {}
    foreach value {0 1} {
        set hand_fj [expr {$::env(SIGNOFF_VDD) * ($c_bl * [simulated $simulated bl_drop${value}_v]
            + $c_dl * [simulated $simulated dl_drop${value}_v] + $c_sa * [simulated $simulated sa_drop${value}_v]
            + $pre_gate)}]
        lappend errors [error_pct $hand_fj [simulated $simulated restore${value}_fj]]
    }
    puts [format "energy_error_pct = %.2f" [tcl::mathfunc::max {*}$errors]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch hand::read_core_main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
