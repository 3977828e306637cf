# hand sizing of sa_col4

source [file join $::hydsa::libdir equations.tcl]

namespace eval hydsa::size {
    namespace path ::hydsa

    variable corners {tt ss_hot ff_cold}
    variable keys {vt_v k_ua alpha klin_ua gm_us id_ua cg_ff_um2 cov_ff_um cj_ff_um2 cjsw_ff_um}

    # Set only by the tests, to size against a kit file of their own in place of
    # kits/P.tcl.
    variable kit_variable HYDSA_KIT_FILE

    # figures of our own cells, per kit
    variable cells {}

    # bitcell devices and the pass gate's drain on the bitline, from the extracted cell
    dict set cells sky130A pass {fingers 1 w 0.42 l 0.15}
    dict set cells sky130A pulldown {fingers 1 w 0.64 l 0.15}
    dict set cells sky130A pass_drain {0.1365 1.49}
    dict set cells sky130A row_pitch 1.72
    dict set cells sky130A column_pitch 4.24

    # The bitline's wire per row is bl's own share of the 3.93 fF of wiring in the
    # extracted hydsa_bitcell, summed over every capacitor that touches bl. With vss
    # on metal1 beside it and the wordline above, that is 0.28 fF per um of metal2.
    dict set cells sky130A wire_per_row 0.4895

    # column and data-line devices
    dict set cells sky130A precharge {fingers 1 w 0.42 l 0.15}
    dict set cells sky130A equaliser {fingers 1 w 0.42 l 0.15}
    dict set cells sky130A mux_n {fingers 1 w 0.84 l 0.15}
    dict set cells sky130A mux_p {fingers 1 w 0.84 l 0.15}
    dict set cells sky130A write {fingers 1 w 2.0 l 0.15}

    # inverters of the slice that make sel0..sel3 and din complemented
    dict set cells sky130A select_n {fingers 1 w 0.84 l 0.15}
    dict set cells sky130A select_p {fingers 1 w 0.84 l 0.15}
    dict set cells sky130A data_n {fingers 1 w 0.42 l 0.15}
    dict set cells sky130A data_p {fingers 1 w 0.84 l 0.15}

    # Each unselected bitline couples 0.705 fF into the data line beside its
    # mux, from the extracted sa_col4 (Cw9 bl1 dl and its kin).
    dict set cells sky130A half_coupling 0.705

    # Wiring of the latch core, summed per net from the extracted sa_latch at the
    # starting sizes. It is held when the widths change, although taller rows make
    # the straps longer.
    dict set cells sky130A wire {sa 10.9 sab 10.9 saebuf 6.23 saeb 1.89 dout 1.21}
    dict set cells sky130A latch_width 13.17

    # wire between the sa and sab straps, from the extracted sa_col4 (Cw198)
    dict set cells sky130A latch_coupling 5.50

    # Wiring of the data line and of a latch node in the slice, summed per net
    # from the extracted sa_col4. The data line runs across the slice and down
    # to the latch, so it carries 2.7 times the wire of a bitline of its length.
    dict set cells sky130A dataline_wire 12.94
    dict set cells sky130A slice_sa_wire 14.11

    # each output drives 10 fF, and the sae pin and the wordline see the 50 ps
    # edges of the benches
    dict set cells sky130A load 10.0
    dict set cells sky130A sae_edge 50.0
    dict set cells sky130A wordline_edge 50.0

    # limits of rows 1 to 5
    variable limits {offset 60.0 path 300.0 access 1500.0 kickback 30.0 residual 5.0}

    # Row 1 is sized to 0.7 of its limit, because the schematic Monte Carlo came out
    # 21 % above the Pelgrom figure and a 30-sample 3 sigma scatters by 13 %. Row 2
    # is sized to 0.85 of its limit, to cover the hand path's error against the
    # latch_delay runs.
    variable offset_target 42.0
    variable path_target 255.0

    # t_sae must come 20 % after the split that the read bench measures at the
    # slowest corner, with the half-selected columns holding the opposite data.
    # The hand split is divided by 0.8 as well, for the 20 % that a hand figure
    # may lie from its bench: t_sae = 1.2 t_opposed / 0.8.
    variable sae_margin 0.2
    variable hand_allowance 0.2

    # Widths that move together while sizing, as multiples of the group's own width.
    # The footer shares the latch pair's diffusion, so it keeps the pair's finger
    # width and the nmos row stays one island of the starting width.
    variable groups {
        latch_n {MNL 1 MNR 1 MFOOT 1}
        latch_p {MPL 1 MPR 1}
        buffer1 {MBUF1N 1 MBUF1P 1}
        buffer2 {MBUF2N 1 MBUF2P 2}
        output  {MOUTLN 1 MOUTLP 1 MOUTRN 1 MOUTRP 1}
    }
    variable step 0.05
    variable steps 400

    # The four slices of a 16-column array share one sae line, so the gates of the
    # first buffer stage may load its pin with at most 5 fF. The pin carries more
    # than that, because the sae wire and the stage's gate-drain charge add to it.
    variable pin_budget 5.0

    # After a full read the latch nodes must come back within the 5 mV of our
    # own recovery row in the 1 ns restore, on their own precharge and
    # equaliser. The hand residual is held to a fifth of that, because the
    # restore runs for about ten time constants, so a 10 % error of tau moves
    # the residual by a factor of 2 to 3 (run K of doc/hand_figures.md). The
    # three share one width, and the search stops at 2 um.
    variable restore_devices {MRSTL MRSTR MRSTEQ}
    variable restore_target 1.0
    variable restore_time 1000.0
    variable restore_widest 2.0

    variable metastable_points {}
}

proc hydsa::size {options} {
    dict with options {}
    set path [file join build sa_col4 ${-pdk} size.tcl]

    # Only 16 rows with the bitcell's own C_bl write size.tcl, every other run is a study
    set notes {}
    set study {}
    if {${-rows} != $::hydsa::rows} {
        lappend study "at ${-rows} rows"
        lappend notes "The slice is signed off at $::hydsa::rows rows only, so $path is not written."
    }
    if {${-cbl} ne "auto"} {
        lappend study "with C_bl given as [format %g ${-cbl}] fF"
        lappend notes "The sizes are signed off with C_bl from the bitcell only, so $path is not written."
    }
    set served [expr {[llength $study] == 0}]

    # A refused run leaves no size.tcl of an earlier run, which make would take for fresh
    try {
        set cells [size::cells ${-pdk}]
        lassign [size::kit ${-pdk}] kit source
        set problem [kit::out_of_range $kit]
        if {$problem ne ""} {
            fail size "$source: $problem"
        }
        set setup [dict create rows ${-rows} split ${-split} cbl ${-cbl} vdd [dict get $kit vdd]]

        set start [latch::sizes]
        if {[catch {slice::check_plan $start [size::slice_sizes $cells]} message]} {
            fail size "the starting sizes are outside the layout plan: $message"
        }
        try {
            lassign [size::settle $kit $cells $setup $start] sizes steps
            if {[catch {slice::check_plan $sizes [size::slice_sizes $cells]} message]} {
                fail size "the sizes reached are outside the layout plan: $message"
            }
            set result [size::evaluate $kit $cells $setup $sizes]
            set before [size::paths $kit $cells $setup $start]
            set text [size::report $kit $source $cells $setup $start $sizes $steps $result $before]
            if {$served} {
                set file [size::file_text $options $source $sizes $result]
            }
        } trap {HYDSA REFUSED} {message options} {
            return -options $options $message
        } on error message {
            fail size "hand equations with $source: [lindex [split $message \n] 0]"
        }

        if {!$served} {
            set text [list "Study [join $study { }], nothing is written." {*}[linsert $text 2 {*}$notes]]
        } elseif {[size::write $path $file]} {
            lappend text "" "sizes and figures written to [file normalize $path]"
        } else {
            lappend text "" "sizes and figures in [file normalize $path] are unchanged"
        }
    } trap {HYDSA REFUSED} {message options} {
        if {$served && [file isfile $path]} {
            catch {file delete $path}
        }
        return -options $options $message
    }
    puts [join $text \n]
}

# The size.tcl of the kit that a refused command line names, when it names
# that kit and 16 rows, without a word if there is none
proc hydsa::size::forget {words} {
    set kits [lmap index [lsearch -all -exact $words -pdk] {lindex $words $index+1}]
    set rows [lmap index [lsearch -all -exact $words -rows] {lindex $words $index+1}]
    if {[llength $rows] == 0 || [lsort -unique $rows] ne $::hydsa::rows} {
        return
    }
    foreach kit $kits {
        if {[dict exists $::hydsa::kits $kit]} {
            catch {file delete [file join build sa_col4 $kit size.tcl]}
        }
    }
}

proc hydsa::size::cells {pdk} {
    variable cells
    if {![dict exists $cells $pdk]} {
        fail size "no bitcell and latch figures for $pdk yet, only [join [dict keys $cells] {, }] can be sized"
    }
    dict get $cells $pdk
}

# the slice's own sizes, as size.tcl lists them
proc hydsa::size::slice_sizes {cells} {
    set result {}
    foreach key $::hydsa::slice::size_keys {
        dict set result $key [dict get $cells $key]
    }
    return $result
}

# kit constants and where they came from
proc hydsa::size::kit {pdk} {
    variable kit_variable
    if {[info exists ::env($kit_variable)] && $::env($kit_variable) ne ""} {
        set path $::env($kit_variable)
        set kit [read_kit $path]
        set source "$path (from $kit_variable)"
    } else {
        if {[namespace which ::hydsa::kit::load] eq ""} {
            fail size "kits/$pdk.tcl cannot be read, hydsa::kit::load is missing"
        }
        try {
            set kit [::hydsa::kit::load $pdk]
        } trap {HYDSA REFUSED} message {
            regsub {^hydsa( [a-z]+)?: } $message {} message
            fail size $message
        } on error message {
            fail size "kits/$pdk.tcl: [lindex [split $message \n] 0]"
        }
        set source "kits/$pdk.tcl"
    }
    check_kit $kit $pdk $source
    list $kit $source
}

