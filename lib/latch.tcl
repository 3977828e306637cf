# sa_latch: isolation, cross-coupled latch with footer, sae buffer, output inverters

namespace eval hydsa::latch {
    variable ports {dl dlb sae pre_n dout dout_n vdd vss}

    # Starting sizes for 16 rows and a 100 mV split, used until hydsa size
    # writes its own. Every width is per finger, and every finger is its own
    # instance.
    variable start_sizes {
        MISOL  {fingers 1 w 0.42 l 0.15}
        MISOR  {fingers 1 w 0.42 l 0.15}
        MNL    {fingers 8 w 1.0 l 0.15}
        MNR    {fingers 8 w 1.0 l 0.15}
        MPL    {fingers 4 w 1.0 l 0.15}
        MPR    {fingers 4 w 1.0 l 0.15}
        MFOOT  {fingers 2 w 1.0 l 0.15}
        MBUF1N {fingers 1 w 0.42 l 0.15}
        MBUF1P {fingers 2 w 0.42 l 0.15}
        MBUF2N {fingers 2 w 0.5 l 0.15}
        MBUF2P {fingers 2 w 1.0 l 0.15}
        MOUTLN {fingers 1 w 1.0 l 0.15}
        MOUTLP {fingers 2 w 1.0 l 0.15}
        MOUTRN {fingers 1 w 1.0 l 0.15}
        MOUTRP {fingers 2 w 1.0 l 0.15}
        MRSTL  {fingers 1 w 0.42 l 0.15}
        MRSTR  {fingers 1 w 0.42 l 0.15}
        MRSTEQ {fingers 1 w 0.42 l 0.15}
    }

    # device: type, drain, gate, source, bulk
    variable devices {
        MISOL  {pfet sa     saebuf dl   vdd}
        MISOR  {pfet sab    saebuf dlb  vdd}
        MNL    {nfet sa     sab    tail vss}
        MNR    {nfet sab    sa     tail vss}
        MPL    {pfet sa     sab    vdd  vdd}
        MPR    {pfet sab    sa     vdd  vdd}
        MFOOT  {nfet tail   saebuf vss  vss}
        MBUF1N {nfet saeb   sae    vss  vss}
        MBUF1P {pfet saeb   sae    vdd  vdd}
        MBUF2N {nfet saebuf saeb   vss  vss}
        MBUF2P {pfet saebuf saeb   vdd  vdd}
        MOUTLN {nfet dout_n sa     vss  vss}
        MOUTLP {pfet dout_n sa     vdd  vdd}
        MOUTRN {nfet dout   sab    vss  vss}
        MOUTRP {pfet dout   sab    vdd  vdd}
        MRSTL  {pfet sa     pre_n  vdd  vdd}
        MRSTR  {pfet sab    pre_n  vdd  vdd}
        MRSTEQ {pfet sa     pre_n  sab  vdd}
    }
}

# sizes: the starting sizes, or a size.tcl that sets ::sizes to a dict of the same form
proc hydsa::latch::sizes {{file ""}} {
    variable start_sizes
    if {$file eq ""} {
        return $start_sizes
    }
    set values [size_file_values $file]
    if {![dict exists $values sizes]} {
        error "sets no sizes"
    }
    set sizes [dict get $values sizes]
    if {[catch {dict size $sizes}]} {
        error "sizes is not a dictionary"
    }
    return $sizes
}

# every set NAME {...} of a size file, as a dict
proc hydsa::latch::size_file_values {file} {
    # A size file is read, not run: it may hold comments and commands of the
    # form set NAME {...}, and nothing else, so a broken file cannot hang us.
    if {![file isfile $file] || ![file readable $file]} {
        error "no size file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set values [dict create]
    set command ""
    foreach line [split $text \n] {
        if {$command eq "" && [regexp {^\s*(#|$)} $line]} {
            continue
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[catch {llength $command} words] || $words != 3 || [lindex $command 0] ne "set"} {
            error "only set NAME {...} commands may stand in a size file, not: [string trim $command]"
        }
        if {[dict exists $values [lindex $command 1]]} {
            error "[lindex $command 1] is set twice"
        }
        dict set values [lindex $command 1] [lindex $command 2]
        set command ""
    }
    if {$command ne ""} {
        error "the last command is not complete"
    }
    return $values
}

# one instance per finger: name, type, drain, gate, source, bulk, w, l
proc hydsa::latch::fingers {sizes} {
    variable devices
    set result {}
    dict for {name pins} $devices {
        if {![dict exists $sizes $name]} {
            error "sa_latch: no size for $name"
        }
        set size [dict get $sizes $name]
        set count [dict get $size fingers]
        if {![string is integer -strict $count] || $count < 1} {
            error "sa_latch: $name has $count fingers"
        }
        foreach {key least} {w 0.42 l 0.15} {
            set value [dict get $size $key]
            if {![string is double -strict $value] || $value < $least - 1e-9} {
                error "sa_latch: $name has $key = $value, the kit's least is $least um"
            }
        }
        for {set finger 1} {$finger <= $count} {incr finger} {
            set instance [expr {$count == 1 ? $name : "${name}_$finger"}]
            lappend result [list $instance {*}$pins [dict get $size w] [dict get $size l]]
        }
    }
    return $result
}
