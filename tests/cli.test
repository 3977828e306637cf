# hydsa argument checking

package require tcltest 2
namespace import tcltest::*

set repo [file dirname [file dirname [file normalize [info script]]]]

# scratch working folder
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name in {. ..}} continue
        set name
    }]
}

proc repo_state {} {
    exec git -C $::repo --no-optional-locks status --porcelain --ignored --untracked-files=all
}

# Run hydsa from the empty scratch folder and give back its status, the
# number of lines and first line on stderr, what appeared in the scratch
# folder, and whether git status of the repo stayed the same.
proc hydsa {args} {
    file delete -force {*}[lmap name [contents $::scratch] {file join $::scratch $name}]
    set before [repo_state]
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::scratch
    set status [catch {exec [info nameofexecutable] [file join $::repo hydsa] {*}$args 2>@ $errors_out} output options]
    cd $here
    close $errors_out
    set lines [split [string trimright [read $errors_in] \n] \n]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $output"}]
    }
    list $status [llength $lines] [lindex $lines 0] [contents $::scratch] [expr {[repo_state] eq $before}]
}

# unknown kit
test cli-1.1 {kit refuses nokit} -body {
    hydsa kit -pdk nokit
} -match glob -result {2 1 {hydsa kit: *nokit*sky130A*ihp-sg13g2*} {} 1}

test cli-1.2 {size refuses nokit} -body {
    hydsa size -pdk nokit -rows 16 -mux 4 -split 0.1
} -match glob -result {2 1 {hydsa size: *nokit*} {} 1}

# command
test cli-2.1 {unknown command} -body {
    hydsa frobnicate -pdk sky130A
} -match glob -result {2 1 {hydsa: *frobnicate*} {} 1}

test cli-2.2 {no command} -body {
    hydsa
} -match glob -result {2 1 * {} 1}

test cli-2.3 {help} -body {
    hydsa help
} -result {0 0 {} {} 1}

# missing or unknown arguments
test cli-3.1 {-pdk without a value} -body {
    hydsa kit -pdk
} -match glob -result {2 1 {hydsa kit: *-pdk*} {} 1}

test cli-3.2 {emit without a folder} -body {
    hydsa emit
} -match glob -result {2 1 {hydsa emit: *} {} 1}

test cli-3.3 {check without a folder} -body {
    hydsa check
} -match glob -result {2 1 {hydsa check: *DIR*} {} 1}

test cli-3.4 {unknown option} -body {
    hydsa kit -pdk sky130A -corner tt
} -match glob -result {2 1 {hydsa kit: *-corner*} {} 1}

test cli-3.5 {size without -split} -body {
    hydsa size -pdk sky130A -rows 16 -mux 4
} -match glob -result {2 1 {hydsa size: *-split*} {} 1}

test cli-3.6 {no rows} -body {
    hydsa size -pdk sky130A -rows 0 -mux 4 -split 0.1
} -match glob -result {2 1 {hydsa size: *-rows 0*} {} 1}

test cli-3.7 {split above the supply} -body {
    hydsa size -pdk ihp-sg13g2 -rows 16 -mux 4 -split 1.5
} -match glob -result {2 1 {hydsa size: *-split 1.5*} {} 1}

test cli-3.8 {emit into a missing folder} -body {
    hydsa emit -xschem out
} -match glob -result {2 1 {hydsa emit: *out*} {} 1}

test cli-3.9 {a folder whose path holds a space is refused by every command that takes one} -body {
    lmap words {{emit -xschem {with space}} {emit -cace {with space}} {layout -magic {with space}} {check -short {with space}}} {
        hydsa {*}$words
    }
} -match glob -result {{2 1 {hydsa emit: the path of */with space holds a space, *} {} 1} {2 1 {hydsa emit: the path of */with space holds a space, *} {} 1} {2 1 {hydsa layout: the path of */with space holds a space, *} {} 1} {2 1 {hydsa check: the path of */with space holds a space, *} {} 1}}

# accepted, not written yet for this kit
test cli-4.2 {kit on ihp-sg13g2} -body {
    hydsa kit -pdk ihp-sg13g2
} -result {2 1 {hydsa kit: not written yet} {} 1}

test cli-4.4 {size on ihp-sg13g2} -body {
    hydsa size -pdk ihp-sg13g2 -rows 16 -mux 4 -split 100mV
} -match glob -result {2 1 {hydsa size: *ihp-sg13g2*} {} 1}

test cli-4.5 {emit -cace and check without their inputs} -body {
    lmap words {{emit -cace .} {check .} {check -short .}} {
        hydsa {*}$words
    }
} -match glob -result {{2 1 {hydsa emit: no ./sky130A/size.tcl*} {} 1} {2 1 {hydsa check: no ./sky130A/cace/sa_latch.yaml*} {} 1} {2 1 {hydsa check: no ./sky130A/cace/sa_latch_short.yaml*} {} 1}}

# Values of -split, -cbl and -rows, checked in a child interpreter

set cli_lib [interp create]
$cli_lib eval [list source [file join $repo lib hydsa.tcl]]