proc hydsa::size::read_kit {path} {
    if {![file isfile $path]} {
        fail size "kit file $path does not exist"
    }
    set interp [interp create -safe]
    interp limit $interp command -value 100000
    try {
        interp invokehidden $interp source $path
        set kit [$interp eval {set kit}]
    } on error message {
        fail size "kit file $path: [lindex [split $message \n] 0]"
    } finally {
        interp delete $interp
    }
    return $kit
}

proc hydsa::size::check_kit {kit pdk source} {
    variable corners
    variable keys
    if {[catch {dict size $kit}]} {
        fail size "$source: kit is not a dict"
    }
    foreach key {pdk vdd corners mismatch} {
        if {![dict exists $kit $key]} {
            fail size "$source: $key is missing"
        }
    }
    if {[dict get $kit pdk] ne $pdk} {
        fail size "$source: the kit is [dict get $kit pdk], not $pdk"
    }
    set vdd [dict get $::hydsa::kits $pdk]
    if {![string is double -strict [dict get $kit vdd]] || abs([dict get $kit vdd] - $vdd) > 1e-9} {
        fail size "$source: vdd is [dict get $kit vdd], not the $vdd V of $pdk"
    }
    set places {}
    foreach corner $corners {
        foreach type {nfet pfet} {
            lappend places [list corners $corner $type] $keys
        }
    }
    lappend places mismatch {nfet_mv_um pfet_mv_um}
    foreach corner $corners {
        lappend places [list corners $corner cell pass] {w vt_v k_ua alpha klin_ua body} \
            [list corners $corner cell pulldown] {w vt_v k_ua alpha klin_ua} \
            [list corners $corner cell switch] {w vt_v k_ua alpha klin_ua body}
    }
    foreach {place names} $places {
        if {[catch {dict get $kit {*}$place} part] || [catch {dict size $part}]} {
            fail size "$source: [join $place] is missing"
        }
        foreach key $names {
            if {![dict exists $part $key]} {
                fail size "$source: [join $place] $key is missing"
            }
            set value [dict get $part $key]
            if {![string is double -strict $value] || !($value > 0)} {
                fail size "$source: [join $place] $key is $value, not a positive number"
            }
        }
    }
    foreach corner $corners {
        foreach type {nfet pfet} {
            set place [list corners $corner curves $type]
            if {[catch {dict get $kit {*}$place} curve] || [catch {dict size $curve}]} {
                fail size "$source: [join $place] is missing"
            }
            foreach key {vgs_v id_ua gm_us} {
                if {![dict exists $curve $key]} {
                    fail size "$source: [join $place] $key is missing"
                }
            }
        }
    }
}

# the corner with the largest value, the first of equals in the order given
proc hydsa::size::worst {values} {
    set pick ""
    dict for {corner value} $values {
        if {$pick eq "" || $value > [dict get $values $pick]} {
            set pick $corner
        }
    }
    return $pick
}

# Devices

# kit device at a total width, for stack_v
proc hydsa::size::device {constants width {length 0.15}} {
    dict create vt_v [dict get $constants vt_v] k_ua [dict get $constants k_ua] \
        alpha [dict get $constants alpha] klin_ua [dict get $constants klin_ua] w $width l $length
}

# Kit device for the read transient. The bitcell's pass gate and pull-down
# take the constants that the kit measured at their own widths, and so does a
# pfet of the slice's switch width. Every nfet takes the pass gate's body effect
# and every pfet the switch's.
proc hydsa::size::read_device {kit corner type size {role ""}} {
    if {$role ne ""} {
        set constants [dict merge [dict get $kit corners $corner $type] [dict get $kit corners $corner cell $role]]
    } elseif {$type eq "pfet"} {
        set constants [pfet_constants $kit $corner $size]
    } else {
        set constants [dict get $kit corners $corner $type]
    }
    set result [device $constants [width $size] [dict get $size l]]
    if {$type eq "nfet"} {
        dict set result body [dict get $kit corners $corner cell pass body]
    } else {
        dict set result body [dict get $kit corners $corner cell switch body]
        dict set result bulk [dict get $kit vdd]
    }
    return $result
}

proc hydsa::size::width {size} {
    expr {[dict get $size fingers] * [dict get $size w]}
}

proc hydsa::size::full_ua {constants size vgs} {
    dict with constants {}
    hydsa::eq::sat_ua $k_ua $alpha $vt_v [width $size] [dict get $size l] $vgs
}

# The kit's current at 0.85 V stands for half gate drive, as 0.85 V is within
# 50 mV of VDD/2.
proc hydsa::size::effective_ua {constants size vdd} {
    set half [expr {[dict get $constants id_ua] * [width $size]}]
    hydsa::eq::effective_ua [full_ua $constants $size $vdd] $half
}

# The gates on the switching nodes belong to devices that are mostly saturated
# while they switch, so they load with 2/3 of their intrinsic capacitance.
proc hydsa::size::gate {constants size} {
    hydsa::eq::gate_ff [dict get $constants cg_ff_um2] [dict get $constants cov_ff_um] \
        [width $size] [dict get $size l] [expr {2.0 / 3.0}]
}

proc hydsa::size::overlap {constants size} {
    expr {[dict get $constants cov_ff_um] * [width $size]}
}

proc hydsa::size::release {constants size vdd} {
    hydsa::eq::release_fc [dict get $constants cg_ff_um2] [dict get $constants cov_ff_um] \
        [width $size] [dict get $size l] [expr {$vdd - [dict get $constants vt_v]}] $vdd
}

# Charge that the pfets gated by pre_n draw from vdd as pre_n falls: four
# columns of two precharge pfets and an equaliser, the data line's three and
# the latch core's three restore pfets
proc hydsa::size::pre_gate_fc {p cells sizes vdd} {
    set devices {}
    foreach name {precharge precharge equaliser} {
        lappend devices {*}[lrepeat 5 [dict get $cells $name]]
    }
    lappend devices [dict get $sizes MRSTL] [dict get $sizes MRSTR] [dict get $sizes MRSTEQ]
    set total 0.0
    foreach size $devices {
        set total [expr {$total + [hydsa::eq::gate_charge_fc [dict get $p cg_ff_um2] [dict get $p cov_ff_um] \
            [width $size] [dict get $size l] [expr {$vdd - [dict get $p vt_v]}] $vdd]}]
    }
    return $total
}

# Drain area and perimeter as lib/layout.tcl draws them: a single finger has end
# regions on both sides, and fingers of a multi-finger device share 0.28 um
# columns, half of each going to either side.
proc hydsa::size::drain {size} {
    set end $::hydsa::layout::end_region
    set gap [expr {$::hydsa::layout::pitch - [dict get $size l]}]
    set w [dict get $size w]
    set fingers [dict get $size fingers]
    if {$fingers == 1} {
        return [list [expr {$w * $end}] [expr {2.0 * ($w + $end)}]]
    }
    list [expr {$fingers * $w * $gap / 2.0}] [expr {$fingers * ($w + $gap)}]
}

# Junction coefficients: at VDD reverse bias for nodes that sit near VDD, and the
# mean over the swing for nodes that go rail to rail, when the kit gives both.
proc hydsa::size::junction {constants size bias {geometry ""}} {
    if {$geometry eq ""} {
        set geometry [drain $size]
    }
    lassign $geometry ad pd
    set zero [list [dict get $constants cj_ff_um2] [dict get $constants cjsw_ff_um] \
        [expr {[dict exists $constants cjgate_ff_um] ? [dict get $constants cjgate_ff_um] : 0.0}]]
    set coefficients $zero
    if {[dict exists $constants cj_vdd_ff_um2]} {
        set high [list [dict get $constants cj_vdd_ff_um2] [dict get $constants cjsw_vdd_ff_um] \
            [expr {[dict exists $constants cjgate_vdd_ff_um] ? [dict get $constants cjgate_vdd_ff_um] : 0.0}]]
        if {$bias eq "high"} {
            set coefficients $high
        } else {
            set coefficients [lmap a $zero b $high {expr {($a + $b) / 2.0}}]
        }
    }
    hydsa::eq::junction_ff {*}$coefficients $ad $pd [width $size]
}

# switch terminal on a line
proc hydsa::size::terminal {constants size} {
    expr {[junction $constants $size high] + [overlap $constants $size]}
}

# latch core nodes: drains, driven gates and extracted wire
proc hydsa::size::nodes {n p cells sizes} {
    set wire [dict get $cells wire]
    set loads {
        sa     {MNL MPL MISOL}  {MNR MPR MOUTLN MOUTLP} high
        sab    {MNR MPR MISOR}  {MNL MPL MOUTRN MOUTRP} high
        saeb   {MBUF1N MBUF1P}  {MBUF2N MBUF2P}         swing
        saebuf {MBUF2N MBUF2P}  {MISOL MISOR MFOOT}     swing
        dout   {MOUTRN MOUTRP}  {}                      swing
    }
    set result {}
    foreach {node drains gates bias} $loads {
        set total [dict get $wire $node]
        foreach name $drains {
            set constants [expr {[type $name] eq "nfet" ? $n : $p}]
            set total [expr {$total + [junction $constants [dict get $sizes $name] $bias]}]
        }
        foreach name $gates {
            set constants [expr {[type $name] eq "nfet" ? $n : $p}]
            set total [expr {$total + [gate $constants [dict get $sizes $name]]}]
        }
        dict set result $node $total
    }
    dict set result dout [expr {[dict get $result dout] + [dict get $cells load]}]

    # The restore pfets share one diffusion, so each latch node has one column
    # between its precharge finger and the equaliser.
    foreach node {sa sab} name {MRSTL MRSTR} {
        set column [dict create fingers 2 w [dict get $sizes $name w] l [dict get $sizes $name l]]
        dict set result $node [expr {[dict get $result $node] + [junction $p $column high]}]
    }
    return $result
}

