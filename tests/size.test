# hydsa size: hand equations, corner picks, refusals and printout

package require tcltest 2
namespace import ::tcltest::*

set size_repo [file dirname [file dirname [file normalize [info script]]]]
set size_kit [file join $size_repo tests cases kit_provisional.tcl]
set auto_path [linsert $auto_path 0 [file join $size_repo lib]]
package require hydsa

close [file tempfile size_scratch]
file delete $size_scratch
file mkdir $size_scratch

proc size_contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name in {. ..}} continue
        set name
    }]
}

proc size_repo_state {} {
    exec git -C $::size_repo --no-optional-locks status --porcelain --ignored --untracked-files=all
}

# Run hydsa size in the emptied scratch folder against a kit file. Gives back the
# status, the stderr lines, stdout, what appeared in the scratch folder and
# whether the repo's git status stayed the same.
proc size_run {kit args} {
    file delete -force {*}[lmap name [size_contents $::size_scratch] {file join $::size_scratch $name}]
    set before [size_repo_state]
    lassign [chan pipe] errors_in errors_out
    lassign [chan pipe] output_in output_out
    set here [pwd]
    cd $::size_scratch
    # The kit goes through env(1), so the environment of the test process stays as it is.
    try {
        set status [catch {
            exec env HYDSA_KIT_FILE=$kit [info nameofexecutable] [file join $::size_repo hydsa] size {*}$args \
                >@ $output_out 2>@ $errors_out
        } message options]
    } finally {
        cd $here
    }
    close $errors_out
    close $output_out
    set errors [split [string trimright [read $errors_in] \n] \n]
    set output [read $output_in]
    close $errors_in
    close $output_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $message"}]
    }
    list $status $errors $output [size_contents $::size_scratch] [expr {[size_repo_state] eq $before}]
}

proc size_figures {path} {
    set interp [interp create -safe]
    try {
        interp invokehidden $interp source $path
        return [$interp eval {set figures}]
    } finally {
        interp delete $interp
    }
}

proc size_file {} {
    file join $::size_scratch build sa_col4 sky130A size.tcl
}

proc size_kit_dict {} {
    hydsa::size::read_kit $::size_kit
}

# a kit file written outside the scratch folder
proc size_kit_file {text} {
    set channel [file tempfile path]
    puts $channel $text
    close $channel
    return $path
}

# Corner and candidate picks

test size-worst-1 {the largest value wins, largest in the middle} -body {
    hydsa::size::worst {tt 1.0 ss_hot 3.0 ff_cold 2.0}
} -result ss_hot

test size-worst-2 {the largest value wins, largest first} -body {
    hydsa::size::worst {tt 3.0 ss_hot 1.0 ff_cold 2.0}
} -result tt

test size-worst-3 {the largest value wins, largest last} -body {
    hydsa::size::worst {tt 1.0 ss_hot 2.0 ff_cold 3.0}
} -result ff_cold

test size-worst-4 {equal values keep the first} -body {
    hydsa::size::worst {tt 2.0 ss_hot 2.0 ff_cold 1.0}
} -result tt

test size-best-1 {the largest gain wins} -body {
    list [hydsa::size::best {buffer1 4.0 output 9.0}] [hydsa::size::best {buffer1 9.0 output 4.0}]
} -result {output buffer1}

# t_sae = 1.2 t_split / 0.8 of the slowest corner, rounded up to 5 ps: with
# the test kit's split at ss_hot the hand figure is 1.5 times it
test size-sae-1 {t_sae is 1.2 / 0.8 times the slowest split against opposing columns, rounded up to 5 ps} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    set size_result [hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]]
    lassign [dict get $size_result t_sae] size_t_sae size_corner size_split
    set size_opposed [lindex [dict get $size_result $size_corner split] 1]
    set size_others [lmap size_other {tt ss_hot ff_cold} {lindex [dict get $size_result $size_other split] 1}]
    list [format %.4f [hydsa::size::sae_factor]] [expr {$size_split == $size_opposed}] \
        [expr {$size_split == [tcl::mathfunc::max {*}$size_others]}] \
        [expr {$size_t_sae >= 1.2 / 0.8 * $size_split}] [expr {$size_t_sae < 1.2 / 0.8 * $size_split + 5.0}] \
        [expr {fmod($size_t_sae, 5.0) == 0.0}]
} -result {1.5000 1 1 1 1 1}

# The opposing columns slow the split by 1 - 3 C_c / C_bl, which must stay
# above 0 at the corner of the least C_bl
proc size_half_coupling {scale} {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    set size_result [hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]]
    set size_least [tcl::mathfunc::min {*}[lmap size_corner {tt ss_hot ff_cold} {
        lindex [dict get $size_result $size_corner bitline] 0
    }]]
    dict set size_cells half_coupling [expr {$scale * $size_least / 3.0}]
    hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]
}

test size-sae-2 {half-selected columns that take just under the whole split} -body {
    dict exists [size_half_coupling 0.999] t_sae
} -result 1

test size-sae-3 {half-selected columns that take just over the whole split} -body {
    size_half_coupling 1.001
} -returnCodes error -match glob -result {the half-selected columns take the whole split, 3 x * fF against C_bl = * fF}

# t_sae comes from the slowest split, whichever corner that is
test size-slowest-1 {ss_hot is slowest with the kit as it is} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    lindex [dict get [hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]] t_sae] 1
} -result ss_hot

