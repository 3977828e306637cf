# Tests of the hand equations in lib/equations.tcl

package require tcltest 2
namespace import ::tcltest::*

set equations_lib [file join [file dirname [file normalize [info script]]] .. lib]
source [file join $equations_lib equations.tcl]

# sigma_n = 9.9 / 0.9 = 11 mV and sigma_p = 8.8 / 0.8 = 11 mV, so
# 3 sqrt(11^2 + (0.75 * 11)^2) = 3 * 13.75 = 41.25 mV
test equations-latch-offset {unequal pairs and a gm ratio of 0.75} -body {
    format %.6f [hydsa::eq::latch_offset_3sigma_mv \
        {fingers 3 w 0.9 l 0.3} {fingers 4 w 0.8 l 0.2} 0.75]
} -result 41.250000

test equations-pair-sigma {one finger of 1.0/0.15} -body {
    format %.4f [hydsa::eq::pair_sigma_mv nfet {fingers 1 w 1.0 l 0.15}]
} -result 25.5617

test equations-no-pfet-term {a gm ratio of 0 leaves the nfet pair} -body {
    format %.6f [hydsa::eq::latch_offset_3sigma_mv \
        {fingers 3 w 0.9 l 0.3} {fingers 4 w 0.8 l 0.2} 0]
} -result 33.000000

test equations-missing-key {a size without fingers} -body {
    hydsa::eq::gate_area {w 1.0 l 0.15}
} -returnCodes error -match glob -result {*has no fingers}

test equations-unknown-type {a device type without a coefficient} -body {
    hydsa::eq::pair_sigma_mv pfet_g5v0 {fingers 1 w 1.0 l 0.5}
} -returnCodes error -match glob -result {no Pelgrom coefficient*}

set equations_failed $::tcltest::numTests(Failed)
cleanupTests
if {$equations_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
