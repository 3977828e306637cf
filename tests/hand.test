package require tcltest 2
namespace import ::tcltest::*

set hand_cases [file join [file dirname [file normalize [info script]]] cases]
source [file join $hand_cases .. .. lib latch.tcl]
source [file join $hand_cases .. .. benches hand.tcl]

test hand-1.1 {error of a hand figure above the simulated one} -body {
    format %.3f [hand::error_pct 12.0 10.0]
} -result 20.000

test hand-1.2 {the same error for a hand figure as far below} -body {
    format %.3f [hand::error_pct 8.0 10.0]
} -result 20.000

test hand-1.3 {a factor of 2 low and high} -body {
    list [hand::error_pct 5.0 10.0] [hand::error_pct 20.0 10.0]
} -result {50.0 100.0}

test hand-1.4 {no error against a zero or negative simulation} -body {
    hand::error_pct 1.0 0
} -returnCodes error -match glob -result {no error of hand*}

test hand-2.1 {figures printed by a deck} -body {
    dict get [hand::read_log [file join $hand_cases hand_run.log]] cbl_ff
} -result 1.3210025000e+01

test hand-2.2 {a figure that is not a number} -body {
    hand::read_log [file join $hand_cases hand_garbled.log]
} -returnCodes error -match glob -result {*split_ps = abc is not a number}

test hand-2.3 {no run log} -body {
    hand::read_log [file join $hand_cases no_such_run.log]
} -returnCodes error -match glob -result {*no such file}

test hand-3.1 {hand figures at one corner} -body {
    hand::read_size [file join $hand_cases hand_size.tcl] ss_hot
} -result {c_bl_ff 14.007 t_bl_split_ps 13.65}

# ratio of the bus discharge: 5 pF x 0.9 V / 125 uA = 36 ns by hand
test hand-5.1 {hand over simulated time of the 5 pF bus} -setup {
    source [file join $hand_cases .. .. benches bus5p.tcl]
} -body {
    list [format %.3f [hand::bus_ratio 125.0 1.8 36.0]] [format %.3f [hand::bus_ratio 125.0 1.8 72.0]]
} -result {1.000 0.500}

test hand-5.2 {no ratio without a read current} -body {
    hand::bus_ratio 0 1.8 36.0
} -returnCodes error -match glob -result {no ratio*}

# split waveform of read_core, read at t_sae
test hand-6.1 {value between two points of a waveform} -setup {
    source [file join $hand_cases .. .. benches read_core.tcl]
} -body {
    format %.4f [hand::value_at [file join $hand_cases hand_split.txt] 1.5e-9]
} -result 0.0600

test hand-6.2 {a waveform that ends before the time asked for} -body {
    hand::value_at [file join $hand_cases hand_split.txt] 3e-9
} -returnCodes error -match glob -result {*ends before 3000* ps}

test hand-6.3 {a garbled waveform} -body {
    hand::value_at [file join $hand_cases hand_split_garbled.txt] 1.5e-9
} -returnCodes error -match glob -result {*is not a time and a value}

test hand-6.4 {no waveform} -body {
    hand::value_at [file join $hand_cases no_such_split.txt] 1e-9
} -returnCodes error -match glob -result {*no such file}

test hand-6.5 {the post step of read_core refuses a size file without its figures} -setup {
    set hand_top [makeDirectory hand_core]
    file mkdir [file join $hand_top build sa_col4 sky130A] [file join $hand_top run]
    file copy -force [file join $hand_cases hand_size.tcl] [file join $hand_top build sa_col4 sky130A size.tcl]
    file copy -force [file join $hand_cases hand_run.log] [file join $hand_top run run.log]
} -body {
    set here [pwd]
    cd $hand_top
    try {
        set status [catch {exec env SIGNOFF_DIR=[file join $hand_top run] SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
            tclsh [file join $hand_cases .. .. benches read_core.tcl] 2>@1} output]
    } finally {
        cd $here
    }
    list $status $output
} -cleanup {
    removeDirectory hand_core
} -match glob -result {1 {Error: *size.tcl has no t_split_ps at tt*}}

# Full runs of the script, as sign-off's post step makes them: from a folder
# that holds the size file at its usual place, with the run log in SIGNOFF_DIR.
proc hand_run {corner args} {
    set top [makeDirectory hand_top]
    file mkdir [file join $top build sa_col4 sky130A] [file join $top run]
    file copy -force [file join $::hand_cases hand_size.tcl] [file join $top build sa_col4 sky130A size.tcl]
    file copy -force [file join $::hand_cases hand_run.log] [file join $top run run.log]
    set script [file join $::hand_cases .. .. benches hand.tcl]
    set here [pwd]
    cd $top
    try {
        set status [catch {
            exec env SIGNOFF_DIR=[file join $top run] SIGNOFF_CORNER=$corner tclsh $script {*}$args 2>@1
        } output]
    } finally {
        cd $here
        removeDirectory hand_top
    }
    list $status [string trim $output]
}