test size-slowest-2 {ff_cold is slowest once its devices are the slow ones} -body {
    set size_kit_data [size_kit_dict]
    set size_slow [dict get $size_kit_data corners ss_hot]
    dict set size_kit_data corners ss_hot [dict get $size_kit_data corners ff_cold]
    dict set size_kit_data corners ff_cold $size_slow
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    lindex [dict get [hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]] t_sae] 1
} -result ff_cold

# the row 2 figure and the offset pick the worse of two corners either way round
test size-score-1 {the score takes the worst corner of each figure, in both orders} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    set size_sizes [hydsa::latch::sizes]
    set size_plain [hydsa::size::score $size_kit_data $size_cells $size_setup $size_sizes]
    set size_slow [dict get $size_kit_data corners ss_hot]
    dict set size_kit_data corners ss_hot [dict get $size_kit_data corners tt]
    dict set size_kit_data corners tt $size_slow
    set size_swapped [hydsa::size::score $size_kit_data $size_cells $size_setup $size_sizes]
    set size_n [dict get $size_kit_data corners tt nfet]
    set size_p [dict get $size_kit_data corners tt pfet]
    set size_slow_path [dict get [hydsa::size::path $size_n $size_p $size_cells $size_sizes 1.8 0.1] total]
    list [expr {abs([lindex $size_plain 0] - [lindex $size_swapped 0]) < 1e-9}] \
        [expr {abs([lindex $size_plain 1] - [lindex $size_swapped 1]) < 1e-9}] \
        [expr {abs([lindex $size_swapped 0] - $size_slow_path) < 1e-9}]
} -result {1 1 1}

# Equations against values worked by hand

test size-eq-sat-1 {alpha 2, W/L 4, 0.5 V overdrive: 50 x 4 x 0.25} -body {
    format %.4f [hydsa::eq::sat_ua 50 2 0.5 1.0 0.25 1.0]
} -result 50.0000

test size-eq-sat-2 {below threshold} -body {
    hydsa::eq::sat_ua 50 2 0.5 1.0 0.25 0.4
} -result 0.0

test size-eq-triode-1 {100 x 2 x (1.0 - 0.1) x 0.2} -body {
    format %.4f [hydsa::eq::triode_ua 100 0.5 1.0 0.5 1.5 0.2]
} -result 36.0000

test size-eq-triode-2 {held at the peak past the overdrive: 100 x 2 x 0.5 x 1.0} -body {
    format %.4f [hydsa::eq::triode_ua 100 0.5 1.0 0.5 1.5 2.0]
} -result 100.0000

test size-eq-on-1 {1000 x 0.2 / (100 x 2 x 1.0)} -body {
    format %.4f [hydsa::eq::on_kohm 100 0.5 2.0 0.2 1.5]
} -result 1.0000

test size-eq-on-2 {a switch without gate drive} -body {
    hydsa::eq::on_kohm 100 0.5 2.0 0.2 0.4
} -returnCodes error -match glob -result {*is off}

# With alpha 1 and both factors 100 uA/V: 100 (1 - v) = 100 (1 - v/2) v, so
# v = 2 - sqrt(2) and I = 100 (sqrt(2) - 1)
test size-eq-stack-1 {saturated over triode with a closed form} -body {
    set size_upper {vt_v 0.5 k_ua 50 alpha 1 klin_ua 50 w 0.3 l 0.15}
    set size_lower {vt_v 0.5 k_ua 50 alpha 1 klin_ua 50 w 0.3 l 0.15}
    set size_v [hydsa::eq::stack_v $size_upper $size_lower 1.5]
    list [format %.6f $size_v] [format %.4f [hydsa::eq::stack_upper_ua $size_upper 1.5 $size_v]]
} -result {0.585786 41.4214}

test size-eq-stack-2 {a device without klin} -body {
    hydsa::eq::stack_v {vt_v 0.5 k_ua 50 alpha 1 w 1 l 0.15} {vt_v 0.5 k_ua 50 alpha 1 klin_ua 50 w 1 l 0.15} 1.5
} -returnCodes error -match glob -result {*has no klin_ua}

test size-eq-gate {2 x (1.0 x 0.15 x 8 + 0.5), then with half the intrinsic part} -body {
    list [format %.4f [hydsa::eq::gate_ff 8 0.25 2.0 0.15 1.0]] [format %.4f [hydsa::eq::gate_ff 8 0.25 2.0 0.15 0.5]]
} -result {3.4000 2.2000}

test size-eq-junction {0.3 x 1 + 2 x 0.1 + 1 x 0.05} -body {
    format %.4f [hydsa::eq::junction_ff 1.0 0.1 0.05 0.3 2.0 1.0]
} -result 0.5500

test size-eq-bitline {16 x (0.3 + 0.5) + 1.2} -body {
    format %.4f [hydsa::eq::bitline_ff 16 0.3 0.5 1.2]
} -result 14.0000

test size-eq-ramp-1 {10 fF x 0.1 V / 100 uA} -body {
    format %.4f [hydsa::eq::ramp_ps 10 0.1 100]
} -result 10.0000

test size-eq-ramp-2 {no current} -body {
    hydsa::eq::ramp_ps 10 0.1 0
} -returnCodes error -match glob -result {no current*}

test size-eq-lag {2 x 10 x 10 / 20 + 4 x 5 x 15 / 20} -body {
    format %.4f [hydsa::eq::ladder_lag_ps 2 4 10 5 5]
} -result 25.0000

test size-eq-effective {(300 + 20) / 2} -body {
    format %.4f [hydsa::eq::effective_ua 300 20]
} -result 160.0000

