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

# Drain current at any Vds. Below Vd0 the current follows the parabola of
# Sakurai and Newton, I = I_sat (2 - Vds / Vd0) Vds / Vd0, whose slope at small
# Vds is the kit's klin. A short channel saturates by velocity before the long
# channel's Vgs - vt, so the triode law alone would fall short of I_sat.
proc hydsa::eq::drain_ua {k_ua alpha klin_ua vt_v w l vgs_v vds_v} {
    set overdrive [expr {$vgs_v - $vt_v}]
    if {$overdrive <= 0 || $vds_v <= 0} {
        return 0.0
    }
    set saturated [sat_ua $k_ua $alpha $vt_v $w $l $vgs_v]
    set knee [expr {2.0 * $saturated / ($klin_ua * $w / double($l) * $overdrive)}]
    if {$vds_v >= $knee} {
        return $saturated
    }
    set ratio [expr {$vds_v / $knee}]
    expr {$saturated * (2.0 - $ratio) * $ratio}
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

# Charge a switch leaves on one side as its gate swings it off: half of its
# channel charge and its overlap over the whole swing, in fC
proc hydsa::eq::release_fc {cg_ff_um2 cov_ff_um w l overdrive_v vdd} {
    expr {0.5 * $w * $l * $cg_ff_um2 * $overdrive_v + $cov_ff_um * $w * $vdd}
}

# Charge a pfet with its source at vdd draws as its gate falls from VDD to 0:
# its whole channel and both overlaps, twice what it releases as it turns off
proc hydsa::eq::gate_charge_fc {cg_ff_um2 cov_ff_um w l overdrive_v vdd} {
    expr {2.0 * [release_fc $cg_ff_um2 $cov_ff_um $w $l $overdrive_v $vdd]}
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

# kick of a charge in fC on a line in mV
proc hydsa::eq::kick_mv {charge_fc c_line_ff} {
    if {!($c_line_ff > 0)} {
        error "a kick on a line of $c_line_ff fF"
    }
    expr {1000.0 * $charge_fc / $c_line_ff}
}

# Restore of a line from a full-swing deviation. The pull-up runs saturated at i_ua
# until the deviation is down to the overdrive, and from there as a triode with
# the time constant tau of the line's differential restore at small Vds, which
# has a closed form, v(t) = 2 vov / (1 + exp(t / tau)).
proc hydsa::eq::restore_mv {vdd overdrive_v t_ps c_ff i_ua tau_ps} {
    if {!($tau_ps > 0)} {
        error "a restore with a time constant of $tau_ps ps"
    }
    set start [expr {min($vdd, $overdrive_v)}]
    set t_sat [ramp_ps $c_ff [expr {$vdd - $start}] $i_ua]
    if {$t_ps <= $t_sat} {
        return [expr {1000.0 * ($vdd - $i_ua * $t_ps / (1000.0 * $c_ff))}]
    }
    set ratio [expr {2.0 * $overdrive_v / $start - 1.0}]
    expr {1000.0 * 2.0 * $overdrive_v / (1.0 + $ratio * exp(($t_ps - $t_sat) / $tau_ps))}
}

# Two lines of c_ff each, one at 0 V and one at high_v, restored by a
# precharge pfet on each (gate at 0 V, source at VDD) and an equaliser between
# them, stepped in time. Returns the times in ps and the difference of the lines.
proc hydsa::eq::line_restore {vdd c_ff high_v precharge equaliser step_ps end_ps} {
    if {!($c_ff > 0) || !($step_ps > 0) || !($end_ps > 0) || $end_ps / $step_ps > 20000} {
        error "a restore of $c_ff fF over $end_ps ps in steps of $step_ps ps"
    }
    set low 0.0
    set high $high_v
    set times {}
    set differences {}
    set count [expr {int(round($end_ps / $step_ps))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step_ps}]
        lappend differences [expr {$high - $low}]
        set into_low [expr {[switch_ua $precharge pfet 0.0 $vdd $low] + [switch_ua $equaliser pfet 0.0 $high $low]}]
        set into_high [expr {[switch_ua $precharge pfet 0.0 $vdd $high] - [switch_ua $equaliser pfet 0.0 $high $low]}]
        set low [expr {$low + 1e-3 * $step_ps * $into_low / $c_ff}]
        set high [expr {$high + 1e-3 * $step_ps * $into_high / $c_ff}]
    }
    dict create times $times differences $differences
}

# Time constant of a decaying difference, from 100 to 30 mV over ln(10 / 3)
proc hydsa::eq::decay_ps {times values} {
    set falls [lmap value $values {expr {-abs($value)}}]
    foreach level {0.1 0.03} {
        if {[catch {crossing_ps $times $falls -$level} time]} {
            error "the difference never falls under [format %.0f [expr {1000 * $level}]] mV"
        }
        lappend crossings $time
    }
    lassign $crossings high low
    expr {($low - $high) / log(10.0 / 3.0)}
}

# Slower time constant of two nodes that each restore through their own
# conductance and share a third between them, in ps from fF and uS
proc hydsa::eq::two_node_tau_ps {c1_ff g1_us c2_ff g2_us g12_us} {
    if {!($c1_ff > 0) || !($c2_ff > 0) || $g1_us < 0 || $g2_us < 0 || $g12_us < 0 || !($g1_us + $g2_us > 0)} {
        error "two nodes of $c1_ff and $c2_ff fF with $g1_us, $g2_us and $g12_us uS"
    }
    set a11 [expr {($g1_us + $g12_us) / double($c1_ff)}]
    set a22 [expr {($g2_us + $g12_us) / double($c2_ff)}]
    set cross [expr {$g12_us * $g12_us / double($c1_ff * $c2_ff)}]
    set slower [expr {($a11 + $a22 - sqrt(($a11 - $a22) ** 2 + 4.0 * $cross)) / 2.0}]
    expr {1000.0 / $slower}
}

# E = VDD (sum(C dV) + sum(Q)), from a list of {C dV} pairs and a list of
# charges in fC that pass from vdd without charging a node
proc hydsa::eq::energy_pj {vdd swings {charges {}}} {
    set charge 0.0
    foreach swing $swings {
        lassign $swing c_ff dv_v
        set charge [expr {$charge + $c_ff * $dv_v}]
    }
    foreach extra $charges {
        set charge [expr {$charge + $extra}]
    }
    expr {$vdd * $charge / 1000.0}
}

# Read transient of one column

# Current of a switch from node a to node b. The source is the lower end of an
# nfet and the upper end of a pfet. A device with a body key raises its vt by
# body times the source's distance from the bulk (bulk, 0 V unless given).
proc hydsa::eq::switch_ua {device type vg va vb} {
    if {[dict get $device w] <= 0} {
        return 0.0
    }
    set body 0.0
    set bulk 0.0
    dict with device {}
    set high [expr {max($va, $vb)}]
    set low [expr {min($va, $vb)}]
    if {$type eq "nfet"} {
        set vgs [expr {$vg - $low}]
        set vt_v [expr {$vt_v + $body * max(0.0, $low - $bulk)}]
    } else {
        set vgs [expr {$high - $vg}]
        set vt_v [expr {$vt_v + $body * max(0.0, $bulk - $high)}]
    }
    set vds [expr {$high - $low}]
    set current [drain_ua $k_ua $alpha $klin_ua $vt_v $w $l $vgs $vds]
    expr {$va >= $vb ? $current : -$current}
}

# Storage node of a 6T cell read from its bitline at v_bl, with the pass
# gate's gate at v_wl and the pull-down's at VDD, found by bisection
proc hydsa::eq::cell_node_v {pass pulldown v_wl vdd v_bl} {
    if {$v_bl <= 0.0 || $v_wl <= 0.0} {
        return 0.0
    }
    set low 0.0
    set high $v_bl
    for {set step 0} {$step < 40} {incr step} {
        set q [expr {($low + $high) / 2.0}]
        if {[switch_ua $pass nfet $v_wl $v_bl $q] > [switch_ua $pulldown nfet $vdd $q 0.0]} {
            set low $q
        } else {
            set high $q
        }
    }
    expr {($low + $high) / 2.0}
}

# current the cell draws from its bitline
proc hydsa::eq::cell_ua {pass pulldown v_wl vdd v_bl} {
    if {$v_bl <= 0.0 || $v_wl <= 0.0} {
        return 0.0
    }
    switch_ua $pass nfet $v_wl $v_bl [cell_node_v $pass $pulldown $v_wl $vdd $v_bl]
}

# Solves m x = b by Gauss-Jordan elimination with partial pivoting
proc hydsa::eq::solve {m b} {
    set size [llength $b]
    for {set row 0} {$row < $size} {incr row} {
        lset m $row end+1 [lindex $b $row]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $m $row $column]) > abs([lindex $m $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $m $pivot $column]) < 1e-12} {
            error "singular capacitance matrix"
        }
        set swap [lindex $m $pivot]
        lset m $pivot [lindex $m $column]
        lset m $column $swap
        set head [lindex $m $column $column]
        lset m $column [lmap value [lindex $m $column] {expr {$value / double($head)}}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $m $row $column]
            if {$factor == 0} {
                continue
            }
            lset m $row [lmap value [lindex $m $row] pivot_value [lindex $m $column] {expr {$value - $factor * $pivot_value}}]
        }
    }
    lmap row $m {lindex $row end}
}

