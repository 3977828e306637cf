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

# accepted, not written yet for this kit
test cli-4.2 {kit on ihp-sg13g2} -body {
    hydsa kit -pdk ihp-sg13g2
} -result {2 1 {hydsa kit: not written yet} {} 1}

test cli-4.4 {size on ihp-sg13g2} -body {
    hydsa size -pdk ihp-sg13g2 -rows 16 -mux 4 -split 100m
} -match glob -result {2 1 {hydsa size: *ihp-sg13g2*} {} 1}

test cli-4.5 {emit -cace and check} -body {
    lmap words {{emit -cace .} {check .}} {
        lindex [hydsa {*}$words] 2
    }
} -result {{hydsa emit: not written yet} {hydsa check: not written yet}}

file delete -force $scratch
cleanupTests
