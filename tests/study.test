# The weak cell of the iso_closed study

package require tcltest 2
namespace import -force ::tcltest::*

set study_repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $study_repo benches study iso_closed decks.tcl]
set study_cell [study::contents [file join $study_repo tests cases study bitcell.spice]]

# Every device of the cell is made weaker: the nfet gates sit below their
# nets and the pfet gates above, by the offset of their kind.
test study-1.1 {each gate of the weak cell is offset against its device, by the offset of its kind} -body {
    set study_weak [study::weak_cell $study_cell]
    list [regexp -all -inline -line {^v\S+ .*$} $study_weak] \
        [regexp -all -inline -line {^X\d+ \S+ \S+} $study_weak] \
        [regexp -all -inline -line {^\.(?:subckt|ends) \S+} $study_weak]
} -result {{{vX0 g_X0 qb 0.056} {vX1 wl__label5xt1 g_X1 0.148} {vX2 q g_X2 0.095} {vX3 qb g_X3 0.095} {vX4 g_X4 q 0.056} {vX5 wl__label5xt0 g_X5 0.148}} {{X0 q g_X0} {X1 bl g_X1} {X2 vss g_X2} {X3 q g_X3} {X4 vdd g_X4} {X5 qb g_X5}} {{.subckt hydsa_bitcell_weak} {.ends hydsa_bitcell_weak}}}

test study-1.2 {the cell's wiring is kept, and the sizes and junctions of each device} -body {
    set study_weak [study::weak_cell $study_cell]
    list [regexp -all -line {^Rw\d+ wl wl__label5xt\d 10$} $study_weak] \
        [regexp -all -line {sky130_fd_pr__[np]fet_01v8 ad=\S+ pd=\S+ as=\S+ ps=\S+ w=0\.\d+ l=0\.15$} $study_weak]
} -result {2 6}

test study-1.3 {cells without hydsa_bitcell are refused} -body {
    study::weak_cell ".subckt other a b\n.ends other\n"
} -returnCodes error -result {no hydsa_bitcell in the cells}

cleanupTests
