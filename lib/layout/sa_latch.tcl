# Magic layout of the latch core. Rows of vertical-gate fingers share
# diffusion, with nmos at the bottom, pmos above, the gate contacts of both
# facing into the band between them, and metal1 tracks over the rows. The
# latch pairs run A B B A B A A B, a common centroid that reflection about the
# centre turns into its own mirror with A and B swapped, and the sa and sab
# wiring is drawn to match. The restore pfets and the sae buffer sit on the
# mirror axis above.

# Drain and source area and perimeter of every finger of sizes, as drawn: an
# island end is end_region wide, a shared column gives half of its width to
# each side, and the perimeter counts the gate edge as Magic's extraction does.
# Fingers of a device are numbered from the left. Dummies are left out.
proc hydsa::layout::junctions {sizes} {
    variable drawn
    variable end_region
    variable pitch
    sa_latch $sizes
    set half [expr {($pitch - 0.15) / 2.0}]
    set found {}
    foreach finger [lsort -real -index 1 $drawn] {
        lassign $finger type x gate left right w left_side right_side
        if {$left eq $gate && $right eq $gate} {
            continue
        }
        set kind [dict get {nmos nfet pmos pfet} $type]
        set name ""
        dict for {device pins} $hydsa::latch::devices {
            lassign $pins other drain on source
            if {$other eq $kind && $on eq $gate
                    && [lsort [list $drain $source]] eq [lsort [list $left $right]]} {
                set name $device
                break
            }
        }
        if {$name eq ""} {
            error "no device of sa_latch has gate $gate between $left and $right"
        }
        set sides {}
        foreach net [list $left $right] side [list $left_side $right_side] {
            if {$side eq "end"} {
                lappend sides $net [list [expr {$w * $end_region}] [expr {2.0 * ($w + $end_region)}]]
            } else {
                lappend sides $net [list [expr {$w * $half}] [expr {$w + 2.0 * $half}]]
            }
        }
        set drain [lindex [dict get $hydsa::latch::devices $name] 1]
        set source [lindex [dict get $hydsa::latch::devices $name] 3]
        lassign [dict get $sides $drain] ad pd
        lassign [dict get $sides $source] as ps
        dict lappend found $name [dict create ad $ad as $as pd $pd ps $ps]
    }

    set result {}
    dict for {name list} $found {
        set count [llength $list]
        if {$count != [dict get $sizes $name fingers]} {
            error "$name: the layout draws $count fingers, the sizes give [dict get $sizes $name fingers]"
        }
        set index 0
        foreach geometry $list {
            incr index
            dict set result [expr {$count == 1 ? $name : "${name}_$index"}] $geometry
        }
    }
    return $result
}

