# The range of the layout plan, as emit -xschem and layout -magic hold it

package require tcltest 2
namespace import -force ::tcltest::*

set plan_repo [file dirname [file dirname [file normalize [info script]]]]
source [file join $plan_repo lib hydsa.tcl]

close [file tempfile plan_scratch]
file delete $plan_scratch
file mkdir $plan_scratch
set plan_saved_home $env(HOME)
set env(HOME) [file join $plan_scratch home]
file mkdir [file join $env(HOME) .xschem]

set plan_slice [hydsa::size::slice_sizes [hydsa::size::cells sky130A]]

proc plan_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plan_contents {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# A DIR with a size.tcl of the starting sizes, changed by the pairs of
# changes ({table device key value} ...), and the outputs of an earlier run
# of the command
proc plan_folder {command changes} {
    set dir [file join $::plan_scratch dir]
    file delete -force $dir
    set sizes $::hydsa::latch::start_sizes
    set slice $::plan_slice
    foreach {table device key value} $changes {
        dict set $table $device $key $value
    }
    plan_write [file join $dir sky130A size.tcl] "[list set sizes $sizes]\n[list set slice $slice]\n"
    set earlier [dict get {emit {sch sym spice} layout {mag gds lef}} $command]
    foreach cell {sa_latch sa_col4} {
        foreach suffix $earlier {
            plan_write [file join $dir sky130A $cell.$suffix] "earlier run\n"
        }
    }
    if {$command eq "layout"} {
        plan_write [file join $dir sky130A layout_sizes.tcl] "earlier run\n"
    }
    return $dir
}

# status, stderr lines and what is left in DIR/sky130A
proc plan_run {command dir} {
    set option [dict get {emit -xschem layout -magic} $command]
    lassign [chan pipe] errors_in errors_out
    set status [catch {
        exec [info nameofexecutable] [file join $::plan_repo hydsa] $command $option $dir >@ $errors_out 2>@ $errors_out
    } message options]
    close $errors_out
    set lines [lsearch -all -inline -not [split [string trimright [read $errors_in] \n] \n] {*sizes from *}]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $message"}]
    }
    list $status $lines [plan_contents [file join $dir sky130A]]
}

