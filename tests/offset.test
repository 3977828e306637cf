# Tests of the offset bench: its bisection on level 1 latches, and the log checks of benches/offset.tcl

package require tcltest 2
namespace import ::tcltest::*

set offset_tests [file dirname [file normalize [info script]]]
set offset_script [file join $offset_tests .. benches offset.tcl]
source $offset_script

# scratch folder for the logs that ngspice writes
close [file tempfile offset_scratch]
file delete $offset_scratch
file mkdir $offset_scratch

proc offset_case {name} {
    offset::read_log [file join $::offset_tests cases $name]
}

# Runs a case deck in plain ngspice from the scratch folder and gives back its output.
# ngspice exits 0 after an error in a control loop, so the output is searched as well.
proc offset_ngspice {deck} {
    file delete -force [file join $::offset_scratch $offset::log_name]
    set here [pwd]
    cd $::offset_scratch
    try {
        set output [exec ngspice -b [file join $::offset_tests cases $deck] 2>@1]
    } finally {
        cd $here
    }
    if {[regexp -line {^\s*(Error|Fatal).*$} $output line]} {
        error "$deck: $line"
    }
    return $output
}

proc offset_run {deck} {
    offset_ngspice $deck
    offset::offset_mv [offset::read_log [file join $::offset_scratch $offset::log_name]]
}

proc offset_within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return 1
    }
    return "$value mV, not $expected mV"
}

# Runs benches/offset.tcl as the post script does, with its output and exit code.
proc offset_main {folder} {
    set command [list [info nameofexecutable] $::offset_script]
    set status 0
    try {
        set output [exec env SIGNOFF_DIR=$folder {*}$command 2>@1]
    } trap CHILDSTATUS {message options} {
        set output $message
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status [string trim [regsub {child process exited abnormally} $output ""]]]
}

# series offsets, flip at v(dl) - v(dlb) = -series
test offset-plus20 {+20 mV in series with dl flips at -20 mV} -body {
    offset_within [offset_run offset_plus20.sp] -20.0 0.5
} -result 1

test offset-minus35 {-35 mV in series with dl flips at +35 mV} -body {
    offset_within [offset_run offset_minus35.sp] 35.0 0.5
} -result 1

# bench sequence
test offset-no-sae {a latch that never sees sae decides nothing} -body {
    offset_ngspice offset_no_sae.sp
} -returnCodes error -match glob -result {*did not decide at dv = -150.15 mV*}

test offset-comparator {a comparator that ignores sae is high before sae} -body {
    offset_ngspice offset_comparator.sp
} -returnCodes error -match glob -result {*high before sae*}

# logs
test offset-log-good {a bisection that ends at a 0.1465 mV bracket} -body {
    lmap value [offset::bisect [offset_case offset_good.txt]] {format %.4f $value}
} -result {-20.0068 -19.8603}

test offset-log-good-offset {the offset is the middle of the final bracket} -body {
    offset_within [offset::offset_mv [offset_case offset_good.txt]] -19.93355 1e-6
} -result 1

test offset-log-garbled {a field that is no number} -body {
    offset_case offset_garbled.txt
} -returnCodes error -match glob -result {*offset_garbled.txt:8: '-28.2l41' is not a number}

test offset-log-empty {an empty log} -body {
    offset_case offset_empty.txt
} -returnCodes error -match glob -result {*offset_empty.txt: empty log}

test offset-log-missing {a log that is not there} -body {
    offset_case offset_no_such_log.txt
} -returnCodes error -match glob -result {*no such file}

test offset-log-not-bisection {a step off the midpoint} -body {
    offset::bisect [offset_case offset_not_bisection.txt]
} -returnCodes error -match glob -result {step 6 at -18.5 mV is not the midpoint -18.8344 mV of the bracket -37.5938 mV to -0.075 mV}

test offset-log-no-flip {the same output high at both ends} -body {
    offset::bisect [offset_case offset_no_flip.txt]
} -returnCodes error -match glob -result {*high at both ends*never flips}

test offset-log-unfinished {a search that stops at a 2.3 mV bracket} -body {
    offset::bisect [offset_case offset_unfinished.txt]
} -returnCodes error -match glob -result {*wider than 0.2 mV}

test offset-log-swapped {dout high at the lower end} -body {
    offset::bisect [offset_case offset_swapped.txt]
} -returnCodes error -match glob -result {*outputs are swapped}

test offset-log-narrow {a range of 100 mV either side} -body {
    offset::bisect [offset_case offset_narrow.txt]
} -returnCodes error -match glob -result {*does not cover*}

test offset-log-one-step {a log cut after the lower end} -body {
    offset::bisect [lrange [offset_case offset_good.txt] 0 0]
} -returnCodes error -match glob -result {one step only*}

test offset-log-wrong-word {a step that names neither output} -body {
    set path [file join $offset_scratch wrong_word.txt]
    set channel [open $path w]
    puts $channel "dv_mv high\n-150.15 dout_n\n150 sab"
    close $channel
    offset::read_log $path
} -returnCodes error -match glob -result {*wrong_word.txt:3: 'sab' is neither dout nor dout_n}

# post script as signoff runs it
test offset-main-good {the figure is printed once} -body {
    file copy -force [file join $offset_tests cases offset_good.txt] \
        [file join $offset_scratch $offset::log_name]
    offset_main $offset_scratch
} -result {0 {offset_mv = -19.9335}}

test offset-main-missing {no log gives a message and exit 1} -body {
    file delete -force [file join $offset_scratch $offset::log_name]
    offset_main $offset_scratch
} -match glob -result {1 {Error: *offset_steps.txt: no such file}}

file delete -force $offset_scratch

set offset_failed $::tcltest::numTests(Failed)
cleanupTests
if {$offset_failed && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit 1
}