# The read of one column stepped in time. The selected cell drains bl, which
# feeds dl through the mux pair and sa through the isolation pfet. On the other
# side blb, dlb and sab only move by coupling: the wordline's overlap on every
# bitline, the three half-selected bitlines (h) that fall when they hold the
# opposite data, and the couplings between bl and dl and between sa and sab.
# Every node starts at start_v when the wordline starts to rise, and the times
# count from its 50 % point. Devices are dicts of the kit's laws with w and l.
# Returns the times in ps with the split sab - sa and each node's voltage.
proc hydsa::eq::column_read {setup} {
    foreach key {vdd edge_ps step_ps end_ps start_v c_bl c_dl c_sa c_wl c_c c_x opposed
                 pass pulldown mux_n mux_p iso} {
        if {![dict exists $setup $key]} {
            error "column read without $key"
        }
    }
    dict with setup {}
    if {!($step_ps > 0) || !($end_ps > 0) || $end_ps / $step_ps > 20000} {
        error "column read of $end_ps ps in steps of $step_ps ps"
    }

    # nodes bl dl sa sab dlb blb h, where h stands for each of the three
    # half-selected bitlines
    set half [expr {$opposed ? $c_c : 0.0}]
    set m [list \
        [list $c_bl [expr {-$c_c}] 0 0 0 0 0] \
        [list [expr {-$c_c}] $c_dl 0 0 0 0 0] \
        [list 0 0 $c_sa [expr {-$c_x}] 0 0 0] \
        [list 0 0 [expr {-$c_x}] $c_sa 0 0 0] \
        [list 0 0 0 0 $c_dl 0 [expr {-3.0 * $half}]] \
        [list 0 0 0 0 0 $c_bl 0] \
        [list 0 0 0 0 [expr {-$half}] 0 $c_bl]]
    set columns {}
    for {set index 0} {$index < 7} {incr index} {
        set unit [lrepeat 7 0.0]
        lset unit $index 1.0
        lappend columns [solve $m $unit]
    }
    set inverse {}
    for {set row 0} {$row < 7} {incr row} {
        lappend inverse [lmap column $columns {lindex $column $row}]
    }
    set v [lrepeat 7 $start_v]
    set ramp [expr {$vdd / $edge_ps}]

    # cell current with the wordline up, on a 10 mV grid of the bitline
    set grid 0.01
    set table {}
    for {set index 0} {$index * $grid <= $start_v + 0.2} {incr index} {
        lappend table [cell_ua $pass $pulldown $vdd $vdd [expr {$index * $grid}]]
    }
    set times {}
    set splits {}
    set waves {}
    set count [expr {int(round(($end_ps + $edge_ps / 2.0) / $step_ps))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step_ps - $edge_ps / 2.0}]
        lassign $v bl dl sa sab dlb blb h
        lappend times $t
        lappend splits [expr {$sab - $sa}]
        lappend waves $v
        if {$index == $count} {
            break
        }

        set wl [expr {min($vdd, max(0.0, $ramp * ($t + $edge_ps / 2.0)))}]
        set lift [expr {$wl < $vdd ? $c_wl * $ramp : 0.0}]
        set cell [cell_current $table $grid $pass $pulldown $wl $vdd $bl]
        set mux [expr {[switch_ua $mux_p pfet 0.0 $dl $bl] + [switch_ua $mux_n nfet $vdd $dl $bl]}]
        set muxb [expr {[switch_ua $mux_p pfet 0.0 $dlb $blb] + [switch_ua $mux_n nfet $vdd $dlb $blb]}]
        set switch [switch_ua $iso pfet 0.0 $sa $dl]
        set switchb [switch_ua $iso pfet 0.0 $sab $dlb]
        set drain [expr {$opposed ? [cell_current $table $grid $pass $pulldown $wl $vdd $h] : 0.0}]

        # charge per ps into each node in fC
        set charge [list \
            [expr {1e-3 * ($mux - $cell) + $lift}] \
            [expr {1e-3 * ($switch - $mux)}] \
            [expr {-1e-3 * $switch}] \
            [expr {-1e-3 * $switchb}] \
            [expr {1e-3 * ($switchb - $muxb)}] \
            [expr {1e-3 * $muxb + $lift}] \
            [expr {$lift - 1e-3 * $drain}]]
        set slopes [lmap row $inverse {
            set sum 0.0
            foreach a $row b $charge {
                set sum [expr {$sum + $a * $b}]
            }
            set sum
        }]
        set v [lmap value $v slope $slopes {expr {$value + $step_ps * $slope}}]
    }
    dict create times $times splits $splits waves $waves
}

