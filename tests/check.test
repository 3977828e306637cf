# hydsa check with made-up cace and signoff commands

package require tcltest 2
namespace import tcltest::*

set check_repo [file dirname [file dirname [file normalize [info script]]]]
set check_cases [file join $check_repo tests cases cace]

# A scratch tree with the command, its package and the sign-off files, and
# a folder of made-up tools. PATH holds only that folder and the system's,
# so neither the tree's CACE nor the real signoff is found.
close [file tempfile check_scratch]
file delete $check_scratch
set check_tree [file join $check_scratch tree]
set check_bin [file join $check_scratch bin]
set check_home [file join $check_scratch home]
file mkdir $check_tree $check_bin $check_home
foreach check_name {hydsa lib signoff benches} {
    file copy [file join $check_repo $check_name] [file join $check_tree $check_name]
}
set check_saved_env [array get env]
set env(HOME) $check_home

set check_dir [file join $check_tree build sa_col4]
set check_cace [file join $check_dir sky130A cace]
set check_calls [file join $check_scratch calls.txt]

proc check_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc check_write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc check_tool {name body} {
    set file [file join $::check_bin $name]
    check_write $file "#!/usr/bin/env tclsh\n$body\n"
    file attributes $file -permissions 0755
}

# The latch core's sizes as hydsa size writes them
set check_lib [interp create]
$check_lib eval [list source [file join $check_repo lib hydsa.tcl]]
set check_sizes [$check_lib eval {
    set cells [hydsa::size::cells sky130A]
    set slice [dict filter $cells script {key value} {expr {$key in $hydsa::slice::size_keys}}]
    string cat [list set sizes $hydsa::latch::start_sizes] \n [list set slice $slice] \n
}]
interp delete $check_lib

# The schematics that emit -xschem writes from those sizes and from sizes
# changed afterwards, written once with the real xschem before PATH is cut
regsub {(MNL\s+\{fingers 8 w) 1\.0 } $check_sizes {\1 1.05 } check_resized
foreach {check_name check_text} [list emitted $check_sizes resized $check_resized] {
    check_write [file join $check_scratch $check_name sky130A size.tcl] $check_text
    exec [info nameofexecutable] [file join $check_repo hydsa] emit -xschem [file join $check_scratch $check_name] \
        >& [file join $check_scratch $check_name.log]
}
set env(PATH) "$check_bin:/usr/bin:/bin"

proc check_schematics {from} {
    foreach name {schematic_sizes.tcl sa_latch.sch sa_latch.sym sa_latch.spice sa_col4.sch sa_col4.sym sa_col4.spice} {
        file copy -force [file join $::check_scratch $from sky130A $name] [file join $::check_dir sky130A $name]
    }
}

# The datasheets, the sizes, and the layout that the configuration names
# with the record of the sizes it was drawn from, written afresh
proc check_inputs {} {
    global env
    set env(CHECK_MISS) ""
    set env(CHECK_SUMMARY) ""
    set env(CHECK_STATUS) 0
    file delete -force [file join $::check_tree build] $::check_calls
    foreach name [glob -nocomplain -directory $::check_bin *] {
        file delete $name
    }
    set datasheet [check_read [file join $::check_cases two_rows.yaml]]
    check_write [file join $::check_cace sa_latch.yaml] $datasheet
    check_write [file join $::check_cace sa_latch_short.yaml] $datasheet
    check_write [file join $::check_dir sky130A sa_latch.mag] "magic\ntech sky130A\n<< end >>\n"
    check_write [file join $::check_dir sky130A sa_latch.gds] "stand-in\n"
    foreach name {size.tcl layout_sizes.tcl} {
        check_write [file join $::check_dir sky130A $name] $::check_sizes
    }
    check_schematics emitted
}

# The datasheets that emit -cace writes in the tree, in place of the case's,
# since signoff sim runs only on those
proc check_emitted {} {
    lassign [check_run emit -cace build/sa_col4] status output errors
    if {$status != 0} {
        error "emit -cace in the scratch tree: $errors"
    }
}

# A cace that prints its version, records its arguments, and leaves the
# summary named by CHECK_SUMMARY in a run folder of --run-path.
proc check_fake_cace {} {
    check_tool cace {
if {$argv eq "--version"} {
    puts "cace 2.13.0"
    exit 0
}
set channel [open $env(CHECK_CALLS) a]
puts $channel $argv
close $channel
set runs [lindex $argv [lsearch $argv --run-path]+1]
if {$env(CHECK_SUMMARY) ne ""} {
    file mkdir $runs/RUN_2025-01-01_00-00-00
    file copy $env(CHECK_SUMMARY) $runs/RUN_2025-01-01_00-00-00/summary.md
}
puts "made-up CACE output"
exit $env(CHECK_STATUS)
}
}

# A signoff that records its arguments and fails on the bench in CHECK_MISS
proc check_fake_signoff {} {
    check_tool signoff {
set channel [open $env(CHECK_CALLS) a]
puts $channel $argv
close $channel
set bench [lindex $argv 2]
puts "$bench tt: made-up figure"
exit [expr {$bench eq $env(CHECK_MISS)}]
}
}

# status, stdout lines and stderr lines of hydsa in the tree
proc check_run {args} {
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::check_tree
    set status [catch {
        exec [info nameofexecutable] [file join $::check_tree hydsa] {*}$args 2>@ $errors_out
    } output options]
    cd $here
    close $errors_out
    set errors [read $errors_in]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $output"}]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    list $status [check_lines $output] [check_lines $errors]
}

proc check_lines {text} {
    set text [string trimright $text \n]
    expr {$text eq "" ? {} : [split $text \n]}
}

proc check_calls {} {
    if {![file exists $::check_calls]} {
        return {}
    }
    check_lines [check_read $::check_calls]
}

set env(CHECK_CALLS) $check_calls

# Without CACE, the benches go through signoff sim
test check-1.1 {no cace: signoff sim at the typical corner, said in the first line} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [string match "hydsa check: CACE is not available (*), so the benches run through signoff sim on the extracted layouts instead" \
        [lindex $check_output 0]] [lindex $check_output end] $check_errors [check_calls]
} -result {0 1 {hydsa check: signoff sim passes every bench} {} {{sim signoff/sa_col4_sky130.toml latch_offset --corner tt --samples 0} {sim signoff/sa_col4_sky130.toml latch_delay --corner tt --samples 0} {sim signoff/sa_col4_sky130.toml read_core --corner tt --samples 0}}}

