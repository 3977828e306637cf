# Hand equations for sizing sa_col4

namespace eval hydsa::eq {
    # Pelgrom coefficients of SKY130 1.8 V devices, for the threshold difference of a pair
    variable avt_mv_um {nfet 9.9 pfet 8.8}
}

# gate area of one device of a pair in um^2, from a size dict {fingers N w W l L}
proc hydsa::eq::gate_area {size} {
    foreach key {fingers w l} {
        if {![dict exists $size $key]} {
            error "size $size has no $key"
        }
        if {!([dict get $size $key] > 0)} {
            error "size $size: $key must be positive"
        }
    }
    return [expr {[dict get $size fingers] * [dict get $size w] * double([dict get $size l])}]
}

# sigma of the threshold difference of a pair in mV
proc hydsa::eq::pair_sigma_mv {type size} {
    variable avt_mv_um
    if {![dict exists $avt_mv_um $type]} {
        error "no Pelgrom coefficient for $type"
    }
    return [expr {[dict get $avt_mv_um $type] / sqrt([gate_area $size])}]
}

# 3 sigma input offset of a cross-coupled latch in mV. The pfet pair is referred to the
# nfet gates through gm_ratio, the gm of one whole pfet over that of one whole nfet.
proc hydsa::eq::latch_offset_3sigma_mv {nfet pfet gm_ratio} {
    if {!($gm_ratio >= 0)} {
        error "gm ratio $gm_ratio must not be negative"
    }
    set sigma_n [pair_sigma_mv nfet $nfet]
    set sigma_p [pair_sigma_mv pfet $pfet]
    return [expr {3.0 * sqrt($sigma_n ** 2 + ($gm_ratio * $sigma_p) ** 2)}]
}

# Device currents. Units are V, uA, fF, kOhm, uS and ps throughout, so that
# fF V / uA gives ns and kOhm fF gives ps.

# saturated drain current, alpha-power law
proc hydsa::eq::sat_ua {k_ua alpha vt_v w l vgs_v} {
    set overdrive [expr {$vgs_v - $vt_v}]
    if {$overdrive <= 0} {
        return 0.0
    }
    expr {$k_ua * $w / double($l) * pow($overdrive, $alpha)}
}

# Triode current. The kit's klin is measured at small Vds, and the Vds/2 term
# extends it to the few hundred mV that a pull-down or a footer carries. Past the
# peak of the parabola the current is held at the peak.
proc hydsa::eq::triode_ua {klin_ua vt_v w l vgs_v vds_v} {
    set overdrive [expr {$vgs_v - $vt_v}]
    if {$overdrive <= 0 || $vds_v <= 0} {
        return 0.0
    }
    set vds [expr {min($vds_v, $overdrive)}]
    expr {$klin_ua * $w / double($l) * ($overdrive - $vds / 2.0) * $vds}
}

# resistance of a switch at small Vds
proc hydsa::eq::on_kohm {klin_ua vt_v w l vgs_v} {
    set overdrive [expr {$vgs_v - $vt_v}]
    if {$overdrive <= 0} {
        error "a switch with Vgs $vgs_v V and vt $vt_v V is off"
    }
    expr {1000.0 * $l / ($klin_ua * $w * $overdrive)}
}

# Node between a saturated device above and a triode device below, both gates at
# vg_v: the bitcell's pass gate over its pull-down, or the latch pair over the
# footer. Each device is a dict with vt_v k_ua alpha klin_ua w l. Returns the node
# voltage, found by bisection because the upper current falls and the lower one
# rises with it.
proc hydsa::eq::stack_v {upper lower vg_v} {
    foreach device [list $upper $lower] {
        foreach key {vt_v k_ua alpha klin_ua w l} {
            if {![dict exists $device $key]} {
                error "device $device has no $key"
            }
        }
    }
    set low 0.0
    set high $vg_v
    for {set step 0} {$step < 60} {incr step} {
        set v [expr {($low + $high) / 2.0}]
        set down [stack_upper_ua $upper $vg_v $v]
        set up [stack_lower_ua $lower $vg_v $v]
        if {$down > $up} {
            set low $v
        } else {
            set high $v
        }
    }
    expr {($low + $high) / 2.0}
}

