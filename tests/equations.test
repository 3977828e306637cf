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

# 100 uA from a 50 ps edge with vt at VDD/2 and alpha = 1: the current ramps
# over the upper 25 ps and moves 1.25 fC on the edge. 2.25 fC is 10 ps past
# the edge's end, so 35 ps after its 50 % point.
test equations-edge-past {charge reached after the edge} -body {
    format %.4f [hydsa::eq::edge_discharge_ps 2.25 100.0 50.0 0.9 1.8 1.0]
} -result 35.0000

# 0.3125 fC is a quarter of the edge's charge, reached at half the ramp
# (x^2 = 1/4), 12.5 ps after the 50 % point
test equations-edge-within {charge reached on the edge} -body {
    format %.4f [hydsa::eq::edge_discharge_ps 0.3125 100.0 50.0 0.9 1.8 1.0]
} -result 12.5000

test equations-edge-joins {both branches meet at the edge's end} -body {
    format %.4f [hydsa::eq::edge_discharge_ps 1.25 100.0 50.0 0.9 1.8 1.0]
} -result 25.0000

test equations-edge-no-current {no current refused} -body {
    hydsa::eq::edge_discharge_ps 1.0 0.0 50.0 0.9 1.8 1.0
} -returnCodes error -match glob -result {no discharge*}

test equations-edge-vt-above {a threshold at VDD refused} -body {
    hydsa::eq::edge_discharge_ps 1.0 100.0 50.0 1.8 1.8 1.0
} -returnCodes error -match glob -result {no discharge*}

# W L = 0.063 um2 at 8 fF/um2 and 1 V of overdrive holds 0.504 fC, half of it
# 0.252 fC, and 0.1 fF/um x 0.42 um x 1.8 V of overlap adds 0.0756 fC
test equations-release {half the channel and the overlap} -body {
    format %.4f [hydsa::eq::release_fc 8.0 0.1 0.42 0.15 1.0 1.8]
} -result 0.3276

set equations_failed $::tcltest::numTests(Failed)
cleanupTests
if {$equations_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
