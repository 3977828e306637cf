# write_weak: a write through the slice into a bitcell skewed 3 sigma against it
#   tclsh benches/write_weak.tcl
# Sign-off runs it as a command bench on the extracted sa_col4_array, once per
# corner, with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set. It copies
# the array twice, puts gate offset sources on the four devices of cell 0 of
# column 0 that resist the write of each data value, and writes and runs the
# deck of the write bench on the two copies.

source [file join [file dirname [file normalize [info script]]] slice_decks.tcl]

namespace eval weak {
    variable array sa_col4_array
    variable rows 16
    variable columns 4
    variable sigma_file [file join [file dirname [file normalize [info script]]] study bitcell_sigma sigma.tcl]

    # the written cell
    variable column 0
    variable row 0
}

proc weak::contents {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# 3-sigma threshold offsets in mV: pass, pulldown and pullup
proc weak::sigmas {{path ""}} {
    variable sigma_file
    if {$path eq ""} {
        set path $sigma_file
    }
    set text [contents $path]
    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            error "$path: $message"
        }
        if {[catch {$interpreter eval {set bitcell_three_sigma_mv}} table] || [catch {dict size $table}]} {
            error "$path: no dict bitcell_three_sigma_mv"
        }
        set result {}
        foreach name {pass pulldown pullup} {
            if {![dict exists $table $name]} {
                error "$path: no 3-sigma offset of the $name device in mV"
            }
            set value [dict get $table $name]
            if {![string is double -strict $value] || !($value > 0) || $value > 500} {
                error "$path: no 3-sigma offset of the $name device in mV"
            }
            dict set result $name $value
        }
    } finally {
        interp delete $interpreter
    }
    return $result
}

# the lines of one subckt, continuation lines joined, from .subckt to .ends
proc weak::subckt {path name} {
    set lines {}
    foreach line [split [contents $path] \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set body {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend body $line
            }
            continue
        }
        lappend body $line
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            return $body
        }
    }
    error "$path: no whole .subckt $name"
}

# A net of an rc extraction comes in pieces named NET__*.
proc weak::base {net} {
    regsub {__.*$} $net {} net
    return $net
}

# kit devices as index, type, drain, gate, source
proc weak::devices {body} {
    set result {}
    set index 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {x*} [lindex $words 0]]} {
            if {[llength $words] < 6} {
                error "line $index of the netlist is not a device: $line"
            }
            switch -glob -- [lindex $words 5] {
                sky130_fd_pr__nfet_01v8 {set type nfet}
                sky130_fd_pr__pfet_01v8 {set type pfet}
                default {set type other}
            }
            lappend result [list $index $type {*}[lrange $words 1 3]]
        }
        incr index
    }
    return $result
}

# the one device of type with gate on net gate and a channel end on net end
proc weak::find {devices type gate end what} {
    set found {}
    foreach device $devices {
        lassign $device index kind drain gate_net source
        if {$kind eq $type && [base $gate_net] eq $gate && $end in [list [base $drain] [base $source]]} {
            lappend found $device
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] devices for the $what, one expected"
    }
    lindex $found 0
}

# the other channel end of a device
proc weak::other_end {device net} {
    lassign $device index kind drain gate source
    expr {[base $drain] eq $net ? [base $source] : [base $drain]}
}

# The six devices of the cell on wordline wl, bitlines bl and blb, by their
# connections: role, then the device
proc weak::cell {devices wl bl blb} {
    set pass_q [find $devices nfet $wl $bl "pass gate on $bl"]
    set pass_qb [find $devices nfet $wl $blb "pass gate on $blb"]
    set q [other_end $pass_q $bl]
    set qb [other_end $pass_qb $blb]
    if {$q eq $qb} {
        error "both pass gates of the cell on $wl reach $q"
    }
    dict create pass_q $pass_q pass_qb $pass_qb \
        pulldown_q [find $devices nfet $qb $q "pull-down of $q"] \
        pulldown_qb [find $devices nfet $q $qb "pull-down of $qb"] \
        pullup_q [find $devices pfet $qb $q "pull-up of $q"] \
        pullup_qb [find $devices pfet $q $qb "pull-up of $qb"] \
        q $q qb $qb
}

