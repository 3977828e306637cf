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

# W L = 0.063 um2 at 8 fF/um2 and 1 V of overdrive holds 0.504 fC, half of it
# 0.252 fC, and 0.1 fF/um x 0.42 um x 1.8 V of overlap adds 0.0756 fC
test equations-release {half the channel and the overlap} -body {
    format %.4f [hydsa::eq::release_fc 8.0 0.1 0.42 0.15 1.0 1.8]
} -result 0.3276

set equations_failed $::tcltest::numTests(Failed)
if {$equations_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}

# 0.5 x 0.2 um at 10 fF/um2 and 1 V of overdrive holds 1.0 fC, and both
# overlaps of 0.1 fF/um x 0.5 um over 2 V add 0.2 fC
test equations-gate-charge {the whole channel and both overlaps} -body {
    format %.4f [hydsa::eq::gate_charge_fc 10 0.1 0.5 0.2 1.0 2.0]
} -result 1.2000

test equations-energy-charges {C dV and a charge that charges no node} -body {
    list [format %.4f [hydsa::eq::energy_pj 2.0 {{10 1.0}}]] [format %.4f [hydsa::eq::energy_pj 2.0 {{10 1.0}} {5.0}]]
} -result {0.0200 0.0300}

# Read transient of one column

set equations_n {vt_v 0.5 k_ua 50 alpha 1 klin_ua 50 w 0.3 l 0.15}

# k W/L = 100 uA/V and I_sat = 100 (Vgs - vt): the knee lies at 2 I_sat / (klin
# W/L Vov) = 2 V for a 1 V overdrive, and the parabola's slope at small Vds is
# klin W/L Vov = 100 uS
test equations-drain-1 {saturated past the knee, the parabola below it} -body {
    list [format %.4f [hydsa::eq::drain_ua 50 1 50 0.5 0.3 0.15 1.5 2.5]] \
        [format %.4f [hydsa::eq::drain_ua 50 1 50 0.5 0.3 0.15 1.5 1.0]] \
        [format %.4f [expr {[hydsa::eq::drain_ua 50 1 50 0.5 0.3 0.15 1.5 0.001] / 0.001}]]
} -result {100.0000 75.0000 99.9750}

test equations-drain-2 {off below vt and at no Vds} -body {
    list [hydsa::eq::drain_ua 50 1 50 0.5 0.3 0.15 0.49 1.0] [hydsa::eq::drain_ua 50 1 50 0.5 0.3 0.15 1.5 0.0]
} -result {0.0 0.0}

test equations-switch-1 {an nfet in both orders, its source the lower end} -body {
    list [format %.4f [hydsa::eq::switch_ua $equations_n nfet 1.5 2.5 0.0]] \
        [format %.4f [hydsa::eq::switch_ua $equations_n nfet 1.5 0.0 2.5]]
} -result {100.0000 -100.0000}

# A pfet with its gate at 0 and its upper end at 1.5 V has 1.5 V of gate drive
test equations-switch-2 {a pfet in both orders, its source the upper end} -body {
    list [format %.4f [hydsa::eq::switch_ua $equations_n pfet 0.0 1.5 -1.0]] \
        [format %.4f [hydsa::eq::switch_ua $equations_n pfet 0.0 -1.0 1.5]]
} -result {100.0000 -100.0000}

# body 0.2 with the source 0.5 V above the bulk raises vt by 0.1 V
test equations-switch-3 {the body effect of an nfet and of a pfet} -body {
    list [format %.4f [hydsa::eq::switch_ua [dict merge $equations_n {body 0.2}] nfet 2.0 3.0 0.5]] \
        [format %.4f [hydsa::eq::switch_ua [dict merge $equations_n {body 0.2 bulk 2.0}] pfet 0.0 1.5 -1.0]]
} -result {90.0000 90.0000}

test equations-switch-4 {a switch of no width} -body {
    hydsa::eq::switch_ua [dict replace $equations_n w 0] nfet 1.5 2.5 0.0
} -result 0.0

test equations-switch-5 {a device without klin} -body {
    hydsa::eq::switch_ua [dict remove $equations_n klin_ua] nfet 1.5 2.5 0.0
} -returnCodes error -match glob -result {*klin_ua*}

# At the storage node the pass gate and the pull-down carry one current
test equations-cell-1 {the storage node balances both devices} -body {
    set equations_q [hydsa::eq::cell_node_v $equations_n [dict replace $equations_n w 0.6] 1.8 1.8 1.8]
    set equations_down [hydsa::eq::switch_ua $equations_n nfet 1.8 1.8 $equations_q]
    set equations_up [hydsa::eq::switch_ua [dict replace $equations_n w 0.6] nfet 1.8 $equations_q 0.0]
    list [expr {$equations_q > 0.0 && $equations_q < 0.5}] [expr {abs($equations_down / $equations_up - 1.0) < 1e-6}] \
        [expr {abs([hydsa::eq::cell_ua $equations_n [dict replace $equations_n w 0.6] 1.8 1.8 1.8] - $equations_down) < 1e-9}]
} -result {1 1 1}