# the value that hydsa size takes for an option, or its refusal
proc cli_value {option args} {
    set words [dict merge {-pdk sky130A -rows 16 -mux 4 -split 0.1} $args]
    if {[catch {$::cli_lib eval [list hydsa::cli::check size $words]} options]} {
        return $options
    }
    dict get $options $option
}

set cli_split_refusal {hydsa size: -split %s must be from 60 mV to 0.45 V (VDD/4 of sky130A), in volts as 0.1, 0.1V or 100mV}
set cli_cbl_refusal {hydsa size: -cbl %s must be auto or a capacitance from 1f to 10p with its scale letter, as 13.5f, 5p or 5pF}
set cli_rows_refusal {hydsa size: -rows %s is not served, the accepted row counts are 16, 32 and 64}

test cli-5.1 {-split in volts, V or mV} -body {
    lmap cli_word {0.1 0.1V 100mV 1e-1} {cli_value -split -split $cli_word}
} -result {0.1 0.1 0.1 0.1}

test cli-5.2 {-split at its bounds} -body {
    list {*}[lmap cli_word {60mV 0.06 0.45 0.45V 450mV} {cli_value -split -split $cli_word}] \
        [cli_value -split -pdk ihp-sg13g2 -split 0.3]
} -result {0.06 0.06 0.45 0.45 0.45 0.3}

test cli-5.3 {-split just past its bounds} -body {
    list {*}[lmap cli_word {59.9mV 0.0599 0.4501 450.1mV} {
        expr {[cli_value -split -split $cli_word] eq [format $cli_split_refusal $cli_word]}
    }] [cli_value -split -pdk ihp-sg13g2 -split 0.3001]
} -result {1 1 1 1 {hydsa size: -split 0.3001 must be from 60 mV to 0.3 V (VDD/4 of ihp-sg13g2), in volts as 0.1, 0.1V or 100mV}}

