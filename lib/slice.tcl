# sa_col4: four columns, the data lines, the write driver and the latch core

namespace eval hydsa::slice {
    variable cell sa_col4
    variable ports {bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n sel0 sel1 sel2 sel3 sae we din dout dout_n vdd vss}

    # One column, with # standing for its number. The mux is a transmission
    # gate on each line, and every column inverts its own select.
    # instance, type, drain, gate, source, bulk, size key
    variable column {
        MPRE#   pfet bl#    pre_n  vdd  vdd precharge
        MPREB#  pfet blb#   pre_n  vdd  vdd precharge
        MEQ#    pfet bl#    pre_n  blb# vdd equaliser
        MMUXN#  nfet bl#    sel#   dl   vss mux_n
        MMUXP#  pfet bl#    sel#_n dl   vdd mux_p
        MMUXNB# nfet blb#   sel#   dlb  vss mux_n
        MMUXPB# pfet blb#   sel#_n dlb  vdd mux_p
        MSELN#  nfet sel#_n sel#   vss  vss select_n
        MSELP#  pfet sel#_n sel#   vdd  vdd select_p
    }

    # The write stacks put we next to the data line. din high pulls dlb low,
    # which stores a 1 that reads back as dout high.
    variable data_lines {
        MDPRE  pfet dl    pre_n vdd   vdd precharge
        MDPREB pfet dlb   pre_n vdd   vdd precharge
        MDEQ   pfet dl    pre_n dlb   vdd equaliser
        MWE    nfet dl    we    wmid  vss write
        MWD    nfet wmid  din_n vss   vss write
        MWEB   nfet dlb   we    wmidb vss write
        MWDB   nfet wmidb din   vss   vss write
        MDINN  nfet din_n din   vss   vss data_n
        MDINP  pfet din_n din   vdd   vdd data_p
    }

    # size keys of the table, in the order that size.tcl lists them
    variable size_keys {precharge equaliser mux_n mux_p select_n select_p write data_n data_p}

    # latch core instance, and the slice net on each port of sa_latch
    variable latch xlatch
    variable latch_nets {
        dl dl  dlb dlb  sae sae  pre_n pre_n  dout dout  dout_n dout_n  vdd vdd  vss vss
    }