test equations-cell-2 {no current with the wordline or the bitline at 0 V} -body {
    list [hydsa::eq::cell_ua $equations_n $equations_n 0.0 1.8 1.8] [hydsa::eq::cell_ua $equations_n $equations_n 1.8 1.8 0.0]
} -result {0.0 0.0}

# two nodes of 10 fF coupled by 2 fF: charge into the first moves the second
# by 2 / 10 of it, and the sum of both node equations holds
test equations-solve-1 {two coupled nodes} -body {
    lmap equations_value [hydsa::eq::solve {{10 -2} {-2 10}} {1 0}] {format %.6f $equations_value}
} -result {0.104167 0.020833}

test equations-solve-2 {a singular matrix} -body {
    hydsa::eq::solve {{1 1} {1 1}} {1 0}
} -returnCodes error -result {singular capacitance matrix}

proc equations_column {args} {
    set off [dict replace $::equations_n w 0]
    dict merge [dict create vdd 1.8 edge_ps 50.0 step_ps 0.5 end_ps 200.0 start_v 1.8 \
        c_bl 10.0 c_dl 10.0 c_sa 30.0 c_wl 0.0 c_c 0.0 c_x 0.0 opposed 0 \
        pass $::equations_n pulldown [dict replace $::equations_n w 3.0] mux_n $off mux_p $off iso $off] $args
}

# A bare line of 10 fF on a 2 ps wordline edge reaches a 100 mV split at
# C dV / I, with I the mean of the cell's current at 1.8 and 1.7 V
test equations-column-1 {a bare bitline against C dV / I} -body {
    set equations_setup [equations_column edge_ps 2.0 step_ps 0.1 end_ps 50.0]
    set equations_pass [dict get $equations_setup pass]
    set equations_pull [dict get $equations_setup pulldown]
    set equations_i [expr {([hydsa::eq::cell_ua $equations_pass $equations_pull 1.8 1.8 1.8]
        + [hydsa::eq::cell_ua $equations_pass $equations_pull 1.8 1.8 1.7]) / 2.0}]
    set equations_hand [expr {1000.0 * 10.0 * 0.1 / $equations_i}]
    set equations_run [hydsa::eq::column_read $equations_setup]
    set equations_falls [lmap equations_wave [dict get $equations_run waves] {expr {-[lindex $equations_wave 0]}}]
    set equations_time [hydsa::eq::crossing_ps [dict get $equations_run times] $equations_falls -1.7]
    expr {abs($equations_time / $equations_hand - 1.0) < 0.05}
} -result 1

# With the mux and isolation switches off, only the couplings move the other
# nodes: dl follows bl by C_c / C_dl, and the half-selected line's fall
# reaches dlb through three of them
test equations-column-2 {couplings with every switch off} -body {
    set equations_run [hydsa::eq::column_read [equations_column c_c 1.0 opposed 1]]
    lassign [lindex [dict get $equations_run waves] end] equations_bl equations_dl - - equations_dlb - equations_h
    list [format %.3f [expr {(1.8 - $equations_dl) / (1.8 - $equations_bl)}]] \
        [format %.3f [expr {(1.8 - $equations_dlb) / (1.8 - $equations_h)}]]
} -result {0.100 0.300}

test equations-column-3 {a setup without its couplings} -body {
    hydsa::eq::column_read [dict remove [equations_column] c_x]
} -returnCodes error -result {column read without c_x}

test equations-column-4 {a run of too many steps} -body {
    hydsa::eq::column_read [equations_column step_ps 0.01 end_ps 1000.0]
} -returnCodes error -match glob -result {column read of *}

# The first crossing wins, interpolated between its two samples
test equations-crossing-1 {the first of two crossings, interpolated} -body {
    hydsa::eq::crossing_ps {0 10 20 30 40} {0.0 0.2 0.0 0.2 0.4} 0.1
} -result 5.0

test equations-crossing-2 {a level never reached} -body {
    hydsa::eq::crossing_ps {0 10 20} {0.0 0.05 0.08} 0.1
} -returnCodes error -result {the split never reaches 100.0 mV}

test equations-sample-1 {between two samples, and past the end} -body {
    list [hydsa::eq::sample_at {0 10 20} {0.0 0.2 0.4} 15] [catch {hydsa::eq::sample_at {0 10 20} {0.0 0.2 0.4} 25} equations_message] $equations_message
} -result {0.30000000000000004 1 {the run ends before 25.0 ps}}