test cli-5.4 {-split without a volt unit, or garbled} -body {
    lmap cli_word {1e-300 0.1p 100m 0.1v 100mv 100MV 1e400 abc -0.1 {} {0.1 V} 0.1VV} {
        expr {[cli_value -split -split $cli_word] eq [format $cli_split_refusal $cli_word]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test cli-5.5 {a refused -split: one line, status 2, nothing written} -body {
    hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1p
} -result [list 2 1 [format $cli_split_refusal 0.1p] {} 1]

test cli-6.1 {-cbl auto or with a scale letter, in fF} -body {
    list {*}[lmap cli_word {13.5f 5p 5pF 13.5fF auto} {cli_value -cbl -cbl $cli_word}] [cli_value -cbl]
} -result {13.5 5000.0 5000.0 13.5 auto auto}

test cli-6.2 {-cbl at its bounds} -body {
    lmap cli_word {1f 1fF 0.001p 10p 10pF 10000f} {cli_value -cbl -cbl $cli_word}
} -result {1.0 1.0 1.0 10000.0 10000.0 10000.0}

test cli-6.3 {-cbl just past its bounds} -body {
    lmap cli_word {0.999f 0.000999p 10.001p 10001f} {
        expr {[cli_value -cbl -cbl $cli_word] eq [format $cli_cbl_refusal $cli_word]}
    }
} -result {1 1 1 1}

test cli-6.4 {-cbl without a scale letter, or garbled} -body {
    lmap cli_word {5 5F 5P 5pf 5e-12 5u 5n 5meg auto2 {} -5p {5 p}} {
        expr {[cli_value -cbl -cbl $cli_word] eq [format $cli_cbl_refusal $cli_word]}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test cli-6.5 {a bare -cbl 5: one line, status 2, nothing written} -body {
    hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1 -cbl 5
} -result [list 2 1 [format $cli_cbl_refusal 5] {} 1]

test cli-7.1 {-rows 16, 32 and 64 are taken} -body {
    lmap cli_word {16 32 64} {cli_value -rows -rows $cli_word}
} -result {16 32 64}

test cli-7.2 {row counts next to those taken are refused} -body {
    lmap cli_word {15 17 31 33 63 65 016 16.0} {
        expr {[cli_value -rows -rows $cli_word] eq [format $cli_rows_refusal $cli_word]}
    }
} -result {1 1 1 1 1 1 1 1}

test cli-7.3 {-rows 7 and 1000: one line, status 2, nothing written} -body {
    list [hydsa size -pdk sky130A -rows 7 -mux 4 -split 0.1] [hydsa size -pdk sky130A -rows 1000 -mux 4 -split 0.1]
} -result [list [list 2 1 [format $cli_rows_refusal 7] {} 1] [list 2 1 [format $cli_rows_refusal 1000] {} 1]]

# help marks what is not written yet and what serves sky130A only
test cli-8.1 {help gives the state of every command} -body {
    lmap cli_line [lrange [split [$cli_lib eval {hydsa::cli::usage}] \n] 0 end-1] {
        list [lindex [regexp -inline {hydsa \S+ \S+} $cli_line] 0] [lindex [regexp -inline {\(([^)]*)\)$} $cli_line] 1]
    }
} -result {{{hydsa kit -pdk} {sky130A only}} {{hydsa size -pdk} {sky130A only}} {{hydsa emit -xschem} {sky130A only}} {{hydsa emit -cace} {sky130A only, latch core only}} {{hydsa layout -magic} {sky130A only}} {{hydsa check [-short]} {sky130A only, latch core only}}}

test cli-8.2 {help of one command gives its forms only} -body {
    llength [split [$cli_lib eval {hydsa::cli::usage emit}] \n]
} -result 3

test cli-8.3 {help of a command named after help gives that command's forms only} -body {
    set cli_lines [split [exec [info nameofexecutable] [file join $repo hydsa] help size] \n]
    list [llength $cli_lines] [string match "usage: hydsa size -pdk P *" [lindex $cli_lines 0]] [lindex $cli_lines end]
} -result {2 1 {kits: sky130A, ihp-sg13g2}}

test cli-8.4 {help of an unknown command, or of two} -body {
    list [hydsa help nocommand] [hydsa help size emit]
} -match glob -result {{2 1 {hydsa: unknown command nocommand, *} {} 1} {2 1 {hydsa: help takes one command at most, not size emit} {} 1}}

# A 16-row size refused at its arguments removes the size.tcl of an earlier
# run. A study or another kit leaves it, as neither would write it.
proc cli_over_earlier {args} {
    set result [list]
    foreach words $args {
        file delete -force {*}[lmap name [contents $::scratch] {file join $::scratch $name}]
        set earlier [file join $::scratch build sa_col4 sky130A size.tcl]
        file mkdir [file dirname $earlier]
        close [open $earlier w]
        lassign [chan pipe] errors_in errors_out
        set here [pwd]
        cd $::scratch
        set status [catch {exec [info nameofexecutable] [file join $::repo hydsa] size {*}$words 2>@ $errors_out} output options]
        cd $here
        close $errors_out
        set lines [split [string trimright [read $errors_in] \n] \n]
        close $errors_in
        if {$status} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        lappend result [list $status [llength $lines] [file exists $earlier]]
    }
    return $result
}

test cli-10.1 {a 16-row size refused at -split, -cbl or -mux removes the earlier size.tcl} -body {
    cli_over_earlier {-pdk sky130A -rows 16 -mux 4 -split 0.5} {-pdk sky130A -rows 16 -mux 4 -split 0.1 -cbl 5} \
        {-pdk sky130A -rows 16 -mux 8 -split 0.1} {-pdk sky130A -rows 16 -mux 4 -split 0.1 -split 0.2} \
        {-rows 16 -pdk sky130A -mux 4}
} -result {{2 1 0} {2 1 0} {2 1 0} {2 1 0} {2 1 0}}

test cli-10.2 {a refused study, or a refusal for another kit or no kit, leaves it} -body {
    cli_over_earlier {-pdk sky130A -rows 32 -mux 4 -split 0.5} {-pdk ihp-sg13g2 -rows 16 -mux 4 -split 0.5} \
        {-pdk nokit -rows 16 -mux 4 -split 0.1} {-rows 16 -mux 4 -split 0.1} {-pdk sky130A -rows 7 -mux 4 -split 0.1}
} -result {{2 1 1} {2 1 1} {2 1 1} {2 1 1} {2 1 1}}

# From another folder, size says where it wrote
test cli-11.1 {size prints the whole path of the size.tcl it wrote, and of one it left alone} -body {
    file delete -force {*}[lmap name [contents $::scratch] {file join $::scratch $name}]
    set here [pwd]
    cd $scratch
    set cli_first [lindex [split [exec [info nameofexecutable] [file join $repo hydsa] size -pdk sky130A -rows 16 -mux 4 -split 0.1] \n] end]
    set cli_second [lindex [split [exec [info nameofexecutable] [file join $repo hydsa] size -pdk sky130A -rows 16 -mux 4 -split 0.1] \n] end]
    cd $here
    set cli_path [file normalize [file join $scratch build sa_col4 sky130A size.tcl]]
    list [expr {$cli_first eq "sizes and figures written to $cli_path"}] [expr {$cli_second eq "sizes and figures in $cli_path are unchanged"}]
} -result {1 1}

# A fault of hydsa itself ends as one line and status 1, with no traceback.
test cli-9.1 {an unexpected Tcl error} -setup {
    set cli_wrapper [makeFile [join [list \
        [list set auto_path [linsert $auto_path 0 [file join $repo lib]]] \
        {package require hydsa} \
        {proc hydsa::check {options} { error "made-up fault\nsecond line" }} \
        {exit [hydsa::main $argv]}] \n] cli_wrapper.tcl]
} -body {
    lassign [chan pipe] cli_errors_in cli_errors_out
    catch {exec [info nameofexecutable] $cli_wrapper check . 2>@ $cli_errors_out} cli_output cli_options
    close $cli_errors_out
    set cli_errors [split [string trimright [read $cli_errors_in] \n] \n]
    close $cli_errors_in
    list [lindex [dict get $cli_options -errorcode] 2] $cli_errors
} -cleanup {
    removeFile cli_wrapper.tcl
} -result {1 {{hydsa check: internal error: made-up fault}}}

interp delete $cli_lib
file delete -force $scratch
cleanupTests
