# tcltest runner for every tests/*.test

package require tcltest 2

# Keep the counts across files, because tcltest resets them at every
# file's cleanupTests unless it believes it runs under an all file.
set tcltest::testSingleFile false

# scratch files of makeFile and makeDirectory go to a folder of their own
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch

set files [lsort [glob -nocomplain -directory [file dirname [file normalize [info script]]] *.test]]
set errors 0
if {[llength $files] == 0} {
    puts "no test files found"
    incr errors
}
foreach file $files {
    if {[catch {source $file} message]} {
        puts "[file tail $file]: $message"
        incr errors
    }
}

# skipped tests count as failed
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped) + $errors}]
if {$tcltest::numTests(Skipped)} {
    puts "skipped: [array get tcltest::skippedBecause]"
}
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