# share = 0.5 - (1 - 0.25) / 2 = 0.125, so 0.125 x 40 + 10 x 1 / 100
test size-eq-slope {0.125 of a 40 ps edge, and none below zero} -body {
    list [format %.4f [hydsa::eq::slope_ps 40 0.5 2.0 1.0]] [format %.4f [hydsa::eq::slope_ps 40 0.1 2.0 0.5]]
} -result {5.0000 0.0000}

test size-eq-stage {an input edge of 40 ps into 10 fF} -body {
    list [format %.4f [hydsa::eq::stage_ps 10 2.0 100 40 0.5 1.0]] [format %.4f [hydsa::eq::edge_ps 10 2.0 100]]
} -result {105.0000 200.0000}

# With alpha 1 and a gate drive that keeps both nfets on, I(v) - I(v - dV) =
# k W/L dV, so the split grows as exp(t k W / L / C): 20 fF / 1000 uS x ln(16)
test size-eq-regeneration-1 {the linear law against the exponential} -body {
    format %.4f [hydsa::eq::regeneration_large_ps 20 {vt_v 0.5 k_ua 150 alpha 1 w 1 l 0.15} 2.5 0.1 1.6]
} -result 55.4518

# Once the losing nfet is off, the split grows at a constant 100 uA:
# 20 fF x 0.5 V / 100 uA from 0.5 to 1.0 V with vt 0.5 and a drive of 1.0 V
test size-eq-regeneration-2 {the losing nfet off, a slew of the whole current} -body {
    format %.3f [hydsa::eq::regeneration_large_ps 20 {vt_v 0.5 k_ua 30 alpha 1 w 1 l 0.15} 1.0 0.5 1.0]
} -result 100.000

test size-eq-regeneration-3 {an end under the start} -body {
    hydsa::eq::regeneration_large_ps 20 {vt_v 0.5 k_ua 30 alpha 1 w 1 l 0.15} 1.0 0.6 0.5
} -returnCodes error -match glob -result {regeneration from*}

test size-eq-regeneration-4 {a pair without gate drive} -body {
    hydsa::eq::regeneration_large_ps 20 {vt_v 0.5 k_ua 30 alpha 1 w 1 l 0.15} 0.4 0.1 0.2
} -returnCodes error -match glob -result {*no current*}

test size-eq-offset {3 sqrt(10^2 + (0.5 x 8 / 0.8)^2) = 3 sqrt(125)} -body {
    format %.4f [hydsa::eq::pair_offset_mv 10 8 1.0 0.64 0.5]
} -result 33.5410

test size-eq-imbalance {0.5 V x 2 fF / 10 fF, and its sign} -body {
    list [format %.4f [hydsa::eq::imbalance_mv 11 9 0.5]] [format %.4f [hydsa::eq::imbalance_mv 9 11 0.5]]
} -result {100.0000 -100.0000}

test size-eq-least-area {1.2 x (30 / (42 - 2))^2} -body {
    format %.4f [hydsa::eq::least_area_um2 1.2 30 42 -2]
} -result 0.6750

test size-eq-kickback {0.18 fC on 18 fF, and a line of no capacitance} -body {
    list [format %.4f [hydsa::eq::kick_mv 0.18 18]] [catch {hydsa::eq::kick_mv 0.18 0} size_message] $size_message
} -result {10.0000 1 {a kick on a line of 0 fF}}

# 100 ps saturated from 1.8 to 1.0 V, then 2 V / (1 + exp(400 / 100))
test size-eq-restore {saturated phase, then the triode tail} -body {
    list [format %.4f [hydsa::eq::restore_mv 1.8 1.0 50 10 80 100]] \
        [format %.4f [hydsa::eq::restore_mv 1.8 1.0 500 10 80 100]]
} -result {1400.0000 35.9724}

# Two nodes apart restore on their own, and the slower one sets tau in either
# order. Joined hard, they restore as one node of 40 fF on 200 uS.
test size-eq-two-node-1 {unjoined nodes in both orders, and nodes joined hard} -body {
    list [format %.3f [hydsa::eq::two_node_tau_ps 10 100 30 100 0]] [format %.3f [hydsa::eq::two_node_tau_ps 30 100 10 100 0]] \
        [format %.2f [hydsa::eq::two_node_tau_ps 10 100 30 100 1e7]]
} -result {300.000 300.000 200.00}

test size-eq-two-node-2 {a node without capacitance} -body {
    hydsa::eq::two_node_tau_ps 0 100 30 100 10
} -returnCodes error -match glob -result {two nodes of 0 and 30 fF*}

test size-eq-energy {1.8 V x (10 x 1.8 + 20 x 0.5) fC} -body {
    format %.4f [hydsa::eq::energy_pj 1.8 {{10 1.8} {20 0.5}}]
} -result 0.0504

# drains as the layout draws them, against the extracted sa_latch
# A restore at C 120 fF, 200 uA and 400 uS a device, with vt 0.5 V, k 50 uA,
# alpha 2, klin 100 uA, W/L 4 and VDD 1.5 V: I = 200 + 2 x 200 = 600 uA and
# g = 400 + 2 x 400 = 1200 uS. The node is saturated for 120 x 0.5 / 600 =
# 100 ps, then tau = 120 / 1200 = 100 ps leaves 2 V / (1 + e^9) = 0.2468 mV.
# A kit of one device with no capacitance at 1.5 V: the restore pfets of 0.6 um
# carry 200 uA saturated and 400 uS at small Vds, and so do the data line's
# precharge and equaliser, while the 0.42 um isolation pfet has 280 uS. The
# latch node of 120 fF and the data line of 60 fF each restore through
# 400 + 2 x 400 uS and share the 280 uS, so their slower mode has
# a11 = 1480 / 120, a22 = 1480 / 60 and a12 a21 = 280^2 / 7200 per ns, and
# tau = 86.912 ps. The node falls 0.5 V saturated at 600 uA in 100 ps, and
# 2 V / (1 + e^(900 / 86.912)) = 0.0636 mV are left.
proc size_restore_kit {junction} {
    set device [dict create vt_v 0.5 k_ua 50 alpha 2 klin_ua 100 cg_ff_um2 0 cov_ff_um 0 cj_ff_um2 $junction cjsw_ff_um 0]
    dict create vdd 1.5 corners [dict create tt [dict create nfet $device pfet $device \
        cell [dict create switch [dict merge $device {w 0.6 body 0.2}]]]]
}