# cell current from the table once the wordline is up, and solved on its edge
proc hydsa::eq::cell_current {table grid pass pulldown v_wl vdd v_bl} {
    if {$v_wl < $vdd || $v_bl <= 0.0} {
        return [cell_ua $pass $pulldown $v_wl $vdd $v_bl]
    }
    set index [expr {int($v_bl / $grid)}]
    if {$index + 1 >= [llength $table]} {
        return [cell_ua $pass $pulldown $v_wl $vdd $v_bl]
    }
    set low [lindex $table $index]
    expr {$low + ([lindex $table $index+1] - $low) * ($v_bl / $grid - $index)}
}

# First time at which a sampled quantity reaches level, by linear interpolation
proc hydsa::eq::crossing_ps {times values level} {
    set previous {}
    foreach t $times value $values {
        if {$value >= $level} {
            if {$previous eq ""} {
                return $t
            }
            lassign $previous t0 v0
            return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($value - $v0)}]
        }
        set previous [list $t $value]
    }
    error "the split never reaches [format %.1f [expr {1000.0 * $level}]] mV"
}

proc hydsa::eq::sample_at {times values t} {
    set previous {}
    foreach time $times value $values {
        if {$time >= $t} {
            if {$previous eq ""} {
                return $value
            }
            lassign $previous t0 v0
            return [expr {$v0 + ($value - $v0) * ($t - $t0) / ($time - $t0)}]
        }
        set previous [list $time $value]
    }
    error "the run ends before [format %.1f $t] ps"
}

