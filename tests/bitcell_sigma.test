# Threshold mismatch study of the bitcell devices

package require tcltest 2
namespace import -force ::tcltest::*

set sigma_repo [file dirname [file dirname [file normalize [info script]]]]
set sigma_cases [file join $sigma_repo tests cases bitcell_sigma]
set sigma_study [file join $sigma_repo benches study bitcell_sigma]
source [file join $sigma_study run.tcl]

proc sigma_read {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# status, and the lines of stdout and stderr of a script of the study
proc sigma_script {script args} {
    set status [catch {exec [info nameofexecutable] [file join $::sigma_study $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $output"}]
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}]
    list $status $lines
}

# the hand-made log with PATTERN replaced by regsub -line, as a scratch file
proc sigma_variant {name pattern replacement} {
    set text [sigma_read [file join $::sigma_cases mismatch.txt]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "$pattern is not in mismatch.txt"
    }
    makeFile $text $name
}

# Hand-made logs. pass: 50 at 700 mV and 50 at 760 mV, so the mean is 730 mV
# and sigma 30 mV x sqrt(100/99) = 30.151 mV. pulldown: 600 and 640 mV in
# turn, 620 mV and 20.101 mV. pullup: 99 at 800 mV and one at 1000 mV, so the
# mean is 802 mV and sigma is sqrt((99 x 2^2 + 198^2) / 99) = 20.000 mV.
test sigma-1.1 {mean, sigma and 3 sigma of logs known by hand} -body {
    sigma_script post.tcl [file join $sigma_cases mismatch.txt] [file join $sigma_cases nominal.txt]
} -result {0 {{device    samples nominal_mv  mean_mv sigma_mv 3sigma_mv} {pass          100      725.0    730.0     30.2      90.5} {pulldown      100      610.0    620.0     20.1      60.3} {pullup        100      790.0    802.0     20.0      60.0}}}

test sigma-1.2 {99 thresholds of a device} -setup {
    set sigma_log [sigma_variant short.txt {^vt_pass_100 .*\n} ""]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile short.txt
} -match glob -result {1 {{Error: *short.txt: 99 thresholds of pass, 100 expected}}}

test sigma-1.3 {101 thresholds of a device} -setup {
    set sigma_log [sigma_variant long.txt {^(vt_pullup_100 .*)$} "\\1\nvt_pullup_101       =  8.000000e-01"]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile long.txt
} -match glob -result {1 {{Error: *long.txt:311: pullup instance 101 is outside 1 to 100}}}

test sigma-1.4 {an instance given twice} -setup {
    set sigma_log [sigma_variant twice.txt {^vt_pullup_100 } "vt_pullup_99 "]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile twice.txt
} -match glob -result {1 {{Error: *twice.txt:310: pullup instance 99 is given twice}}}

test sigma-1.5 {a threshold that is not a number} -setup {
    set sigma_log [sigma_variant garbled.txt {^(vt_pulldown_7 +=  )6\.000000e-01$} {\16.0000o0e-01}]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile garbled.txt
} -match glob -result {1 {{Error: *garbled.txt:117: '6.0000o0e-01' is not a number}}}

test sigma-1.6 {a meas that failed, which ngspice reports and passes over} -setup {
    set sigma_log [sigma_variant failed.txt {^vt_pass_3 .*$} "\nError: measure  vt_pass_3  when(WHEN) : out of interval"]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile failed.txt
} -match glob -result {1 {{Error: *failed.txt: ngspice reported 'Error: measure  vt_pass_3  when(WHEN) : out of interval'}}}

test sigma-1.7 {a device the study does not hold} -setup {
    set sigma_log [sigma_variant access.txt {^vt_pass_1 } "vt_access_1 "]
} -body {
    sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]
} -cleanup {
    removeFile access.txt
} -match glob -result {1 {{Error: *access.txt:11: no device access in the study}}}

test sigma-1.8 {an empty log and a missing one} -setup {
    set sigma_log [makeFile "" empty.txt]
} -body {
    list [sigma_script post.tcl $sigma_log [file join $sigma_cases nominal.txt]] \
        [sigma_script post.tcl [file join $sigma_cases mismatch.txt] [file join $sigma_cases no_such_log.txt]]
} -cleanup {
    removeFile empty.txt
} -match glob -result {{1 {{Error: *empty.txt: 0 thresholds of pass, 100 expected}}} {1 {{Error: *no_such_log.txt: no such file}}}}

test sigma-1.9 {two instances in the nominal log} -setup {
    set sigma_log [makeFile "[sigma_read [file join $sigma_cases nominal.txt]]vt_pass_2 = 7.250000e-01\n" nominal_two.txt]
} -body {
    sigma_script post.tcl [file join $sigma_cases mismatch.txt] $sigma_log
} -cleanup {
    removeFile nominal_two.txt
} -match glob -result {1 {{Error: *nominal_two.txt:*: pass instance 2 is outside 1 to 1}}}

test sigma-1.10 {one log only} -body {
    sigma_script post.tcl [file join $sigma_cases mismatch.txt]
} -result {2 {{usage: tclsh benches/study/bitcell_sigma/post.tcl MISMATCH_LOG NOMINAL_LOG}}}

test sigma-1.11 {the result file of the hand-made logs, read back} -body {
    set sigma_text [sigma::result [sigma::figures [file join $sigma_cases mismatch.txt] [file join $sigma_cases nominal.txt]] \
        "tclsh benches/study/bitcell_sigma/run.tcl" 0123abc]
    set sigma_interp [interp create -safe]
    $sigma_interp eval $sigma_text
    set sigma_values [lmap sigma_name {samples nominal_mv mean_mv sigma_mv three_sigma_mv} {$sigma_interp eval set bitcell_$sigma_name}]
    interp delete $sigma_interp
    list [lindex [split $sigma_text \n] 0] $sigma_values
} -result {{# Generated by tclsh benches/study/bitcell_sigma/run.tcl at commit 0123abc. Do not edit.} {100 {pass 725.0 pulldown 610.0 pullup 790.0} {pass 730.0 pulldown 620.0 pullup 802.0} {pass 30.2 pulldown 20.1 pullup 20.0} {pass 90.5 pulldown 60.3 pullup 60.0}}}

# sizes and decks
test sigma-2.1 {sizes of the bitcell's schematic} -body {
    sigma::sizes [file join $sigma_repo cells sky130A hydsa_bitcell.sch]
} -result {pass {sky130_fd_pr__nfet_01v8 0.42 0.15} pulldown {sky130_fd_pr__nfet_01v8 0.64 0.15} pullup {sky130_fd_pr__pfet_01v8 0.42 0.15}}

test sigma-2.2 {the two pass gates of different widths} -setup {
    set sigma_text [sigma_read [file join $sigma_repo cells sky130A hydsa_bitcell.sch]]
    regsub {(name=MPGR\n)W=0.42} $sigma_text {\1W=0.5} sigma_text
    set sigma_schematic [makeFile $sigma_text wide.sch]
} -body {
    sigma::sizes $sigma_schematic
} -cleanup {
    removeFile wide.sch
} -returnCodes error -match glob -result {*wide.sch: MPGL and MPGR differ}

test sigma-2.3 {a schematic without MPUR} -setup {
    set sigma_text [sigma_read [file join $sigma_repo cells sky130A hydsa_bitcell.sch]]
    regsub {name=MPUR} $sigma_text {name=MPXR} sigma_text
    set sigma_schematic [makeFile $sigma_text no_pullup.sch]
} -body {
    sigma::sizes $sigma_schematic
} -cleanup {
    removeFile no_pullup.sch
} -returnCodes error -match glob -result {*no_pullup.sch: no MPUR}

# 100 nA x W/L is 280 nA for 0.42/0.15 and 426.7 nA for 0.64/0.15. The nfet
# current leaves its drain supply at the plus end, so it is negative.
test sigma-2.4 {drain supplies and meas currents of the nominal deck} -body {
    set sigma_deck [sigma_read [file join $sigma_study bitcell_nominal.sp]]
    list [regexp -all -inline -line {^v\w+ d_\w+ 0 \S+$} $sigma_deck] \
        [regexp -all -inline -line {i\(v\w+\)=\S+$} $sigma_deck]
} -result {{{vpass_1 d_pass_1 0 0.05} {vpulldown_1 d_pulldown_1 0 0.05} {vpullup_1 d_pullup_1 0 -0.05}} {i(vpass_1)=-2.8000e-07 i(vpulldown_1)=-4.2667e-07 i(vpullup_1)=2.8000e-07}}

test sigma-2.5 {the committed decks are those that run.tcl writes today} -body {
    set sigma_sizes [sigma::sizes [file join $sigma_repo cells sky130A hydsa_bitcell.sch]]
    lmap {sigma_name sigma_section sigma_count} {bitcell_sigma.sp tt_mm 100 bitcell_nominal.sp tt 1} {
        set sigma_deck [sigma_read [file join $sigma_study $sigma_name]]
        regexp -line {^\.lib "(.*)" } $sigma_deck -> sigma_library
        expr {[sigma::deck [lindex [split $sigma_deck \n] 0] $sigma_library $sigma_section $sigma_count $sigma_sizes] eq $sigma_deck}
    }
} -result {1 1}

test sigma-2.6 {the committed decks reach the kit through the link beside them} -body {
    lmap sigma_name {bitcell_sigma.sp bitcell_nominal.sp} {
        regexp -inline -line {^\.lib .*$} [sigma_read [file join $sigma_study $sigma_name]]
    }
} -result {{{.lib "pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt_mm}} {{.lib "pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt}}}

# Two instances of each device with the deck of the study. With mismatch the
# two differ, and a second run draws the same numbers from the same seed.
# With mismatch off they are equal.
proc sigma_pair {folder section} {
    set library [file join $::env(PDK_ROOT) $sigma::library]
    set sizes [sigma::sizes [file join $::sigma_repo cells sky130A hydsa_bitcell.sch]]
    sigma::save [file join $folder .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    sigma::save [file join $folder pair.sp] [sigma::deck "hydsa_bitcell pairs" $library $section 2 $sizes]
    sigma::read_log [sigma::simulate $folder pair.sp] 2
}

test sigma-3.1 {two instances draw their own mismatch, again the same with the same seed} -setup {
    set sigma_folder [makeDirectory sigma_pair]
} -body {
    set sigma_first [sigma_pair $sigma_folder tt_mm]
    set sigma_second [sigma_pair $sigma_folder tt_mm]
    set sigma_nominal [sigma_pair $sigma_folder tt]
    list [expr {$sigma_first eq $sigma_second}] [dict map {sigma_device sigma_pair} $sigma_first {
        expr {abs([lindex $sigma_pair 0] - [lindex $sigma_pair 1]) > 1e-4}
    }] [dict map {sigma_device sigma_pair} $sigma_nominal {
        expr {[lindex $sigma_pair 0] == [lindex $sigma_pair 1]}
    }]
} -cleanup {
    removeDirectory sigma_pair
} -result {1 {pass 1 pulldown 1 pullup 1} {pass 1 pulldown 1 pullup 1}}

# run.tcl from a scratch top, into a folder that holds the result of an earlier run
proc sigma_run {environment} {
    set top [makeDirectory sigma_top]
    set folder [file join $top out]
    file mkdir $folder
    sigma::save [file join $folder sigma.tcl] "set bitcell_samples 100\n"
    set here [pwd]
    cd $top
    try {
        set status [catch {exec env {*}$environment [info nameofexecutable] [file join $::sigma_study run.tcl] $folder 2>@1} output]
    } finally {
        cd $here
    }
    set result [list $status [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}] \
        [lsort [glob -nocomplain -tails -directory $folder *]] [sigma_read [file join $folder sigma.tcl]]]
    removeDirectory sigma_top
    return $result
}

test sigma-3.2 {no PDK_ROOT: refused, and the earlier result is left alone} -body {
    sigma_run {-u PDK_ROOT}
} -result {1 {{Error: PDK_ROOT is not set}} sigma.tcl {set bitcell_samples 100
}}

test sigma-3.3 {ngspice fails on a library without tt_mm: nothing is written} -setup {
    set sigma_kit [makeDirectory sigma_nokit]
    file mkdir [file join $sigma_kit sky130A libs.tech combined]
    sigma::save [file join $sigma_kit sky130A libs.tech combined sky130.lib.spice] "* no sections\n"
} -body {
    sigma_run [list PDK_ROOT=$sigma_kit]
} -cleanup {
    removeDirectory sigma_nokit
} -match glob -result {1 {{Error: ngspice failed on bitcell_sigma.sp, see */build/bitcell_sigma/bitcell_sigma.log}} sigma.tcl {set bitcell_samples 100
}}

test sigma-3.4 {a folder that does not exist} -body {
    sigma_script run.tcl [file join [temporaryDirectory] no_such_folder]
} -match glob -result {1 {{Error: */no_such_folder is not a folder that can be written}}}

# Pelgrom. The kit draws each device's own vt shift as
# sw_mm_vth0_MODEL / sqrt(W L) times a unit gaussian, with W and L in um
# (continuous/models_global.spice). The nfet_01v8 multiplies its whole
# delvto by a size factor (continuous/models_fet.spice), and the pfet_01v8
# adds the mismatch after its own factor.
set sigma_factor {(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}

proc sigma_pelgrom {model width length} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    if {![regexp "\\+ sw_mm_vth0_$model = (\\S+) ;" [sigma_read [file join $kit models_global.spice]] -> coefficient]} {
        error "no sw_mm_vth0_$model in the kit"
    }
    set sigma [expr {$coefficient / sqrt($width * $length)}]
    if {[string match *nfet* $model]} {
        set sigma [expr [string map [list l $length w $width] "$sigma * $::sigma_factor"]]
    }
    expr {1e3 * $sigma}
}

# the text of one subcircuit of the kit
proc sigma_subcircuit {name} {
    set models [sigma_read [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]]
    set start [string first "\n.subckt  $name  d g s b " $models]
    set end [string first "\n.ends" $models $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $name in the kit"
    }
    string range $models $start $end
}

test sigma-4.1 {the kit's nfet_01v8 still scales its delvto by the size factor, and the pfet_01v8 not its mismatch} -body {
    set sigma_mismatch {mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
    set sigma_nfet [sigma_subcircuit sky130_fd_pr__nfet_01v8]
    set sigma_pfet [sigma_subcircuit sky130_fd_pr__pfet_01v8]
    lmap {sigma_text sigma_part} [list \
        $sigma_nfet "+sw_mm_vth0_sky130_fd_pr__nfet_01v8*$sigma_mismatch+" \
        $sigma_nfet "\n+ delvto = {swx_vth*$sigma_factor}\n" \
        $sigma_pfet ")+sw_mm_vth0_sky130_fd_pr__pfet_01v8*$sigma_mismatch\}\n"] {
        expr {[string first $sigma_part $sigma_text] > 0}
    }
} -result {1 1 1}

# the arithmetic of doc/bitcell.md
test sigma-4.2 {Pelgrom sigma of each device from the kit} -body {
    lmap {sigma_model sigma_width sigma_length} {
        sky130_fd_pr__nfet_01v8 0.42 0.15 sky130_fd_pr__nfet_01v8 0.64 0.15 sky130_fd_pr__pfet_01v8 0.42 0.15
    } {
        format %.1f [sigma_pelgrom $sigma_model $sigma_width $sigma_length]
    }
} -result {55.4 32.8 23.3}

# the variables of the committed result, without the bitcell_ prefix
proc sigma_committed {} {
    set interp [interp create -safe]
    $interp eval [sigma_read [file join $::sigma_study sigma.tcl]]
    set values {}
    foreach name {samples nominal_mv mean_mv sigma_mv three_sigma_mv} {
        dict set values $name [$interp eval set bitcell_$name]
    }
    interp delete $interp
    return $values
}

# The sample sigma of 100 instances scatters by 7 % (1 / sqrt(2 x 99)), so
# 25 % is 3.5 times that, and a factor of 2 either way still fails.
test sigma-4.3 {the committed sigma of each device within 25 % of Pelgrom} -body {
    set sigma_committed [dict get [sigma_committed] sigma_mv]
    dict map {sigma_device sigma_size} [sigma::sizes [file join $sigma_repo cells sky130A hydsa_bitcell.sch]] {
        expr {abs([dict get $sigma_committed $sigma_device] / [sigma_pelgrom {*}$sigma_size] - 1) < 0.25}
    }
} -result {pass 1 pulldown 1 pullup 1}

# The mean of 100 instances lies within 0.3 sigma (3 standard errors) of the
# nominal run, and 3 sigma is three times sigma to the rounding.
test sigma-4.4 {the committed means against the nominal run, and 3 sigma} -body {
    set sigma_values [sigma_committed]
    list [dict get $sigma_values samples] [dict map {sigma_device sigma_value} [dict get $sigma_values sigma_mv] {
        expr {abs([dict get $sigma_values mean_mv $sigma_device] - [dict get $sigma_values nominal_mv $sigma_device]) < 0.3 * $sigma_value
            && abs([dict get $sigma_values three_sigma_mv $sigma_device] - 3 * $sigma_value) < 0.15}
    }]
} -result {100 {pass 1 pulldown 1 pullup 1}}

test sigma-4.5 {the committed result names its command and commit} -body {
    lindex [split [sigma_read [file join $sigma_study sigma.tcl]] \n] 0
} -match regexp -result {^# Generated by tclsh benches/study/bitcell_sigma/run.tcl at commit [0-9a-f]{7,}\. Do not edit\.$}

cleanupTests