# Capacitance between sa and sab: the gate-drain overlaps of both pairs and the
# wire between the two straps
proc hydsa::size::coupling {n p cells sizes} {
    expr {[dict get $cells latch_coupling]
        + [dict get $n cov_ff_um] * ([width [dict get $sizes MNL]] + [width [dict get $sizes MNR]])
        + [dict get $p cov_ff_um] * ([width [dict get $sizes MPL]] + [width [dict get $sizes MPR]])}
}

proc hydsa::size::type {name} {
    lindex [dict get $::hydsa::latch::devices $name] 0
}

# sae pin to the rising output at 90 %
proc hydsa::size::path {n p cells sizes vdd dv} {
    dict with sizes {}
    set c [nodes $n $p $cells $sizes]
    set result [dict create nodes $c]

    # buffer: saeb falls through MBUF1N, then saebuf rises through MBUF2P
    set edge [dict get $cells sae_edge]
    set stages {}
    set buffer 0.0
    foreach {node name constants} [list saeb MBUF1N $n saebuf MBUF2P $p] {
        set current [effective_ua $constants [set $name] $vdd]
        set delay [hydsa::eq::stage_ps [dict get $c $node] $vdd $current $edge [dict get $constants vt_v] [dict get $constants alpha]]
        set slope [hydsa::eq::slope_ps $edge [dict get $constants vt_v] $vdd [dict get $constants alpha]]
        lappend stages [list $node $edge $slope [expr {$delay - $slope}] [dict get $c $node] $current]
        set buffer [expr {$buffer + $delay}]
        set edge [hydsa::eq::edge_ps [dict get $c $node] $vdd $current]
    }
    set edge2 $edge
    dict set result buffer $buffer
    dict set result stages $stages

    # The footer turns on during its share of the saebuf edge. From then on the
    # split grows: the nfet whose gate is the high node keeps the gate drive of
    # the pair over the footer with both nodes at VDD, and the other nfet loses
    # gate drive with the split. The pfets stay off until the nodes have drooped
    # by |vt,p|, which comes later than the split, and the sa-sab coupling counts
    # twice for the difference of the nodes. The output inverter starts once the
    # split reaches VDD/2, where the falling node passes its threshold.
    set pair [device $n [expr {[width $MNL] + [width $MNR]}]]
    set footer [device $n [width $MFOOT]]
    set tail [hydsa::eq::stack_v $pair $footer $vdd]
    set i_stack [hydsa::eq::stack_upper_ua $pair $vdd $tail]
    set share [hydsa::eq::slope_ps $edge2 [dict get $n vt_v] $vdd [dict get $n alpha]]
    dict set result turn_on $share
    set c_x [coupling $n $p $cells $sizes]
    set c_diff [expr {[dict get $c sa] + $c_x}]
    set drive [expr {$vdd - $tail}]
    dict set result regeneration [hydsa::eq::regeneration_large_ps $c_diff [device $n [width $MNL]] \
        $drive $dv [expr {$vdd / 2.0}]]
    dict set result stack [list $tail $i_stack $drive $c_x $c_diff]

    # time constants of the latch_delay bench: small signal at the kit's g_m of
    # the nfet pair for 0.85 V, large signal from a 0.2 to a 0.6 V split
    set g_n [expr {[dict get $n gm_us] * [width $MNL]}]
    dict set result gm $g_n
    dict set result tau [expr {1000.0 * $c_diff / $g_n}]
    dict set result tau_large [expr {[hydsa::eq::regeneration_large_ps $c_diff [device $n [width $MNL]] \
        $drive 0.2 0.6] / log(3.0)}]

    # output inverter from 0 to 90 %
    set i_out [effective_ua $p $MOUTRP $vdd]
    dict set result output [hydsa::eq::ramp_ps [dict get $c dout] [expr {0.9 * $vdd}] $i_out]
    dict set result i_out $i_out

    dict set result total [expr {[dict get $result buffer] + [dict get $result turn_on]
        + [dict get $result regeneration] + [dict get $result output]}]
    return $result
}

# The metastable point moves only with the pairs and the footer, so the sizing
# loop asks for each set of their widths once.
proc hydsa::size::metastable {kit corner width_n width_p width_footer} {
    variable metastable_points
    set key [list [dict get $kit corners $corner] $width_n $width_p $width_footer]
    if {![dict exists $metastable_points $key]} {
        dict set metastable_points $key [hydsa::eq::metastable [dict get $kit corners $corner curves] \
            $width_n $width_p [device [dict get $kit corners $corner nfet] $width_footer] [dict get $kit vdd]]
    }
    dict get $metastable_points $key
}

# The pfet pair is referred to the nfet gates by the ratio of their g_m at the
# latch's metastable point, where the footer starves the nfets of gate drive.
proc hydsa::size::offset {kit corner cells sizes} {
    set n [dict get $kit corners $corner nfet]
    set p [dict get $kit corners $corner pfet]
    dict with sizes {}
    set c [nodes $n $p $cells $sizes]
    set area_n [expr {[width $MNL] * [dict get $MNL l]}]
    set area_p [expr {[width $MPL] * [dict get $MPL l]}]
    lassign [metastable $kit $corner [width $MNL] [width $MPL] [width $MFOOT]] node tail g_n g_p
    set ratio [expr {$g_p / $g_n}]
    set a_n [dict get $kit mismatch nfet_mv_um]
    set a_p [dict get $kit mismatch pfet_mv_um]
    set sigma3 [hydsa::eq::pair_offset_mv $a_n $a_p $area_n $area_p $ratio]
    set mean [hydsa::eq::imbalance_mv [dict get $c sa] [dict get $c sab] [dict get $p vt_v]]
    dict create sigma3 $sigma3 mean $mean total [expr {abs($mean) + $sigma3}] \
        area_n $area_n area_p $area_p ratio $ratio a_n $a_n a_p $a_p node $node tail $tail
}

# gates of the first buffer stage on the sae pin
proc hydsa::size::pin {n p sizes} {
    expr {[gate $n [dict get $sizes MBUF1N]] + [gate $p [dict get $sizes MBUF1P]]}
}

# worst-corner path, offset and sae buffer gates of one set of sizes
proc hydsa::size::score {kit cells setup sizes} {
    variable corners
    set delays {}
    set offsets {}
    set pins {}
    foreach corner $corners {
        set n [dict get $kit corners $corner nfet]
        set p [dict get $kit corners $corner pfet]
        dict set delays $corner [dict get [path $n $p $cells $sizes [dict get $setup vdd] [dict get $setup split]] total]
        dict set offsets $corner [dict get [offset $kit $corner $cells $sizes] total]
        dict set pins $corner [pin $n $p $sizes]
    }
    list [dict get $delays [worst $delays]] [dict get $offsets [worst $offsets]] [dict get $pins [worst $pins]]
}

proc hydsa::size::grow {sizes group amount} {
    variable groups
    dict for {name factor} [dict get $groups $group] {
        dict set sizes $name w [format %.3f [expr {[dict get $sizes $name w] + $factor * $amount}]]
    }
    return $sizes
}

proc hydsa::size::added_width {sizes group amount} {
    variable groups
    set total 0.0
    dict for {name factor} [dict get $groups $group] {
        set total [expr {$total + [dict get $sizes $name fingers] * $factor * $amount}]
    }
    return $total
}

# whether the latch sizes lie inside the range of the layout plan
proc hydsa::size::within_plan {sizes} {
    expr {![catch {::hydsa::slice::check_table sizes $sizes}]}
}

# the candidate with the largest gain per um of added gate width
proc hydsa::size::best {gains} {
    worst $gains
}

# Greedy sizing from the starting sizes: each step widens the group that buys the
# most offset (while row 1 misses its target) or the most delay (while row 2
# misses) per um of gate width, until both targets hold or no step helps. A step
# that would put more buffer gate on the sae pin than its budget is not taken.
proc hydsa::size::choose {kit cells setup start} {
    variable groups
    variable step
    variable steps
    variable offset_target
    variable path_target
    variable pin_budget
    set sizes $start
    lassign [score $kit $cells $setup $sizes] delay offset
    for {set count 0} {$count < $steps} {incr count} {
        if {$offset > $offset_target} {
            set aim 1
        } elseif {$delay > $path_target} {
            set aim 0
        } else {
            break
        }
        set gains {}
        set trials {}
        foreach group [dict keys $groups] {
            set trial [grow $sizes $group $step]
            if {![within_plan $trial]} {
                continue
            }
            set figures [score $kit $cells $setup $trial]
            if {[lindex $figures 2] > $pin_budget} {
                continue
            }
            set gain [expr {([lindex [list $delay $offset] $aim] - [lindex $figures $aim]) / [added_width $sizes $group $step]}]
            if {$gain > 0} {
                dict set gains $group $gain
                dict set trials $group [list $trial {*}[lrange $figures 0 1]]
            }
        }
        if {[dict size $gains] == 0} {
            break
        }
        lassign [dict get $trials [best $gains]] sizes delay offset
    }
    list $sizes $count
}

