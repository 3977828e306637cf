# Post step of the slice benches on runs of known figures

package require tcltest 2
namespace import ::tcltest::*

set slice_cases [file join [file dirname [file normalize [info script]]] cases slice_bench]
set slice_post [file join $slice_cases .. .. .. benches slice.tcl]

# ngspice runs of the dividers and RC discharges, once for every case
set slice_waves [makeDirectory slice_waves]
foreach slice_deck {divider.sp rc.sp} {
    file copy -force [file join $slice_cases $slice_deck] $slice_waves
    exec sh -c "cd [list $slice_waves] && ngspice -b $slice_deck > $slice_deck.log 2>&1"
}

# Runs the post step as sign-off does: from a folder that holds the size file
# at its usual place, with run.log and the waveforms in SIGNOFF_DIR. files maps
# a name in SIGNOFF_DIR to a file of the cases or of the ngspice runs.
proc slice_run {bench log files} {
    set top [makeDirectory slice_top]
    set run [file join $top run]
    file mkdir $run [file join $top build sa_col4 sky130A]
    file copy -force [file join $::slice_cases size.tcl] [file join $top build sa_col4 sky130A size.tcl]
    file copy -force [file join $::slice_cases $log] [file join $run run.log]
    dict for {name source} $files {
        foreach folder [list $::slice_waves $::slice_cases] {
            if {[file exists [file join $folder $source]]} {
                file copy -force [file join $folder $source] [file join $run $name]
                break
            }
        }
    }
    set here [pwd]
    cd $top
    try {
        set status [catch {exec env SIGNOFF_DIR=$run SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
            [info nameofexecutable] $::slice_post $bench 2>@1} output]
    } finally {
        cd $here
        removeDirectory slice_top
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}]
    list $status $lines
}

