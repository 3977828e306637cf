# The read bench with a read cell 3 sigma weak, for the study in doc/slice.md:
#   tclsh benches/study/weak_read/decks.tcl RUN_FOLDER FOLDER
# RUN_FOLDER is a folder that `signoff sim signoff/sa_col4_sky130.toml read`
# leaves under build/signoff/, with its run.sp and cells.spice. In FOLDER the
# cell read in each copy becomes a copy of the extracted hydsa_bitcell whose
# pass gate and pull-down on the side that holds 0 are weak by their 3-sigma
# gate offsets, and the three half-selected columns keep the opposite data.

source [file join [file dirname [file normalize [info script]]] .. .. write_weak.tcl]

namespace eval study {}

# gate offsets in V that slow the read of value: the side that holds 0
# discharges its bitline through its pass gate and pull-down
proc study::skews {value sigmas} {
    set low [expr {$value ? "qb" : "q"}]
    dict create pass_$low [expr {-1e-3 * [dict get $sigmas pass]}] \
        pulldown_$low [expr {-1e-3 * [dict get $sigmas pulldown]}]
}

# the deck with the read cell of each copy swapped for its weak copy
proc study::deck {text} {
    set lines [split $text \n]
    set include [lsearch -exact $lines ".include cells.spice"]
    if {$include < 0} {
        error "the deck does not include cells.spice"
    }
    foreach value {0 1} {
        set index [lsearch -regexp $lines "^xc0_0_$value .* hydsa_bitcell\$"]
        if {$index < 0} {
            error "the deck has no read cell xc0_0_$value"
        }
        lset lines $index [regsub {hydsa_bitcell$} [lindex $lines $index] hydsa_bitcell_weak$value]
    }
    join [linsert $lines [expr {$include + 1}] ".include weak_cells.spice"] \n
}

proc study::main {run folder} {
    set sigmas [weak::sigmas]
    set cells [file join $run cells.spice]
    set body [weak::subckt $cells hydsa_bitcell]
    set cell [weak::cell [weak::devices $body] wl bl blb]
    set text ""
    foreach value {0 1} {
        append text [join [weak::skewed $body hydsa_bitcell_weak$value $cell [skews $value $sigmas]] \n] \n\n
    }
    set deck [deck [weak::contents [file join $run run.sp]]]

    file mkdir $folder
    file copy -force $cells [file join $folder cells.spice]
    foreach {name content} [list weak_cells.spice $text run.sp $deck] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $content
        close $channel
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/study/weak_read/decks.tcl RUN_FOLDER FOLDER"
        exit 2
    }
    if {[catch {study::main {*}$argv} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