test check-1.2 {no cace, full form: every corner of the limits file, samples as the rows ask} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
} -body {
    lassign [check_run check build/sa_col4] check_status check_output check_errors
    list $check_status [lsort -unique [lmap check_call [check_calls] {lrange $check_call 3 end}]]
} -result {0 {{--corner tt,ss_hot,ff_cold}}}

test check-1.3 {no cace: a miss of signoff sim fails the check} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    set env(CHECK_MISS) latch_delay
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [string match "hydsa check: CACE is not available*" [lindex $check_output 0]] $check_errors [llength [check_calls]]
} -result {2 1 {{hydsa check: signoff sim reports a miss or a failed run on latch_delay}} 3}

test check-1.4 {no cace and no signoff: the check fails} -setup {
    check_inputs
    check_emitted
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [string match "hydsa check: CACE is not available*" [lindex $check_output 0]] $check_errors
} -result {2 1 {{hydsa check: signoff is not on PATH either}}}

test check-1.5 {no cace: a layout in DIR that signoff sim would not extract} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    file mkdir [file join $check_tree other sky130A]
    file copy [file join $check_dir sky130A cace] [file join $check_tree other sky130A cace]
    check_write [file join $check_tree other sky130A sa_latch.mag] "magic\ntech sky130A\n<< another >>\n<< end >>\n"
    foreach check_name {sa_latch.gds size.tcl layout_sizes.tcl schematic_sizes.tcl sa_latch.sch sa_latch.sym sa_latch.spice sa_col4.sch sa_col4.sym sa_col4.spice} {
        file copy [file join $check_dir sky130A $check_name] [file join $check_tree other sky130A $check_name]
    }
} -body {
    lassign [check_run check -short other] check_status check_output check_errors
    list $check_status $check_errors [check_calls]
} -cleanup {
    file delete -force [file join $check_tree other]
} -match glob -result {2 {{hydsa check: signoff sim extracts */build/sa_col4/sky130A/sa_latch.mag, which differs from other/sky130A/sa_latch.mag}} {}}

test check-1.6 {a cace that does not start counts as missing} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    check_tool cace {puts stderr "ModuleNotFoundError: No module named 'cace'"; exit 1}
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [lindex $check_output 0]
} -match glob -result {0 {hydsa check: CACE is not available (*cace does not start: ModuleNotFoundError: No module named 'cace'), so the benches run through signoff sim on the extracted layouts instead}}