# plan of sa_latch
proc hydsa::layout::sa_latch {sizes} {
    variable shapes {}
    variable labels {}
    variable segments {}
    variable drawn {}

    foreach name [dict keys $hydsa::latch::devices] {
        if {![dict exists $sizes $name]} {
            error "no size for $name"
        }
        dict with sizes $name {}
        set w_$name $w
        set n_$name $fingers
        if {abs($l - 0.15) > 1e-9} {
            error "$name: the layout draws L = 0.15 um only, not $l"
        }
    }
    foreach name [dict keys $hydsa::latch::devices] {
        set count [lindex [dict get $hydsa::slice::plan $name] 0]
        if {[set n_$name] != $count} {
            error "$name: the layout draws [expr {$count == 1 ? "one finger" : "$count fingers"}], not [set n_$name]"
        }
    }
    if {$w_MRSTR != $w_MRSTL || $w_MRSTEQ != $w_MRSTL} {
        error "MRSTL, MRSTR and MRSTEQ share one diffusion, so they need one width, not $w_MRSTL, $w_MRSTR and $w_MRSTEQ"
    }

    set centre 6.505

    # vertical plan
    set tap_low 0.2
    set tap_high 0.55
    set vss_y 0.375
    set n_base 0.82
    # Each row keeps at least 1 um for its three metal1 levels, however narrow
    # its devices are.
    set n_top [expr {$n_base + max($w_MNL, $w_MNR, $w_MFOOT, $w_MOUTLN, $w_MOUTRN, 1.0)}]
    set nl1 [expr {$n_base + 0.10}]
    set nl2 [expr {$n_base + 0.50}]
    set nl3 [expr {$n_base + 0.90}]
    set g1 [expr {$n_top + 0.305}]
    set g2 [expr {$g1 + 0.40}]
    set g3 [expr {$g2 + 0.40}]
    set p_bottom [expr {$g3 + 0.40 + 0.40 + 0.40 + 0.35 + 0.03}]
    set p3 [expr {$p_bottom - 0.35 - 0.80}]
    set p2 [expr {$p3 + 0.40}]
    set p1 [expr {$p2 + 0.40}]
    set p_top [expr {$p_bottom + max($w_MPL, $w_MPR, $w_MOUTLP, $w_MOUTRP, $w_MISOL, $w_MISOR, 1.0)}]
    set p_ceiling [expr {$p_bottom - 0.235}]
    set pl1 [expr {$p_top - 0.10}]
    set pl2 [expr {$p_top - 0.50}]
    set pl3 [expr {$p_top - 0.90}]
    # Restore band: MRSTL, MRSTEQ and MRSTR in one diffusion on the axis, gates
    # joined by a poly bar below them. The bar keeps 0.21 um from the gate ends
    # of the pmos row.
    set rst_pc [expr {$p_top + 0.5}]
    set rst_base [expr {$rst_pc + 0.085 + 0.235}]
    set rst_top [expr {$rst_base + $w_MRSTL}]
    set rst_level [expr {$rst_base + $w_MRSTL / 2.0}]
    set ntap_low [expr {$rst_top + 0.27}]
    set ntap_high [expr {$ntap_low + 0.35}]
    set vdd_y [expr {($ntap_low + $ntap_high) / 2.0}]

    # nmos latch row: dummy, footer, pairs A B B A B A A B, footer, dummy
    set pattern {A B B A B A A B}
    set fingers [list [list $w_MFOOT dummy] [list $w_MFOOT single]]
    set nets {vss vss tail}
    set gates {vss saebuf}
    foreach unit $pattern {
        set w [expr {$unit eq "A" ? $w_MNL : $w_MNR}]
        lappend fingers [list $w pair] [list $w pair_end]
        lappend nets [expr {$unit eq "A" ? "sa" : "sab"}] tail
        set gate [expr {$unit eq "A" ? "sab" : "sa"}]
        lappend gates $gate $gate
    }
    lappend fingers [list $w_MFOOT single] [list $w_MFOOT dummy]
    lappend nets vss vss
    lappend gates saebuf vss

    # A row of unequal widths splits into islands and grows to the right, so
    # everything right of the latch moves by the same amount.
    set n_latch_width [island_width 20]
    set islands_n {}
    # gate contacts of a narrowed island stay level with the rest of the row
    set row [split_island n [expr {$centre - $n_latch_width / 2.0}] $n_base $nets $fingers $gates [expr {$n_top + 0.19}]]
    lappend islands_n $row
    set shift [expr {max(0.0, [lindex [dict get [lindex $row end] box] 2] - ($centre + $n_latch_width / 2.0))}]

    # nmos side devices
    set out_left [expr {$centre - 5.905}]
    set out_right [expr {$centre + 5.225 + $shift}]
    lappend islands_n [list [island n $out_left $n_base {vss dout_n} [list [list $w_MOUTLN single]] {sa}]]
    lappend islands_n [list [island n $out_right $n_base {dout vss} [list [list $w_MOUTRN single]] {sab}]]

    # pmos latch row: [dummy A] [B B] [A] [B] [A A] [B dummy]
    set p_latch_width [expr {4 * 1.11 + 2 * 0.68 + 5 * 0.27}]
    set x [expr {$centre - $p_latch_width / 2.0}]
    set islands_p {}
    set units [list \
        [list {vdd vdd sa} [list [list $w_MPL dummy] [list $w_MPL single]] {vdd sab}] \
        [list {sab vdd sab} [list [list $w_MPR pair] [list $w_MPR pair_end]] {sa sa}] \
        [list {vdd sa} [list [list $w_MPL single]] {sab}] \
        [list {sab vdd} [list [list $w_MPR single]] {sa}] \
        [list {sa vdd sa} [list [list $w_MPL pair] [list $w_MPL pair_end]] {sab sab}] \
        [list {sab vdd vdd} [list [list $w_MPR single] [list $w_MPR dummy]] {sa vdd}]]
    foreach unit $units {
        lassign $unit nets fingers gates
        lappend islands_p [list [island p $x $p_top $nets $fingers $gates $p_ceiling]]
        set x [expr {$x + [island_width [llength $fingers]] + 0.27}]
    }

    # pmos side devices
    set iso_left [expr {$centre - 4.525}]
    set iso_right [expr {$centre + 3.845 + $shift}]
    lappend islands_p [list [island p $out_left $p_top {vdd dout_n vdd} \
        [list [list $w_MOUTLP pair] [list $w_MOUTLP pair_end]] {sa sa} $p_ceiling]]
    lappend islands_p [list [island p [expr {$centre + 4.795 + $shift}] $p_top {vdd dout vdd} \
        [list [list $w_MOUTRP pair] [list $w_MOUTRP pair_end]] {sab sab} $p_ceiling]]
    # Their gate stubs move outwards, clear of the dummy contacts of the latch row.
    set iso [island p $iso_left $p_top {dl sa} [list [list $w_MISOL single]] {saebuf}]
    lappend islands_p [list [dict set iso shift -0.13]]
    set iso [island p $iso_right $p_top {sab dlb} [list [list $w_MISOR single]] {saebuf}]
    lappend islands_p [list [dict set iso shift 0.13]]

    # The sae buffer sits on the mirror axis above the well taps and is itself
    # mirrored: the first stage in the middle, the second stage split into two
    # halves. Its pmos shares the nwell and the well taps, its nmos lies above.
    set bp_base [expr {$ntap_high + 0.27}]
    set bp_floor [expr {$bp_base + max($w_MBUF1P, $w_MBUF2P) + 0.235}]
    set bg1 [expr {$bp_floor + 0.115}]
    set bg2 [expr {$bg1 + 0.40}]
    set bn_top [expr {$bg2 + 0.395 + max($w_MBUF1N, $w_MBUF2N)}]
    set bpl [expr {$bp_base + 0.3}]
    set bnl [expr {$bn_top - 0.1}]
    set ptop_low [expr {$bn_top + 0.27}]
    set ptop_high [expr {$ptop_low + 0.35}]
    set ptop_y [expr {($ptop_low + $ptop_high) / 2.0}]
    set far 100.0
    set bp_levels [list [list saeb $bpl -$far $far] [list saebuf $bpl -$far $far]]
    set bn_levels [list [list saeb $bnl -$far $far] [list saebuf $bnl -$far $far]]
    set b_gate_levels [list [list sae $bg1 -$far $far] [list saeb $bg2 -$far $far]]
    set half_left [expr {$centre - 2.755}]
    set half_right [expr {$centre + 2.075}]
    set pmos_rails [dict create vdd $vdd_y]
    set nmos_rails [dict create vss $ptop_y]
    set islands_b [list \
        [list [island n [expr {$centre - 0.555}] $bp_base {vdd saeb vdd} \
            [list [list $w_MBUF1P pair] [list $w_MBUF1P pair_end]] {sae sae} $bp_floor pmos] $pmos_rails $bp_levels] \
        [list [dict replace [island n $half_left $bp_base {vdd saebuf} [list [list $w_MBUF2P single]] {saeb} \
            $bp_floor pmos] piece left] $pmos_rails $bp_levels] \
        [list [dict replace [island n $half_right $bp_base {saebuf vdd} [list [list $w_MBUF2P single]] {saeb} \
            $bp_floor pmos] piece right] $pmos_rails $bp_levels] \
        [list [island p [expr {$centre - 0.34}] $bn_top {vss saeb} [list [list $w_MBUF1N single]] {sae} "" nmos] \
            $nmos_rails $bn_levels] \
        [list [dict replace [island p $half_left $bn_top {vss saebuf} [list [list $w_MBUF2N single]] {saeb} \
            "" nmos] piece left] $nmos_rails $bn_levels] \
        [list [dict replace [island p $half_right $bn_top {saebuf vss} [list [list $w_MBUF2N single]] {saeb} \
            "" nmos] piece right] $nmos_rails $bn_levels]]

    # metal1 levels: sa and sab swap sides at the centre
    set far 100.0
    set levels [list \
        [list tail $nl1 -$far $far] \
        [list dout_n $nl1 -$far $far] [list dout $nl1 -$far $far] \
        [list sa $nl2 -$far $centre] [list sab $nl3 -$far $centre] \
        [list sab $nl2 $centre $far] [list sa $nl3 $centre $far]]
    set rails_n [dict create vss $vss_y]
    set rails_p [dict create vdd $vdd_y]
    set gate_levels [list \
        [list sab $g1 -$far $centre] [list sa $g2 -$far $centre] \
        [list sa $g1 $centre $far] [list sab $g2 $centre $far] \
        [list saebuf $g3 -$far $far]]
    set p_levels [list \
        [list dl $pl1 -$far $far] [list dlb $pl1 -$far $far] \
        [list dout_n $pl1 -$far $far] [list dout $pl1 -$far $far] \
        [list sa $pl1 -$far [expr {$centre - 3.5}]] [list sab $pl1 [expr {$centre + 3.5 + $shift}] $far] \
        [list sa $pl2 [expr {$centre - 3.5}] $centre] [list sab $pl3 [expr {$centre - 3.5}] $centre] \
        [list sab $pl2 $centre [expr {$centre + 3.5 + $shift}]] [list sa $pl3 $centre [expr {$centre + 3.5 + $shift}]]]
    set p_gate_levels [list \
        [list sab $p1 -$far $centre] [list sa $p2 -$far $centre] \
        [list sa $p1 $centre $far] [list sab $p2 $centre $far] \
        [list saebuf $p3 -$far $far]]


    foreach group $islands_n {
        foreach island $group {
            route_columns $island $levels $rails_n
            route_gates $island $gate_levels $rails_n
        }
    }
    foreach group $islands_p {
        foreach island $group {
            route_columns $island $p_levels $rails_p
            route_gates $island $p_gate_levels $rails_p
        }
    }
    foreach entry $islands_b {
        lassign $entry island rails levels
        route_columns $island $levels $rails
        route_gates $island $b_gate_levels $rails
    }

    # restore band: vdd columns up to the rail, pre_n contacted once on the axis
    set band [island p [expr {$centre - [island_width 3] / 2.0}] $rst_top {vdd sa sab vdd} \
        [lrepeat 3 [list $w_MRSTL joined]] {pre_n pre_n pre_n}]
    route_columns $band [list [list sa $rst_level -$far $centre] [list sab $rst_level $centre $far]] $rails_p
    gate_bar $band $centre
    lassign [dict get $band cut] cut_low cut_high
    tap_column $centre $cut_low $cut_high $rst_pc
    segment pre_n $rst_pc $centre $centre 0.145

    # straps: latch nodes, then the side devices
    set sa_left [expr {$centre - 0.9}]
    set sab_left [expr {$centre - 1.68}]
    set sab_right [expr {$centre + 0.9}]
    set sa_right [expr {$centre + 1.68}]
    foreach {x net n_level g_level p_gate p_level} [list \
        $sa_left sa $nl2 $g2 $p2 $pl2 \
        $sab_left sab $nl3 $g1 $p1 $pl3 \
        $sab_right sab $nl2 $g2 $p2 $pl2 \
        $sa_right sa $nl3 $g1 $p1 $pl3] {
        foreach y [list $n_level $g_level $p_gate $p_level] {
            segment $net $y $x $x
        }
        strap $x $n_level $p_level [list $n_level $g_level $p_gate $p_level]
    }
    # the two straps nearest the axis go on up to the restore band
    foreach x [list $sa_left $sab_right] net {sa sab} {
        segment $net $rst_level $x $x
        strap $x $pl2 $rst_level [list $rst_level]
    }
    # The gate band carries the same nets at heights mirrored about its middle,
    # between the two saebuf tracks, so the bridges sit either side of it. The
    # pair is raised by 25 nm from the even split, because the bridge nearer
    # the nmos row also sees more of tail. That trim brings the extracted latch
    # with mismatch off to 0 within one bisection step at every corner.
    set middle [expr {($g3 + $p3) / 2.0}]
    bridge $sa_left $sa_right [round [expr {$middle - 0.300}]]
    bridge $sab_left $sab_right [round [expr {$middle + 0.350}]]

    set iso_drain_left [expr {$iso_left + 0.555}]
    set iso_drain_right [expr {$iso_right + 0.125}]
    foreach {drain x net} [list $iso_drain_left [expr {$centre - 3.52}] sa \
        $iso_drain_right [expr {$centre + 3.52 + $shift}] sab] {
        segment $net $pl1 $drain $x 0.145
        segment $net $p2 $x $x
        strap $x $p2 $pl1 [list $p2 $pl1]
    }
    foreach {x net} [list [expr {$centre - 5.35}] dout_n [expr {$centre + 5.35 + $shift}] dout] {
        strap $x $nl1 $pl1 [list $nl1 $pl1]
    }
    # buffer: saeb down the centre to the second stage, saebuf out on metal3
    foreach y [list $bpl $bg2 $bnl] { segment saeb $y $centre $centre }
    segment saeb $bnl [expr {$centre + 0.215}] [expr {$centre + 0.215}] 0.145
    strap $centre $bpl $bnl [list $bpl $bg2 $bnl]

    # saebuf drops from each half of the second stage on its own strap, 2.2 um
    # either side of the centre. A run on metal3 across the buffer is avoided,
    # because its coupling to the two metal3 bridges below differs.
    foreach x [list [expr {$half_left + 0.555}] [expr {$half_right + 0.125}]] piece {left right} {
        foreach y [list $bpl $bnl] { segment saebuf#$piece $y $x $x }
        foreach y [list $g3 $p3] { segment saebuf $y $x $x }
        strap $x $g3 $bnl [list $g3 $p3 $bpl $bnl]
    }

    # vss guards at the outer ends of the latch-node gate tracks, mirrored; their
    # straps also join the two substrate-tap rails
    foreach x [list [expr {$centre - 6.03}] [expr {$centre + 6.03 + $shift}]] piece {left right} {
        foreach y [list $g2 $p2] { segment vss#$piece $y $x $x 0.17 }
        strap $x $vss_y $ptop_y [list $vss_y $g2 $p2 $ptop_y]
    }

    draw_segments

    # taps and rails
    set right [expr {$centre + 6.405 + $shift}]
    set left [expr {$centre - 6.405}]
    rect psd $left $tap_low $right $tap_high
    rect nsd $left $ntap_low $right $ntap_high
    rect li $left [expr {$vss_y - 0.085}] $right [expr {$vss_y + 0.085}]
    rect li $left [expr {$vdd_y - 0.085}] $right [expr {$vdd_y + 0.085}]
    rect m1 $left [expr {$vss_y - 0.115}] $right [expr {$vss_y + 0.115}]
    rect m1 $left [expr {$vdd_y - 0.115}] $right [expr {$vdd_y + 0.115}]
    # tap contacts on a 0.51 um pitch that is symmetric about the centre
    set first [expr {$centre - 0.085 - 0.51 * floor(($centre - 0.085 - $left - 0.2) / 0.51)}]
    for {set x $first} {$x + 0.29 <= $right} {set x [expr {$x + 0.51}]} {
        rect psc $x [expr {$vss_y - 0.085}] [expr {$x + 0.17}] [expr {$vss_y + 0.085}]
        rect nsc $x [expr {$vdd_y - 0.085}] [expr {$x + 0.17}] [expr {$vdd_y + 0.085}]
        rect mcon $x [expr {$vss_y - 0.085}] [expr {$x + 0.17}] [expr {$vss_y + 0.085}]
        rect mcon $x [expr {$vdd_y - 0.085}] [expr {$x + 0.17}] [expr {$vdd_y + 0.085}]
    }
    rect psd $left $ptop_low $right $ptop_high
    rect li $left [expr {$ptop_y - 0.085}] $right [expr {$ptop_y + 0.085}]
    rect m1 $left [expr {$ptop_y - 0.115}] $right [expr {$ptop_y + 0.115}]
    for {set x $first} {$x + 0.29 <= $right} {set x [expr {$x + 0.51}]} {
        rect psc $x [expr {$ptop_y - 0.085}] [expr {$x + 0.17}] [expr {$ptop_y + 0.085}]
        rect mcon $x [expr {$ptop_y - 0.085}] [expr {$x + 0.17}] [expr {$ptop_y + 0.085}]
    }
    rect nwell [expr {$left - 0.18}] [expr {$p_bottom - 0.18}] [expr {$right + 0.18}] [expr {$bp_base + max($w_MBUF1P, $w_MBUF2P) + 0.18}]

    # ports
    tag vss metal1 $left [expr {$vss_y - 0.115}] [expr {$left + 0.5}] [expr {$vss_y + 0.115}]
    tag vdd metal1 $left [expr {$vdd_y - 0.115}] [expr {$left + 0.5}] [expr {$vdd_y + 0.115}]
    foreach {name x} [list dl [expr {$iso_left + 0.125}] dlb [expr {$iso_right + 0.555}]] {
        tag $name metal1 [expr {$x - 0.085}] [expr {$pl1 - 0.085}] [expr {$x + 0.085}] [expr {$pl1 + 0.085}]
    }
    tag sae metal1 [expr {$centre - 0.085}] [expr {$bg1 - 0.085}] [expr {$centre + 0.085}] [expr {$bg1 + 0.085}]
    tag pre_n metal1 [expr {$centre - 0.085}] [expr {$rst_pc - 0.085}] [expr {$centre + 0.085}] [expr {$rst_pc + 0.085}]
    foreach {name x y} [list \
        dout_n [expr {$centre - 5.35}] [expr {($nl1 + $pl1) / 2.0}] \
        dout [expr {$centre + 5.35 + $shift}] [expr {($nl1 + $pl1) / 2.0}]] {
        tag $name metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach {name x y} [list sa [expr {$centre - 2.59}] $pl2 sab [expr {$centre + 2.59}] $pl2 tail $centre $nl1] {
        tag $name metal1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # where the slice meets the cell
    variable latch_points [dict create centre $centre left $left right $right top $ptop_high \
        vss_y $ptop_y vdd_y $vdd_y pin_y $pl1 dl_x [expr {$iso_left + 0.125}] dlb_x [expr {$iso_right + 0.555}] \
        pre_n_y $rst_pc sae_y $bg1 dout_n_x [expr {$centre - 5.35}] dout_x [expr {$centre + 5.35 + $shift}] \
        out_low $nl1 out_high $pl1]
    return [script sa_latch]
}