# Latch node after a full read and restore_time of pre_n: the low node charges
# through its precharge pfet and the equaliser, which counts twice because it
# also pulls the high node down. The low node's latch nfet stays on, so the
# node must first lift the tail with it, from 0 V to about VDD - vt,n, before
# the difference starts to close.
proc hydsa::size::latch_restore {kit corner cells sizes} {
    variable restore_time
    set n [dict get $kit corners $corner nfet]
    set p [dict get $kit corners $corner pfet]
    set vdd [dict get $kit vdd]
    set c_sa [slice_sa_ff $n $p $cells $sizes]
    set overdrive [expr {$vdd - [dict get $p vt_v]}]
    set parts {}
    foreach name {MRSTL MRSTEQ} {
        set size [dict get $sizes $name]
        lappend parts [full_ua $p $size $vdd] [pfet_g_us $kit $corner $size]
    }
    lassign $parts i_pre g_pre i_eq g_eq

    # tail: both pair sources and the footer drain, the conducting nfet's
    # gate-source capacitance and the other's overlap
    set c_tail [expr {[junction $n [dict get $sizes MNL] swing] + [junction $n [dict get $sizes MNR] swing]
        + [junction $n [dict get $sizes MFOOT] swing] + [gate $n [dict get $sizes MNL]]
        + [overlap $n [dict get $sizes MNR]]}]
    set lift [hydsa::eq::ramp_ps $c_tail [expr {$vdd - [dict get $n vt_v]}] [expr {$i_pre + $i_eq}]]
    set left [expr {max(0.0, $restore_time - $lift)}]

    # The difference of the latch nodes closes together with that of the data
    # lines, which hang on them through the open isolation pfets and restore
    # through their own precharge and equaliser. The coupling between sa and
    # sab counts twice for the difference.
    set c_diff [expr {$c_sa + [coupling $n $p $cells $sizes]}]
    set c_dl [lindex [dataline_ff $n $p $cells $sizes] 0]
    set g_line [expr {[pfet_g_us $kit $corner [dict get $cells precharge]] + 2 * [pfet_g_us $kit $corner [dict get $cells equaliser]]}]
    set g_iso [pfet_g_us $kit $corner [dict get $sizes MISOL]]
    set tau [hydsa::eq::two_node_tau_ps $c_diff [expr {$g_pre + 2 * $g_eq}] $c_dl $g_line $g_iso]
    set residual [hydsa::eq::restore_mv $vdd $overdrive $left $c_sa [expr {$i_pre + 2 * $i_eq}] $tau]
    list $residual $c_sa $i_pre $g_pre $i_eq $g_eq $overdrive $c_tail $lift $tau $c_diff $c_dl $g_line $g_iso
}

# latch node in the slice: the latch core's node with the slice's wire in
# place of the latch core's
proc hydsa::size::slice_sa_ff {n p cells sizes} {
    expr {[dict get [nodes $n $p $cells $sizes] sa] + [dict get $cells slice_sa_wire] - [dict get $cells wire sa]}
}

# data line: four mux terminals, its own precharge, equaliser and write
# stack, the isolation switch, and the extracted wire
proc hydsa::size::dataline_ff {n p cells sizes} {
    set devices [expr {4 * ([terminal $n [dict get $cells mux_n]] + [terminal $p [dict get $cells mux_p]])
        + [terminal $p [dict get $cells precharge]] + [terminal $p [dict get $cells equaliser]]
        + [terminal $n [dict get $cells write]] + [terminal $p [dict get $sizes MISOL]]}]
    list [expr {$devices + [dict get $cells dataline_wire]}] $devices
}

# the kit's pfet laws, or the switch's for a pfet of the switch's width
proc hydsa::size::pfet_constants {kit corner size} {
    set constants [dict get $kit corners $corner pfet]
    if {abs([dict get $kit corners $corner cell switch w] - [dict get $size w]) < 1e-9} {
        set constants [dict merge $constants [dict get $kit corners $corner cell switch]]
    }
    return $constants
}

# Conductance of a pfet at small Vds with its gate at 0 V and its source at
# VDD. A device of the slice's switch width takes the switch's own laws.
proc hydsa::size::pfet_g_us {kit corner size} {
    set constants [pfet_constants $kit $corner $size]
    expr {1000.0 / [hydsa::eq::on_kohm [dict get $constants klin_ua] [dict get $constants vt_v] [width $size] \
        [dict get $size l] [dict get $kit vdd]]}
}

# the least common width of the restore pfets, in steps from the kit's least,
# that holds the target at every corner
proc hydsa::size::restore_width {kit cells sizes vdd} {
    variable corners
    variable step
    variable restore_devices
    variable restore_target
    variable restore_widest
    for {set w 0.42} {$w <= $restore_widest + 1e-9} {set w [expr {$w + $step}]} {
        set trial $sizes
        foreach name $restore_devices {
            dict set trial $name w [format %.3f $w]
        }
        set worst 0.0
        foreach corner $corners {
            set residual [lindex [latch_restore $kit $corner $cells $trial] 0]
            set worst [expr {max($worst, $residual)}]
        }
        if {$worst <= $restore_target} {
            return $trial
        }
    }
    error "the latch nodes keep more than $restore_target mV after the restore with restore pfets of $restore_widest um"
}

# The restore pfets load the nodes that the latch is sized for, so the latch
# is sized again whenever their width moves.
proc hydsa::size::settle {kit cells setup start} {
    set base $start
    for {set round 0} {$round < 5} {incr round} {
        lassign [choose $kit $cells $setup $base] sizes steps
        set restored [restore_width $kit $cells $sizes [dict get $setup vdd]]
        set moved 0
        foreach name $::hydsa::size::restore_devices {
            if {abs([dict get $restored $name w] - [dict get $sizes $name w]) > 1e-9} {
                set moved 1
            }
            dict set base $name w [format %g [dict get $restored $name w]]
        }
        if {!$moved} {
            return [list $sizes $steps]
        }
    }
    error "the latch and restore widths do not settle"
}

# t_sae over the slowest hand split: the margin over the bench, and the hand
# model's allowance below it
proc hydsa::size::sae_factor {} {
    variable sae_margin
    variable hand_allowance
    expr {(1.0 + $sae_margin) / (1.0 - $hand_allowance)}
}

# sae to output alone at every corner, for the starting sizes of the printout
proc hydsa::size::paths {kit cells setup sizes} {
    variable corners
    set result {}
    foreach corner $corners {
        dict set result $corner path [path [dict get $kit corners $corner nfet] [dict get $kit corners $corner pfet] \
            $cells $sizes [dict get $setup vdd] [dict get $setup split]]
    }
    return $result
}

