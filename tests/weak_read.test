# The read bench with a weak read cell, for the study of doc/slice.md

package require tcltest 2
namespace import ::tcltest::*

set read_cases [file join [file dirname [file normalize [info script]]] cases weak_read]
source [file join $read_cases .. .. .. benches study weak_read decks.tcl]

test weak-read-1 {the pass gate and pull-down of the side that holds 0, for each data value} -body {
    list [study::skews 0 {pass 170 pulldown 110 pullup 70}] [study::skews 1 {pass 170 pulldown 110 pullup 70}]
} -result {{pass_q -0.17 pulldown_q -0.11} {pass_qb -0.17 pulldown_qb -0.11}}

test weak-read-2 {the read cell of each copy swapped, the others and the cell below kept} -body {
    lrange [split [study::deck [weak::contents [file join $read_cases run.sp]]] \n] 1 6
} -result {{.include cells.spice} {.include weak_cells.spice} {xc0_0_0 bl0_0 blb0_0 wl0 vdd_0 0 hydsa_bitcell_weak0} {xc1_0_0 bl0_0 blb0_0 0 vdd_0 0 hydsa_bitcell} {xc0_1_0 bl1_0 blb1_0 wl0 vdd_0 0 hydsa_bitcell} {xc0_0_1 bl0_1 blb0_1 wl0 vdd_1 0 hydsa_bitcell_weak1}}

test weak-read-3 {a deck without the read cell of copy 1} -body {
    study::deck ".include cells.spice\nxc0_0_0 bl0_0 blb0_0 wl0 vdd_0 0 hydsa_bitcell\n.end\n"
} -returnCodes error -result {the deck has no read cell xc0_0_1}

test weak-read-4 {a deck without the cells} -body {
    study::deck "xc0_0_0 bl0_0 blb0_0 wl0 vdd_0 0 hydsa_bitcell\n"
} -returnCodes error -result {the deck does not include cells.spice}

test weak-read-5 {the folder, with the weak cells on the extracted bitcell's gates} -setup {
    set read_out [file join [temporaryDirectory] weak_read_out]
    file delete -force $read_out
} -body {
    study::main $read_cases $read_out
    set text [weak::contents [file join $read_out weak_cells.spice]]
    list [lsort [glob -tails -directory $read_out *]] [regexp -all -line {^vskew_pass_q skew_pass_q wl__t1 dc -0\.\d+$} $text] \
        [regexp -all -line {^X1 bl__t0 skew_pass_q q__t0 } $text]
} -cleanup {
    file delete -force $read_out
} -result {{cells.spice run.sp weak_cells.spice} 1 1}

test weak-read-6 {a run folder without cells} -body {
    study::main [file join $read_cases missing] [file join [temporaryDirectory] weak_read_none]
} -returnCodes error -match glob -result {*cells.spice: no such file}

cleanupTests