test check-1.7 {no cace: no layout in DIR} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    file delete [file join $check_dir sky130A sa_latch.mag]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors [check_calls]
} -result {2 {{hydsa check: no build/sa_col4/sky130A/sa_latch.mag, draw the layout with hydsa layout -magic build/sa_col4}} {}}

test check-1.8 {no cace: neither form asks signoff sim for the schematic} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
} -body {
    check_run check -short build/sa_col4
    check_run check build/sa_col4
    list [llength [check_calls]] [lsearch -all -glob [check_calls] *--schematic*]
} -result {6 {}}

# Without CACE nothing else reads the datasheet, so it must be the one that
# emit -cace writes from the configuration
test check-1.9 {no cace: a garbled datasheet fails in either form, and signoff sim never runs} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
} -body {
    lmap {check_form check_name} {-short sa_latch_short.yaml "" sa_latch.yaml} {
        set check_text [check_read [file join $check_cace $check_name]]
        check_write [file join $check_cace $check_name] [string range $check_text 0 end-40]
        lassign [check_run check {*}$check_form build/sa_col4] check_status check_output check_errors
        list $check_status $check_errors [llength [check_calls]]
    }
} -result {{2 {{hydsa check: build/sa_col4/sky130A/cace/sa_latch_short.yaml is not the datasheet that hydsa emit -cace writes from signoff/sa_col4_sky130.toml, write it again with hydsa emit -cace build/sa_col4}} 0} {2 {{hydsa check: build/sa_col4/sky130A/cace/sa_latch.yaml is not the datasheet that hydsa emit -cace writes from signoff/sa_col4_sky130.toml, write it again with hydsa emit -cace build/sa_col4}} 0}}

test check-1.10 {no cace: a datasheet of an earlier limit fails} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    set check_limits [file join $check_tree signoff sa_col4_sky130.toml]
    set check_saved_limits [check_read $check_limits]
    check_write $check_limits [string map {"min = -0.2" "min = -0.21"} $check_saved_limits]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors [llength [check_calls]]
} -cleanup {
    check_write $check_limits $check_saved_limits
} -result {2 {{hydsa check: build/sa_col4/sky130A/cace/sa_latch_short.yaml is not the datasheet that hydsa emit -cace writes from signoff/sa_col4_sky130.toml, write it again with hydsa emit -cace build/sa_col4}} 0}

# The layout must be the one drawn from the sizes beside it, in both paths
test check-3.1 {sizes changed after the layout was drawn: refused, naming layout -magic, with and without cace} -setup {
    check_inputs
    check_emitted
} -body {
    check_write [file join $check_dir sky130A size.tcl] $check_resized
    check_schematics resized
    set check_result {}
    foreach check_tools {{} {check_fake_cace}} {
        foreach check_name [glob -nocomplain -directory $check_bin *] {
            file delete $check_name
        }
        check_fake_signoff
        {*}$check_tools
        lappend check_result [check_run check -short build/sa_col4] [llength [check_calls]]
    }
    return $check_result
} -result {{2 {} {{hydsa check: the layout in build/sa_col4/sky130A was drawn from other sizes than build/sa_col4/sky130A/size.tcl, draw it again with hydsa layout -magic build/sa_col4}}} 0 {2 {} {{hydsa check: the layout in build/sa_col4/sky130A was drawn from other sizes than build/sa_col4/sky130A/size.tcl, draw it again with hydsa layout -magic build/sa_col4}}} 0}

test check-3.2 {a layout run stopped before its record: refused} -setup {
    check_inputs
    check_fake_cace
    file delete [file join $check_dir sky130A layout_sizes.tcl]
} -body {
    list {*}[check_run check -short build/sa_col4] [llength [check_calls]]
} -result {2 {} {{hydsa check: no build/sa_col4/sky130A/layout_sizes.tcl, so the layout in build/sa_col4/sky130A was not drawn to the end, draw it again with hydsa layout -magic build/sa_col4}} 0}

test check-3.3 {a folder whose path holds a space: refused before anything runs} -setup {
    check_inputs
    check_fake_cace
    file mkdir [file join $check_tree {with space} sky130A]
    file copy [file join $check_dir sky130A cace] [file join $check_tree {with space} sky130A cace]
} -body {
    lassign [check_run check -short {with space}] check_status check_output check_errors
    list $check_status [llength $check_errors] [string match {hydsa check: the path of */with space holds a space*} [lindex $check_errors 0]] [llength [check_calls]]
} -cleanup {
    file delete -force [file join $check_tree {with space}]
} -result {2 1 1 0}

