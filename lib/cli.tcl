# argument checking

namespace eval hydsa::cli {
    namespace path ::hydsa

    # command, form and state
    variable forms {
        kit    {-pdk P}                                                  {sky130A only}
        size   {-pdk P -rows 16|32|64 -mux 4 -split V [-cbl auto|C]}     {sky130A only}
        emit   {-xschem DIR}                                             {sky130A only}
        emit   {-cace DIR}                                               {sky130A only, latch core only}
        layout {-magic DIR}                                              {sky130A only}
        check  {[-short] DIR}                                            {sky130A only, latch core only}
    }

    # -split in volts, from the offset limit of row 1 up to VDD/4
    variable split_least 0.060
    variable split_share 0.25

    # -cbl in fF
    variable cbl_least 1.0
    variable cbl_most 10000.0
}

proc hydsa::cli::usage {{command ""}} {
    variable forms
    set lines {}
    foreach {name form state} $forms {
        if {$command in [list "" $name]} {
            lappend lines [format "%-62s (%s)" "hydsa $name $form" $state]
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

            rows size ${-rows}

            if {${-mux} ne "4"} {
                fail size "-mux ${-mux} is not supported, the slice has a 4:1 mux"
            }

            dict set options -split [split_volts ${-pdk} ${-split}]

            if {![info exists -cbl]} {
                dict set options -cbl auto
            } elseif {${-cbl} ne "auto"} {
                dict set options -cbl [cbl_femtofarads ${-cbl}]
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
            # -short is a flag, so it is taken out before the usual parse
            set flags [lsearch -all -exact $words -short]
            if {[llength $flags] > 1} {
                fail check "-short is given twice"
            }
            set words [lsearch -all -inline -not -exact $words -short]
            foreach word $words {
                if {[string match -?* $word]} {
                    fail check "unknown option $word, the only option is -short"
                }
            }
            set options [parse check $words {} {} DIR]
            dict set options -short [llength $flags]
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

# Magic's and CACE's scripts take a path as one word, so a folder whose
# path holds a space is refused before it can break an extraction.
proc hydsa::cli::folder {command path} {
    if {[regexp {\s} [file normalize $path]]} {
        fail $command "the path of [file normalize $path] holds a space, which the Magic and CACE scripts cannot take, choose a folder without one"
    }
    if {![file isdirectory $path]} {
        fail $command "$path is not a folder"
    }
}

proc hydsa::cli::rows {command text} {
    set accepted [list $::hydsa::rows {*}$::hydsa::study_rows]
    if {$text ni $accepted} {
        fail $command "-rows $text is not served, the accepted row counts are [join [lrange $accepted 0 end-1] {, }] and [lindex $accepted end]"
    }
}

# A plain number is in volts, and V and mV are the only units taken.
proc hydsa::cli::split_volts {pdk text} {
    variable split_least
    variable split_share
    set most [expr {[dict get $::hydsa::kits $pdk] * $split_share}]
    set range [format "from %g mV to %g V (VDD/4 of %s), in volts as 0.1, 0.1V or 100mV" \
        [expr {1000 * $split_least}] $most $pdk]
    set value ""
    if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(V|mV)?$} $text -> mantissa unit]} {
        catch {set value [expr {$unit eq "mV" ? $mantissa / 1000.0 : double($mantissa)}]}
    }
    if {$value eq "" || $value < $split_least - 1e-12 || $value > $most + 1e-12} {
        fail size "-split $text must be $range"
    }
    return $value
}

# The scale letter is required, so a bare 5 is never read as 5 F. It is
# lower case only, because a capital F stands for farad.
proc hydsa::cli::cbl_femtofarads {text} {
    variable cbl_least
    variable cbl_most
    set range [format "auto or a capacitance from %gf to %gp with its scale letter, as 13.5f, 5p or 5pF" \
        $cbl_least [expr {$cbl_most / 1000}]]
    set value ""
    if {[regexp {^((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fp])F?$} $text -> mantissa scale]} {
        catch {set value [expr {$scale eq "p" ? $mantissa * 1000.0 : double($mantissa)}]}
    }
    if {$value eq "" || $value < $cbl_least - 1e-9 || $value > $cbl_most + 1e-9} {
        fail size "-cbl $text must be $range"
    }
    return $value
}