# Every figure at every corner for one set of sizes
proc hydsa::size::evaluate {kit cells setup sizes} {
    variable corners
    variable sae_margin
    set vdd [dict get $setup vdd]
    set split [dict get $setup split]
    set rows [dict get $setup rows]
    set result {}

    foreach corner $corners {
        set n [dict get $kit corners $corner nfet]
        set p [dict get $kit corners $corner pfet]
        set figures {}

        # bitline
        set pass [dict get $cells pass]
        set cell_junction [junction $n $pass high [dict get $cells pass_drain]]
        set cell_overlap [overlap $n $pass]
        set column [expr {[terminal $p [dict get $cells precharge]] + [terminal $p [dict get $cells equaliser]]
            + [terminal $n [dict get $cells mux_n]] + [terminal $p [dict get $cells mux_p]]}]
        set wire [dict get $cells wire_per_row]
        set c_auto [hydsa::eq::bitline_ff $rows [expr {$cell_junction + $cell_overlap}] $wire $column]
        set c_bl [expr {[dict get $setup cbl] eq "auto" ? $c_auto : [dict get $setup cbl]}]
        dict set figures bitline [list $c_bl $c_auto $cell_junction $cell_overlap $wire $column]

        lassign [dataline_ff $n $p $cells $sizes] c_dl devices
        set c_sa [slice_sa_ff $n $p $cells $sizes]
        set c_read [expr {$c_bl + $c_dl + $c_sa}]
        dict set figures dataline [list $c_dl $devices [dict get $cells dataline_wire]]
        dict set figures read_load [list $c_read $c_bl $c_dl $c_sa]

        # read current, with the cell's own devices
        set pulldown [dict get $cells pulldown]
        set pass_device [read_device $kit $corner nfet $pass pass]
        set pulldown_device [read_device $kit $corner nfet $pulldown pulldown]
        set q [hydsa::eq::cell_node_v $pass_device $pulldown_device $vdd $vdd $vdd]
        set i_read [hydsa::eq::cell_ua $pass_device $pulldown_device $vdd $vdd $vdd]
        dict set figures read [list $i_read $q]

        # The line starts above VDD by the charge that its precharge and
        # equaliser release as pre_n rises, and the selected pass gate's overlap
        # lifts it further as the wordline rises.
        set released [expr {[release $p [dict get $cells precharge] $vdd] + [release $p [dict get $cells equaliser] $vdd]}]
        set lifted [expr {[overlap $n $pass] * $vdd}]
        set kick [expr {($released + $lifted) / $c_bl}]
        set line [expr {$c_bl + $c_dl}]
        set line_kick [expr {(2 * $released + $lifted) / $line}]
        set edge [dict get $cells wordline_edge]
        set read [dict create vdd $vdd edge_ps $edge c_wl [overlap $n $pass] c_c [dict get $cells half_coupling] \
            c_x [coupling $n $p $cells $sizes] c_sa $c_sa \
            pass $pass_device pulldown $pulldown_device iso [read_device $kit $corner pfet [dict get $sizes MISOL]] \
            mux_n [read_device $kit $corner nfet [dict get $cells mux_n]] mux_p [read_device $kit $corner pfet [dict get $cells mux_p]]]

        # bare bitline, with the mux off
        set estimate [expr {1000.0 * $line * $vdd / $i_read}]
        set step [expr {min(8.0, max(2.0, $estimate / 1500.0))}]
        set bare [dict merge $read [dict create c_bl $c_bl c_dl $c_dl opposed 0 step_ps $step end_ps $estimate \
            start_v [expr {$vdd + $released / $c_bl}]]]
        dict set bare mux_n w 0
        dict set bare mux_p w 0
        set run [hydsa::eq::column_read $bare]
        set falls [lmap wave [dict get $run waves] {expr {-[lindex $wave 0]}}]
        set t_bl_split [hydsa::eq::crossing_ps [dict get $run times] $falls [expr {$split - $vdd}]]
        set t_bl_half [hydsa::eq::crossing_ps [dict get $run times] $falls [expr {-$vdd / 2.0}]]
        set vt_edge [expr {[dict get $pass_device vt_v] + [dict get $pass_device body] * $q + $q}]
        set slope [expr {$edge * (0.5 - (1.0 - $vt_edge / $vdd) / (1.0 + [dict get $pass_device alpha]))}]

        # The selected column read through the mux and isolation switches onto
        # the latch nodes, alone and with the three half-selected columns holding
        # the opposite data. Each run covers three times the linear ladder's split
        # time, which reaches past t_sae at every corner, and the time in which
        # the cell alone would bring the bitline and data line to VDD/2.
        set r_mux [hydsa::eq::on_kohm [dict get $p klin_ua] [dict get $p vt_v] [width [dict get $cells mux_p]] 0.15 $vdd]
        set r_iso [hydsa::eq::on_kohm [dict get $p klin_ua] [dict get $p vt_v] [width [dict get $sizes MISOL]] 0.15 $vdd]
        set lag [hydsa::eq::ladder_lag_ps $r_mux $r_iso $c_bl $c_dl $c_sa]
        set ramp [hydsa::eq::ramp_ps $c_read $split $i_read]
        set loss [expr {3.0 * [dict get $cells half_coupling] / $c_bl}]
        if {$loss >= 1.0} {
            error "the half-selected columns take the whole split, 3 x [dict get $cells half_coupling] fF against C_bl = [format %.2f $c_bl] fF"
        }
        set end [expr {max(3.0 * ($ramp / (1.0 - $loss) + $lag), 1500.0 * $line * $vdd / 2.0 / $i_read)}]
        set step [expr {min(8.0, max(2.0, $end / 1500.0))}]
        set runs {}
        foreach opposed {0 1} {
            set run [hydsa::eq::column_read [dict merge $read [dict create c_bl $c_bl c_dl $c_dl opposed $opposed \
                step_ps $step end_ps $end start_v [expr {$vdd + $released / $c_bl}]]]]
            set time [hydsa::eq::crossing_ps [dict get $run times] [dict get $run splits] $split]
            lappend runs [list $time [dict get $run times] [dict get $run splits]]
            if {!$opposed} {
                set alone $run
            }
        }
        dict set figures split [list [lindex $runs 0 0] [lindex $runs 1 0] $end $step]
        dict set figures runs $runs

        # The selected bitline with the mux and the closed isolation switch on
        # it, to VDD/2, for the reference step with the latch on the data lines
        set falls [lmap wave [dict get $alone waves] {expr {-[lindex $wave 0]}}]
        set t_line_half [hydsa::eq::crossing_ps [dict get $alone times] $falls [expr {-$vdd / 2.0}]]
        dict set figures discharge [list $t_bl_split $t_bl_half $t_line_half $kick $released $lifted $line_kick $vt_edge $slope]

        dict set figures path [path $n $p $cells $sizes $vdd $split]
        dict set figures offset [offset $kit $corner $cells $sizes]

        # Kickback on the line that stays up: as saebuf opens its isolation
        # pfet, the gate's overlap and the share of the channel charge that
        # leaves towards the data line lift the bitline and the data line. The
        # channel charge splits between the two sides by their capacitance.
        set iso [dict get $sizes MISOL]
        set c_ov [overlap $p $iso]
        set channel [expr {[width $iso] * [dict get $iso l] * [dict get $p cg_ff_um2]
            * ($vdd - [dict get [pfet_constants $kit $corner $iso] vt_v])}]
        set share [expr {$line / ($line + $c_sa)}]
        set kick [hydsa::eq::kick_mv [expr {$c_ov * $vdd + $share * $channel}] $line]
        dict set figures kickback [list $kick $c_ov $channel $share $line]

        # residual after 1 ns, with and without the equaliser
        set precharge [dict get $cells precharge]
        set equaliser [dict get $cells equaliser]
        set overdrive [expr {$vdd - [dict get $p vt_v]}]
        set i_pre [full_ua $p $precharge $vdd]
        set g_pre [pfet_g_us $kit $corner $precharge]
        set i_eq [full_ua $p $equaliser $vdd]
        set g_eq [pfet_g_us $kit $corner $equaliser]
        # Both lines of a column after a write, one at 0 V and one at VDD,
        # stepped in time with and without the equaliser. The difference closes
        # while the pair is still well below VDD, where the equaliser and the
        # precharge pfets have less drive than at small Vds from VDD.
        set pre_device [read_device $kit $corner pfet $precharge]
        set eq_device [read_device $kit $corner pfet $equaliser]
        set parts {}
        foreach device [list $eq_device [dict replace $eq_device w 0]] {
            set run [hydsa::eq::line_restore $vdd $c_bl $vdd $pre_device $device 0.5 1200.0]
            lappend parts [expr {1000.0 * abs([hydsa::eq::sample_at [dict get $run times] [dict get $run differences] 1000.0])}]

            # a line too heavy to reach 30 mV in the window runs again for
            # ten of its precharge time constants
            if {[catch {hydsa::eq::decay_ps [dict get $run times] [dict get $run differences]} tau]} {
                set end [expr {10000.0 * $c_bl / $g_pre}]
                set run [hydsa::eq::line_restore $vdd $c_bl $vdd $pre_device $device [expr {$end / 2400.0}] $end]
                set tau [hydsa::eq::decay_ps [dict get $run times] [dict get $run differences]]
            }
            lappend parts $tau
        }
        lassign $parts both tau_both alone tau_alone
        dict set figures residual [list $both $alone $i_pre $g_pre $i_eq $g_eq $overdrive $tau_both $tau_alone]
        dict set figures latch_restore [latch_restore $kit $corner $cells $sizes]

        dict set result $corner $figures
    }

    # t_sae from the slowest split against opposing half-selected columns
    set splits {}
    foreach corner $corners {
        dict set splits $corner [lindex [dict get $result $corner split] 1]
    }
    set slowest [worst $splits]
    set t_sae [expr {5.0 * ceil([sae_factor] * [dict get $splits $slowest] / 5.0)}]
    dict set result t_sae [list $t_sae $slowest [dict get $splits $slowest]]

    # access and energy with the wordline held until the output is valid
    foreach corner $corners {
        set n [dict get $kit corners $corner nfet]
        set p [dict get $kit corners $corner pfet]
        set figures [dict get $result $corner]
        lassign [dict get $figures read_load] c_read c_bl c_dl c_sa
        set i_read [lindex [dict get $figures read] 0]
        set at_sae {}
        foreach run [dict get $figures runs] {
            lassign $run - times splits
            if {$t_sae > [lindex $times end]} {
                error "the read run at $corner ends at [format %.0f [lindex $times end]] ps, before t_sae = [format %.0f $t_sae] ps"
            }
            lappend at_sae [hydsa::eq::sample_at $times $splits $t_sae]
        }
        lassign $at_sae at_core at_opposed
        set at_opposed [expr {max($at_opposed, 1e-3)}]
        set sense [path $n $p $cells $sizes $vdd [expr {min($at_opposed, 0.45 * $vdd)}]]
        set access [expr {$t_sae + [dict get $sense total]}]
        dict set figures access [list $access $at_opposed [dict get $sense total] $at_core]

        set line [expr {$c_bl + $c_dl}]
        set swing_line [expr {min($vdd, $i_read * $access / (1000.0 * $line))}]
        set swing_half [expr {min($vdd, $i_read * $access / (1000.0 * $c_bl))}]
        set c [dict get $sense nodes]
        set inverters [inverters $n $p $cells $vdd]
        set select [lindex [dict get $inverters select] 1]
        set swings [list [list $line $swing_line] [list [expr {3 * $c_bl}] $swing_half] \
            [list $c_sa $vdd] [list $c_sa [dict get $p vt_v]] \
            [list [dict get $c dout] $vdd] [list [dict get $c saeb] $vdd] [list [dict get $c saebuf] $vdd] \
            [list $select $vdd]]

        # Charge that passes from vdd without charging a node of the read: the
        # pre_n pfets' channels and overlaps as pre_n falls, and the current that
        # the nfet of the falling gate still carries through the winning pfet while
        # the split regenerates, from half the stack current down to none.
        set pre_gate [pre_gate_fc $p $cells $sizes $vdd]
        lassign [dict get $sense stack] - i_stack
        set crowbar [expr {$i_stack * [dict get $sense regeneration] / 4000.0}]
        dict set figures energy [list [hydsa::eq::energy_pj $vdd $swings [list $pre_gate $crowbar]] \
            $swings $access $pre_gate $crowbar]
        dict set figures pre_gate $pre_gate
        dict set figures steps [steps $n $p $cells $sizes $vdd $figures $t_sae]
        dict set figures inverters $inverters
        dict set result $corner $figures
    }
    return $result
}

