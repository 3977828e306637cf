# argument checking

namespace eval hydsa::cli {
    namespace path ::hydsa

    variable forms {
        kit    {-pdk P}
        size   {-pdk P -rows N -mux 4 -split V [-cbl auto|C]}
        emit   {-xschem DIR | -cace DIR}
        layout {-magic DIR}
        check  {DIR}
    }
}

proc hydsa::cli::usage {{command ""}} {
    variable forms
    set lines {}
    dict for {name form} $forms {
        if {$command in [list "" $name]} {
            lappend lines "hydsa $name $form"
        }
    }
    set text "usage: [join $lines "\n       "]"
    append text "\nkits: [join [dict keys $::hydsa::kits] {, }]"
}

proc hydsa::cli::check {command words} {
    switch -- $command {
        kit {
            set options [parse kit $words {-pdk} {-pdk}]
            kit_name kit [dict get $options -pdk]
        }
        size {
            set options [parse size $words {-pdk -rows -mux -split -cbl} {-pdk -rows -mux -split}]
            dict with options {}
            kit_name size ${-pdk}

            if {![regexp {^[1-9][0-9]*$} ${-rows}]} {
                fail size "-rows ${-rows} must be a whole number of rows above 0"
            }

            if {${-mux} ne "4"} {
                fail size "-mux ${-mux} is not supported, the slice has a 4:1 mux"
            }

            set vdd [dict get $::hydsa::kits ${-pdk}]
            set split [number ${-split} v]
            if {$split eq "" || $split <= 0 || $split >= $vdd} {
                fail size "-split ${-split} must be a voltage above 0 and below $vdd V on ${-pdk}"
            }
            dict set options -split $split

            if {![info exists -cbl] || ${-cbl} eq "auto"} {
                dict set options -cbl auto
            } else {
                set cbl [number ${-cbl} f]
                if {$cbl eq "" || $cbl <= 0} {
                    fail size "-cbl ${-cbl} must be auto or a capacitance above 0 (for example 5p)"
                }
                dict set options -cbl $cbl
            }
        }
        emit {
            set options [parse emit $words {-xschem -cace} {}]
            if {[dict size $options] != 1} {
                fail emit "give exactly one of -xschem DIR and -cace DIR"
            }
            folder emit [lindex $options 1]
        }
        layout {
            set options [parse layout $words {-magic} {-magic}]
            folder layout [dict get $options -magic]
        }
        check {
            set options [parse check $words {} {} DIR]
            folder check [dict get $options DIR]
        }
    }
    return $options
}

# options, then positional arguments
proc hydsa::cli::parse {command words names required {arguments {}}} {
    set options {}
    set plain {}
    while {[llength $words]} {
        set words [lassign $words word]
        if {![string match -?* $word]} {
            lappend plain $word
            continue
        }
        if {$word ni $names} {
            if {[llength $names] == 0} {
                fail $command "unknown option $word, this command takes none"
            }
            fail $command "unknown option $word, the options are [join $names {, }]"
        }
        if {[dict exists $options $word]} {
            fail $command "$word is given twice"
        }
        if {[llength $words] == 0} {
            fail $command "$word needs a value"
        }
        set words [lassign $words value]
        dict set options $word $value
    }

    if {[llength $plain] > [llength $arguments]} {
        fail $command "unexpected argument [lindex $plain [llength $arguments]]"
    }
    foreach name $arguments value $plain {
        if {$value eq ""} {
            fail $command "missing $name"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            fail $command "missing $name"
        }
    }
    return $options
}

proc hydsa::cli::kit_name {command name} {
    set accepted [dict keys $::hydsa::kits]
    if {$name ni $accepted} {
        fail $command "unknown kit $name, the accepted kits are [join $accepted { and }]"
    }
}

proc hydsa::cli::folder {command path} {
    if {![file isdirectory $path]} {
        fail $command "$path is not a folder"
    }
}

# SPICE scale letters, so 5p and 5pF both read as 5e-12 and 1m is milli.
# The unit letter after the scale is optional.
proc hydsa::cli::number {text unit} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?}
    append pattern "($unit)?\$"
    if {![regexp -nocase $pattern $text -> mantissa scale]} {
        return ""
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    expr {$mantissa * [dict get $scales [string tolower $scale]]}
}
