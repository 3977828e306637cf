# hydsa package: kits, refusals and dispatch

package require Tcl 8.6

namespace eval hydsa {
    variable libdir [file dirname [file normalize [info script]]]
    variable commands {kit size emit layout check}

    # supply in volts for every accepted kit
    variable kits {sky130A 1.8 ihp-sg13g2 1.2}

    # t_sae is a fixed delay in this release, set for 16 rows only
    variable rows {16}
}

proc hydsa::fail {command text} {
    set prefix hydsa
    if {$command ne ""} {
        append prefix " " $command
    }
    throw {HYDSA REFUSED} "$prefix: $text"
}

# Write a whole file or leave the old one: a run that fails part way leaves
# a .partial file, never a cut-off copy under the real name.
proc hydsa::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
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
                puts [cli::usage]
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

        $command [cli::check $command $words]
    } trap {HYDSA REFUSED} message {
        puts stderr $message
        return 2
    }
    return 0
}

foreach name {cli latch kit size emit layout check} {
    source [file join $hydsa::libdir $name.tcl]
}
unset name

package provide hydsa 0.1