# The slice's own inverters: each select inverter drives the two mux pfets of
# its column, and the din inverter the write stack's lower nfet on dl. Both
# fall through their nfet when the input rises on the benches' 50 ps edge.
proc hydsa::size::inverters {n p cells vdd} {
    set result {}
    foreach {name input_n input_p load_type load count} {
        select select_n select_p pfet mux_p 2
        data   data_n   data_p   nfet write 1
    } {
        set size_n [dict get $cells $input_n]
        set size_p [dict get $cells $input_p]
        set constants [expr {$load_type eq "nfet" ? $n : $p}]
        set c [expr {$count * [gate $constants [dict get $cells $load]]
            + [junction $n $size_n swing] + [junction $p $size_p swing]}]
        set current [effective_ua $n $size_n $vdd]
        set delay [hydsa::eq::stage_ps $c $vdd $current [dict get $cells sae_edge] [dict get $n vt_v] [dict get $n alpha]]
        dict set result $name [list $delay $c $current]
    }
    return $result
}

# The reference exercise's steps on one column, with the simplified latch of
# benches/steps.inc: the latch core's pair, footer and switches, without the
# sae buffer, the output inverters and the wire. Its footer sees the sae edge.
proc hydsa::size::steps {n p cells sizes vdd figures t_sae} {
    lassign [dict get $figures discharge] t_split t_bare t_line kick released lifted line_kick vt_edge slope
    lassign [dict get $figures read_load] c_read c_bl c_dl
    set i_read [lindex [dict get $figures read] 0]
    set i_stack [lindex [dict get $figures path stack] 1]
    set c_line [expr {$c_bl + $c_dl}]

    set node 0.0
    foreach name {MNL MPL MISOL} {
        set constants [expr {[type $name] eq "nfet" ? $n : $p}]
        set node [expr {$node + [junction $constants [dict get $sizes $name] high]}]
    }
    foreach name {MNR MPR} {
        set constants [expr {[type $name] eq "nfet" ? $n : $p}]
        set node [expr {$node + [gate $constants [dict get $sizes $name]]}]
    }
    set turn_on [hydsa::eq::slope_ps [dict get $cells sae_edge] [dict get $n vt_v] $vdd [dict get $n alpha]]
    set i_switch [full_ua $p [dict get $sizes MISOL] $vdd]

    # what the cell alone leaves of the line above VDD/2 at t_sae
    set drop [expr {$i_read * max(0.0, $t_sae - $slope) / (1000.0 * $c_line)}]
    set left [expr {max(0.0, $vdd / 2.0 + $line_kick - $drop)}]
    set before [expr {$t_line <= $t_sae}]

    # The latch node falls from VDD with the whole stack current, and a closed
    # pfet switch feeds it at most its saturated current from a line still high.
    set t_iso [expr {$t_sae + $turn_on + [hydsa::eq::ramp_ps $node [expr {$vdd / 2.0}] $i_stack]}]
    if {$before} {
        set t_latch $t_line
        set t_noiso $t_iso
    } else {
        set t_latch [expr {$t_sae + $turn_on + [hydsa::eq::ramp_ps $c_line $left [expr {$i_read + $i_switch}]]}]
        if {$i_stack <= $i_switch} {
            error "the switch's $i_switch uA outweighs the latch's $i_stack uA"
        }
        set t_noiso [expr {$t_sae + $turn_on + [hydsa::eq::ramp_ps $node [expr {$vdd / 2.0}] [expr {$i_stack - $i_switch}]]}]
    }
    dict create bare $t_bare latch $t_latch iso $t_iso noiso $t_noiso before $before \
        line $t_line left $left node $node turn_on $turn_on i_stack $i_stack i_switch $i_switch \
        c_line $c_line i_read $i_read
}

# Printout