test hand-4.1 {errors of two figures at tt} -body {
    hand_run tt cbl_error_pct=cbl_ff:c_bl_ff hand_error_pct=split_ps:t_bl_split_ps
} -result [list 0 "cbl_error_pct = 2.35\nhand_error_pct = 68.54"]

test hand-4.2 {a corner the size file does not hold} -body {
    hand_run ff_cold cbl_error_pct=cbl_ff:c_bl_ff
} -match glob -result {1 {Error: *size.tcl has no c_bl_ff at ff_cold*}}

test hand-4.3 {a figure the deck did not print} -body {
    hand_run tt tau_error_pct=tau_ps:c_bl_ff
} -match glob -result {1 {Error: the deck printed no tau_ps*}}

test hand-4.4 {a garbled comparison} -body {
    hand_run tt cbl_ff
} -match glob -result {1 {Error: cbl_ff is not NAME=SIM:HAND*}}

# 100 abs(13.21 - 30.70) / 30.70 = 56.97 % and 100 abs(30.70 - 13.21) / 13.21 = 132.42 %
test hand-4.6 {two figures of one run, in both orders} -body {
    hand_run tt low=cbl_ff/split_ps high=split_ps/cbl_ff
} -result [list 0 "low = 56.97\nhigh = 132.42"]

test hand-4.7 {a reference the deck did not print} -body {
    hand_run tt core=split_ps/t_core_ps
} -match glob -result {1 {Error: the deck printed no t_core_ps*}}

test hand-4.8 {a comparison with both separators} -body {
    hand_run tt mixed=split_ps/cbl_ff:c_bl_ff
} -match glob -result {1 {Error: mixed=split_ps/cbl_ff:c_bl_ff is not NAME=SIM:HAND*}}

test hand-4.5 {no comparison at all} -body {
    hand_run tt
} -match glob -result {1 {Error: no comparison given*}}


# read_core post step on a run of known figures. By hand: the wordline crosses
# 50 % at 1.0 ns and t_sae is 400 ps, so the splits are read at 1.4 ns, 160 mV
# on one ramp and 150 mV on the other. The margin is 400 / 320 - 1 = 25 %. The
# hand split of 120 mV at t_sae is 20 % from the smaller, 150 mV. The
# restore by hand is 1.8 V x (10 x 1.0 + 5 x 0.5 + 10 x 0.2 + 5.0) fC = 35.1 fJ,
# with 5 fC of the pfets that pre_n turns on, which is 64.9 % from 100 fJ and
# 29.8 % from 50 fJ.
proc hand_read_core {log split0 split1} {
    set cases [file join [file dirname [file normalize [info script]]] cases read_core]
    set work [makeDirectory hand_read_core]
    set run [file join $work run]
    file mkdir $run [file join $work build sa_col4 sky130A]
    file copy [file join $cases size.tcl] [file join $work build sa_col4 sky130A size.tcl]
    file copy [file join $cases $log] [file join $run run.log]
    foreach name [list $split0 $split1] value {0 1} {
        if {$name ne ""} {
            file copy [file join $cases $name] [file join $run latch_split$value.txt]
        }
    }
    set here [pwd]
    cd $work
    try {
        set status [catch {exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
            [info nameofexecutable] [file join $cases .. .. .. benches read_core.tcl] 2>@1} output]
    } finally {
        cd $here
        removeDirectory hand_read_core
    }
    list $status [split $output \n]
}

test hand-7.1 {read_core: smaller split, margin and worse energy error} -body {
    hand_read_core run.log split_160mv.txt split_150mv.txt
} -result {0 {{split_error_pct = 0.00} {sae_split0_mv = 160.00} {sae_split1_mv = 150.00} {sae_split_mv = 150.00} {sae_split_error_pct = 20.00} {sae_margin_pct = 25.00} {energy_error_pct = 64.90}}}

test hand-7.2 {read_core: the same with both reads swapped} -body {
    hand_read_core run_swapped.log split_150mv.txt split_160mv.txt
} -result {0 {{split_error_pct = 0.00} {sae_split0_mv = 150.00} {sae_split1_mv = 160.00} {sae_split_mv = 150.00} {sae_split_error_pct = 20.00} {sae_margin_pct = 25.00} {energy_error_pct = 64.90}}}