# Time for a latch's split to grow from dv_start to dv_end. The nfet whose gate
# is the high node keeps the gate drive vgs_v that the pair had when sae fired,
# and the other loses gate drive with the split, so
# C dDV/dt = I(vgs) - I(vgs - DV), integrated by Simpson's rule.
proc hydsa::eq::regeneration_large_ps {c_ff device vgs_v dv_start_v dv_end_v} {
    dict with device {}
    if {!($c_ff > 0) || !($dv_start_v > 0) || !($dv_end_v > $dv_start_v)} {
        error "regeneration from $dv_start_v V to $dv_end_v V on $c_ff fF"
    }
    set winning [sat_ua $k_ua $alpha $vt_v $w $l $vgs_v]
    if {!($winning > 0)} {
        error "the latch pair has no current at a gate drive of $vgs_v V"
    }
    set intervals 200
    set width [expr {($dv_end_v - $dv_start_v) / $intervals}]
    set sum 0.0
    for {set index 0} {$index <= $intervals} {incr index} {
        set split [expr {$dv_start_v + $index * $width}]
        set losing [sat_ua $k_ua $alpha $vt_v $w $l [expr {$vgs_v - $split}]]
        set weight [expr {$index == 0 || $index == $intervals ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $c_ff / ($winning - $losing)}]
    }
    expr {1000.0 * $sum * $width / 3.0}
}