    # the whole table, one row per device
    variable devices {}
    foreach number {0 1 2 3} {
        foreach {instance type drain gate source bulk size} $column {
            lappend devices [string map [list # $number] [list $instance $type $drain $gate $source $bulk $size]]
        }
    }
    foreach {instance type drain gate source bulk size} $data_lines {
        lappend devices [list $instance $type $drain $gate $source $bulk $size]
    }
    unset number instance type drain gate source bulk size
}

# Slice nets on the latch core's pins, in the order of hydsa::latch::ports
proc hydsa::slice::latch_pins {{ports ""}} {
    variable latch_nets
    if {$ports eq ""} {
        set ports $::hydsa::latch::ports
    }
    lmap port $ports {
        if {![dict exists $latch_nets $port]} {
            error "sa_col4 has no net for the sa_latch port $port"
        }
        dict get $latch_nets $port
    }
}

# One instance per finger, with the junctions of a single finger as the
# layout draws it: name, type, drain, gate, source, bulk, w, l, ad, as, pd, ps
proc hydsa::slice::fingers {cells} {
    variable devices
    set number {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    set result {}
    foreach row $devices {
        lassign $row name type drain gate source bulk key
        if {![dict exists $cells $key]} {
            error "sa_col4: no size $key for $name"
        }
        set size [dict get $cells $key]
        if {[catch {dict size $size}] || ![dict exists $size fingers] || ![dict exists $size w] || ![dict exists $size l]} {
            error "sa_col4: size $key is not a dict of fingers, w and l"
        }
        set count [dict get $size fingers]
        if {![string is integer -strict $count] || $count < 1} {
            error "sa_col4: size $key has $count fingers"
        }
        foreach {dimension least} {w 0.42 l 0.15} {
            set value [dict get $size $dimension]
            if {![regexp $number $value] || $value < $least - 1e-9} {
                error "sa_col4: size $key has $dimension = $value, the kit's least is $least um"
            }
        }

        lassign [hydsa::size::drain [dict replace $size fingers 1]] area perimeter
        set area [format %.5g $area]
        set perimeter [format %.5g $perimeter]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set instance [expr {$count == 1 ? $name : "${name}_$finger"}]
            lappend result [list $instance $type $drain $gate $source $bulk \
                [dict get $size w] [dict get $size l] $area $area $perimeter $perimeter]
        }
    }
    return $result
}

# Sizes that the layout plan can draw, one entry per latch device and per
# slice size key: fingers, and the least and most width of a finger in um.
# Every finger is drawn at L = 0.15 um. Each width was drawn alone at its
# most, with the rest at the starting sizes, and is DRC clean, and so are all
# of them at their most together. MISOL and MISOR stop at 0.49 um because
# their gate pads lie below their own diffusion. From 0.50 um on they come
# closer than 0.21 um (poly.2) to the dummy gate pads of the pmos latch row
# when that row is at its least height of 1 um, as at the starting sizes.
# Magic's DRC in hydsa layout still judges every other combination; the
# range only keeps a size that no plan can draw away from xschem and Magic,
# where a width of 1e6 um ran for minutes and then ran out of memory.
namespace eval hydsa::slice {
    variable length 0.15
    variable plan {
        MISOL     {1 0.42 0.49}
        MISOR     {1 0.42 0.49}
        MNL       {8 0.42 4.0}
        MNR       {8 0.42 4.0}
        MPL       {4 0.42 4.0}
        MPR       {4 0.42 4.0}
        MFOOT     {2 0.42 4.0}
        MBUF1N    {1 0.42 4.0}
        MBUF1P    {2 0.42 4.0}
        MBUF2N    {2 0.42 4.0}
        MBUF2P    {2 0.42 4.0}
        MOUTLN    {1 0.42 4.0}
        MOUTLP    {2 0.42 4.0}
        MOUTRN    {1 0.42 4.0}
        MOUTRP    {2 0.42 4.0}
        MRSTL     {1 0.42 4.0}
        MRSTR     {1 0.42 4.0}
        MRSTEQ    {1 0.42 4.0}
        precharge {1 0.42 0.42}
        equaliser {1 0.42 0.42}
        mux_n     {1 0.42 0.84}
        mux_p     {1 0.42 0.84}
        select_n  {1 0.42 0.84}
        select_p  {1 0.42 0.84}
        write     {1 0.42 2.0}
        data_n    {1 0.42 0.42}
        data_p    {1 0.42 0.84}
    }

    # devices drawn in one diffusion or one row, which need one width
    variable shared {
        {MRSTL MRSTR MRSTEQ} "MRSTL, MRSTR and MRSTEQ share one diffusion"
        {precharge equaliser} "the precharge and equaliser share one diffusion"
        {mux_n select_n} "the mux and the select inverter share their rows"
        {mux_p select_p} "the mux and the select inverter share their rows"
    }
}

# The latch sizes and the slice sizes of a size.tcl against the plan. The
# first problem is raised as an error of one line.
proc hydsa::slice::check_plan {sizes cells} {
    check_table sizes $sizes
    check_table slice $cells
    check_shared [dict merge $sizes $cells]
}

# one table, sizes of sa_latch or slice of sa_col4, against its range
proc hydsa::slice::check_table {what table} {
    variable plan
    variable length
    set number {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    if {$what eq "sizes"} {
        set names [dict keys $hydsa::latch::devices]
        set kind "device of sa_latch"
        set missing "no size for"
    } else {
        set names $hydsa::slice::size_keys
        set kind "slice size"
        set missing "no slice size"
    }

    if {[catch {dict size $table}]} {
        error "$what is not a dict of devices"
    }

    # A dict keeps the last of two equal keys without a word, so a name or a
    # key given twice is refused here.
    set seen {}
    foreach {name size} $table {
        if {$name in $seen} {
            error "$name is given twice"
        }
        lappend seen $name
        if {[catch {dict size $size}]} {
            continue
        }
        set keys {}
        foreach {key value} $size {
            if {$key in $keys} {
                error "$name gives $key twice"
            }
            lappend keys $key
        }
    }
    foreach name [dict keys $table] {
        if {$name ni $names} {
            error "$name is not a $kind"
        }
    }
    foreach name $names {
        if {![dict exists $table $name]} {
            error "$missing $name"
        }
        set size [dict get $table $name]
        if {[catch {dict size $size}] || ![dict exists $size fingers] || ![dict exists $size w] || ![dict exists $size l]} {
            error "$name is not a dict of fingers, w and l"
        }
        lassign [dict get $plan $name] count least most
        set fingers [dict get $size fingers]
        if {![string is integer -strict $fingers] || $fingers != $count} {
            error "$name: the layout draws [expr {$count == 1 ? "one finger" : "$count fingers"}], not $fingers"
        }
        set l [dict get $size l]
        if {![regexp $number $l] || abs($l - $length) > 1e-9} {
            error "$name: the layout draws L = $length um only, not $l"
        }
        set w [dict get $size w]
        if {![regexp $number $w]} {
            error "$name: W = $w is not a width in um"
        }
        if {$w < $least - 1e-9} {
            error "$name: W = $w is below the kit's least of [format %g $least] um"
        }
        if {$w > $most + 1e-9} {
            error "$name: the slice has room for W = [format %g $most] um, not $w"
        }
    }
}

proc hydsa::slice::check_shared {widths} {
    variable shared
    foreach {group reason} $shared {
        set values [lmap name $group {dict get $widths $name w}]
        foreach value [lrange $values 1 end] {
            if {abs($value - [lindex $values 0]) > 1e-9} {
                set listed [join [lrange $values 0 end-1] {, }]
                error "$reason, so they need one width, not $listed and [lindex $values end]"
            }
        }
    }
}

# The latch and slice sizes of a size.tcl, checked against the plan
proc hydsa::slice::check_file {file} {
    set values [hydsa::latch::size_file_values $file]
    if {![dict exists $values sizes]} {
        error "sets no latch sizes, run hydsa size again"
    }
    check_table sizes [dict get $values sizes]
    if {![dict exists $values slice]} {
        error "sets no slice sizes, run hydsa size again"
    }
    check_table slice [dict get $values slice]
    check_shared [dict merge [dict get $values sizes] [dict get $values slice]]
    list [dict get $values sizes] [dict get $values slice]
}
