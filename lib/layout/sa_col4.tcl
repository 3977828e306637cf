# Magic layout of the slice sa_col4. Four column bands at the bitcell pitch
# sit on top, where the cells' metal2 bitlines end: a substrate-tap row at the
# seam, the nmos half of the mux with the select inverter's nfet, the pmos half
# with its pfet, the n-well tap row and the precharge and equaliser. Below
# them the data lines cross the slice on metal1, then come the data-line
# precharge and the write driver, and sa_latch is placed as a cell at the
# bottom, centred.

namespace eval hydsa::layout {
    # column pitch of hydsa_bitcell and the x of its metal2 bitlines and vdd
    variable bitcell_pitch 4.24
    variable bitline_x 0.725
    variable bitline_bar_x 3.515
    variable bitcell_vdd_x 2.12
}

# plan of sa_col4; latch_sizes as for sa_latch, cells the slice's own sizes
proc hydsa::layout::sa_col4 {latch_sizes cells} {
    variable shapes {}
    variable labels {}
    variable segments {}
    variable drawn {}
    variable bitcell_pitch
    variable bitline_x
    variable bitline_bar_x
    variable bitcell_vdd_x

    # the column band is drawn for the sizes of the slice plan's range
    hydsa::slice::check_plan $latch_sizes $cells
    foreach key $hydsa::slice::size_keys {
        set w_$key [dict get $cells $key w]
    }

    # the latch's plan gives where the slice meets it
    sa_latch $latch_sizes
    variable latch_points
    set latch $latch_points
    set shapes {}
    set labels {}
    set segments {}
    set drawn {}

    set width [expr {4 * $bitcell_pitch}]
    set centre [expr {$width / 2.0}]
    set latch_x [expr {$centre - [dict get $latch centre]}]
    foreach name {dl_x dlb_x dout_n_x dout_x} {
        set $name [expr {[dict get $latch $name] + $latch_x}]
    }
    foreach name {top vss_y vdd_y pin_y pre_n_y sae_y out_low out_high} {
        set latch_$name [dict get $latch $name]
    }

    # vertical plan, from the latch up to the seam with the bitcells, in um
    # above the latch's top
    # The figures are for write nfets of 1.0 um and mux nfets of 0.42 um.
    # Wider write nfets lift every level from their gate contacts up, and
    # wider mux nfets lift the top of their row and all above it too. A
    # narrower write stack keeps the room of 1.0 um, because d2_level must
    # stay over its diffusion.
    set write_rise [expr {max(0.0, $w_write - 1.0)}]
    set mux_rise [expr {$write_rise + $w_mux_n - 0.42}]
    foreach {rise levels} [list 0 {
        d2_base 0.30  d2_level 0.80
    } $write_rise {
        d2_floor 1.49  din_level 1.98  we_level 2.38
        d1_top 3.99  d1_level 3.73  pre_d1 2.83  shield_low 4.18  dlb_level 4.58  shield_level 4.98
        dl_level 5.38  shield_high 5.78  pre_level 6.23  cp2_top 6.97  bl_level 6.76  vdd_y 7.53
        cp1_base 7.98  cp1_level 8.40  seln_level 9.14  sel_level 9.70  nwell_low 2.58  nwell_high 9.33
    } $mux_rise {
        cn_top 10.395  cn_level 10.185  cn_upper 10.565  vss_y 11.02  seam 11.495
    }] {
        foreach {name above} $levels {
            set $name [expr {$latch_top + $above + $rise}]
        }
    }
    set d1_floor [expr {$d1_top - max($w_data_p, $w_precharge) - 0.235}]
    set blb_level $bl_level

    # column bands
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $bitcell_pitch}]
        set bl [expr {$x + $bitline_x}]
        set blb [expr {$x + $bitline_bar_x}]
        set vdd [expr {$x + $bitcell_vdd_x}]
        set dl [expr {$bl + 0.43}]
        set dlb [expr {$blb - 0.43}]
        set seln [expr {$x + 1.6}]
        set seln_bar [expr {$x + 2.64}]
        set sel sel$column
        set sel_n sel${column}_n

        # nmos: mux halves at the bitlines, select nfet between
        set cn_mux [island p [expr {$bl - 0.125}] $cn_top {bl dl} [list [list $w_mux_n single]] [list $sel] "" nmos]
        li_columns $cn_mux
        set cn_select [island p [expr {$x + 1.78}] $cn_top [list $sel_n vss] [list [list $w_select_n single]] [list $sel] "" nmos]
        li_columns $cn_select
        set cn_mux_bar [island p [expr {$dlb - 0.125}] $cn_top {dlb blb} [list [list $w_mux_n single]] [list $sel] "" nmos]
        li_columns $cn_mux_bar
        foreach island [list $cn_mux $cn_select $cn_mux_bar] {
            gate_taps $island [list $sel $sel_level]
        }
        to_rail $cn_select vss $vss_y
        lassign [dict get $cn_mux li] low high
        foreach column_x [list $bl $dl $dlb $blb] {
            mcon_at $column_x $cn_upper $low $high
        }
        mcon_at [expr {$x + 1.905}] $cn_level $low $high
        track $cn_level $seln $seln_bar
        track $sel_level [expr {$x + 0.94}] [expr {$x + 3.3}]

        # pmos mux and select pfet; the select pfet's gate runs up to the
        # nfet's contact, so the inverter has one gate
        set cp_mux [island n [expr {$bl - 0.125}] $cp1_base {bl dl} [list [list $w_mux_p single]] [list $sel_n] "" pmos]
        li_columns $cp_mux
        set cp_select [island n [expr {$x + 1.78}] $cp1_base [list $sel_n vdd] [list [list $w_select_p joined]] [list $sel] "" pmos]
        li_columns $cp_select
        set cp_mux_bar [island n [expr {$dlb - 0.125}] $cp1_base {dlb blb} [list [list $w_mux_p single]] [list $sel_n] "" pmos]
        li_columns $cp_mux_bar
        foreach island [list $cp_mux $cp_mux_bar] {
            gate_taps $island [list $sel_n $seln_level]
        }
        set gate [lindex [dict get $cp_select gates] 0]
        rect poly [expr {$gate - 0.075}] [lindex [dict get $cp_select box] 3] [expr {$gate + 0.075}] [expr {$sel_level - 0.085}]
        to_rail $cp_select vdd $vdd_y
        lassign [dict get $cp_mux li] low high
        foreach column_x [list $bl $dl $dlb $blb] {
            mcon_at $column_x $cp1_level $low $high
        }
        mcon_at [expr {$x + 1.905}] $cp1_level $low $high
        track $cp1_level $seln $seln_bar
        track $seln_level [expr {$x + 0.94}] [expr {$x + 3.3}]

        # precharge and equaliser in one diffusion, gates joined below
        set band [island p [expr {$x + 1.35}] $cp2_top {vdd bl blb vdd} \
            [lrepeat 3 [list $w_precharge joined]] {pre_n pre_n pre_n} "" pmos]
        li_columns $band
        gate_bar $band $vdd
        mcon_at $vdd $pre_level
        to_rail $band vdd $vdd_y
        lassign [dict get $band li] low high
        mcon_at [expr {$x + 1.905}] $bl_level $low $high
        mcon_at [expr {$x + 2.335}] $blb_level $low $high
        track $bl_level $bl [expr {$x + 1.905}]
        track $blb_level [expr {$x + 2.335}] $blb

        # metal2: bitlines from the seam, vdd from the seam to the well tap,
        # the data lines down to their tracks, the select complement between;
        # a strap runs 0.16 um past its end, so those from the seam stop there
        set top [expr {$seam - 0.16}]
        strap_narrow $bl $top $bl_level [list $cn_upper $cp1_level $bl_level]
        strap_narrow $blb $top $blb_level [list $cn_upper $cp1_level $blb_level]
        # the outer columns and the one above the data-line precharge carry
        # vdd on down to the data band
        if {$column == 1} {
            strap_narrow $vdd $top $vdd_y [list $vdd_y]
        } else {
            strap_narrow $vdd $top $d1_level [list $vdd_y [list $shield_high wide] [list $shield_level wide] \
                [list $shield_low wide] [list $d1_level wide]]
        }
        strap_narrow $dl $cn_upper $dl_level [list $cn_upper $cp1_level [list $dl_level wide]]
        strap_narrow $dlb $cn_upper $dlb_level [list $cn_upper $cp1_level [list $dlb_level wide]]
        # sel_n has a strap beside each data line, so both see the same load
        foreach strap_x [list $seln $seln_bar] {
            strap_narrow $strap_x $cn_level $cp1_level [list $cn_level $seln_level $cp1_level]
        }

        # the bitcells' vss meets the tap rail at the seam
        rect m1 [expr {$x + 0.50}] $vss_y [expr {$x + 0.73}] $seam

        tag bl$column metal2 [expr {$bl - 0.13}] [expr {$seam - 0.3}] [expr {$bl + 0.13}] [expr {$seam - 0.1}]
        tag blb$column metal2 [expr {$blb - 0.13}] [expr {$seam - 0.3}] [expr {$blb + 0.13}] [expr {$seam - 0.1}]
        tag $sel metal1 [expr {$x + 1.3}] [expr {$sel_level - 0.115}] [expr {$x + 1.5}] [expr {$sel_level + 0.115}]
    }

    # rails across the slice
    tap_rail psd 0 $width $vss_y
    tap_rail nsd 0 $width $vdd_y
    track $pre_level 0.145 [expr {$width - 0.145}]
    track $dl_level [expr {$bitline_x + 0.43}] [expr {3 * $bitcell_pitch + $bitline_x + 0.43}]
    track $dlb_level [expr {$bitline_bar_x - 0.43}] [expr {3 * $bitcell_pitch + $bitline_bar_x - 0.43}]
    # The data lines run between vdd tracks, so one does not couple into the
    # other as it falls (without them the undischarged line moved by about
    # 25 mV more after extraction at ss_hot), and both see the same load.
    foreach level [list $shield_low $shield_level $shield_high] {
        track $level 0.145 [expr {$width - 0.145}]
    }
    rect nwell 0 $nwell_low $width $nwell_high

    # write driver: two stacks mirrored about the centre, the data lines at
    # their outer ends above the latch's pins
    set dl_pin $dl_x
    set dlb_pin $dlb_x
    # Each stack is two islands joined by li, because the contacts of two
    # gates on one 0.43 um pitch would break the poly spacing.
    set write_left [island n [expr {$dl_pin - 0.125}] $d2_base {dl wmid} \
        [list [list $w_write single]] {we} $d2_floor nmos]
    set write_left_low [island n [expr {$dl_pin + 0.825}] $d2_base {wmid vss} \
        [list [list $w_write single]] {din_n} $d2_floor nmos]
    set write_right_low [island n [expr {$dlb_pin - 1.505}] $d2_base {vss wmidb} \
        [list [list $w_write single]] {din} $d2_floor nmos]
    set write_right [island n [expr {$dlb_pin - 0.555}] $d2_base {wmidb dlb} \
        [list [list $w_write single]] {we} $d2_floor nmos]
    foreach island [list $write_left $write_left_low $write_right_low $write_right] {
        li_columns $island
    }
    lassign [dict get $write_left li] low high
    rect li [expr {$dl_pin + 0.43 - 0.085}] $low [expr {$dl_pin + 0.95 + 0.085}] $high
    rect li [expr {$dlb_pin - 0.95 - 0.085}] $low [expr {$dlb_pin - 0.43 + 0.085}] $high
    set din_n_x [expr {$centre - 0.355}]
    set data_n [island n [expr {$din_n_x - 0.125}] $d2_base {din_n vss} [list [list $w_data_n single]] {din} $d2_floor nmos]
    li_columns $data_n
    foreach island [list $write_left_low $write_right_low $data_n] {
        to_rail $island vss $latch_vss_y
    }
    gate_taps $write_left [list we $we_level]
    gate_taps $write_left_low {}
    gate_taps $write_right_low [list din $din_level]
    gate_taps $write_right [list we $we_level]
    gate_taps $data_n [list din $din_level]
    lassign [dict get $data_n li] low high
    mcon_at $din_n_x $d2_level $low $high
    set din_n_gate [lindex [dict get $write_left_low gates] 0]
    mcon_at $din_n_gate [expr {($d2_floor + 0.085)}]
    rect m1 [expr {$din_n_gate - 0.13}] [expr {$d2_level - 0.115}] [expr {$din_n_gate + 0.13}] [expr {$d2_floor + 0.085 + 0.16}]
    track $d2_level $din_n_gate $din_n_x
    set din_gate [lindex [dict get $data_n gates] 0]
    track $din_level $din_gate [lindex [dict get $write_right_low gates] 0]
    track $we_level [lindex [dict get $write_left gates] 0] [lindex [dict get $write_right gates] 0]
    lassign [dict get $write_left li] low high
    mcon_at $dl_pin $d2_level $low $high
    mcon_at $dlb_pin $d2_level $low $high

    # data-line precharge and equaliser, and the din inverter's pfet
    set pre_x [expr {$centre + 1.62}]
    set data_band [island p [expr {$pre_x - 0.77}] $d1_top {vdd dl dlb vdd} \
        [lrepeat 3 [list $w_precharge joined]] {pre_n pre_n pre_n} $d1_floor pmos]
    li_columns $data_band
    gate_bar $data_band $pre_x
    mcon_at $pre_x $pre_d1
    lassign [dict get $data_band li] low high
    mcon_at [expr {$pre_x - 0.215}] $dl_level $low $high
    mcon_at [expr {$pre_x + 0.215}] $dlb_level $low $high
    set data_p [island p [expr {$din_n_x - 0.125}] $d1_top {din_n vdd} [list [list $w_data_p single]] {din} $d1_floor pmos]
    li_columns $data_p
    foreach pc [dict get $data_p pcs] {
        lassign $pc x net low high
        rect li [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
        rect li [expr {$x - 0.085}] $din_level [expr {$x + 0.085}] $high
    }
    lassign [dict get $data_p li] low high
    mcon_at $din_n_x $d1_level $low $high
    mcon_at [expr {$din_n_x + 0.43}] $d1_level $low $high
    lassign [dict get $data_band li] low high
    foreach column_x [list [expr {$pre_x - 0.645}] [expr {$pre_x + 0.645}]] {
        mcon_at $column_x $d1_level $low $high
    }
    set supply_x [expr {$width - 3.55}]
    track $d1_level [expr {$din_n_x + 0.43}] [expr {3 * $bitcell_pitch + $bitcell_vdd_x}]
    track $d1_level $bitcell_vdd_x 3.55

    # metal2 through the data band: the data lines down to the latch's pins,
    # din_n between its two rows, vdd from the latch rail up to the vdd tracks
    strap_narrow $dl_pin $latch_pin_y $dl_level [list $latch_pin_y $d2_level [list $dl_level wide]]
    strap_narrow $dlb_pin $latch_pin_y $dlb_level [list $latch_pin_y $d2_level [list $dlb_level wide]]
    strap_narrow $din_n_x $d2_level $d1_level [list $d2_level $d1_level]
    foreach x [list 3.55 $supply_x] {
        strap_narrow $x $latch_vdd_y $d1_level [list $latch_vdd_y $d1_level]
    }

    # vss of the latch's top tap row joins the seam's tap rail at both edges
    foreach x [list 0.25 [expr {$width - 0.25}]] {
        track $latch_vss_y $x [expr {$latch_x + [dict get $latch left] + 0.3}]
        strap_narrow $x $latch_vss_y $vss_y [list [list $latch_vss_y wide] [list $vss_y wide]]
    }
    # fills the notch between the left via and column 0's stub to the seam
    rect m1 0.09 [expr {$vss_y - 0.13}] 0.73 [expr {$vss_y + 0.16}]

    # pre_n and sae reach the latch's contacts on the mirror axis through
    # metal1 run out sideways in this cell
    set pre_x_latch $pre_x
    # pre_n runs out the same length to both sides, so sa and sab see the same
    rect m1 [expr {2 * $centre - $pre_x_latch - 0.13}] [expr {$latch_pre_n_y - 0.115}] \
        [expr {$pre_x_latch + 0.13}] [expr {$latch_pre_n_y + 0.115}]
    strap_narrow $pre_x_latch $latch_pre_n_y $pre_level [list $latch_pre_n_y $pre_d1 $pre_level]
    # Its mirror image over the latch is a stub of the same net, so the strap
    # loads sa and sab alike: a few aF on one latch node move the offset by
    # tenths of a millivolt.
    strap_narrow [expr {2 * $centre - $pre_x_latch}] $latch_pre_n_y [expr {$latch_vdd_y + 0.5}] [list $latch_pre_n_y]
    set sae_x [expr {$centre - 1.205}]
    rect m1 [expr {$sae_x - 0.13}] [expr {$latch_sae_y - 0.115}] [expr {$centre + 0.2}] [expr {$latch_sae_y + 0.115}]
    strap_narrow $sae_x $latch_sae_y [expr {$latch_top + 0.2}] [list [list $latch_sae_y wide]]

    # ports
    tag pre_n metal1 0.2 [expr {$pre_level - 0.115}] 0.5 [expr {$pre_level + 0.115}]
    tag vdd metal1 0.2 [expr {$vdd_y - 0.115}] 0.5 [expr {$vdd_y + 0.115}]
    tag vss metal1 0.2 [expr {$vss_y - 0.115}] 0.5 [expr {$vss_y + 0.115}]
    tag sae metal2 [expr {$sae_x - 0.13}] $latch_top [expr {$sae_x + 0.13}] [expr {$latch_top + 0.2}]
    set we_x [expr {[lindex [dict get $write_left gates] 0] + 0.3}]
    tag we metal1 $we_x [expr {$we_level - 0.115}] [expr {$we_x + 0.2}] [expr {$we_level + 0.115}]
    set din_x [expr {$din_gate + 0.3}]
    tag din metal1 $din_x [expr {$din_level - 0.115}] [expr {$din_x + 0.2}] [expr {$din_level + 0.115}]
    set middle [expr {($latch_out_low + $latch_out_high) / 2.0}]
    foreach {name x} [list dout_n $dout_n_x dout $dout_x] {
        rect m2 [expr {$x - 0.1}] [expr {$middle - 0.2}] [expr {$x + 0.1}] [expr {$middle + 0.2}]
        tag $name metal2 [expr {$x - 0.1}] [expr {$middle - 0.2}] [expr {$x + 0.1}] [expr {$middle + 0.2}]
    }

    return [script sa_col4 [list [list sa_latch xlatch $latch_x 0]]]
}