# Gate offsets in V against the write of value. Writing a 0 pulls q down
# through its pass gate against its pull-up, and qb must then rise through
# its pull-up against its pull-down. A 1 is the mirror image. A weak nfet and
# a strong pfet see a lower gate, a strong nfet and a weak pfet a higher one.
proc weak::skews {value sigmas} {
    lassign [expr {$value ? {qb q} : {q qb}}] falling rising
    set pass [expr {1e-3 * [dict get $sigmas pass]}]
    set down [expr {1e-3 * [dict get $sigmas pulldown]}]
    set up [expr {1e-3 * [dict get $sigmas pullup]}]
    dict create pass_$falling [expr {-$pass}] pullup_$falling [expr {-$up}] \
        pulldown_$rising $down pullup_$rising $up
}

# the subckt body renamed, each skewed device's gate moved behind a source
proc weak::skewed {body name cell skews} {
    set lines $body
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    lset lines 0 [join [lreplace $words 1 1 $name]]
    set sources {}
    dict for {role offset} $skews {
        set device [dict get $cell $role]
        set index [lindex $device 0]
        set gate [lindex $device 3]
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        lset words 2 skew_$role
        lset lines $index [join $words]
        lappend sources [format "vskew_%s skew_%s %s dc %.4f" $role $role $gate $offset]
    }
    linsert $lines end-1 "* gate offsets against the write" {*}$sources
}

# 16 rows by 4 columns of .ic, every cell holding the value that is overwritten.
# The array names the storage nodes of the cell in column c and row r xc_r_q
# and xc_r_qb, and an .ic on a net that is not there would go unnoticed.
proc weak::states {instance value nets} {
    variable rows
    variable columns
    set pairs {}
    for {set c 0} {$c < $columns} {incr c} {
        for {set r 0} {$r < $rows} {incr r} {
            set cell x${c}_$r
            foreach node [list ${cell}_q ${cell}_qb] {
                if {$node ni $nets} {
                    error "the array has no net $node"
                }
            }
            lappend pairs "v($instance.${cell}_q)=[expr {$value ? 0 : "{vdd}"}]" \
                "v($instance.${cell}_qb)=[expr {$value ? "{vdd}" : 0}]"
        }
    }
    set lines {}
    for {set first 0} {$first < [llength $pairs]} {incr first 8} {
        lappend lines ".ic [join [lrange $pairs $first [expr {$first + 7}]]]"
    }
    return $lines
}

# every net of a subckt body, pieces of an rc extraction merged
proc weak::nets {body} {
    set result {}
    foreach line [lrange $body 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            x* {set ends [lrange $words 1 4]}
            [rc]* {set ends [lrange $words 1 2]}
            default {set ends {}}
        }
        foreach net $ends {
            dict set result [base $net] {}
        }
    }
    dict keys $result
}