proc hydsa::eq::stack_upper_ua {device vg_v v} {
    dict with device {}
    sat_ua $k_ua $alpha $vt_v $w $l [expr {$vg_v - $v}]
}

proc hydsa::eq::stack_lower_ua {device vg_v v} {
    dict with device {}
    expr {min([triode_ua $klin_ua $vt_v $w $l $vg_v $v], [sat_ua $k_ua $alpha $vt_v $w $l $vg_v])}
}

# Capacitances

# gate load with a share of the intrinsic capacitance and both overlaps
proc hydsa::eq::gate_ff {cg_ff_um2 cov_ff_um w l share} {
    expr {$w * ($share * $l * $cg_ff_um2 + 2.0 * $cov_ff_um)}
}

proc hydsa::eq::junction_ff {cj_ff_um2 cjsw_ff_um cjgate_ff_um ad_um2 pd_um w} {
    expr {$cj_ff_um2 * $ad_um2 + $cjsw_ff_um * $pd_um + $cjgate_ff_um * $w}
}

proc hydsa::eq::bitline_ff {rows cell_ff wire_ff column_ff} {
    expr {$rows * ($cell_ff + $wire_ff) + $column_ff}
}

# Times

proc hydsa::eq::ramp_ps {c_ff dv_v i_ua} {
    if {!($i_ua > 0)} {
        error "no current to move $c_ff fF"
    }
    expr {1000.0 * $c_ff * $dv_v / $i_ua}
}

# Lag of the far end of a ladder bl -r1- dl -r2- sa behind the uniform ramp of
# C_total, once a constant current has drained bl for a while. Before that the lag is
# shorter, so a split time built on it is late rather than early.
proc hydsa::eq::ladder_lag_ps {r1_kohm r2_kohm c0_ff c1_ff c2_ff} {
    set total [expr {double($c0_ff + $c1_ff + $c2_ff)}]
    expr {$r1_kohm * ($c1_ff + $c2_ff) * $c0_ff / $total + $r2_kohm * $c2_ff * ($c0_ff + $c1_ff) / $total}
}

# Time from the 50 % point of a gate edge (0 to 100 % in edge_ps) until a
# device has moved charge_fc, its current growing with the edge by the
# alpha-power law from vt_v up to i_ua at full gate drive. Past the edge this is
# q / I plus the slope term of Sakurai and Newton.
proc hydsa::eq::edge_discharge_ps {charge_fc i_ua edge_ps vt_v vdd alpha} {
    if {!($i_ua > 0) || !($edge_ps > 0) || !($vt_v < $vdd) || !($charge_fc > 0)} {
        error "no discharge of $charge_fc fC by $i_ua uA on a $edge_ps ps edge from $vt_v V"
    }
    set rising [expr {$edge_ps * (1.0 - double($vt_v) / $vdd)}]
    set on_edge [expr {$i_ua * $rising / (1.0 + $alpha) / 1000.0}]
    if {$charge_fc >= $on_edge} {
        return [expr {1000.0 * $charge_fc / $i_ua + $edge_ps / 2.0 - $rising / (1.0 + $alpha)}]
    }
    set share [expr {($charge_fc / $on_edge) ** (1.0 / (1.0 + $alpha))}]
    expr {$edge_ps * double($vt_v) / $vdd + $share * $rising - $edge_ps / 2.0}
}

# Charge a switch leaves on one side as its gate swings it off: half of its
# channel charge and its overlap over the whole swing, in fC
proc hydsa::eq::release_fc {cg_ff_um2 cov_ff_um w l overdrive_v vdd} {
    expr {0.5 * $w * $l * $cg_ff_um2 * $overdrive_v + $cov_ff_um * $w * $vdd}
}

# effective switching current of an inverter, the mean of the saturated current at
# full gate drive and the current at half gate drive
proc hydsa::eq::effective_ua {full_ua half_ua} {
    expr {($full_ua + $half_ua) / 2.0}
}

# delay a slow input edge (0 to 100 %) adds to a stage, from the alpha-power
# delay model of Sakurai and Newton
proc hydsa::eq::slope_ps {t_in_ps vt_v vdd alpha} {
    expr {max(0.0, 0.5 - (1.0 - $vt_v / double($vdd)) / (1.0 + $alpha)) * $t_in_ps}
}

