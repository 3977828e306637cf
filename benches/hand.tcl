# Error of a hand figure of hydsa size against the simulated one, for a post script:
#   tclsh benches/hand.tcl NAME=SIM:HAND ... NAME=SIM/REFERENCE ...
# prints NAME = 100 abs(hand - sim) / sim, with SIM printed by the deck into run.log
# and HAND taken from the figures of build/sa_col4/sky130A/size.tcl at this corner.
# SIM/REFERENCE holds one printed figure against another of the same run.

namespace eval hand {
    variable size_file build/sa_col4/sky130A/size.tcl
}

# figures printed as name = number by the deck
proc hand::read_log {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "$path: $name = $value is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# hand figures at a corner, from the figures dict of a size file
proc hand::read_size {path corner} {
    set values [hydsa::latch::size_file_values $path]
    if {![dict exists $values figures]} {
        error "$path sets no figures"
    }
    set result [dict create]
    dict for {key value} [dict get $values figures] {
        if {[catch {dict exists $value $corner} present] || !$present} {
            continue
        }
        dict set result $key [dict get $value $corner]
    }
    return $result
}

# sign-off's variables a post step needs
proc hand::require_env {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

# a figure the deck printed, and one of the size file at this corner
proc hand::simulated {figures name} {
    if {![dict exists $figures $name]} {
        error "the deck printed no $name"
    }
    dict get $figures $name
}

proc hand::hand {figures name} {
    variable size_file
    if {![dict exists $figures $name]} {
        error "$size_file has no $name at $::env(SIGNOFF_CORNER)"
    }
    dict get $figures $name
}

proc hand::error_pct {hand sim} {
    if {![string is double -strict $hand] || ![string is double -strict $sim] || !($sim > 0)} {
        error "no error of hand $hand against simulated $sim"
    }
    expr {100.0 * abs($hand - $sim) / $sim}
}

proc hand::main {words} {
    variable size_file
    require_env {SIGNOFF_DIR SIGNOFF_CORNER}
    if {[llength $words] == 0} {
        error "no comparison given"
    }
    set simulated [read_log [file join $::env(SIGNOFF_DIR) run.log]]
    set hands [read_size $size_file $::env(SIGNOFF_CORNER)]
    foreach word $words {
        if {[regexp {^(\w+)=(\w+):(\w+)$} $word -> name sim hand]} {
            puts [format "%s = %.2f" $name [error_pct [hand $hands $hand] [simulated $simulated $sim]]]
        } elseif {[regexp {^(\w+)=(\w+)/(\w+)$} $word -> name sim reference]} {
            puts [format "%s = %.2f" $name [error_pct [simulated $simulated $sim] [simulated $simulated $reference]]]
        } else {
            error "$word is not NAME=SIM:HAND or NAME=SIM/REFERENCE"
        }
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    source [file join [file dirname [file normalize [info script]]] .. lib latch.tcl]
    if {[catch {hand::main $argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