# Just past each bound of a latch device and of a column device, and the
# widths of 1e6 um that once ran Magic out of memory
set plan_cases {
    1 {sizes MNL w 4.01}         {MNL: the slice has room for W = 4 um, not 4.01}
    2 {sizes MNL w 0.41}         {MNL: W = 0.41 is below the kit's least of 0.42 um}
    3 {sizes MISOL w 0.50}       {MISOL: the slice has room for W = 0.49 um, not 0.50}
    4 {sizes MNL fingers 9}      {MNL: the layout draws 8 fingers, not 9}
    5 {sizes MNL fingers 7}      {MNL: the layout draws 8 fingers, not 7}
    6 {sizes MNL l 0.16}         {MNL: the layout draws L = 0.15 um only, not 0.16}
    7 {sizes MNL w 1e6}          {MNL: the slice has room for W = 4 um, not 1e6}
    8 {slice precharge w 0.43}   {precharge: the slice has room for W = 0.42 um, not 0.43}
    9 {slice precharge w 0.41}   {precharge: W = 0.41 is below the kit's least of 0.42 um}
    10 {slice mux_p w 0.85 slice select_p w 0.85} {mux_p: the slice has room for W = 0.84 um, not 0.85}
    11 {slice write w 2.01}      {write: the slice has room for W = 2 um, not 2.01}
    12 {slice precharge fingers 2} {precharge: the layout draws one finger, not 2}
    13 {slice precharge w 1e6}   {precharge: the slice has room for W = 0.42 um, not 1e6}
    14 {sizes MOUTLP w 1u}       {MOUTLP: W = 1u is not a width in um}
    15 {sizes MISOR w 0.50}      {MISOR: the slice has room for W = 0.49 um, not 0.50}
}
foreach plan_command {emit layout} plan_major {1 2} {
    foreach {plan_number plan_changes plan_message} $plan_cases {
        test plan-$plan_major.$plan_number "$plan_command refuses $plan_changes: status 2, one line, nothing left" -body {
            plan_run $plan_command [plan_folder $plan_command $plan_changes]
        } -result [list 2 [list "hydsa $plan_command: $plan_scratch/dir/sky130A/size.tcl: $plan_message"] size.tcl]
    }
}

# A dict keeps the last of two equal keys, so a device or a key given twice,
# or a table set twice, would pass with the last value if it were not refused
set plan_twice [list \
    1 "[list set sizes [concat $hydsa::latch::start_sizes [list MNL {fingers 8 w 1.1 l 0.15}]]]\n[list set slice $plan_slice]\n" \
        {MNL is given twice} \
    2 "[list set sizes [dict replace $hydsa::latch::start_sizes MNL {fingers 8 w 1.0 l 0.15 w 1.1}]]\n[list set slice $plan_slice]\n" \
        {MNL gives w twice} \
    3 "[list set sizes $hydsa::latch::start_sizes]\n[list set slice $plan_slice]\n[list set sizes $hydsa::latch::start_sizes]\n" \
        {sizes is set twice} \
    4 "[list set sizes $hydsa::latch::start_sizes]\n[list set slice [concat $plan_slice [list write {fingers 1 w 0.42 l 0.15}]]]\n" \
        {write is given twice}]
foreach plan_command {emit layout} plan_major {1 2} {
    foreach {plan_number plan_text plan_message} $plan_twice {
        test plan-4.$plan_major.$plan_number "$plan_command refuses a size file in which $plan_message" -setup {
            set plan_dir [plan_folder $plan_command {}]
            plan_write [file join $plan_dir sky130A size.tcl] $plan_text
        } -body {
            plan_run $plan_command $plan_dir
        } -result [list 2 [list "hydsa $plan_command: $plan_scratch/dir/sky130A/size.tcl: $plan_message"] size.tcl]
    }
}

# The top of every range at once is drawn DRC clean, and both commands pass
test plan-3.1 {every size at the top of its range: emit and layout pass, DRC clean} -body {
    set plan_changes {}
    dict for {plan_name plan_entry} $hydsa::slice::plan {
        lassign $plan_entry plan_count plan_least plan_most
        lappend plan_changes [expr {$plan_name in $hydsa::slice::size_keys ? "slice" : "sizes"}] $plan_name w $plan_most
    }
    set plan_dir [plan_folder layout $plan_changes]
    set plan_emit [plan_run emit $plan_dir]
    set plan_layout [plan_run layout $plan_dir]
    set plan_drc [lmap plan_cell {sa_latch sa_col4} {
        set channel [open [file join $plan_dir sky130A $plan_cell.magic.log]]
        set plan_text [read $channel]
        close $channel
        regexp -line -inline {^drc: .*$} $plan_text
    }]
    list [lindex $plan_layout 0] [lindex $plan_emit 0] $plan_drc [lindex $plan_layout 2]
} -result {0 0 {{{drc: 0 kinds}} {{drc: 0 kinds}}} {layout_sizes.tcl sa_col4.gds sa_col4.lef sa_col4.mag sa_col4.magic.log sa_col4.sch sa_col4.spice sa_col4.sym sa_col4.xschem.log sa_col4_layout.tcl sa_latch.gds sa_latch.lef sa_latch.mag sa_latch.magic.log sa_latch.sch sa_latch.spice sa_latch.sym sa_latch.xschem.log sa_latch_layout.tcl schematic_sizes.tcl size.tcl}}

test plan-3.2 {the plan's finger counts are those of the starting sizes} -body {
    lmap {plan_name plan_entry} $hydsa::slice::plan {
        set plan_size [expr {[dict exists $hydsa::latch::start_sizes $plan_name]
            ? [dict get $hydsa::latch::start_sizes $plan_name] : [dict get $plan_slice $plan_name]}]
        if {[dict get $plan_size fingers] == [lindex $plan_entry 0]} continue
        set plan_name
    }
} -result {}

# At 0.50 um the gate pads of the isolation pfets break poly.2 against the
# pmos latch row at the starting sizes, so their top is checked on its own.
test plan-3.3 {MISOL, MISOR and both at the top of their range, the rest at the starting sizes: DRC clean} -body {
    set plan_most [lindex [dict get $hydsa::slice::plan MISOL] 2]
    lmap plan_names {MISOL MISOR {MISOL MISOR}} {
        set plan_changes {}
        foreach plan_name $plan_names {
            lappend plan_changes sizes $plan_name w $plan_most
        }
        set plan_dir [plan_folder layout $plan_changes]
        file copy -force [file join $plan_dir sky130A size.tcl] [file join $plan_dir sky130A schematic_sizes.tcl]
        set plan_layout [plan_run layout $plan_dir]
        set plan_drc [lmap plan_cell {sa_latch sa_col4} {
            set plan_log [file join $plan_dir sky130A $plan_cell.magic.log]
            set plan_text ""
            if {[file exists $plan_log]} {
                set channel [open $plan_log]
                set plan_text [read $channel]
                close $channel
            }
            regexp -line -inline {^drc: .*$} $plan_text
        }]
        list $plan_most [lindex $plan_layout 0] $plan_drc
    }
} -result {{0.49 0 {{{drc: 0 kinds}} {{drc: 0 kinds}}}} {0.49 0 {{{drc: 0 kinds}} {{drc: 0 kinds}}}} {0.49 0 {{{drc: 0 kinds}} {{drc: 0 kinds}}}}}

set env(HOME) $plan_saved_home
file delete -force $plan_scratch
cleanupTests