proc size_restore_cells {} {
    set switch {fingers 1 w 0.6 l 0.15}
    dict create wire {sa 120 sab 120 saebuf 0 saeb 0 dout 0} load 0 latch_coupling 0 slice_sa_wire 120 \
        dataline_wire 60 precharge $switch equaliser $switch mux_n $switch mux_p $switch write $switch
}

test size-latch-restore {the latch node residual and its two-node tau worked by hand} -body {
    set size_sizes [hydsa::latch::sizes]
    foreach size_name {MRSTL MRSTR MRSTEQ} {
        dict set size_sizes $size_name w 0.6
    }
    set size_parts [hydsa::size::latch_restore [size_restore_kit 0] tt [size_restore_cells] $size_sizes]
    list [format %.4f [lindex $size_parts 0]] [format %.3f [lindex $size_parts 9]] \
        {*}[lmap size_value [lrange $size_parts 1 8] {format %.4f $size_value}]
} -result {0.0636 86.912 120.0000 200.0000 400.0000 200.0000 400.0000 1.0000 0.0000 0.0000}

# The same with 1 fF/um2 of junction area and nothing else. The tail has the
# sources of MNL and MNR and the footer's drain, 2.52 fF, lifted by 1.0 V at
# 400 uA in 6.3 ps, which the residual's 1 ns loses.
test size-latch-restore-tail {the tail lifted before the difference closes} -body {
    set size_sizes [hydsa::latch::sizes]
    foreach size_name {MRSTL MRSTR MRSTEQ} {
        dict set size_sizes $size_name w 0.6
    }
    set size_parts [hydsa::size::latch_restore [size_restore_kit 1] tt [size_restore_cells] $size_sizes]
    list [format %.4f [lindex $size_parts 7]] [format %.4f [lindex $size_parts 8]] \
        [expr {[lindex $size_parts 0] > 0.0636}]
} -result {2.5200 6.3000 1}

# Select inverter by hand: two 0.84/0.15 pfet gates at 2/3 of 10 fF/um2 load it
# with 1.68 fF. Its nfet gives (50 x 5.6 x 1.3^2 + 20 x 0.84) / 2 = 245.0 uA, so
# the ramp is 1.68 fF x 0.9 V / 245.0 uA = 6.171 ps, and the 50 ps edge adds
# (0.5 - (1 - 0.5 / 1.8) / 3) x 50 = 12.963 ps.
test size-inverters {select and din inverter delays worked by hand} -body {
    set size_device {vt_v 0.5 k_ua 50 alpha 2 klin_ua 100 cg_ff_um2 10 cov_ff_um 0 cj_ff_um2 0 cjsw_ff_um 0 id_ua 20}
    set size_cells [hydsa::size::cells sky130A]
    set size_figures [hydsa::size::inverters $size_device $size_device $size_cells 1.8]
    list [lmap size_value [dict get $size_figures select] {format %.3f $size_value}] \
        [format %.3f [lindex [dict get $size_figures data] 1]]
} -result {{19.134 1.680 245.000} 2.000}

test size-drain {a single 0.42 finger and eight shared 1.0 fingers} -body {
    lmap size_size {{fingers 1 w 0.42 l 0.15} {fingers 8 w 1.0 l 0.15}} {
        lmap size_value [hydsa::size::drain $size_size] {format %.4f $size_value}
    }
} -result {{0.1113 1.3700} {1.1200 10.2400}}

# The hand figures against the runs in doc/bitcell.md (schematic read current) and
# doc/latch.md (extracted latch core, sae to output), within 30 %. That catches a
# factor of 2 and swapped corners.
test size-model-read {I_read against the schematic cell} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_setup {rows 16 split 0.1 cbl auto vdd 1.8}
    set size_result [hydsa::size::evaluate $size_kit_data $size_cells $size_setup [hydsa::latch::sizes]]
    lmap {size_corner size_measured} {tt 130.7 ss_hot 87.5 ff_cold 184.5} {
        set size_hand [lindex [dict get $size_result $size_corner read] 0]
        expr {abs($size_hand / $size_measured - 1) < 0.3 ? "ok" : "$size_corner $size_hand"}
    }
} -result {ok ok ok}

test size-model-path {sae to output at the starting sizes against the extracted latch core} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    lmap {size_corner size_measured} {tt 309.2 ss_hot 381.0 ff_cold 264.6} {
        set size_n [dict get $size_kit_data corners $size_corner nfet]
        set size_p [dict get $size_kit_data corners $size_corner pfet]
        set size_hand [dict get [hydsa::size::path $size_n $size_p $size_cells [hydsa::latch::sizes] 1.8 0.1] total]
        expr {abs($size_hand / $size_measured - 1) < 0.3 ? "ok" : "$size_corner $size_hand"}
    }
} -result {ok ok ok}