proc hydsa::size::report {kit source cells setup start sizes steps result before} {
    variable corners
    variable limits
    variable offset_target
    variable path_target
    variable sae_margin
    dict with setup {}
    set mv [format %.0f [expr {1000 * $split}]]
    set lines {}
    set bitline [expr {$cbl eq "auto" ? "C_bl from the bitcell" : "C_bl given as [format %.4g $cbl] fF"}]
    lappend lines "hydsa size: [dict get $kit pdk] at $vdd V, $rows rows, 4:1 mux, split $mv mV at the latch, $bitline"
    lappend lines "kit: $source"

    lappend lines "" "Bitline and read current"
    foreach corner $corners {
        set figures [dict get $result $corner]
        lassign [dict get $figures bitline] c_bl c_auto junction overlap wire column
        set equation [format "%d rows x (%.3f junction + %.3f pass-gate overlap + %.3f wire) + %.2f precharge, equaliser and mux" \
            $rows $junction $overlap $wire $column]
        if {$cbl eq "auto"} {
            lappend lines [format "  C_bl %-7s = %7.2f fF = %s" $corner $c_bl $equation]
        } else {
            lappend lines [format "  C_bl %-7s = %7.2f fF, given by -cbl (from the bitcell it would be %.2f fF = %s)" \
                $corner $c_bl $c_auto $equation]
        }
    }
    foreach corner $corners {
        lassign [dict get $result $corner dataline] c_dl devices wire
        lappend lines [format "  C_dl %-7s = %7.2f fF = %.2f fF of mux, precharge, equaliser, write and isolation terminals + %.2f fF of extracted wire" \
            $corner $c_dl $devices $wire]
    }
    foreach corner $corners {
        lassign [dict get $result $corner read_load] c_read c_bl c_dl c_sa
        lappend lines [format "  C_read %-7s = C_bl + C_dl + C_sa = %.2f + %.2f + %.2f = %.2f fF (C_sa is the latch node with its output inverter and the slice's wire)" \
            $corner $c_bl $c_dl $c_sa $c_read]
    }
    foreach corner $corners {
        lassign [dict get $result $corner read] i_read q
        lappend lines [format "  I_read %-7s = %6.1f uA: pass gate %s over pull-down %s at their own widths, solved at V(q) = %.3f V" \
            $corner $i_read [size_text [dict get $cells pass]] [size_text [dict get $cells pulldown]] $q]
    }

    lappend lines "" "Read transient from the wordline at 0 %, stepped in time: every switch at its own bias by the kit's laws"
    lappend lines "  C dV/dt = I on bl, dl, sa and on blb, dlb, sab, with the cell's current at each bitline voltage,"
    lappend lines "  the mux pair and the isolation pfet, the nfets with body effect, and the couplings bl-dl, sa-sab and half-selected bitline to dlb"
    foreach corner $corners {
        set figures [dict get $result $corner]
        lassign [dict get $figures discharge] t_split t_half t_line kick released lifted line_kick
        lassign [dict get $figures read_load] c_read c_bl c_dl c_sa
        lappend lines [format "  kick %-7s = (released + lifted) / C_bl = (%.3f + %.3f) fC / %.2f fF = %.1f mV above VDD" \
            $corner $released $lifted $c_bl [expr {1000 * $kick}]]
        lappend lines [format "  t_bl %-7s = %.1f ps to the split, %.1f ps to VDD/2, bare bitline of %.2f fF" \
            $corner $t_split $t_half $c_bl]
        lappend lines [format "      with the mux, the data line and the closed isolation switch on it: %.1f ps to VDD/2" $t_line]
    }
    lappend lines "      released = (W L C_g (VDD - |vt,p|) / 2 + C_ov W VDD) of precharge and equaliser as pre_n rises, lifted = C_ov,pass VDD"
    foreach corner $corners {
        set figures [dict get $result $corner]
        lassign [dict get $figures split] t_split t_opposed end step
        lassign [dict get $figures read_load] c_read c_bl c_dl c_sa
        set c_x [coupling [dict get $kit corners $corner nfet] [dict get $kit corners $corner pfet] $cells $sizes]
        lappend lines [format "  t_split %-7s = %.1f ps to %s mV at the latch nodes alone, %.1f ps against the opposing half-selected columns" \
            $corner $t_split $mv $t_opposed]
        lappend lines [format "      C_bl %.2f, C_dl %.2f, C_sa %.2f, C_x %.2f, C_c %.3f fF, %.0f ps run in steps of %.0f ps" \
            $c_bl $c_dl $c_sa $c_x [dict get $cells half_coupling] $end $step]
    }
    lassign [dict get $result t_sae] t_sae slowest t_slowest
    lappend lines [format "  t_sae = %.1f ps at %s (slowest) x %.2f / %.2f, rounded up to 5 ps = %.0f ps after the wordline" \
        $t_slowest $slowest [expr {1 + $sae_margin}] [expr {1 - $::hydsa::size::hand_allowance}] $t_sae]
    foreach corner $corners {
        lassign [dict get $result $corner access] access at_sae sense at_core
        lappend lines [format "  split at t_sae %-7s = %.0f mV (%.0f mV alone), access = t_sae + sae to output = %.0f + %.1f = %.1f ps, row 3 %s" \
            $corner [expr {1000 * $at_sae}] [expr {1000 * $at_core}] $t_sae $sense $access [verdict $access [dict get $limits access]]]
    }

    lappend lines "" "sae to output at 90 %, with a $mv mV split = t_buffer + t_turn-on + t_regeneration to VDD/2 + t_out"
    lappend lines "  each stage = slope share of its input edge + C (VDD/2) / I_eff, I_eff = (I_sat at VDD + I at 0.85 V) / 2"
    foreach corner $corners {
        lappend lines {*}[path_lines $corner [dict get $result $corner path] $vdd $split]
    }
    set totals {}
    set starting {}
    foreach corner $corners {
        dict set totals $corner [dict get $result $corner path total]
        dict set starting $corner [dict get $before $corner path total]
    }
    set corner [worst $totals]
    set total [dict get $totals $corner]
    set limit [dict get $limits path]
    if {$total <= $path_target} {
        lappend lines [format "  row 2 holds by hand: %.1f ps at %s (worst), target %.0f ps, limit %.0f ps" $total $corner $path_target $limit]
    } elseif {$total <= $limit} {
        lappend lines [format "  row 2 holds by hand without its margin: %.1f ps at %s (worst), %.1f ps over the %.0f ps target" \
            $total $corner [expr {$total - $path_target}] $path_target]
    } else {
        lappend lines [format "  row 2 does not close by hand: %.1f ps at %s (worst), %.1f ps over the %.0f ps limit and %.1f ps over the target" \
            $total $corner [expr {$total - $limit}] $limit [expr {$total - $path_target}]]
    }
    set corner [worst $starting]
    set parts [dict get $before $corner path]
    set largest [worst [dict filter $parts key buffer turn_on regeneration output]]
    lappend lines [format "  at the starting sizes: %s, worst %.1f ps at %s, of which the %s is %.1f ps" \
        [join [lmap {c v} $starting {format "%s %.1f" $c $v}] {, }] [dict get $starting $corner] $corner \
        $largest [dict get $parts $largest]]
    set plain [path [dict get $kit corners $corner nfet] [dict get $kit corners $corner pfet] \
        [dict replace $cells wire {sa 0 sab 0 saebuf 0 saeb 0 dout 0} latch_coupling 0] $start $vdd $split]
    lappend lines [format "  the extracted wiring of the latch core adds %.1f ps of it at %s (buffer %.1f, turn-on %.1f, regeneration %.1f, output %.1f)" \
        [expr {[dict get $parts total] - [dict get $plain total]}] $corner \
        {*}[lmap part {buffer turn_on regeneration output} {expr {[dict get $parts $part] - [dict get $plain $part]}}]]

    lappend lines "" "Offset = |mean| + 3 sqrt(sigma_n^2 + (g_m,p / g_m,n)^2 sigma_p^2), sigma = A / sqrt(W L)"
    set offsets {}
    foreach corner $corners {
        set o [dict get $result $corner offset]
        dict with o {}
        set c [dict get $result $corner path nodes]
        lappend lines [format "  offset %-7s = |%.2f| + 3 sqrt((%.2f / sqrt(%.3f))^2 + (%.3f x %.2f / sqrt(%.3f))^2) = %.2f + %.2f = %.2f mV" \
            $corner $mean $a_n $area_n $ratio $a_p $area_p [expr {abs($mean)}] $sigma3 $total]
        lappend lines [format "      mean = |vt,p| (C_sa - C_sab) / C = %.3f V x (%.3f - %.3f) fF / %.3f fF" \
            [dict get $kit corners $corner pfet vt_v] [dict get $c sa] [dict get $c sab] \
            [expr {([dict get $c sa] + [dict get $c sab]) / 2}]]
        lappend lines [format "      g_m ratio at the metastable point, nodes at %.3f V and the tail at %.3f V, from the kit's curves" \
            $node $tail]
        dict set offsets $corner $total
    }
    set corner [worst $offsets]
    set o [dict get $result $corner offset]
    set least_limit [hydsa::eq::least_area_um2 [dict get $o area_n] [dict get $o sigma3] [dict get $limits offset] [dict get $o mean]]
    set least_target [hydsa::eq::least_area_um2 [dict get $o area_n] [dict get $o sigma3] $offset_target [dict get $o mean]]
    lappend lines [format "  worst %.2f mV at %s. A latch nfet needs W L = %.3f um2 for the %.0f mV limit and %.3f um2 for the %.0f mV target, and has %.3f um2" \
        [dict get $offsets $corner] $corner $least_limit [dict get $limits offset] $least_target $offset_target [dict get $o area_n]]
    lappend lines "      (the pfet pair scaled with it, g_m ratio held)"

    lappend lines "" "Kickback = (C_ov,iso VDD + Q_channel C_line / (C_line + C_sa)) / C_line, C_line = C_bl + C_dl"
    foreach corner $corners {
        lassign [dict get $result $corner kickback] kick c_ov channel share line
        lappend lines [format "  kick %-7s = (%.4f fF x %.1f V + %.3f fC x %.3f) / %.2f fF = %.2f mV, row 4 %s" \
            $corner $c_ov $vdd $channel $share $line $kick [verdict $kick [dict get $limits kickback]]]
    }
    lappend lines "      Q_channel = W L C_g (VDD - |vt,p|) of the isolation pfet"

    lappend lines "" "Residual after 1 ns of precharge: both lines from 0 V and VDD, stepped in time with the switch's laws, tau from 100 to 30 mV"
    foreach corner $corners {
        lassign [dict get $result $corner residual] both alone i_pre g_pre i_eq g_eq overdrive
        set c_bl [lindex [dict get $result $corner bitline] 0]
        lassign [dict get $result $corner residual] both alone i_pre g_pre i_eq g_eq overdrive tau_both tau_alone
        lappend lines [format "  residual %-7s = %.3g mV with the equaliser (I %.1f + 2 x %.1f uA, g %.1f + 2 x %.1f uS, tau %.1f ps), row 5 %s" \
            $corner $both $i_pre $i_eq $g_pre $g_eq $tau_both [verdict $both [dict get $limits residual]]]
        lappend lines [format "      %.3g mV without it (I %.1f uA, g %.1f uS, tau %.1f ps), Vov %.3f V" \
            $alone $i_pre $g_pre $tau_alone $overdrive]
    }

    set restore_target $::hydsa::size::restore_target
    lappend lines "" "Latch nodes after 1 ns of pre_n from a full read, by the same equation with MRSTL (MRSTR) and MRSTEQ,"
    lappend lines "  tau the slower mode of the latch nodes (C_sa + C_x) and the data lines, joined by the open isolation pfets"
    foreach corner $corners {
        lassign [dict get $result $corner latch_restore] residual c_sa i_pre g_pre i_eq g_eq overdrive c_tail lift tau c_diff c_dl g_line g_iso
        lappend lines [format "  restore %-7s = %.3g mV (I %.1f + 2 x %.1f uA on C_sa %.2f fF, after %.1f ps lifting %.2f fF of tail), target %g mV %s" \
            $corner $residual $i_pre $i_eq $c_sa $lift $c_tail $restore_target [verdict $residual $restore_target]]
        lappend lines [format "      tau %.1f ps: %.2f fF with %.1f + 2 x %.1f uS, %.2f fF of data line with %.1f uS, %.1f uS between" \
            $tau $c_diff $g_pre $g_eq $c_dl $g_line $g_iso]
    }
    lappend lines [format "      MRSTL, MRSTR and MRSTEQ at %s, the least width in %.2f um steps from 0.42 um that holds %g mV at every corner" \
        [size_text [dict get $sizes MRSTL]] $::hydsa::size::step $restore_target]
    set narrower [expr {[dict get $sizes MRSTL w] - $::hydsa::size::step}]
    if {$narrower > 0.42 - 1e-9} {
        set trial $sizes
        foreach name $::hydsa::size::restore_devices {
            dict set trial $name w $narrower
        }
        set residuals {}
        foreach corner $corners {
            dict set residuals $corner [lindex [latch_restore $kit $corner $cells $trial] 0]
        }
        set corner [worst $residuals]
        lappend lines [format "      at %g um the worst is %.3g mV at %s" $narrower [dict get $residuals $corner] $corner]
    }

    lappend lines "" "Energy per read = VDD (sum(C dV) + Q_pre + Q_crowbar), wordline held until the output is valid"
    foreach corner $corners {
        lassign [dict get $result $corner energy] energy swings access pre_gate crowbar
        lassign $swings line half loser winner out saeb saebuf select
        lappend lines [format "  E %-7s = %.1f V x (%.1f fF x %.3f V selected line + %.1f fF x %.3f V three half-selected bitlines + %.1f fF x (%.1f + %.3f) V latch nodes + %.1f fF x %.1f V output + %.1f + %.1f fF x %.1f V sae buffer + %.2f fF x %.1f V select + %.2f fC pre_n pfets + %.2f fC crowbar) = %.3f pJ" \
            $corner $vdd {*}$line {*}$half [lindex $loser 0] [lindex $loser 1] [lindex $winner 1] {*}$out \
            [lindex $saeb 0] [lindex $saebuf 0] $vdd {*}$select $pre_gate $crowbar $energy]
    }
    lappend lines "      Q_pre = W L C_g (VDD - |vt,p|) + 2 C_ov W VDD of each pfet that pre_n gates, Q_crowbar = I_stack t_regeneration / 4"

    lappend lines "" "Inverters of the slice, input at 50 % to output at 50 % after a 50 ps edge"
    foreach corner $corners {
        set parts [dict get $result $corner inverters]
        lassign [dict get $parts select] delay c current
        lassign [dict get $parts data] data_delay data_c data_current
        lappend lines [format "  select %-7s = %.1f ps into %.2f fF (two mux pfets) at %.1f uA, din %.1f ps into %.2f fF (write nfet) at %.1f uA" \
            $corner $delay $c $current $data_delay $data_c $data_current]
    }
    lappend lines [format "      select inverters n %s, p %s, din inverter n %s, p %s, the least that the layout draws" \
        [size_text [dict get $cells select_n]] [size_text [dict get $cells select_p]] \
        [size_text [dict get $cells data_n]] [size_text [dict get $cells data_p]]]

    lappend lines "" "Reference steps from the wordline at 50 %, with the latch pair, footer and switches alone on the data lines (benches/steps.sp)"
    foreach corner $corners {
        set step [dict get $result $corner steps]
        dict with step {}
        lappend lines [format "  t_bare  %-7s = t_bl to VDD/2 = %.1f ps" $corner $bare]
        if {$before} {
            lappend lines [format "  t_latch %-7s = the line to VDD/2 by the cell = %.1f ps, before t_sae = %.0f ps, so the latch takes no part" \
                $corner $latch $t_sae]
        } else {
            lappend lines [format "  t_latch %-7s = t_sae + turn-on + C_line (V_line - VDD/2) / (I_read + I_switch) = %.0f + %.1f + %.2f fF x %.3f V / (%.1f + %.1f) uA = %.1f ps" \
                $corner $t_sae $turn_on $c_line $left $i_read $i_switch $latch]
        }
        lappend lines [format "  t_iso   %-7s = t_sae + turn-on + C_node (VDD/2) / I_stack = %.0f + %.1f + %.2f fF x %.2f V / %.1f uA = %.1f ps" \
            $corner $t_sae $turn_on $node [expr {$vdd / 2}] $i_stack $iso]
        if {$before} {
            lappend lines [format "  t_noiso %-7s = t_iso = %.1f ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing" \
                $corner $noiso]
        } else {
            lappend lines [format "  t_noiso %-7s = t_sae + turn-on + C_node (VDD/2) / (I_stack - I_switch) = %.0f + %.1f + %.2f fF x %.2f V / (%.1f - %.1f) uA = %.1f ps" \
                $corner $t_sae $turn_on $node [expr {$vdd / 2}] $i_stack $i_switch $noiso]
        }
    }
    lappend lines "      turn-on is the footer's share of the 50 ps sae edge, I_switch the saturated current of a closed isolation pfet"

    lappend lines "" "Sizes after $steps steps of [format %.2f $::hydsa::size::step] um (fingers x W / L in um; the layout draws these finger counts and L = 0.15 only)"
    dict for {name size} $sizes {
        set was [dict get $start $name]
        set mark [expr {[dict get $was w] == [dict get $size w] ? "" : "   (starting [format %g [dict get $was w]])"}]
        lappend lines [format "  %-7s %s%s" $name [size_text $size] $mark]
    }
    set pins {}
    foreach corner $corners {
        dict set pins $corner [pin [dict get $kit corners $corner nfet] [dict get $kit corners $corner pfet] $sizes]
    }
    set corner [worst $pins]
    lappend lines [format "  sae buffer gates %.2f fF at %s, budget %.1f fF" [dict get $pins $corner] $corner $::hydsa::size::pin_budget]
    set slice_sizes [lmap key $::hydsa::slice::size_keys {
        format "%s %s" $key [size_text [dict get $cells $key]]
    }]
    lappend lines "  slice devices, as the architecture's table gives them: [join $slice_sizes {, }]"
    lappend lines [format "  latch core width %.2f um of %.2f um (4 bitcell pitches), as finger widths set the height only" \
        [dict get $cells latch_width] [expr {4 * [dict get $cells column_pitch]}]]

    lappend lines "" "Rows by hand, worst corner"
    foreach {row label key part index unit} {
        1 "offset, |mean| + 3 sigma" offset offset total mV
        2 "sae to output" path path total ps
        3 "wordline to output" access access 0 ps
        4 "kickback, overlap and channel" kickback kickback 0 mV
        5 "residual after 1 ns" residual residual 0 mV
    } {
        set values {}
        foreach corner $corners {
            set figure [dict get $result $corner $part]
            dict set values $corner [expr {[string is integer $index] ? [lindex $figure $index] : [dict get $figure $index]}]
        }
        set corner [worst $values]
        set value [dict get $values $corner]
        lappend lines [format "  row %d %-26s %9.3g %s at %-7s limit %g %s, %s" $row $label $value $unit $corner \
            [dict get $limits $key] $unit [verdict $value [dict get $limits $key]]]
    }

    # The split that sae meets must clear the offset at the same corner, or the
    # read decides on mismatch.
    set shortfalls {}
    foreach corner $corners {
        set at_sae [expr {1000 * [lindex [dict get $result $corner access] 1]}]
        dict set shortfalls $corner [expr {[dict get $result $corner offset total] - $at_sae}]
    }
    set corner [worst $shortfalls]
    set margin [expr {-[dict get $shortfalls $corner]}]
    lappend lines [format "  split at t_sae less the offset  %9.3g mV at %-7s %s" $margin $corner \
        [expr {$margin > 0 ? "the read decides on the signal" : "the read decides on mismatch"}]]
    return $lines
}

