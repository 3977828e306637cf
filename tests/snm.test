# Tests of the noise margin and write trip procs in benches/snm.tcl

package require tcltest 2
namespace import ::tcltest::*

set snm_tests [file dirname [file normalize [info script]]]
source [file join $snm_tests .. benches snm.tcl]

proc snm_case {name} {
    snm::read_curve [file join $::snm_tests cases $name]
}

proc snm_margins {right left} {
    set result [snm::butterfly [snm_case $right] [snm_case $left]]
    lmap key {q0 q1 snm} {format %.6f [dict get $result $key]}
}

proc snm_within {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# ideal inverters
test snm-step-exact {step inverters at vdd/2 give vdd/2} -body {
    snm_margins snm_step_0v9.txt snm_step_0v9.txt
} -result {0.900000 0.900000 0.900000}

test snm-step-sampled {a step sampled every 5 mV stays within 1 % of vdd/2} -body {
    set result [snm::butterfly [snm_case snm_step_sampled.txt] [snm_case snm_step_sampled.txt]]
    snm_within [dict get $result snm] 0.9 0.01
} -result 1

# unequal lobes
test snm-step-unequal {steps at 0.7 V and 0.9 V give lobes of 0.7 V and 0.9 V} -body {
    snm_margins snm_step_0v7.txt snm_step_0v9.txt
} -result {0.700000 0.900000 0.700000}

test snm-step-unequal-swapped {the other order swaps the lobes and keeps the smaller one} -body {
    snm_margins snm_step_0v9.txt snm_step_0v7.txt
} -result {0.900000 0.700000 0.700000}

# The q = 0 square of this pair runs from (0, 1.2) to (0.525, 1.725) on the slope of
# snm_pwl_a, and the q = 1 square from (1.05, 0.15) to (1.8, 0.9).
test snm-pwl {piecewise linear curves with slopes of -3 and -6} -body {
    snm_margins snm_pwl_a.txt snm_pwl_b.txt
} -result {0.525000 0.750000 0.525000}

test snm-pwl-swapped {the same curves in the other order} -body {
    snm_margins snm_pwl_b.txt snm_pwl_a.txt
} -result {0.750000 0.525000 0.525000}

test snm-one-lobe {a pair with one crossing has no second lobe} -body {
    snm_margins snm_step_0v9.txt snm_stuck_high.txt
} -returnCodes error -match glob -result {*do not form two lobes*}

test snm-rising-curve {a curve that rises is refused} -body {
    snm::butterfly {{0 0} {0.9 0.2} {1.8 1.8} {1.2 1.8}} [snm_case snm_step_0v9.txt]
} -returnCodes error -match glob -result {*not a falling transfer curve*}

# broken files
test snm-garbled {a field that is no number} -body {
    snm_case snm_garbled.txt
} -returnCodes error -match glob -result {*snm_garbled.txt:22: 'abc' is not a number}

test snm-cut-line {a file cut inside its last number} -body {
    snm_case snm_cut_line.txt
} -returnCodes error -match glob -result {*snm_cut_line.txt:32: '1.80000000e' is not a number}

test snm-cut-sweep {a sweep that stops at 0.6 V} -body {
    snm::check_span [snm_case snm_cut_sweep.txt] 0 1.8 snm_cut_sweep.txt
} -returnCodes error -match glob -result {*not from 0 V to 1.8 V}

test snm-empty {an empty file} -body {
    snm_case snm_empty.txt
} -returnCodes error -match glob -result {*no points}

test snm-missing {a file that is not there} -body {
    snm_case snm_no_such_file.txt
} -returnCodes error -match glob -result {*no such file}

test snm-few-points {two points are too few} -body {
    snm_case snm_two_points.txt
} -returnCodes error -match glob -result {*2 points, at least 4 needed}

test snm-one-column {a line of one column} -body {
    snm_case snm_one_column.txt
} -returnCodes error -match glob -result {*snm_one_column.txt:2: two columns expected*}

# write trip
test snm-write-flip {the crossing of vdd/2 is found within one 10 mV step} -body {
    snm_within [snm::write_trip [snm_case write_flip.txt] 1.8] 0.4321 [expr {0.01 / 0.4321}]
} -result 1

test snm-write-stuck {a cell that never flips} -body {
    snm::write_trip [snm_case write_stuck.txt] 1.8
} -returnCodes error -match glob -result {*never flips}

test snm-write-wrong-state {a sweep that starts at q = 0} -body {
    snm::write_trip {{1.8 0.1} {1.2 0.1} {0.6 0.05} {0 0.0}} 1.8
} -returnCodes error -match glob -result {*did not start at q = 1}

set snm_failed $::tcltest::numTests(Failed)
cleanupTests
if {$snm_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