proc weak::deck {header netlist nets} {
    variable array
    variable rows
    variable column
    variable row
    set lines [list "sa_col4_array write into a cell skewed 3 sigma against it, both data values" "" \
        "* Written by benches/write_weak.tcl for each run." "" \
        ".include $header" ".include $netlist" ".csparam rail={vdd}" ""]
    lappend lines {*}[decks::write_sources] ""
    foreach value {0 1} {
        set wordlines [list wl0]
        for {set r 1} {$r < $rows} {incr r} {
            lappend wordlines 0
        }
        set bitlines {}
        foreach c {0 1 2 3} {
            lappend bitlines bl${c}_$value blb${c}_$value
        }
        lappend lines "* write of a $value over a [expr {!$value}]" \
            "vsupply_$value vdd_$value 0 {vdd}" \
            "vdin_$value din_$value 0 [expr {$value ? "{vdd}" : 0}]" \
            "xarray_$value [join $wordlines] [join $bitlines] pre_n sel0 0 0 0 0 we din_$value\
                dout_$value dout_n_$value vdd_$value 0 ${array}_weak$value" \
            "cdout_$value dout_$value 0 10f" "cdout_n_$value dout_n_$value 0 10f" \
            {*}[states xarray_$value $value $nets] ""
    }
    set q xarray_%d.x${column}_${row}_q
    lappend lines ".control" "tran 2p 2.6n" \
        "meas tran flip_0 trig v(wl0) val=0.5*rail rise=1 targ v([format $q 0]) val=0.5*rail fall=1" \
        "meas tran flip_1 trig v(wl0) val=0.5*rail rise=1 targ v([format $q 1]) val=0.5*rail rise=1" \
        "meas tran held_0 find v([format $q 0]) at=2.6n" \
        "meas tran held_1 find v([format $q 1]) at=2.6n" \
        "let write0_ps = 1e12 * flip_0" "let write1_ps = 1e12 * flip_1" \
        "let held0_v = held_0" "let held1_v = held_1" \
        "print held0_v" "print held1_v" "print write0_ps" "print write1_ps" ".endc" "" ".end"
    return [join $lines \n]\n
}

# The figures of the deck from ngspice's log. A cell that never flipped
# leaves no write time, so the held values are judged first.
proc weak::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(write[01]_ps|held[01]_v)\s*=\s*(\S+)$} [string trim $line] -> name value]} {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
                error "$name = $value is not a number"
            }
            if {[dict exists $figures $name]} {
                error "ngspice printed $name twice"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Both writes must flip the cell and leave it holding the value.
proc weak::judge {figures vdd} {
    foreach value {0 1} {
        if {![dict exists $figures held${value}_v]} {
            error "ngspice printed no held${value}_v"
        }
        set held [dict get $figures held${value}_v]
        if {$value ? $held < 0.9 * $vdd : $held > 0.1 * $vdd} {
            error "the write of a $value did not flip the cell or it fell back, q ends at [format %.3f $held] V"
        }
    }
    foreach value {0 1} {
        if {![dict exists $figures write${value}_ps]} {
            error "ngspice printed no write${value}_ps"
        }
        if {!([dict get $figures write${value}_ps] > 0)} {
            error "the write of a $value flipped the cell [dict get $figures write${value}_ps] ps after the wordline"
        }
    }
    tcl::mathfunc::max [dict get $figures write0_ps] [dict get $figures write1_ps]
}

proc weak::main {} {
    variable array
    variable column
    variable row
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        error "SIGNOFF_VDD = $vdd is not a supply"
    }
    set sigmas [sigmas]
    set body [subckt $::env(SIGNOFF_NETLIST) $array]
    set cell [cell [devices $body] wl$row bl$column blb$column]
    foreach node {q qb} {
        if {[dict get $cell $node] ne "x${column}_${row}_$node"} {
            error "the cell on wl$row and bl$column stores on [dict get $cell $node], not x${column}_${row}_$node"
        }
    }

    set folder $::env(SIGNOFF_DIR)
    set netlist [file join $folder weak.spice]
    set text ""
    foreach value {0 1} {
        set skews [skews $value $sigmas]
        append text [join [skewed $body ${array}_weak$value $cell $skews] \n] \n\n
        dict for {role offset} $skews {
            puts [format "write %d: %s gate offset %+.1f mV" $value $role [expr {1e3 * $offset}]]
        }
    }
    set channel [open $netlist w]
    puts -nonewline $channel $text
    close $channel
    set deck [file join $folder write_weak.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck $::env(SIGNOFF_HEADER) $netlist [nets $body]]
    close $channel

    set log [file join $folder write_weak.log]
    if {[catch {exec sh -c {cd "$1" && ngspice -b write_weak.sp > write_weak.log 2>&1} sh $folder}]} {
        error "ngspice failed, see $log"
    }
    set figures [figures [contents $log]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "write_weak_ps = %.2f" [judge $figures $vdd]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch weak::main message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
