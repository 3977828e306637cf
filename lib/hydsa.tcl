# hydsa package: kits, refusals and dispatch

package require Tcl 8.6

namespace eval hydsa {
    variable libdir [file dirname [file normalize [info script]]]
    variable commands {kit size emit layout check}

    # supply in volts for every accepted kit
    variable kits {sky130A 1.8 ihp-sg13g2 1.2}

    # The slice is signed off at 16 rows, so only that count writes size.tcl.
    # The next release's row counts are sized as a study.
    variable rows 16
    variable study_rows {32 64}
}

proc hydsa::fail {command text} {
    set prefix hydsa
    if {$command ne ""} {
        append prefix " " $command
    }
    throw {HYDSA REFUSED} "$prefix: $text"
}

# Write a whole file or leave the old one. The text goes to a .partial file
# first, so a cut-off copy never stands under the real name, and the .partial
# file is removed when any step fails. A folder at the real name is refused,
# because file rename would move the new file into it.
proc hydsa::write_file {path text} {
    if {[file exists $path] && ![file isfile $path]} {
        error "$path is a [file type $path], not a file"
    }
    file mkdir [file dirname $path]
    set partial $path.partial
    if {[file exists $partial] && ![file isfile $partial]} {
        error "$partial is a [file type $partial], not a file"
    }
    try {
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        unset channel
        file rename -force $partial $path
    } on error {message options} {
        if {[info exists channel]} {
            catch {close $channel}
        }
        catch {file delete $partial}
        return -options $options $message
    }
}

proc hydsa::read_file {path} {
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Run a step that touches files, and refuse with the first line of its error
proc hydsa::guard {command script} {
    try {
        uplevel 1 $script
    } trap {HYDSA REFUSED} {message options} {
        return -options $options $message
    } on error message {
        fail $command [lindex [split $message \n] 0]
    }
}

proc hydsa::main {words} {
    variable commands
    set words [lassign $words command]

    try {
        switch -- $command {
            "" {
                fail "" "no command given, see hydsa help"
            }
            help - -h - --help {
                if {[llength $words] > 1} {
                    fail "" "help takes one command at most, not [join $words]"
                }
                set named [lindex $words 0]
                if {$named ne "" && $named ni $commands} {
                    fail "" "unknown command $named, the commands are [join $commands {, }]"
                }
                puts [cli::usage $named]
                return 0
            }
        }
        if {$command ni $commands} {
            fail "" "unknown command $command, the commands are [join $commands {, }]"
        }
        if {$words in {-h --help}} {
            puts [cli::usage $command]
            return 0
        }

        # A 16-row size refused at its arguments removes the size.tcl of an
        # earlier run too, as every other refusal of size does.
        try {
            set options [cli::check $command $words]
        } trap {HYDSA REFUSED} {message details} {
            if {$command eq "size"} {
                size::forget $words
            }
            return -options $details $message
        }
        $command $options
    } trap {HYDSA REFUSED} message {
        puts stderr $message
        return 2
    } on error message {
        # a fault of hydsa itself, not of its input
        set prefix [expr {$command in $commands ? "hydsa $command" : "hydsa"}]
        puts stderr "$prefix: internal error: [lindex [split $message \n] 0]"
        return 1
    }
    return 0
}

foreach name {cli latch slice kit size emit cace layout layout/sa_latch layout/sa_col4 check} {
    source [file join $hydsa::libdir $name.tcl]
}
unset name

package provide hydsa 0.1