# inverter delay from 50 % in to 50 % out
proc hydsa::eq::stage_ps {c_ff vdd i_ua t_in_ps vt_v alpha} {
    expr {[slope_ps $t_in_ps $vt_v $vdd $alpha] + [ramp_ps $c_ff [expr {$vdd / 2.0}] $i_ua]}
}

# output edge of a stage, 0 to 100 %, for the slope term of the next one
proc hydsa::eq::edge_ps {c_ff vdd i_ua} {
    ramp_ps $c_ff $vdd $i_ua
}

proc hydsa::eq::regeneration_ps {c_ff g_us dv_start_v dv_end_v} {
    if {!($g_us > 0) || !($dv_start_v > 0) || !($dv_end_v > $dv_start_v)} {
        error "regeneration from $dv_start_v V to $dv_end_v V with $g_us uS"
    }
    expr {1000.0 * $c_ff / $g_us * log($dv_end_v / double($dv_start_v))}
}

# Offset

# 3 sigma of a latch from pair coefficients in mV um and gate areas in um2
proc hydsa::eq::pair_offset_mv {a_n_mv_um a_p_mv_um area_n_um2 area_p_um2 gm_ratio} {
    if {!($area_n_um2 > 0) || !($area_p_um2 > 0)} {
        error "gate areas $area_n_um2 and $area_p_um2 must be positive"
    }
    set sigma_n [expr {$a_n_mv_um / sqrt($area_n_um2)}]
    set sigma_p [expr {$gm_ratio * $a_p_mv_um / sqrt($area_p_um2)}]
    expr {3.0 * sqrt($sigma_n ** 2 + $sigma_p ** 2)}
}

# Mean offset from unequal loads on the two latch nodes. Both nodes fall by the
# droop at the same current, so the lighter one leads by droop dC / C, and the input
# must make that up.
proc hydsa::eq::imbalance_mv {c_a_ff c_b_ff droop_v} {
    expr {1000.0 * $droop_v * ($c_a_ff - $c_b_ff) / (($c_a_ff + $c_b_ff) / 2.0)}
}

# Least gate area for a 3 sigma target, when both pairs scale together
proc hydsa::eq::least_area_um2 {area_um2 three_sigma_mv target_mv mean_mv} {
    set room [expr {$target_mv - abs($mean_mv)}]
    if {$room <= 0} {
        error "a mean of $mean_mv mV leaves nothing of $target_mv mV"
    }
    expr {$area_um2 * (double($three_sigma_mv) / $room) ** 2}
}

# Kickback, restore and energy

proc hydsa::eq::kickback_mv {c_ov_ff vdd c_line_ff} {
    expr {1000.0 * $c_ov_ff * $vdd / ($c_line_ff + $c_ov_ff)}
}

# Restore of a line from a full-swing deviation. The pull-up runs saturated at i_ua
# until the deviation is down to the overdrive, and from there as a triode with
# conductance g_us at small Vds, which has a closed form,
# v(t) = 2 vov / (1 + exp(t / tau)) with tau = C / g.
proc hydsa::eq::restore_mv {vdd overdrive_v t_ps c_ff i_ua g_us} {
    set start [expr {min($vdd, $overdrive_v)}]
    set t_sat [ramp_ps $c_ff [expr {$vdd - $start}] $i_ua]
    if {$t_ps <= $t_sat} {
        return [expr {1000.0 * ($vdd - $i_ua * $t_ps / (1000.0 * $c_ff))}]
    }
    set tau [expr {1000.0 * $c_ff / $g_us}]
    set ratio [expr {2.0 * $overdrive_v / $start - 1.0}]
    expr {1000.0 * 2.0 * $overdrive_v / (1.0 + $ratio * exp(($t_ps - $t_sat) / $tau))}
}

# E = VDD sum(C dV), from a list of {C dV} pairs
proc hydsa::eq::energy_pj {vdd swings} {
    set charge 0.0
    foreach swing $swings {
        lassign $swing c_ff dv_v
        set charge [expr {$charge + $c_ff * $dv_v}]
    }
    expr {$vdd * $charge / 1000.0}
}
