# the record of the sizes that emit -xschem writes, and the commands that hold the schematics to it

package require tcltest 2
namespace import tcltest::*

set record_repo [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile record_scratch]
file delete $record_scratch
set record_tree [file join $record_scratch tree]
set record_home [file join $record_scratch home]
set record_bin [file join $record_scratch bin]
file mkdir $record_home $record_bin
set record_saved_env [array get env]
set env(HOME) $record_home
set record_xschem [lindex [auto_execok xschem] 0]

proc record_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc record_write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# A scratch tree of the command, its package and what make needs, sized at a
# 100 mV split, with the schematics and the datasheet of those sizes
proc record_tree {} {
    file delete -force $::record_tree
    file mkdir $::record_tree
    foreach name {hydsa lib signoff benches cells kits Makefile} {
        file copy [file join $::record_repo $name] [file join $::record_tree $name]
    }
    foreach command {
        {size -pdk sky130A -rows 16 -mux 4 -split 0.10}
        {emit -xschem build/sa_col4}
        {emit -cace build/sa_col4}
    } {
        lassign [record_run {*}$command] status output errors
        if {$status != 0} {
            error "hydsa $command in the scratch tree: $errors"
        }
    }
}

proc record_sky {name} {
    file join $::record_tree build sa_col4 sky130A $name
}

# status, stdout lines and stderr lines of hydsa in the tree; a run ended by
# a signal gives the signal's name as its status
proc record_run {args} {
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::record_tree
    set status [catch {
        exec [info nameofexecutable] [file join $::record_tree hydsa] {*}$args 2>@ $errors_out
    } output options]
    cd $here
    close $errors_out
    set errors [read $errors_in]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status [lindex $code 2]}
            CHILDKILLED {set status [lindex $code 2]}
            default {set status "error $output"}
        }
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    list $status [record_lines $output] [record_lines $errors]
}

proc record_lines {text} {
    set text [string trimright $text \n]
    expr {$text eq "" ? {} : [split $text \n]}
}

# status and stderr lines of the three commands that take the schematics
proc record_refusals {} {
    lmap command {{check -short build/sa_col4} {layout -magic build/sa_col4} {emit -cace build/sa_col4}} {
        lassign [record_run {*}$command] status output errors
        list $status $errors
    }
}

set record_stale {hydsa %s: the schematics in build/sa_col4/sky130A were written from other sizes than build/sa_col4/sky130A/size.tcl, write the schematics again with hydsa emit -xschem build/sa_col4}
set record_unfinished {hydsa %s: no build/sa_col4/sky130A/schematic_sizes.tcl, so the schematics in build/sa_col4/sky130A were not written to the end, write the schematics again with hydsa emit -xschem build/sa_col4}

test record-1.1 {emit -xschem writes its record last, a copy of size.tcl} -setup {
    record_tree
} -body {
    set record_times [lmap name {sa_latch.spice sa_col4.spice schematic_sizes.tcl} {file mtime [record_sky $name]}]
    list [expr {[record_read [record_sky schematic_sizes.tcl]] eq [record_read [record_sky size.tcl]]}] \
        [expr {[lindex $record_times 2] >= [lindex $record_times 1] && [lindex $record_times 1] >= [lindex $record_times 0]}]
} -result {1 1}

# size at another split and no new emit: the layout would be drawn at other
# sizes than the netlists hold
test record-2.1 {a new size.tcl without a new emit: check, layout and emit -cace refused, naming emit -xschem} -setup {
    record_tree
    record_run size -pdk sky130A -rows 16 -mux 4 -split 0.2
} -body {
    record_refusals
} -result [list [list 2 [list [format $record_stale check]]] [list 2 [list [format $record_stale layout]]] [list 2 [list [format $record_stale emit]]]]

# SIGINT just after xschem has written the latch core's netlist at new sizes
# leaves sa_latch at the new sizes and sa_col4 at the old ones
proc record_interrupted {} {
    record_tree
    foreach cell {sa_latch sa_col4} {
        dict set ::record_before $cell [record_read [record_sky $cell.spice]]
    }
    record_run size -pdk sky130A -rows 16 -mux 4 -split 0.2
    record_write [file join $::record_bin xschem] [string cat "#!/bin/sh\n" \
        "$::record_xschem \"\$@\" || exit\n" \
        "case \"\$*\" in *\"-N sa_latch.spice\"*) kill -INT \$PPID; sleep 2 ;; esac\n"]
    file attributes [file join $::record_bin xschem] -permissions 0755
    set ::env(PATH) $::record_bin:[dict get $::record_saved_env PATH]
    set result [record_run emit -xschem build/sa_col4]
    set ::env(PATH) [dict get $::record_saved_env PATH]
    return $result
}