# Joined by the equaliser alone, the two lines only share their charge, so
# the difference closes towards a common 0.9 V and the sum stays 1.8 V. With
# the precharge alone, the high line at VDD carries no current and stays.
test equations-line-restore-1 {the equaliser shares charge, the precharge lifts the low line alone} -body {
    set equations_pfet {vt_v 0.5 k_ua 20 alpha 1.3 klin_ua 30 w 0.42 l 0.15 body 0.0 bulk 1.8}
    set equations_shared [hydsa::eq::line_restore 1.8 10.0 1.8 [dict replace $equations_pfet w 0] $equations_pfet 0.5 1000.0]
    set equations_lifted [hydsa::eq::line_restore 1.8 10.0 1.8 $equations_pfet [dict replace $equations_pfet w 0] 0.5 1000.0]
    set equations_end [lindex [dict get $equations_shared differences] end]
    list [expr {$equations_end < 0.02}] \
        [expr {[lindex [dict get $equations_shared differences] 100] > [lindex [dict get $equations_shared differences] 200]}] \
        [expr {[lindex [dict get $equations_lifted differences] end] < 0.01}]
} -result {1 1 1}

test equations-line-restore-2 {a run of too many steps, and a line of no capacitance} -body {
    set equations_eq {vt_v 0.0 k_ua 1e6 alpha 1 klin_ua 1e6 w 1e-5 l 1.0}
    list [catch {hydsa::eq::line_restore 1.8 10.0 1.8 $equations_eq $equations_eq 0.01 1000.0}] \
        [catch {hydsa::eq::line_restore 1.8 0.0 1.8 $equations_eq $equations_eq 0.5 1000.0}]
} -result {1 1}

test equations-decay {a difference that never falls to 30 mV} -body {
    hydsa::eq::decay_ps {0 10 20} {0.5 0.08 0.05}
} -returnCodes error -result {the difference never falls under 30 mV}

# Metastable point

set equations_curve {vgs_v {0.5 1.0 1.5} id_ua {10.0 40.0 90.0} gm_us {40.0 80.0 120.0}}

test equations-curve-1 {between two points, and towards 0 below the first} -body {
    list [hydsa::eq::curve_at $equations_curve id_ua 0.75] [hydsa::eq::curve_at $equations_curve gm_us 1.25] \
        [hydsa::eq::curve_at $equations_curve id_ua 0.25]
} -result {25.0 100.0 5.0}

test equations-curve-2 {past the last point} -body {
    hydsa::eq::curve_at $equations_curve id_ua 1.6
} -returnCodes error -result {the curve ends at 1.5 V, below 1.6 V}

# Equal curves for both types put the node at VDD/2 plus half the tail. With
# 40 uA per 1 um at Vgs 1.0, an nfet over a tail near 0 and a footer that
# passes 2 x 40 uA at a few tens of mV, the node sits near 1.0 V at VDD 2.0 V.
test equations-metastable-1 {equal nfet and pfet curves} -body {
    set equations_footer {vt_v 0.5 k_ua 1000 alpha 1 klin_ua 1000 w 1.0 l 0.15}
    lassign [hydsa::eq::metastable [dict create nfet $equations_curve pfet $equations_curve] 1.0 1.0 \
        $equations_footer 2.0] equations_node equations_tail equations_gn equations_gp
    list [expr {abs($equations_node - (2.0 + $equations_tail) / 2.0) < 1e-6}] [expr {$equations_tail > 0.0 && $equations_tail < 0.1}] \
        [expr {abs($equations_gn / $equations_gp - 1.0) < 1e-6}]
} -result {1 1 1}

# A wider nfet pair pulls the node down and a wider pfet pair pulls it up
test equations-metastable-3 {unequal pairs in both orders} -body {
    set equations_footer {vt_v 0.5 k_ua 1000 alpha 1 klin_ua 1000 w 1.0 l 0.15}
    set equations_curves [dict create nfet $equations_curve pfet $equations_curve]
    set equations_nodes [lmap {equations_n equations_p} {2.0 1.0 1.0 2.0} {
        lindex [hydsa::eq::metastable $equations_curves $equations_n $equations_p $equations_footer 2.0] 0
    }]
    list [expr {[lindex $equations_nodes 0] < 1.0}] [expr {[lindex $equations_nodes 1] > 1.0}]
} -result {1 1}

test equations-metastable-2 {curves without the pfet} -body {
    hydsa::eq::metastable [dict create nfet $equations_curve] 1.0 1.0 {vt_v 0.5 k_ua 1000 alpha 1 klin_ua 1000 w 1.0 l 0.15} 2.0
} -returnCodes error -result {no curve of the pfet}

cleanupTests
