# write_weak: the skewed cell found in an extracted array, its gate offsets,
# and the judgement of its writes

package require tcltest 2
namespace import ::tcltest::*

set weak_cases [file join [file dirname [file normalize [info script]]] cases write_weak]
source [file join $weak_cases .. .. .. benches write_weak.tcl]

proc weak_cell {} {
    set body [weak::subckt [file join $::weak_cases array.spice] sa_col4_array]
    weak::cell [weak::devices $body] wl0 bl0 blb0
}

# the netlist line of each role, by its instance name
proc weak_roles {cell} {
    lmap role {pass_q pass_qb pulldown_q pulldown_qb pullup_q pullup_qb} {
        set device [dict get $cell $role]
        list $role [lindex $device 0]
    }
}

proc weak_sigma_file {text} {
    set path [makeFile $text sigma.tcl]
    return $path
}

test weak-cell-1 {the six devices of cell 0 by their connections, the continued line joined} -body {
    set cell [weak_cell]
    list [weak_roles $cell] [dict get $cell q] [dict get $cell qb]
} -result {{{pass_q 2} {pass_qb 6} {pulldown_q 4} {pulldown_qb 3} {pullup_q 1} {pullup_qb 5}} x0_0_q x0_0_qb}

test weak-cell-2 {a cell without the pull-up of qb} -body {
    set body [weak::subckt [file join $weak_cases array.spice] sa_col4_array]
    set body [lsearch -all -inline -not -glob $body {X4 *}]
    weak::cell [weak::devices $body] wl0 bl0 blb0
} -returnCodes error -result {0 devices for the pull-up of x0_0_qb, one expected}

test weak-cell-3 {two pass gates between wl0 and bl0} -body {
    set body [weak::subckt [file join $weak_cases array.spice] sa_col4_array]
    set body [linsert $body end-1 "X9 bl0 wl0 x0_0_q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
    weak::cell [weak::devices $body] wl0 bl0 blb0
} -returnCodes error -result {2 devices for the pass gate on bl0, one expected}

test weak-cell-4 {a netlist without the array} -body {
    weak::subckt [file join $weak_cases offset.sp] sa_col4_array
} -returnCodes error -match glob -result {*offset.sp: no whole .subckt sa_col4_array}

test weak-cell-5 {a device line cut short} -body {
    weak::devices {{.subckt sa_col4_array a b} {X0 a b sky130_fd_pr__nfet_01v8} .ends}
} -returnCodes error -result {line 1 of the netlist is not a device: X0 a b sky130_fd_pr__nfet_01v8}

# Writing a 0 pulls q down: its pass gate weak and its pull-up strong, and on
# the rising side a strong pull-down and a weak pull-up. A 1 is the mirror.
test weak-skew-1 {the offsets against the write of a 0} -body {
    weak::skews 0 {pass 150 pulldown 90 pullup 60}
} -result {pass_q -0.15 pullup_q -0.06 pulldown_qb 0.09 pullup_qb 0.06}

test weak-skew-2 {the offsets against the write of a 1} -body {
    weak::skews 1 {pass 150 pulldown 90 pullup 60}
} -result {pass_qb -0.15 pullup_qb -0.06 pulldown_q 0.09 pullup_q 0.06}

test weak-skew-3 {gates moved behind their sources, other devices as they were} -body {
    set body [weak::subckt [file join $weak_cases array.spice] sa_col4_array]
    set lines [weak::skewed $body weak0 [weak_cell] [weak::skews 0 {pass 150 pulldown 90 pullup 60}]]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 5] [lindex $lines 6] [lrange $lines end-5 end-1]
} -result {{.subckt weak0 wl0 wl1 bl0 blb0 vdd vss} {X1 bl0__l3 skew_pass_q x0_0_q__a_1t2 vss__l5 sky130_fd_pr__nfet_01v8 ad=0.1365 pd=1.49 as=0.12095 ps=1.085 w=0.42 l=0.15} {X4 vdd__l10 skew_pullup_qb x0_0_qb__a_2t3 vdd__l11 sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1197 ps=1.41 w=0.42 l=0.15} {X5 x0_0_qb__a_2t4 wl0__l12 blb0__l13 vss__l14 sky130_fd_pr__nfet_01v8 ad=0.12095 pd=1.085 as=0.1365 ps=1.49 w=0.42 l=0.15} {{* gate offsets against the write} {vskew_pass_q skew_pass_q wl0__l4 dc -0.1500} {vskew_pullup_q skew_pullup_q x0_0_qb__a_2t1 dc -0.0600} {vskew_pulldown_qb skew_pulldown_qb x0_0_q__a_1t3 dc 0.0900} {vskew_pullup_qb skew_pullup_qb x0_0_q dc 0.0600}}}