test hand-7.3 {read_core: a missing waveform fails} -body {
    lindex [hand_read_core run.log split_160mv.txt ""] 0
} -result 1

test hand-7.4 {read_core: a run without the wordline crossing fails} -body {
    hand_read_core run_no_wl.log split_160mv.txt split_150mv.txt
} -match glob -result {1 {{split_error_pct = 0.00} {Error: the deck printed no wl_ps} *}}

# the column devices of the benches as their generator writes them
test hand-8.1 {benches/column.inc is the output of benches/column.tcl} -body {
    set bench_dir [file join [file dirname [file normalize [info script]]] .. benches]
    set channel [open [file join $bench_dir column.inc]]
    set committed [read $channel]
    close $channel
    expr {[exec [info nameofexecutable] [file join $bench_dir column.tcl]] eq [string trimright $committed \n]}
} -result 1

test hand-8.2 {every kit device of the column include carries its junctions} -body {
    set channel [open [file join [file dirname [file normalize [info script]]] .. benches column.inc]]
    set lines [split [read $channel] \n]
    close $channel
    set bare {}
    foreach line $lines {
        if {[string match X* $line] && ![regexp {ad=\S+ as=\S+ pd=\S+ ps=\S+} $line]} {
            lappend bare $line
        }
    }
    list [llength [lsearch -all $lines X*]] $bare
} -result {14 {}}

# the simplified latch of the steps bench, generated from a size file
proc hand_steps {size_file} {
    set script [file join [file dirname [file normalize [info script]]] .. benches steps.tcl]
    set status [catch {exec [info nameofexecutable] $script $size_file 2>@1} output]
    list $status $output
}

test hand-9.1 {benches/steps.inc is the output of benches/steps.tcl for the size file of make} -body {
    set bench_dir [file join [file dirname [file normalize [info script]]] .. benches]
    set channel [open [file join $bench_dir steps.inc]]
    set committed [read $channel]
    close $channel
    lassign [hand_steps [file join $bench_dir .. build sa_col4 sky130A size.tcl]] status text
    list $status [expr {$text eq [string trimright $committed \n]}]
} -result {0 1}

# A single finger has end regions, 0.265 um x 0.5 = 0.1325 um2 and 2 (0.5 + 0.265)
# = 1.53 um. Two shared 1.0 um fingers carry 0.14 um each side, 0.14 um2 and
# 1.0 + 0.28 = 1.28 um apiece.
test hand-9.2 {junctions of single and shared fingers, and t_sae} -body {
    lassign [hand_steps [file join $hand_cases steps two_fingers.tcl]] status text
    set lines [split $text \n]
    list $status [lsearch -inline $lines .param*] [llength [lsearch -all $lines X*]] \
        [lsearch -inline $lines {XMISOL *}] [lsearch -inline $lines {XMNL_2 *}]
} -result {0 {.param t_sae=300p} 10 {XMISOL sa switch dl vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.1325 as=0.1325 pd=1.53 ps=1.53} {XMNL_2 sa sab tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.14 as=0.14 pd=1.28 ps=1.28}}

test hand-9.3 {a size file without t_sae} -body {
    hand_steps [file join $hand_cases steps no_t_sae.tcl]
} -match glob -result {1 {Error: *no_t_sae.tcl has no t_sae_ps*}}

test hand-9.4 {a size file without the footer} -body {
    hand_steps [file join $hand_cases steps no_footer.tcl]
} -match glob -result {1 {Error: *no_footer.tcl: no size for MFOOT*}}

test hand-9.5 {a width that is not a number} -body {
    hand_steps [file join $hand_cases steps garbled_width.tcl]
} -match glob -result {1 {Error: *garbled_width.tcl: MFOOT is not a size of fingers and width*}}

test hand-9.6 {no size file} -body {
    hand_steps [file join $hand_cases steps no_such_size.tcl]
} -match glob -result {1 {Error: no size file *no_such_size.tcl*}}

test hand-9.7 {every kit device of the steps include carries its junctions} -body {
    set channel [open [file join [file dirname [file normalize [info script]]] .. benches steps.inc]]
    set lines [split [read $channel] \n]
    close $channel
    set bare {}
    foreach line $lines {
        if {[string match X* $line] && ![regexp {ad=\S+ as=\S+ pd=\S+ ps=\S+} $line]} {
            lappend bare $line
        }
    }
    list [llength [lsearch -all $lines X*]] $bare
} -result {28 {}}

cleanupTests
