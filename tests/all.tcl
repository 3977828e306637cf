# tcltest runner for every tests/*.test

package require tcltest 2

# Keep the counts across files, because tcltest resets them at every
# file's cleanupTests unless it believes it runs under an all file.
set tcltest::testSingleFile false

# scratch files of makeFile and makeDirectory go to a folder of their own
close [file tempfile all_scratch]
file delete $all_scratch
file mkdir $all_scratch
tcltest::configure -tmpdir $all_scratch

# Test bodies run at the global level, so the runner's own names carry a
# prefix that no test file uses.
set all_files [lsort [glob -nocomplain -directory [file dirname [file normalize [info script]]] *.test]]
set all_errors 0
if {[llength $all_files] == 0} {
    puts "no test files found"
    incr all_errors
}
foreach all_file $all_files {
    if {[catch {source $all_file} all_message]} {
        puts "[file tail $all_file]: $all_message"
        incr all_errors
    }
}

# skipped tests count as failed
set all_passed $tcltest::numTests(Passed)
set all_failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped) + $all_errors}]
if {$tcltest::numTests(Skipped)} {
    puts "skipped: [array get tcltest::skippedBecause]"
}
file delete -force $all_scratch
puts "$all_passed passed, $all_failed failed"
exit [expr {$all_failed > 0}]