# A second simulation: the nfet behind a -148 mV source at a 0.9 V gate must
# carry what the same nfet carries at 0.752 V, and a source of the wrong sign
# would give it the current of 1.048 V, about 2.6 times as much.
test weak-skew-4 {the gate offset source against a gate driven 148 mV lower, in ngspice} -setup {
    set weak_folder [makeDirectory weak_offset]
    file copy -force [file join $weak_cases offset.sp] $weak_folder
    set body {{.subckt skewed_cell d g s} {X0 d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {.ends skewed_cell}}
    set cell [dict create pass_q {1 nfet d g s}]
    set channel [open [file join $weak_folder skewed.spice] w]
    puts $channel [join [weak::skewed $body skewed_cell $cell {pass_q -0.148}] \n]
    close $channel
} -body {
    set log [exec sh -c "cd [list $weak_folder] && ngspice -b offset.sp 2>&1"]
    regexp {skewed_ua\s*=\s*(\S+)} $log -> skewed
    regexp {plain_ua\s*=\s*(\S+)} $log -> plain
    list [expr {abs($skewed / $plain - 1) < 1e-6}] [expr {$plain > 1}]
} -cleanup {
    removeDirectory weak_offset
} -result {1 1}

test weak-sigma-1 {the three offsets of the sigma file} -body {
    weak::sigmas [weak_sigma_file "set bitcell_three_sigma_mv {pass 148.2 pulldown 95 pullup 56.1}\n"]
} -result {pass 148.2 pulldown 95 pullup 56.1}

test weak-sigma-2 {a sigma file without the pull-up} -body {
    weak::sigmas [weak_sigma_file "set bitcell_three_sigma_mv {pass 148 pulldown 95}\n"]
} -returnCodes error -match glob -result {*sigma.tcl: no 3-sigma offset of the pullup device in mV}

test weak-sigma-3 {an offset just past 500 mV} -body {
    weak::sigmas [weak_sigma_file "set bitcell_three_sigma_mv {pass 500.1 pulldown 95 pullup 56}\n"]
} -returnCodes error -match glob -result {*sigma.tcl: no 3-sigma offset of the pass device in mV}

test weak-sigma-4 {a sigma file that is not Tcl} -body {
    weak::sigmas [weak_sigma_file "set bitcell_three_sigma_mv \[list pass\n"]
} -returnCodes error -match glob -result {*sigma.tcl: *}

test weak-sigma-5 {no sigma file} -body {
    weak::sigmas [file join $weak_cases missing.tcl]
} -returnCodes error -match glob -result {*missing.tcl: no such file}

test weak-sigma-6 {a sigma file whose table is not a dict} -body {
    weak::sigmas [weak_sigma_file "set bitcell_three_sigma_mv {pass 148 pulldown}\n"]
} -returnCodes error -match glob -result {*sigma.tcl: no dict bitcell_three_sigma_mv}

test weak-sigma-7 {the committed sigma file reads} -body {
    dict keys [weak::sigmas]
} -result {pass pulldown pullup}

test weak-judge-1 {the slower write, 0 slower} -body {
    weak::judge {write0_ps 612.5 write1_ps 480.0 held0_v 0.18 held1_v 1.62} 1.8
} -result 612.5

test weak-judge-2 {the slower write, 1 slower} -body {
    weak::judge {write0_ps 480.0 write1_ps 612.5 held0_v 0.0 held1_v 1.8} 1.8
} -result 612.5

test weak-judge-3 {a written 0 left just over 10 % of the supply} -body {
    weak::judge {write0_ps 480.0 write1_ps 612.5 held0_v 0.181 held1_v 1.8} 1.8
} -returnCodes error -result {the write of a 0 did not flip the cell or it fell back, q ends at 0.181 V}

test weak-judge-4 {a written 1 left just under 90 % of the supply} -body {
    weak::judge {write0_ps 480.0 write1_ps 612.5 held0_v 0.0 held1_v 1.619} 1.8
} -returnCodes error -result {the write of a 1 did not flip the cell or it fell back, q ends at 1.619 V}

test weak-judge-5 {a cell that never flipped leaves no write time} -body {
    weak::judge [weak::figures "held0_v = 1.800394e+00\nheld1_v = 6.478489e-05\n"] 1.8
} -returnCodes error -result {the write of a 0 did not flip the cell or it fell back, q ends at 1.800 V}

test weak-judge-6 {held values without a write time} -body {
    weak::judge [weak::figures "held0_v = 0\nheld1_v = 1.8\nwrite1_ps = 3e2\n"] 1.8
} -returnCodes error -result {ngspice printed no write0_ps}

test weak-judge-7 {a figure that is not a number} -body {
    weak::figures "write0_ps = nan\n"
} -returnCodes error -result {write0_ps = nan is not a number}

test weak-judge-8 {a log without figures} -body {
    weak::judge [weak::figures ""] 1.8
} -returnCodes error -result {ngspice printed no held0_v}

test weak-states-1 {an array without the storage nets of a cell} -body {
    weak::states xarray_0 0 {x0_0_q x0_0_qb}
} -returnCodes error -result {the array has no net x0_1_q}

test weak-main-1 {no netlist from sign-off} -body {
    exec env -u SIGNOFF_NETLIST SIGNOFF_HEADER=h SIGNOFF_DIR=. SIGNOFF_VDD=1.8 \
        [info nameofexecutable] [file join $weak_cases .. .. .. benches write_weak.tcl]
} -returnCodes error -result {Error: SIGNOFF_NETLIST is not set}

cleanupTests