# Refusals: one line, status 2, nothing written

test size-refuse-rows-0 {-rows 0} -body {
    lassign [size_run $size_kit -pdk sky130A -rows 0 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    list $size_status [llength $size_errors] [string match {hydsa size: *-rows 0*} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-rows-other {negative, fraction, octal look and text} -body {
    lmap size_rows {-3 1.5 016 abc} {
        lassign [size_run $size_kit -pdk sky130A -rows $size_rows -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
        list $size_status [llength $size_errors] $size_output $size_made $size_same
    }
} -result {{2 1 {} {} 1} {2 1 {} {} 1} {2 1 {} {} 1} {2 1 {} {} 1}}

test size-refuse-split {-split abc} -body {
    lassign [size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split abc] size_status size_errors size_output size_made size_same
    list $size_status [llength $size_errors] [string match {hydsa size: *-split abc*} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-kit-missing {a kit file that does not exist} -body {
    set size_missing [file join $size_repo tests cases no_such_kit.tcl]
    lassign [size_run $size_missing -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    list $size_status [llength $size_errors] [string match {hydsa size: *no_such_kit.tcl*} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-kit-key {a kit without the pfet gm at ss_hot} -body {
    set size_kit_data [size_kit_dict]
    dict unset size_kit_data corners ss_hot pfet gm_us
    set size_path [size_kit_file [list set kit $size_kit_data]]
    lassign [size_run $size_path -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    file delete $size_path
    list $size_status [llength $size_errors] [string match {*ss_hot pfet gm_us is missing} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-kit-broken {a kit file that does not parse} -body {
    set size_path [size_kit_file "set size_kit_data \{pdk sky130A"]
    lassign [size_run $size_path -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    file delete $size_path
    list $size_status [llength $size_errors] $size_output $size_made $size_same
} -result {2 1 {} {} 1}

test size-refuse-kit-other {a kit of another pdk} -body {
    set size_kit_data [size_kit_dict]
    dict set size_kit_data pdk ihp-sg13g2
    set size_path [size_kit_file [list set kit $size_kit_data]]
    lassign [size_run $size_path -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    file delete $size_path
    list $size_status [llength $size_errors] [string match {*the kit is ihp-sg13g2, not sky130A} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-pdk {a kit without bitcell figures} -body {
    lassign [size_run $size_kit -pdk ihp-sg13g2 -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    list $size_status [llength $size_errors] [string match {hydsa size: no bitcell and latch figures for ihp-sg13g2*} [lindex $size_errors 0]] $size_output $size_made $size_same
} -result {2 1 1 {} {} 1}

test size-refuse-kit-load {a refusal of hydsa::kit::load comes out as one of size} -body {
    rename hydsa::kit::load size_saved_load
    proc hydsa::kit::load {pdk} {
        hydsa::fail "" "no $pdk.tcl, run hydsa kit -pdk $pdk first"
    }
    try {
        catch {hydsa::size::kit sky130A} size_message size_options
    } finally {
        rename hydsa::kit::load ""
        rename size_saved_load hydsa::kit::load
    }
    list [dict get $size_options -errorcode] $size_message
} -result {{HYDSA REFUSED} {hydsa size: no sky130A.tcl, run hydsa kit -pdk sky130A first}}

test size-kit-committed {kits/sky130A.tcl loads through hydsa::kit::load and has every key size needs} -body {
    lindex [hydsa::size::kit sky130A] 1
} -result kits/sky130A.tcl

# Printout at 16 rows

set size_auto [size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.10 -cbl auto]
set size_auto_figures [expr {[file exists [size_file]] ? [size_figures [size_file]] : {}}]
set size_auto_sizes [expr {[file exists [size_file]] ? [hydsa::latch::sizes [size_file]] : {}}]

test size-print-status {runs clean and writes only build/} -body {
    lassign $size_auto size_status size_errors size_output size_made size_same
    list $size_status $size_errors $size_made $size_same
} -result {0 {} build 1}

test size-print-figures {every figure at every corner} -body {
    set size_output [lindex $size_auto 2]
    set size_missing {}
    foreach size_corner {tt ss_hot ff_cold} {
        foreach size_pattern [list \
            "C_bl $size_corner *= * fF = 16 rows x (* junction + * pass-gate overlap + * wire) + *" \
            "C_dl $size_corner *= * fF = *" \
            "C_read $size_corner *= C_bl + C_dl + C_sa = * fF*" \
            "I_read $size_corner *= * uA: pass gate * over pull-down * at their own widths, solved at V(q) = * V" \
            "kick $size_corner *= (released + lifted) / C_bl = (* + *) fC / * fF = * mV above VDD" \
            "t_bl $size_corner *= * ps to the split, * ps to VDD/2, bare bitline of * fF" \
            "t_bare *$size_corner *= t_bl to VDD/2 = * ps" \
            "t_latch $size_corner *= the line to VDD/2 by the cell = * ps, before t_sae = * ps, so the latch takes no part" \
            "t_iso *$size_corner *= t_sae + turn-on + C_node (VDD/2) / I_stack = * + * + * fF x * V / * uA = * ps" \
            "t_noiso $size_corner *= t_iso = * ps, as the line is below VDD/2 at t_sae *" \
            "select $size_corner *= * ps into * fF (two mux pfets) at * uA, din * ps into * fF (write nfet) at * uA" \
            "t_split $size_corner *= * ps to 100 mV at the latch nodes alone, * ps against the opposing half-selected columns" \
            "split at t_sae $size_corner *= * mV (* mV alone), access = *" \
            "sae to output $size_corner *= * + * + * + * = * ps" \
            "offset $size_corner *= |*| + 3 sqrt(*) = * mV" \
            "kick $size_corner *= (* fF x * V + * fC x *) / * fF = * mV, row 4 *" \
            "residual $size_corner *= * mV with the equaliser *" \
            "restore $size_corner *= * mV (I * + 2 x * uA on C_sa * fF, after * ps lifting * fF of tail), target [format %g $hydsa::size::restore_target] mV holds" \
            "E $size_corner *= * pJ"] {
            if {![regexp -line -- "^ *[string map {* .* ( \\( ) \\) + \\+ | \\| / /} $size_pattern]\$" $size_output]} {
                lappend size_missing $size_pattern
            }
        }
    }
    foreach size_pattern {
        {buffer = saeb * + * fF x * V / * uA = * ps after a 50 ps edge, saebuf * + * fF x * V / * uA = * ps after a * ps edge}
        {turn-on = the footer's share of the saebuf edge = * ps, tail at * V with the nodes at VDD}
        {regeneration = integral of (C_sa + C_x) dV / (I(* V) - I(* V - dV)) from 0.100 to 0.90 V, C_sa * + C_x * fF = * ps}
        {tau = (C_sa + C_x) / g_m,n = * fF / * uS = * ps small signal, * ps from 0.2 to 0.6 V}
        {output = C_out 0.9 VDD / I_eff = *} {mean = |vt,p| (C_sa - C_sab) / C = *}
        {C_bl *, C_dl *, C_sa *, C_x *, C_c 0.705 fF, * ps run in steps of 2 ps} {* mV without it *}
        {t_sae = * ps at * (slowest) x 1.20 / 0.80, rounded up to 5 ps = * ps after the wordline}
        {worst * mV at *. A latch nfet needs W L = * um2 for the 60 mV limit *}
        {row 2 * ps at * (worst)*} {*the extracted wiring of the latch core adds * ps*}
        {slice devices, as the architecture's table gives them: precharge 0.42/0.15, equaliser 0.42/0.15, mux_n 0.84/0.15, mux_p 0.84/0.15, *, data_p 0.84/0.15}
    } {
        if {![regexp -line -- "^ *[string map {* .* ( \\( ) \\) + \\+ | \\| / / . \\.} $size_pattern]\$" $size_output]} {
            lappend size_missing $size_pattern
        }
    }
    set size_missing
} -result {}

test size-print-every-device {one size line per latch device} -body {
    set size_output [lindex $size_auto 2]
    lmap size_name [dict keys $hydsa::latch::devices] {
        regexp -line -- "^  $size_name +(\[0-9\]+ x )?\[0-9.\]+/0.15" $size_output
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test size-file-sizes {the file holds every latch device, and the generators take it} -body {
    set size_fingers [hydsa::latch::fingers $size_auto_sizes]
    hydsa::layout::sa_latch $size_auto_sizes
    list [lsort [dict keys $size_auto_sizes]] [llength $size_fingers]
} -result [list [lsort [dict keys $hydsa::latch::devices]] 44]

test size-file-header {the first line names the command} -body {
    set size_channel [open [size_file]]
    set size_first [gets $size_channel]
    close $size_channel
    set size_first
} -result {# generated by hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1 -cbl auto}

test size-file-figures {t_sae and per-corner figures} -body {
    list [string is double -strict [dict get $size_auto_figures t_sae_ps]] \
        [lsort [dict keys [dict get $size_auto_figures c_bl_ff]]] \
        [lsort [dict keys [dict get $size_auto_figures sae_to_out_ps]]]
} -result {1 {ff_cold ss_hot tt} {ff_cold ss_hot tt}}

test size-file-targets {the chosen sizes meet the row 1 and row 2 targets by hand} -body {
    list [expr {[tcl::mathfunc::max {*}[dict values [dict get $size_auto_figures offset_mv]]] <= $hydsa::size::offset_target}] \
        [expr {[tcl::mathfunc::max {*}[dict values [dict get $size_auto_figures sae_to_out_ps]]] <= $hydsa::size::path_target}]
} -result {1 1}

test size-file-restore {the restore pfets have the least width that holds the target at every corner} -body {
    set size_kit_data [size_kit_dict]
    set size_cells [hydsa::size::cells sky130A]
    set size_w [dict get $size_auto_sizes MRSTL w]
    set size_narrower $size_auto_sizes
    foreach size_name {MRSTL MRSTR MRSTEQ} {
        dict set size_narrower $size_name w [expr {$size_w - 0.05}]
    }
    set size_worst 0.0
    foreach size_corner {tt ss_hot ff_cold} {
        set size_residual [lindex [hydsa::size::latch_restore $size_kit_data $size_corner $size_cells $size_narrower] 0]
        set size_worst [expr {max($size_worst, $size_residual)}]
    }
    list [llength [lsort -unique [lmap size_name {MRSTL MRSTR MRSTEQ} {dict get $size_auto_sizes $size_name w}]]] \
        [lsort [dict keys [dict get $size_auto_figures latch_restore_mv]]] \
        [expr {[tcl::mathfunc::max {*}[dict values [dict get $size_auto_figures latch_restore_mv]]] <= $hydsa::size::restore_target}] \
        [expr {$size_w < 0.42 + 1e-9 || $size_worst > $hydsa::size::restore_target}]
} -result {1 {ff_cold ss_hot tt} 1 1}

test size-file-drawn {finger counts and length are those the layout draws} -body {
    set size_wrong {}
    dict for {size_name size_size} $size_auto_sizes {
        if {[dict get $size_size fingers] != [lindex [dict get $hydsa::slice::plan $size_name] 0] || [dict get $size_size l] != 0.15
            || [dict get $size_size w] < 0.42} {
            lappend size_wrong $size_name
        }
    }
    set size_wrong
} -result {}

test size-plan-within {a trial width just past the plan's most is not taken, one just inside is} -body {
    lmap {size_name size_w} {MNL 4.0 MNL 4.01 MISOL 0.49 MISOL 0.50 MOUTRP 3.99 MOUTRP 4.02} {
        set size_trial $hydsa::latch::start_sizes
        hydsa::size::within_plan [dict set size_trial $size_name w $size_w]
    }
} -result {1 0 1 0 1 0}

test size-plan-file {the sizes that size writes pass the plan that emit and layout hold} -body {
    hydsa::slice::check_plan $size_auto_sizes [hydsa::size::slice_sizes [hydsa::size::cells sky130A]]
} -result {}

# Other row counts

test size-rows-32 {prints the figures and the note, writes nothing} -body {
    lassign [size_run $size_kit -pdk sky130A -rows 32 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
    list $size_status $size_made $size_same \
        [regexp -line {^The slice is signed off at 16 rows only} $size_output] \
        [regexp -line {^  C_bl tt += +[0-9.]+ fF = 32 rows} $size_output]
} -result {0 {} 1 1 1}

test size-rows-16-no-note {no note at 16 rows} -body {
    regexp {signed off at 16 rows only} [lindex $size_auto 2]
} -result 0

# The given bus replaces C_bl. Its discharge to VDD/2 is C (dV + kick) / I plus
# the edge term, worked again here from the printed terms, and with a line that
# is still above VDD/2 at t_sae the latch steps take their second form.

# On 5 pF the cell's current falls as the bus does, so the bus reaches VDD/2
# later than C (VDD/2 + kick) / I_read, the time at a constant full current,
# and by at most the 40 % that a hand figure is held to
test size-cbl-5p {C_bl, the discharge to VDD/2 and the latch steps on a 5 pF bus, as a study} -body {
    lassign [size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1 -cbl 5p] size_status size_errors size_output size_made size_same
    set size_result [list $size_status]
    set size_number {([0-9.]+)}
    foreach size_corner {tt ss_hot ff_cold} {
        regexp -line "^  C_bl $size_corner += +$size_number fF, given by -cbl" $size_output -> size_given_c
        regexp -line "^  I_read $size_corner += +$size_number uA" $size_output -> size_i
        regexp -line "^  kick $size_corner += .* = $size_number mV above VDD" $size_output -> size_kick
        regexp -line "^  t_bl $size_corner += $size_number ps to the split, $size_number ps to VDD/2" \
            $size_output -> size_split size_half
        set size_constant [expr {$size_given_c * (900 + $size_kick) / $size_i}]
        regexp -line "^  t_iso +$size_corner += .* = $size_number ps\$" $size_output -> size_iso
        regexp -line "^  t_noiso $size_corner += .* = $size_number ps\$" $size_output -> size_noiso
        lappend size_result $size_given_c [expr {$size_half > $size_constant && $size_half < 1.4 * $size_constant}] \
            [regexp -line "^  t_latch $size_corner += t_sae \\+ turn-on \\+ C_line" $size_output] [expr {$size_noiso > $size_iso}]
    }
    lappend size_result [regexp -line {^  C_bl tt += 5000.00 fF, given by -cbl} $size_output] \
        $size_made [lindex [split $size_output \n] 0]
} -result {0 5000.00 1 1 1 5000.00 1 1 1 5000.00 1 1 1 1 {} {Study with C_bl given as 5000 fF, nothing is written.}}

# Studies, and a size.tcl that only changes with its text

# Run hydsa size in the scratch folder as it is: status, stderr lines and stdout
proc size_again {kit args} {
    lassign [chan pipe] errors_in errors_out
    lassign [chan pipe] output_in output_out
    set here [pwd]
    cd $::size_scratch
    try {
        set status [catch {
            exec env HYDSA_KIT_FILE=$kit [info nameofexecutable] [file join $::size_repo hydsa] size {*}$args \
                >@ $output_out 2>@ $errors_out
        } message options]
    } finally {
        cd $here
    }
    close $errors_out
    close $output_out
    set errors [string trimright [read $errors_in] \n]
    set output [read $output_in]
    close $errors_in
    close $output_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $message"}]
    }
    list $status [expr {$errors eq "" ? {} : [split $errors \n]}] $output
}

proc size_text {} {
    set channel [open [size_file]]
    set text [read $channel]
    close $channel
    return $text
}

test size-study-first-line {every run but 16 rows with -cbl auto is a study, and says so first} -body {
    lmap size_words {{-rows 32} {-rows 64} {-rows 64 -cbl 5p} {-rows 16 -cbl 13.5f}} {
        lassign [size_run $size_kit -pdk sky130A -mux 4 -split 0.1 {*}$size_words] size_status size_errors size_output size_made
        list $size_status $size_errors [lindex [split $size_output \n] 0] $size_made
    }
} -result {{0 {} {Study at 32 rows, nothing is written.} {}} {0 {} {Study at 64 rows, nothing is written.} {}} {0 {} {Study at 64 rows with C_bl given as 5000 fF, nothing is written.} {}} {0 {} {Study with C_bl given as 13.5 fF, nothing is written.} {}}}

test size-study-keeps-file {a study leaves an earlier size.tcl as it was} -setup {
    size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1
    file mtime [size_file] 1000000000
    set size_before [size_text]
} -body {
    set size_runs [list [lindex [size_again $size_kit -pdk sky130A -rows 32 -mux 4 -split 0.1] 0] \
        [lindex [size_again $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1 -cbl 5p] 0]]
    list {*}$size_runs [file mtime [size_file]] [expr {[size_text] eq $size_before}]
} -result {0 0 1000000000 1}

test size-file-unchanged {the same text leaves size.tcl and its time alone, another split rewrites it} -setup {
    size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1
    file mtime [size_file] 1000000000
    set size_before [size_text]
} -body {
    set size_same [size_again $size_kit -pdk sky130A -rows 16 -mux 4 -split 100mV]
    set size_result [list [lindex $size_same 0] [file mtime [size_file]] \
        [regexp -line "^sizes and figures in [file normalize [size_file]] are unchanged\$" [lindex $size_same 2]]]
    set size_other [size_again $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.12]
    lappend size_result [lindex $size_other 0] [expr {[file mtime [size_file]] != 1000000000}] \
        [lindex [split [size_text] \n] 0] \
        [regexp -line "^sizes and figures written to [file normalize [size_file]]\$" [lindex $size_other 2]]
    size_again $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1
    lappend size_result [expr {[size_text] eq $size_before}]
} -result {0 1000000000 1 0 1 {# generated by hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.12 -cbl auto} 1 1}

test size-refuse-folder {size.tcl is a folder: one line, nothing said written, no .partial file} -setup {
    file delete -force [file join $size_scratch build]
    file mkdir [size_file]
} -body {
    lassign [size_again $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output
    list $size_status $size_errors $size_output [size_contents [file dirname [size_file]]] [file isdirectory [size_file]]
} -result {2 {{hydsa size: cannot write size.tcl: build/sa_col4/sky130A/size.tcl is a directory, not a file}} {} size.tcl 1}

test size-refuse-kit-cell {a test kit without the cell's pass gate, or without the pfet's curve} -body {
    lmap size_place {{corners tt cell pass} {corners ff_cold curves pfet}} {
        set size_kit_data [size_kit_dict]
        dict unset size_kit_data {*}$size_place
        set size_path [size_kit_file [list set kit $size_kit_data]]
        lassign [size_run $size_path -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
        file delete $size_path
        list $size_status [llength $size_errors] \
            [string match "hydsa size: $size_path (from HYDSA_KIT_FILE): [join $size_place] *is missing" [lindex $size_errors 0]] $size_made
    }
} -result {{2 1 1 {}} {2 1 1 {}}}

# The latch_gm bench found the nodes at 0.81 V, the tail at 0.05 V and a g_m
# ratio of 0.351, 0.348 and 0.324 at tt, ss_hot and ff_cold, on the schematic
# at the sizes of run A of doc/hand_figures.md (8 x 1.4 um nfets, 4 x 1.0 um
# pfets, 2 x 1.4 um footer)
test size-metastable-bench {the metastable point of the committed kit against latch_gm} -body {
    set size_good [hydsa::kit::load sky130A [file join $size_repo kits]]
    lmap size_corner {tt ss_hot ff_cold} size_bench {0.351 0.348 0.324} {
        lassign [hydsa::eq::metastable [dict get $size_good corners $size_corner curves] 11.2 4.0 \
            [hydsa::size::device [dict get $size_good corners $size_corner nfet] 2.8] 1.8] size_node size_tail size_n size_p
        set size_row [list [expr {abs($size_p / $size_n / $size_bench - 1.0) < 0.05}]]
        if {$size_corner eq "tt"} {
            lappend size_row [expr {abs($size_node - 0.81) < 0.02}] [expr {abs($size_tail - 0.05) < 0.02}]
        }
        set size_row
    }
} -result {{1 1 1} 1 1}

test size-refuse-kit-range {a test kit with a constant times 10 or over 10} -body {
    lmap size_factor {10 0.1} {
        set size_kit_data [size_kit_dict]
        dict set size_kit_data corners ss_hot pfet klin_ua [expr {29.3 * $size_factor}]
        set size_path [size_kit_file [list set kit $size_kit_data]]
        lassign [size_run $size_path -pdk sky130A -rows 16 -mux 4 -split 0.1] size_status size_errors size_output size_made size_same
        file delete $size_path
        list $size_status [llength $size_errors] \
            [string match "hydsa size: $size_path (from HYDSA_KIT_FILE): corners ss_hot pfet klin_ua is [expr {29.3 * $size_factor}], outside its range of 10 to 100" \
                [lindex $size_errors 0]] $size_output $size_made $size_same
    }
} -result {{2 1 1 {} {} 1} {2 1 1 {} {} 1}}

test size-refuse-removes-file {a refused run at 16 rows removes an earlier size.tcl, a refused study does not} -setup {
    set size_broken [size_kit_file "set kit \{pdk sky130A"]
} -body {
    set size_result {}
    foreach size_words {{-rows 32} {-rows 16 -cbl 5p} {-rows 16}} {
        size_run $size_kit -pdk sky130A -rows 16 -mux 4 -split 0.1
        lassign [size_again $size_broken -pdk sky130A -mux 4 -split 0.1 {*}$size_words] size_status size_errors
        lappend size_result $size_status [llength $size_errors] [file exists [size_file]]
    }
    set size_result
} -cleanup {
    file delete $size_broken
} -result {2 1 1 2 1 1 2 1 0}

file delete -force $size_scratch
set size_failed $::tcltest::numTests(Failed)
cleanupTests
if {$size_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
