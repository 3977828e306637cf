# Hand discharge of the 5 pF bus against the bench: t = C (VDD / 2) / I_read,
# with the read current that hydsa size solved at this corner.

source [file join [file dirname [file normalize [info script]]] hand.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib latch.tcl]

proc hand::bus_ratio {i_read_ua vdd t_sim_ns} {
    if {!($i_read_ua > 0) || !($t_sim_ns > 0)} {
        error "no ratio for I_read $i_read_ua uA and $t_sim_ns ns"
    }
    set t_hand_ns [expr {5000.0 * ($vdd / 2.0) / $i_read_ua}]
    expr {$t_hand_ns / $t_sim_ns}
}

proc hand::bus_main {} {
    hand::require_env {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    set simulated [hand::read_log [file join $::env(SIGNOFF_DIR) run.log]]
    set hands [hand::read_size $hand::size_file $::env(SIGNOFF_CORNER)]
    puts [format "hand_ratio = %.3f" [hand::bus_ratio [hand::hand $hands i_read_ua] $::env(SIGNOFF_VDD) \
        [hand::simulated $simulated t_half_ns]]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch hand::bus_main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