# the figure NAME of an output, as a number
proc slice_figure {output name} {
    foreach line $output {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return "no $name"
}

# Kickback. Divider a: the steady line moves 30 mV, the firing line 12 mV
# from the held one. Divider b: 6 mV and 24 mV. Either way round the worse
# data value is 30 mV, which is 91.67 % from the 2.5 mV of the size file.
test slice-kick-1 {dividers known by hand, a then b} -body {
    lassign [slice_run kickback kick.log {kick0.txt divider_a.txt kick1.txt divider_b.txt}] status output
    list $status [lmap name {excursion0_mv difference0_mv excursion1_mv difference1_mv kickback_mv kickback_error_pct} {
        format %.1f [slice_figure $output $name]
    }]
} -result {0 {30.0 12.0 6.0 24.0 30.0 91.7}}

# The steady lines step up by 30 and 6 mV from their lowest point, which is
# the kick that the hand figure of 2.5 mV is held against
test slice-kick-7 {the rise of the steady line after its lowest point, either way round} -body {
    lmap slice_pair {{divider_a.txt divider_b.txt} {divider_b.txt divider_a.txt}} {
        lassign [slice_run kickback kick.log [list kick0.txt [lindex $slice_pair 0] kick1.txt [lindex $slice_pair 1]]] status output
        list $status {*}[lmap name {jump0_mv jump1_mv jump_mv kickback_error_pct} {format %.1f [slice_figure $output $name]}]
    }
} -result {{0 30.0 6.0 30.0 91.7} {0 6.0 30.0 30.0 91.7}}

test slice-kick-2 {the same dividers, b then a} -body {
    lassign [slice_run kickback kick.log {kick0.txt divider_b.txt kick1.txt divider_a.txt}] status output
    list $status [format %.1f [slice_figure $output kickback_mv]]
} -result {0 30.0}

test slice-kick-3 {a missing waveform} -body {
    lindex [slice_run kickback kick.log {kick0.txt divider_a.txt}] 0
} -result 1

test slice-kick-4 {a waveform that ends inside the window} -setup {
    set slice_channel [open [file join $slice_waves divider_a.txt]]
    set slice_short [open [file join $slice_waves divider_short.txt] w]
    while {[gets $slice_channel slice_line] >= 0} {
        if {[lindex $slice_line 0] > 1.8e-9} {
            break
        }
        puts $slice_short $slice_line
    }
    close $slice_channel
    close $slice_short
} -body {
    slice_run kickback kick.log {kick0.txt divider_short.txt kick1.txt divider_b.txt}
} -match glob -result {1 {{Error: the waveform ends before 1950.0 ps}}}

test slice-kick-5 {a field that is not a number} -body {
    slice_run kickback kick.log {kick0.txt kick_garbled.txt kick1.txt divider_b.txt}
} -match glob -result {1 {{Error: *kick0.txt:2: nan? is not a number}}}

test slice-kick-6 {a line with too few fields} -body {
    slice_run kickback kick.log {kick0.txt recovery_garbled.txt kick1.txt divider_b.txt}
} -match glob -result {1 {{Error: *kick0.txt:2: 12 fields, 6 expected}}}

# Equalise. 1.8 V exp(-1 ns / tau) for tau = 250 ps is 32.97 mV, the largest
# of the four columns in either order.
test slice-equalise-1 {RC discharges known by hand} -body {
    lassign [slice_run equalise equalise.log {equalise.txt rc_a.txt}] status output
    set residual [slice_figure $output residual_mv]
    list $status [expr {abs($residual / (1800 * exp(-4.0)) - 1) < 0.01}] \
        [expr {abs([slice_figure $output written0_mv] / (1800 * exp(-5.0)) - 1) < 0.01}]
} -result {0 1 1}

test slice-equalise-2 {the same discharges in the other order} -body {
    lassign [slice_run equalise equalise.log {equalise.txt rc_b.txt}] status output
    list $status [expr {abs([slice_figure $output residual_mv] / (1800 * exp(-4.0)) - 1) < 0.01}]
} -result {0 1}

test slice-equalise-3 {a write of a 1 that left q under 90 %} -body {
    slice_run equalise equalise_not_written.log {equalise.txt rc_a.txt}
} -result {1 {{Error: the write of a 1 left q at 1.610 V}}}

test slice-equalise-4 {a write of a 0 that left q over 10 %} -body {
    slice_run equalise equalise_zero_high.log {equalise.txt rc_a.txt}
} -result {1 {{Error: the write of a 0 left q at 0.181 V}}}

# Read. The split just over 100 mV and the wrong output just under 0.18 V pass.
# The slower read reaches 100 mV at 354 ps, and t_sae = 425 ps of the size
# file is 425 / 354 - 1 = 20.06 % after it. The hand figures of the size file,
# 300 ps to the split and 110 mV at t_sae, lie 15.25 % and 9.89 % from them.
test slice-read-1 {worse access and energy, the split at sae and its margin, and the hand errors} -body {
    lassign [slice_run read read.log {}] status output
    list $status $output
} -result {0 {{wl_to_data_ps = 660.00} {sae_split_mv = 100.10} {sae_margin_pct = 20.06} {opposed_error_pct = 15.25} {sae_split_error_pct = 9.89} {energy_fj = 480.00} {access_error_pct = 1.52} {energy_error_pct = 4.17}}}

test slice-read-2 {the same with the data values swapped} -body {
    lassign [slice_run read read_swapped.log {}] status output
    list $status [lmap name {wl_to_data_ps sae_split_mv sae_margin_pct opposed_error_pct sae_split_error_pct energy_fj} {slice_figure $output $name}]
} -result {0 {660.00 100.10 20.06 15.25 9.89 480.00}}

test slice-read-6 {no time at which the split reached 100 mV} -body {
    lindex [slice_run read read_no_reach.log {}] 0
} -result 1

test slice-read-7 {a split that reached 100 mV at the wordline} -body {
    slice_run read read_reach_zero.log {}
} -result {1 {{Error: read of a 1: the split reached 100 mV 0.0 ps after the wordline}}}

test slice-read-3 {the other output at 0.181 V} -body {
    slice_run read read_wrong.log {}
} -result {1 {{Error: read of a 1: the other output reached 0.181 V}}}

test slice-read-4 {a split of 99.9 mV at sae} -body {
    slice_run read read_small_split.log {}
} -result {1 {{Error: read of a 1: the split at sae was 99.9 mV, under the 100 mV of t_sae}}}

test slice-read-5 {a figure the deck did not print} -body {
    slice_run read read_no_energy.log {}
} -result {1 {{Error: the deck printed no energy1_fj}}}

# Sense
test slice-sense-1 {the worse data value, either way round} -body {
    list [slice_run sense sense.log {}] [slice_run sense sense_swapped.log {}]
} -result {{0 {{sae_to_out_ps = 230.00}}} {0 {{sae_to_out_ps = 230.00}}}}

test slice-sense-2 {a read with the wrong output up} -body {
    slice_run sense sense_wrong.log {}
} -result {1 {{Error: read of a 0: the other output reached 0.500 V}}}

# Write. A 0 held at 0.179 V and a 1 at 1.621 V still count.
test slice-write-1 {the slower flip, either way round} -body {
    list [slice_run write write.log {}] [slice_run write write_swapped.log {}]
} -result {{0 {{write_ps = 320.00}}} {0 {{write_ps = 320.00}}}}

test slice-write-2 {a written 1 that fell back to 1.619 V} -body {
    slice_run write write_fell_back.log {}
} -result {1 {{Error: the written 1 did not hold, q ends at 1.619 V}}}

# Latch recovery: 4 mV and 2 mV left at 3.025 ns, the worse in either order.
# Both differences fall linearly from 1.5 V at 2.0 ns to 4 and 2 mV at
# 3.025 ns, so 100 to 30 mV take 1.025 ns x 70 mV / 1.496 V = 47.96 ps,
# tau 47.96 / ln(10 / 3) = 39.84 ps, 201.24 % from the 120 ps of the size file.
test slice-recovery-1 {the worse latch node after the restore} -body {
    lassign [slice_run latch_recovery recovery.log {recovery.txt recovery.txt}] status output
    list $status $output
} -result {0 {{recovery0_mv = 4} {recovery1_mv = 2} {recovery_mv = 4} {tau_ps = 39.84} {tau_error_pct = 201.24}}}

test slice-recovery-2 {the same with the data values swapped} -body {
    lassign [slice_run latch_recovery recovery.log {recovery.txt recovery_swapped.txt}] status output
    list $status [slice_figure $output recovery_mv] [slice_figure $output tau_ps]
} -result {0 4 39.84}

test slice-recovery-3 {the read after it came out wrong} -body {
    slice_run latch_recovery recovery.log {recovery.txt recovery_wrong.txt}
} -match glob -result {1 {{Error: the read of a 1 after a 0 came out wrong*}}}

test slice-recovery-4 {no bench named} -body {
    slice_run nothing recovery.log {}
} -match glob -result {1 {{Error: usage: *}}}

# Restore time constants. The RC discharges of rc.sp fall from 1.8 V with tau
# 100 to 250 ps, so their time from 100 to 30 mV is tau ln(10 / 3). The slowest
# is taken in either order, and held against the size file's 200 ps (equalise)
# and 120 ps (latch_recovery), 20 % short of 250 and 150 ps.
test slice-tau-1 {the slowest equalise restore, either way round} -body {
    lmap slice_wave_file {rc_a.txt rc_b.txt} {
        lassign [slice_run equalise equalise.log [list equalise.txt $slice_wave_file]] status output
        list $status [expr {abs([slice_figure $output tau_ps] / 250.0 - 1) < 0.005}] [slice_figure $output tau_error_pct]
    }
} -result {{0 1 20.00} {0 1 20.00}}

test slice-tau-2 {the slower latch restore, either way round} -body {
    lmap slice_wave_file {rc_recovery.txt rc_recovery_b.txt} {
        lassign [slice_run latch_recovery recovery_rc.log [list recovery.txt $slice_wave_file]] status output
        list $status [expr {abs([slice_figure $output tau_ps] / 150.0 - 1) < 0.005}] [slice_figure $output tau_error_pct] \
            [expr {abs([slice_figure $output recovery_mv] / (1800 * exp(-1000.0 / 150)) - 1) < 0.01}]
    }
} -result {{0 1 20.00 1} {0 1 20.00 1}}

# decay_ps alone, in a child interpreter
set slice_child [interp create]
$slice_child eval {set argv0 slice_bench}
$slice_child eval [list source $slice_post]

test slice-tau-3 {an exponential sampled every ps, and one that starts under 100 mV} -body {
    set slice_times {}
    set slice_values {}
    for {set slice_step 0} {$slice_step <= 1000} {incr slice_step} {
        lappend slice_times [expr {1e-12 * $slice_step}]
        lappend slice_values [expr {-1.8 * exp(-$slice_step / 80.0)}]
    }
    list [format %.2f [$slice_child eval [list slice::decay_ps $slice_times $slice_values 0.0 wave]]] \
        [catch {$slice_child eval [list slice::decay_ps $slice_times $slice_values 400e-12 wave]} slice_message] $slice_message
} -result {80.00 1 {wave: the difference is under 100 mV at the restore already}}

test slice-tau-4 {a difference that never falls under 30 mV} -body {
    $slice_child eval [list slice::decay_ps {0 1e-10 2e-10 3e-10} {0.5 0.2 0.05 0.04} 0.0 wave]
} -returnCodes error -result {wave: the difference never falls under 30 mV after the restore}

interp delete $slice_child

# the committed decks are the generator's output
test slice-decks-1 {benches/*.sp of the slice are the output of benches/slice_decks.tcl} -body {
    set slice_out [makeDirectory slice_decks]
    set slice_bench_dir [file join $slice_cases .. .. .. benches]
    exec [info nameofexecutable] [file join $slice_bench_dir slice_decks.tcl] $slice_out
    set slice_differ {}
    foreach slice_name {sense read kickback equalise write latch_recovery offset} {
        set slice_channel [open [file join $slice_out $slice_name.sp]]
        set slice_made [read $slice_channel]
        close $slice_channel
        set slice_channel [open [file join $slice_bench_dir $slice_name.sp]]
        set slice_committed [read $slice_channel]
        close $slice_channel
        if {$slice_made ne $slice_committed} {
            lappend slice_differ $slice_name
        }
    }
    removeDirectory slice_decks
    set slice_differ
} -result {}

test slice-decks-2 {the generator refuses a folder that does not exist} -body {
    list [catch {exec [info nameofexecutable] [file join $slice_cases .. .. .. benches slice_decks.tcl] \
        [file join $slice_cases no_such_folder] 2>@1} slice_message] [lindex [split $slice_message \n] 0]
} -result {1 {usage: tclsh benches/slice_decks.tcl FOLDER}}

removeDirectory slice_waves
cleanupTests