test record-3.1 {emit stopped by SIGINT between the two cells: no record, the latch core at the new sizes} -setup {
    set record_emit [record_interrupted]
} -body {
    list [lindex $record_emit 0] [file exists [record_sky schematic_sizes.tcl]] \
        [expr {[record_read [record_sky sa_latch.spice]] eq [dict get $record_before sa_latch]}] \
        [expr {[record_read [record_sky sa_col4.spice]] eq [dict get $record_before sa_col4]}]
} -result {SIGINT 0 0 1}

test record-3.2 {after the stopped emit: check, layout and emit -cace refused, naming emit -xschem} -body {
    record_refusals
} -result [list [list 2 [list [format $record_unfinished check]]] [list 2 [list [format $record_unfinished layout]]] [list 2 [list [format $record_unfinished emit]]]]

test record-3.3 {after the stopped emit, make writes the schematics again} -setup {
    record_interrupted
} -body {
    set here [pwd]
    cd $record_tree
    catch {exec make netlists >& [file join $record_scratch make.log]} record_make
    cd $here
    list [regexp -all -line {^\./hydsa emit -xschem build/sa_col4$} [record_read [file join $record_scratch make.log]]] \
        [expr {[record_read [record_sky schematic_sizes.tcl]] eq [record_read [record_sky size.tcl]]}] \
        [lindex [record_run emit -cace build/sa_col4] 0]
} -result {1 1 0}

# hand edits after a finished emit
test record-4.1 {a hand-edited sa_latch.sch: check and emit -cace refused} -setup {
    record_tree
    set record_file [record_sky sa_latch.sch]
    record_write $record_file [string map {"W=1" "W=2"} [record_read $record_file]]
} -body {
    lmap command {{check -short build/sa_col4} {emit -cace build/sa_col4}} {
        lindex [record_run {*}$command] 2
    }
} -result {{{hydsa check: build/sa_col4/sky130A/sa_latch.sch is not the one that hydsa emit -xschem writes from build/sa_col4/sky130A/size.tcl, write the schematics again with hydsa emit -xschem build/sa_col4}} {{hydsa emit: build/sa_col4/sky130A/sa_latch.sch is not the one that hydsa emit -xschem writes from build/sa_col4/sky130A/size.tcl, write the schematics again with hydsa emit -xschem build/sa_col4}}}

test record-4.2 {a hand-edited netlist of the slice: emit -cace refused} -setup {
    record_tree
    set record_file [record_sky sa_col4.spice]
    set record_text [record_read $record_file]
    if {![regsub -line {^(XMPRE0 .* )W=0\.42 } $record_text {\1W=0.84 } record_text]} {
        error "no XMPRE0 with W=0.42 in $record_file"
    }
    record_write $record_file $record_text
} -body {
    lindex [record_run emit -cace build/sa_col4] 2
} -result {{hydsa emit: build/sa_col4/sky130A/sa_col4.spice: XMPRE0 has W=0.84, not 0.42, write the schematics again with hydsa emit -xschem build/sa_col4}}

test record-4.3 {a hand-edited schematic sends make through emit again} -setup {
    record_tree
    after 1100
    set record_file [record_sky sa_col4.sch]
    record_write $record_file "[record_read $record_file]T {note} 0 0 0 0 0.4 0.4 {}\n"
} -body {
    set here [pwd]
    cd $record_tree
    catch {exec make netlists >& [file join $record_scratch make.log]}
    cd $here
    list [regexp -all -line {^\./hydsa emit -xschem build/sa_col4$} [record_read [file join $record_scratch make.log]]] \
        [lindex [record_run emit -cace build/sa_col4] 0]
} -result {1 0}

foreach record_name [array names env] {
    if {![dict exists $record_saved_env $record_name]} {
        unset env($record_name)
    }
}
array set env $record_saved_env
file delete -force $record_scratch
cleanupTests