proc hydsa::size::verdict {value limit} {
    if {$value <= $limit} {
        return "holds"
    }
    format "misses by %.3g" [expr {$value - $limit}]
}

proc hydsa::size::path_lines {corner parts vdd split} {
    dict with parts {}
    lassign $stack tail i_stack drive c_x c_diff
    set lines {}
    lappend lines [format "  sae to output %-7s = %.1f + %.1f + %.1f + %.1f = %.1f ps" \
        $corner $buffer $turn_on $regeneration $output $total]
    set terms {}
    foreach stage $stages {
        lassign $stage node edge slope ramp c current
        lappend terms [format "%s %.1f + %.2f fF x %.2f V / %.1f uA = %.1f ps after a %.0f ps edge" \
            $node $slope $c [expr {$vdd / 2}] $current [expr {$slope + $ramp}] $edge]
    }
    lappend lines "      buffer = [join $terms {, }]"
    lappend lines [format "      turn-on = the footer's share of the saebuf edge = %.1f ps, tail at %.3f V with the nodes at VDD" \
        $turn_on $tail]
    lappend lines [format "      regeneration = integral of (C_sa + C_x) dV / (I(%.3f V) - I(%.3f V - dV)) from %.3f to %.2f V, C_sa %.2f + C_x %.2f fF = %.1f ps" \
        $drive $drive $split [expr {$vdd / 2}] [dict get $nodes sa] $c_x $regeneration]
    lappend lines [format "      output = C_out 0.9 VDD / I_eff = %.2f fF x %.2f V / %.1f uA = %.1f ps" \
        [dict get $nodes dout] [expr {0.9 * $vdd}] $i_out $output]
    lappend lines [format "      tau = (C_sa + C_x) / g_m,n = %.2f fF / %.0f uS = %.2f ps small signal, %.2f ps from 0.2 to 0.6 V" \
        $c_diff $gm $tau $tau_large]
    return $lines
}

proc hydsa::size::size_text {size} {
    dict with size {}
    if {$fingers == 1} {
        return [format "%g/%g" $w $l]
    }
    format "%d x %g/%g" $fingers $w $l
}

# Output file

proc hydsa::size::file_text {options source sizes result} {
    variable corners
    dict with options {}
    set cbl [expr {${-cbl} eq "auto" ? "auto" : [format %g ${-cbl}]}]
    set command "hydsa size -pdk ${-pdk} -rows ${-rows} -mux ${-mux} -split [format %g ${-split}] -cbl $cbl"
    set lines [list "# generated by $command" "set sizes \{"]
    dict for {name size} $sizes {
        lappend lines [format "    %-7s {fingers %d w %s l %s}" $name [dict get $size fingers] \
            [format %g [dict get $size w]] [format %g [dict get $size l]]]
    }
    lappend lines "\}" "" "set slice \{"
    set cells [cells ${-pdk}]
    foreach key $::hydsa::slice::size_keys {
        set size [dict get $cells $key]
        lappend lines [format "    %-9s {fingers %d w %s l %s}" $key [dict get $size fingers] \
            [format %g [dict get $size w]] [format %g [dict get $size l]]]
    }
    lappend lines "\}" "" "set figures \{"
    lappend lines "    kit {$source}"
    lappend lines "    t_sae_ps [format %g [lindex [dict get $result t_sae] 0]]"
    lappend lines "    split_mv [format %g [expr {1000.0 * ${-split}}]]"
    foreach {key part index format} {
        c_bl_ff bitline 0 %.3f
        c_dl_ff dataline 0 %.3f
        c_read_ff read_load 0 %.3f
        i_read_ua read 0 %.2f
        t_bl_split_ps discharge 0 %.2f
        t_bl_half_ps discharge 1 %.2f
        t_split_ps split 0 %.2f
        t_opposed_ps split 1 %.2f
        access_ps access 0 %.2f
        kickback_mv kickback 0 %.3f
        residual_mv residual 0 %.4g
        residual_no_equaliser_mv residual 1 %.4g
        latch_restore_mv latch_restore 0 %.4g
        latch_tau_ps latch_restore 9 %.2f
        residual_tau_ps residual 7 %.2f
        energy_pj energy 0 %.4f
        pre_gate_fc energy 3 %.3f
    } {
        set values [lmap corner $corners {
            list $corner [format $format [lindex [dict get $result $corner $part] $index]]
        }]
        lappend lines "    $key {[join [concat {*}$values]]}"
    }
    foreach {key part field} {
        sae_to_out_ps path total offset_mv offset total t_bare_ps steps bare t_latch_ps steps latch
        t_iso_ps steps iso t_noiso_ps steps noiso
    } {
        set values [lmap corner $corners {
            list $corner [format %.2f [dict get $result $corner $part $field]]
        }]
        lappend lines "    $key {[join [concat {*}$values]]}"
    }

    # splits at t_sae with and without the opposing half-selected columns
    foreach {key index} {sae_split_mv 1 sae_split_core_mv 3} {
        set values [lmap corner $corners {
            list $corner [format %.1f [expr {1000.0 * [lindex [dict get $result $corner access] $index]}]]
        }]
        lappend lines "    $key {[join [concat {*}$values]]}"
    }

    # regeneration time constants, small signal and from 0.2 to 0.6 V
    foreach {key field} {tau_ps tau tau_large_ps tau_large} {
        set values [lmap corner $corners {
            list $corner [format %.2f [dict get $result $corner path $field]]
        }]
        lappend lines "    $key {[join [concat {*}$values]]}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# The file is left as it is when its text stays the same, so its time does not
# move and make rebuilds the latch core only on a real change. Gives 1 when written.
proc hydsa::size::write {path text} {
    try {
        if {[file isfile $path]} {
            set channel [open $path r]
            set old [read $channel]
            close $channel
            if {$old eq $text} {
                return 0
            }
        }
        hydsa::write_file $path $text
    } on error message {
        fail size "cannot write [file tail $path]: [lindex [split $message \n] 0]"
    }
    return 1
}