# Metastable point of a latch

# one column of a curve {vgs_v {...} NAME {...}} at vgs, by linear interpolation
proc hydsa::eq::curve_at {curve name vgs} {
    set gates [dict get $curve vgs_v]
    set values [dict get $curve $name]
    if {$vgs <= [lindex $gates 0]} {
        return [expr {[lindex $values 0] * max(0.0, $vgs) / [lindex $gates 0]}]
    }
    if {$vgs > [lindex $gates end]} {
        error "the curve ends at [lindex $gates end] V, below $vgs V"
    }
    set low 0
    set high [expr {[llength $gates] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $gates $middle] < $vgs} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [lindex $values $low]
    set start [lindex $gates $low]
    expr {$below + ([lindex $values $high] - $below) * ($vgs - $start) / ([lindex $gates $high] - $start)}
}

# Both nodes of a latch at one voltage v with sae high: each nfet and pfet has
# its gate and drain at v, so one finger's curve at |Vds| = 0.85 V stands for
# it, and the two nfets share the footer's current through the tail. The nfet
# pair's and pfet pair's widths scale the curves of a 1 um finger. Returns the
# node and tail voltages and the g_m of one whole nfet and pfet there.
proc hydsa::eq::metastable {curves width_n width_p footer vdd} {
    foreach type {nfet pfet} {
        if {![dict exists $curves $type]} {
            error "no curve of the $type"
        }
    }
    set low 0.0
    set high [expr {$vdd / 2.0}]
    for {set step 0} {$step < 30} {incr step} {
        set tail [expr {($low + $high) / 2.0}]
        set node [metastable_node $curves $width_n $width_p $tail $vdd]
        set pair [expr {2.0 * $width_n * [curve_at [dict get $curves nfet] id_ua [expr {$node - $tail}]]}]
        set through [stack_lower_ua $footer $vdd $tail]
        if {$through < $pair} {
            set low $tail
        } else {
            set high $tail
        }
    }
    set node [metastable_node $curves $width_n $width_p $tail $vdd]
    list $node $tail [expr {$width_n * [curve_at [dict get $curves nfet] gm_us [expr {$node - $tail}]]}] \
        [expr {$width_p * [curve_at [dict get $curves pfet] gm_us [expr {$vdd - $node}]]}]
}

# node voltage at which one nfet over the tail and one pfet carry one current
proc hydsa::eq::metastable_node {curves width_n width_p tail vdd} {
    set low $tail
    set high $vdd
    for {set step 0} {$step < 30} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set down [expr {$width_n * [curve_at [dict get $curves nfet] id_ua [expr {$node - $tail}]]}]
        set up [expr {$width_p * [curve_at [dict get $curves pfet] id_ua [expr {$vdd - $node}]]}]
        if {$down < $up} {
            set low $node
        } else {
            set high $node
        }
    }
    expr {($low + $high) / 2.0}
}