# Every other command refuses without PDK_ROOT up front, and so must check,
# which would otherwise go on to signoff sim
test check-3.4 {no PDK_ROOT: refused before anything runs, with and without cace} -setup {
    check_inputs
    check_emitted
    check_fake_signoff
    set check_pdk $env(PDK_ROOT)
} -body {
    set check_result {}
    foreach check_tools {{} {check_fake_cace}} {
        {*}$check_tools
        foreach check_value {unset ""} {
            if {$check_value eq "unset"} {
                unset env(PDK_ROOT)
            } else {
                set env(PDK_ROOT) $check_value
            }
            lappend check_result [check_run check -short build/sa_col4] [llength [check_calls]]
        }
    }
    return $check_result
} -cleanup {
    set env(PDK_ROOT) $check_pdk
} -result {{2 {} {{hydsa check: PDK_ROOT is not set}}} 0 {2 {} {{hydsa check: PDK_ROOT is not set}}} 0 {2 {} {{hydsa check: PDK_ROOT is not set}}} 0 {2 {} {{hydsa check: PDK_ROOT is not set}}} 0}

# CACE's own summary decides
test check-2.1 {every row passes: CACE's table and status 0} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases pass.md]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [lindex $check_output 0] [llength [lsearch -all $check_output {| inside_m*}]] [lindex $check_output end] $check_errors
} -result {0 {hydsa check: CACE 2.13.0 on build/sa_col4/sky130A/cace/sa_latch_short.yaml, typical corner without Monte Carlo} 2 {hydsa check: CACE passes all 2 rows} {}}

test check-2.2 {CACE runs the datasheet in batch, two runs at a time and one parameter at a time, on the extracted latch core} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases pass.md]
} -body {
    check_run check build/sa_col4
    set check_call [lindex [check_calls] 0]
    list [file tail [lindex $check_call 0]] [lrange $check_call 1 end-2] [file tail [lindex $check_call end]]
} -result {sa_latch.yaml {--source pex --jobs 2 --parallel-parameters 1 --no-plot --no-progress-bar} full}

test check-2.3 {a row that CACE fails gives a non-zero status} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases miss.md]
    set env(CHECK_STATUS) 2
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status [llength [lsearch -all $check_output {*Fail*}]] $check_errors
} -result {2 1 {{hydsa check: CACE reports 1 of 2 rows missed}}}

test check-2.4 {a failed row beside status 0 is a garbled result} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases miss.md]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: CACE exited with 0 beside 1 failed rows in *summary.md}}}

test check-2.5 {passing rows beside a non-zero status fail} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases pass.md]
    set env(CHECK_STATUS) 1
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: CACE exited with 1 although every row of *summary.md passed}}}

test check-2.6 {a garbled table fails} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases garbled.md]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: *summary.md:9: 11 columns, CACE writes 10}}}

test check-2.7 {a table with a row missing fails} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases one_row.md]
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: *summary.md has 1 rows, the datasheet has 2}}}

test check-2.8 {no summary at status 0 fails, as CACE exits 0 on a datasheet it cannot load} -setup {
    check_inputs
    check_fake_cace
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: CACE exited with 0 and wrote 0 summaries in *, see build/sa_col4/sky130A/cace/runs/short.log}}}

test check-2.9 {a row that CACE could not evaluate fails} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases error.md]
    set env(CHECK_STATUS) 1
} -body {
    lassign [check_run check -short build/sa_col4] check_status check_output check_errors
    list $check_status $check_errors
} -match glob -result {2 {{hydsa check: CACE could not evaluate 1 of 2 rows, see *summary.md}}}

test check-2.10 {a run leaves no summary of an earlier run behind} -setup {
    check_inputs
    check_fake_cace
    set env(CHECK_SUMMARY) [file join $check_cases pass.md]
    check_run check -short build/sa_col4
    set env(CHECK_SUMMARY) ""
} -body {
    lindex [check_run check -short build/sa_col4] 0
} -result 2

test check-2.11 {no datasheet of the short form} -setup {
    check_inputs
    check_fake_cace
    file delete [file join $check_cace sa_latch_short.yaml]
} -body {
    check_run check -short build/sa_col4
} -result {2 {} {{hydsa check: no build/sa_col4/sky130A/cace/sa_latch_short.yaml, write it with hydsa emit -cace build/sa_col4}}}

# Tcl loses track of the process environment after array unset env, so
# every name is put back or removed one by one.
foreach check_name [array names env] {
    if {![dict exists $check_saved_env $check_name]} {
        unset env($check_name)
    }
}
array set env $check_saved_env
file delete -force $check_scratch
cleanupTests
