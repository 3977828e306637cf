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
