# device constants from the kit's models

namespace eval hydsa::kit {
    namespace path ::hydsa

    variable library sky130A/libs.tech/combined/sky130.lib.spice
    variable models {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8}
    variable corners {
        tt      {process tt temp 27}
        ss_hot  {process ss temp 125}
        ff_cold {process ff temp -40}
    }
    variable vdd 1.8

    # One finger as hydsa emit draws it. The diffusion length sets nrd and nrs, and
    # with them the series resistance. Against the library's default of 0.14 um it
    # takes about 16 % of the saturated current of the nfet and 8 % of the pfet.
    variable width 1.0
    variable length 0.15
    variable diffusion 0.29

    # biases and sweep in volts
    variable vlin 0.05
    variable vmid 0.85
    variable step 0.005
    variable overdrive 0.2

    # Curves from 0.3 to 1.8 V in 50 mV steps. The gate is swept one step past VDD
    # for the central difference at VDD, and the fits stop at VDD.
    variable curve {0.3 1.8 0.05}

    # During a read the pass gate's source sits at the storage node, about 0.25 V.
    # The switch gets the same distance, its source below the bulk.
    variable vsb 0.25

    # drain area and perimeter of the junction fit: b moves the area only, c the perimeter only
    variable drains {a {0.29 2.58} b {0.58 2.58} c {0.29 3.16}}

    # Pairs of the mismatch run at tt. With 100 pairs sigma itself scatters by 7 %
    # from seed to seed, and 400 bring that to 3.5 %.
    variable samples 400
    variable seed 7
    variable mismatch_sweep {0.2 1.4}

    # Largest relative error of the alpha-power law over its range. The pfet strays
    # furthest at the low end, 9 % at vt + 0.2 V at tt and 11 % at ss_hot, and stays
    # within 3 % from 1.0 V up at tt.
    variable fit_limit 0.15

    variable keys {
        vt_v k_ua alpha klin_ua gm_us id_ua
        cg_ff_um2 cov_ff_um
        cj_ff_um2 cjsw_ff_um cjgate_ff_um
        cj_vdd_ff_um2 cjsw_vdd_ff_um cjgate_vdd_ff_um
    }
    variable cell_keys {
        pass {w vt_v k_ua alpha fit_pct klin_ua body}
        pulldown {w vt_v k_ua alpha fit_pct klin_ua}
        switch {w vt_v k_ua alpha fit_pct klin_ua body}
    }

    # Devices measured at their own width, with the entry of hydsa size's cells
    # that gives the width, and the type. The switch takes the precharge pfet's
    # width, which the equaliser and the data line's precharge share.
    variable cell_devices {
        pass {pass nfet}
        pulldown {pulldown nfet}
        switch {precharge pfet}
    }
    variable curve_keys {vgs_v id_ua gm_us}

    # SKY130 1.8 V ranges: kits/sky130A.tcl at every corner with 1.3x room, each bound within 10x of every value
    variable ranges {
        nfet {
            vt_v {0.3 1.2} k_ua {20 200} alpha {0.75 2.0} fit_pct {0.5 15} klin_ua {40 500}
            gm_us {60 600} id_ua {8 60} cg_ff_um2 {4 12} cov_ff_um {0.1 0.6}
            cj_ff_um2 {0.3 3} cjsw_ff_um {0.012 0.2} cjgate_ff_um {0.06 0.6}
            cj_vdd_ff_um2 {0.25 2} cjsw_vdd_ff_um {0.012 0.12} cjgate_vdd_ff_um {0.02 0.2}
        }
        pfet {
            vt_v {0.3 1.2} k_ua {7 70} alpha {0.75 2.0} fit_pct {2 15} klin_ua {10 100}
            gm_us {20 200} id_ua {2 40} cg_ff_um2 {4 12} cov_ff_um {0.03 0.3}
            cj_ff_um2 {0.15 2} cjsw_ff_um {0.03 0.4} cjgate_ff_um {0.05 0.5}
            cj_vdd_ff_um2 {0.15 1.5} cjsw_vdd_ff_um {0.025 0.25} cjgate_vdd_ff_um {0.015 0.15}
        }
        cell {
            nfet {
                w {0.3 2.0} vt_v {0.3 1.2} k_ua {20 200} alpha {0.75 2.0} fit_pct {0.5 15} klin_ua {40 500}
                body {0.05 0.5}
            }
            pfet {
                w {0.3 2.0} vt_v {0.3 1.2} k_ua {7 70} alpha {0.75 2.2} fit_pct {0.5 15} klin_ua {10 100}
                body {0.05 0.5}
            }
        }
        mismatch {nfet_mv_um {3 40} pfet_mv_um {3 40}}
    }

    # The curves start in weak inversion at tens of pA, so every point is held
    # between 0 and a top with the same room only.
    variable curve_ranges {
        nfet {vgs_v {0 1.8} id_ua {0 700} gm_us {0 800}}
        pfet {vgs_v {0 1.8} id_ua {0 200} gm_us {0 250}}
    }
}

proc hydsa::kit {options} {
    set pdk [dict get $options -pdk]
    if {$pdk ne "sky130A"} {
        fail kit "not written yet"
    }
    set target [file join [kit::folder] $pdk.tcl]

    try {
        set library [kit::library]
        if {[auto_execok ngspice] eq ""} {
            fail kit "ngspice is not on PATH"
        }

        set cells [kit::cell_widths $pdk]

        set scratch [kit::scratch]
        # the longest deck first, so the corners run beside it
        set decks [dict create mismatch [kit::mismatch_deck $library]]
        dict for {corner setting} $kit::corners {
            dict set decks $corner [kit::corner_deck $library $corner [dict get $setting process] [dict get $setting temp] $cells]
        }
        set outputs [kit::simulate $scratch $decks]

        set corners {}
        dict for {corner setting} $kit::corners {
            set values [kit::values $corner [dict get $outputs $corner] [kit::op_names]]
            set table [kit::table $corner [file join $scratch $corner.txt]]
            foreach type {nfet pfet} {
                dict set setting $type [kit::device $corner $type $values $table]
            }
            dict for {device finger} $cells {
                dict set setting cell $device [kit::cell $corner $device $finger $table]
            }
            foreach type {nfet pfet} {
                dict set setting curves $type [kit::curve $corner $type $table]
            }
            dict set corners $corner $setting
        }
        set mismatch [kit::mismatch [kit::table mismatch [file join $scratch mismatch.txt]]]

        write_file $target [kit::text $pdk $corners $mismatch]
    } trap {HYDSA REFUSED} message {
        throw {HYDSA REFUSED} $message
    } on error {message} {
        fail kit [lindex [split $message \n] 0]
    } finally {
        if {[info exists partial] && [file exists $partial]} {
            file delete $partial
        }
        if {[info exists scratch]} {
            file delete -force $scratch
        }
    }
}

proc hydsa::kit::folder {} {
    file join [file dirname $::hydsa::libdir] kits
}

proc hydsa::kit::library {} {
    variable library
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail kit "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $library]
    if {![file isfile $path]} {
        fail kit "no model library at $path"
    }
    return $path
}

# The cell devices as hydsa size draws them. The benches place one finger of the
# kit's length, so any other cell device is refused.
proc hydsa::kit::cell_widths {pdk} {
    variable length
    variable cell_devices
    set cells [::hydsa::size::cells $pdk]
    set widths {}
    dict for {device setting} $cell_devices {
        set entry [lindex $setting 0]
        set figures [dict get $cells $entry]
        if {[dict get $figures fingers] != 1 || abs([dict get $figures l] - $length) > 1e-9} {
            error "the $entry device of hydsa size is not one finger of L = $length um"
        }
        dict set widths $device [dict get $figures w]
    }
    return $widths
}

proc hydsa::kit::scratch {} {
    close [file tempfile path hydsa_kit]
    file delete $path
    file mkdir $path
    set channel [open [file join $path .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
    return $path
}

# decks

# options: width, source, and geometry as the drain's area and perimeter
proc hydsa::kit::instance {name drain gate type args} {
    variable models
    variable width
    variable length
    variable diffusion
    set options [dict merge [dict create width $width source 0 geometry ""] $args]
    set finger [dict get $options width]
    set source [dict get $options source]
    set area [expr {$finger * $diffusion}]
    set perimeter [expr {2 * ($finger + $diffusion)}]
    set drain_geometry [dict get $options geometry]
    if {$drain_geometry eq ""} {
        set drain_geometry [list $area $perimeter]
    }
    lassign $drain_geometry drain_area drain_perimeter
    set squares [expr {$diffusion / $finger}]
    return "x$name $drain $gate $source 0 [dict get $models $type] W=$finger L=$length\
        AD=$drain_area PD=$drain_perimeter AS=$area PS=$perimeter NRD=$squares NRS=$squares"
}

proc hydsa::kit::probe {name type parameter} {
    variable models
    set model [dict get $models $type]
    return "@m.x$name.m$model\[$parameter\]"
}

# The pfet sits with source and bulk at 0 V and every other node below it, so both
# devices share the sweep of vgate and every current keeps the sign of an nfet's.
# cells holds the width of each cell device.
proc hydsa::kit::corner_deck {library corner process temp cells} {
    variable vdd
    variable vlin
    variable vmid
    variable step
    variable vsb
    variable drains
    variable cell_devices
    variable cell_keys
    set lines [list "hydsa kit: device curves and capacitances at $corner" ""]
    lappend lines ".lib \"$library\" $process" ".temp $temp" ""
    lappend lines "vgate gate 0 $vmid"

    set saved {}
    foreach type {nfet pfet} sign {1 -1} {
        set t [string index $type 0]

        lappend lines "" "* $type curves"
        lappend lines "egate_$t gate_$t 0 gate 0 $sign"
        foreach bench {lin mid sat} bias [list $vlin $vmid $vdd] {
            lappend lines "v${bench}_$t ${bench}_$t 0 [expr {$sign * $bias}]"
            lappend lines [instance ${bench}_$t ${bench}_$t gate_$t $type]
            lappend saved i(v${bench}_$t)
        }

        lappend lines "" "* $type gate in strong inversion"
        lappend lines "von_$t on_$t 0 [expr {$sign * $vdd}]"
        lappend lines [instance on_$t 0 on_$t $type]

        lappend lines "" "* $type drain junctions at 0 V and at VDD"
        lappend lines "vjunction_$t junction_$t 0 [expr {$sign * $vdd}]"
        dict for {drain geometry} $drains {
            lappend lines [instance ${drain}zero_$t 0 0 $type geometry $geometry]
            lappend lines [instance ${drain}vdd_$t junction_$t 0 $type geometry $geometry]
        }
    }

    lappend lines "" "* cell devices"
    dict for {device finger} $cells {
        set type [lindex [dict get $cell_devices $device] 1]
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        foreach bench {lin sat} bias [list $vlin $vdd] {
            lappend lines "v${bench}_$device ${bench}_$device 0 [expr {$sign * $bias}]"
            lappend lines [instance ${bench}_$device ${bench}_$device gate_[string index $type 0] $type width $finger]
            lappend saved i(v${bench}_$device)
        }
    }

    # gate and drain ride on the moved source, the bulk stays at 0 V
    dict for {device finger} $cells {
        if {"body" ni [dict get $cell_keys $device]} {
            continue
        }
        set type [lindex [dict get $cell_devices $device] 1]
        set sign [expr {$type eq "nfet" ? 1 : -1}]
        set source source_body_$device
        lappend lines "" "* $device with its source $vsb V from the bulk"
        lappend lines "v$source $source 0 [expr {$sign * $vsb}]"
        lappend lines "egate_body_$device gate_body_$device $source gate 0 $sign"
        lappend lines "vbody_$device body_$device $source [expr {$sign * $vlin}]"
        lappend lines [instance body_$device body_$device gate_body_$device $type width $finger source $source]
        lappend saved i(vbody_$device)
    }

    lappend lines "" ".control" "op"
    foreach type {nfet pfet} {
        set t [string index $type 0]
        lappend lines "let cgg_$t = [probe on_$t $type cgg]"
        lappend lines "let cgdo_$t = [probe on_$t $type cgdo]"
        dict for {drain geometry} $drains {
            foreach bias {zero vdd} {
                lappend lines "let capbd_${drain}${bias}_$t = [probe ${drain}${bias}_$t $type capbd]"
            }
        }
    }
    lappend lines "print [op_names]"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc vgate 0 [expr {$vdd + $step}] $step"
    lappend lines "wrdata $corner.txt $saved"
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

proc hydsa::kit::op_names {} {
    variable drains
    set names {}
    foreach t {n p} {
        lappend names cgg_$t cgdo_$t
        foreach drain [dict keys $drains] {
            lappend names capbd_${drain}zero_$t capbd_${drain}vdd_$t
        }
    }
    return $names
}

# The tt_mm section sets MC_MM_SWITCH, and every instance then draws its own agauss
# when the netlist is expanded. The draws follow .options seed, so one deck holds
# every pair and a rerun draws the same numbers.
proc hydsa::kit::mismatch_deck {library} {
    variable samples
    variable seed
    variable vlin
    variable step
    variable mismatch_sweep
    set lines [list "hydsa kit: threshold pairs with mismatch at tt" ""]
    lappend lines ".options seed=$seed"
    lappend lines ".lib \"$library\" tt_mm" ".temp 27" ""
    lappend lines "vgate gate 0 0"

    set saved {}
    foreach type {nfet pfet} sign {1 -1} {
        set t [string index $type 0]
        lappend lines "" "* $type pairs"
        lappend lines "egate_$t gate_$t 0 gate 0 $sign"
        for {set pair 1} {$pair <= $samples} {incr pair} {
            foreach half {a b} {
                set name $half${pair}_$t
                lappend lines "v$name $name 0 [expr {$sign * $vlin}]"
                lappend lines [instance $name $name gate_$t $type]
                lappend saved i(v$name)
            }
        }
    }

    lassign $mismatch_sweep low high
    lappend lines "" ".control"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc vgate $low $high $step"
    lappend lines "wrdata mismatch.txt $saved"
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# Two ngspice processes at a time, and the next deck starts as soon as either ends.
# ngspice exits 0 after most errors in a control section, so its output is searched as well.
proc hydsa::kit::simulate {folder decks} {
    variable ended
    variable buffer
    dict for {name text} $decks {
        set channel [open [file join $folder $name.sp] w]
        puts -nonewline $channel $text
        close $channel
    }

    set waiting [dict keys $decks]
    set running {}
    set outputs {}
    set here [pwd]
    set threads [array get ::env OMP_NUM_THREADS]
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    try {
        while {[llength $waiting] || [dict size $running]} {
            while {[dict size $running] < 2 && [llength $waiting]} {
                set waiting [lassign $waiting name]
                set channel [open |[list ngspice -b $name.sp 2>@1] r]
                fconfigure $channel -blocking 0
                fileevent $channel readable [list [namespace current]::gather $name $channel]
                dict set running $name $channel
                dict set outputs $name ""
            }

            set ended {}
            vwait [namespace current]::ended
            foreach {name text} $ended {
                dict append outputs $name $text
                set channel [dict get $running $name]
                dict unset running $name
                fconfigure $channel -blocking 1
                try {
                    close $channel
                } on error {} {
                    error "ngspice stopped on the $name deck: [lindex [split [string trim [dict get $outputs $name]] \n] end]"
                }
                set output [dict get $outputs $name]
                if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $output line]} {
                    error "ngspice on the $name deck: [string trim $line]"
                }
            }
        }
    } finally {
        dict for {name channel} $running {
            fconfigure $channel -blocking 1
            catch {close $channel}
        }
        array unset buffer
        cd $here
        unset ::env(OMP_NUM_THREADS)
        array set ::env $threads
    }
    return $outputs
}

proc hydsa::kit::gather {name channel} {
    variable ended
    variable buffer
    append buffer($name) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ended $name $buffer($name)
        unset buffer($name)
    }
}

# results

proc hydsa::kit::values {deck output names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $output -> value] || ![string is double -strict $value]} {
            error "the $deck deck printed no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# wrdata columns by name, the sweep first
proc hydsa::kit::table {deck path} {
    if {![file isfile $path]} {
        error "the $deck deck wrote no [file tail $path]"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lmap name $names {list}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "[file tail $path]: [llength $fields] numbers in a row of [llength $names] columns"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "[file tail $path]: '$field' is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    if {[llength $lines] < 21} {
        error "[file tail $path]: [expr {[llength $lines] - 1}] rows only"
    }
    set table {}
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc hydsa::kit::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name in the sweep"
    }
    dict get $table $name
}

# Threshold by linear extrapolation at the gm peak, Vg - Id/gm - Vds/2, at |Vds| = vlin.
# The intercept does not move to first order near the peak, so the sweep grid needs no
# interpolation.
proc hydsa::kit::threshold {gate current vds} {
    set best 0
    set peak 0.0
    for {set i 1} {$i < [llength $gate] - 1} {incr i} {
        set gm [expr {([lindex $current $i+1] - [lindex $current $i-1])
            / ([lindex $gate $i+1] - [lindex $gate $i-1])}]
        if {$gm > $peak} {
            set peak $gm
            set best $i
        }
    }
    if {$best <= 1 || $best >= [llength $gate] - 2} {
        error "the gm peak lies at the end of the sweep"
    }
    expr {[lindex $gate $best] - [lindex $current $best] / $peak - $vds / 2.0}
}

proc hydsa::kit::at {gate voltage} {
    set index 0
    foreach value $gate {
        if {abs($value - $voltage) < 1e-9} {
            return $index
        }
        incr index
    }
    error "the sweep does not pass $voltage V"
}

# Least squares of ln Id on ln(|Vgs| - vt), in closed form
proc hydsa::kit::alpha_fit {gate current vt ratio} {
    variable overdrive
    variable fit_limit
    set points {}
    foreach vg $gate id $current {
        if {$vg >= $vt + $overdrive - 1e-9} {
            if {!($id > 0)} {
                error "saturated current $id A at $vg V is not positive"
            }
            lappend points [expr {log($vg - $vt)}] [expr {log($id)}]
        }
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 10} {
        error "$count points only above vt + $overdrive V"
    }

    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set alpha [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $alpha * $sx) / $count}]

    set worst 0.0
    foreach {x y} $points {
        set worst [expr {max($worst, abs(exp($offset + $alpha * $x - $y) - 1.0))}]
    }
    if {!($alpha > 0.5 && $alpha < 2.5) || $worst > $fit_limit} {
        error [format "the alpha-power law does not hold, alpha %.3g and a worst error of %.1f %%" $alpha [expr {100 * $worst}]]
    }
    list [expr {exp($offset) / $ratio}] $alpha [expr {100 * $worst}]
}

# nfet currents leave the drain source at its plus end
proc hydsa::kit::current {table bench type} {
    set sign [expr {$type eq "nfet" ? -1 : 1}]
    lmap value [column $table i(v$bench)] {expr {$sign * $value}}
}

# the sweep up to VDD, for the fits
proc hydsa::kit::to_vdd {gate args} {
    variable vdd
    set last [at $gate $vdd]
    lmap list [list $gate {*}$args] {lrange $list 0 $last}
}

# vt, the alpha-power law and klin of one device from its lin and sat benches
proc hydsa::kit::laws {gate lin sat ratio} {
    variable vdd
    variable vlin
    lassign [to_vdd $gate $lin $sat] gate lin sat
    set vt [threshold $gate $lin $vlin]
    lassign [alpha_fit $gate $sat $vt $ratio] k alpha worst

    # klin at full gate drive, where every switch of the slice works
    set top [at $gate $vdd]
    set klin [expr {[lindex $lin $top] / ($ratio * ($vdd - $vt) * $vlin)}]

    dict create vt_v $vt k_ua [expr {1e6 * $k}] alpha $alpha fit_pct $worst klin_ua [expr {1e6 * $klin}]
}

# gm by central difference on the sweep, so the source resistance is inside it
proc hydsa::kit::slope {gate current voltage} {
    variable step
    set index [at $gate $voltage]
    if {$index == 0 || $index == [llength $gate] - 1} {
        error "the sweep ends at $voltage V"
    }
    expr {([lindex $current $index+1] - [lindex $current $index-1]) / (2 * $step)}
}

proc hydsa::kit::device {corner type values table} {
    variable vmid
    variable width
    variable length
    variable drains
    set t [string index $type 0]
    set ratio [expr {$width / $length}]
    set gate [column $table v-sweep]
    foreach bench {lin mid sat} {
        set $bench [current $table ${bench}_$t $type]
    }

    try {
        set result [laws $gate $lin $sat $ratio]
        set gm [slope $gate $mid $vmid]
        set id [lindex $mid [at $gate $vmid]]
    } on error {message} {
        error "$corner $type: $message"
    }
    dict set result gm_us [expr {1e6 * $gm}]
    dict set result id_ua [expr {1e6 * $id}]

    # capacitances: op cgg is the intrinsic gate only, and cgdo holds overlap and fringe
    dict set result cg_ff_um2 [expr {1e15 * [dict get $values cgg_$t] / ($width * $length)}]
    dict set result cov_ff_um [expr {1e15 * [dict get $values cgdo_$t] / $width}]

    # junction: capbd = cj AD + cjsw PD + cjgate W
    lassign [dict get $drains a] area perimeter
    lassign [dict get $drains b] area_b
    lassign [dict get $drains c] - perimeter_c
    foreach bias {zero vdd} suffix {"" _vdd} {
        set a [expr {1e15 * [dict get $values capbd_a${bias}_$t]}]
        set b [expr {1e15 * [dict get $values capbd_b${bias}_$t]}]
        set c [expr {1e15 * [dict get $values capbd_c${bias}_$t]}]
        set cj [expr {($b - $a) / ($area_b - $area)}]
        set cjsw [expr {($c - $a) / ($perimeter_c - $perimeter)}]
        dict set result cj${suffix}_ff_um2 $cj
        dict set result cjsw${suffix}_ff_um $cjsw
        dict set result cjgate${suffix}_ff_um [expr {($a - $cj * $area - $cjsw * $perimeter) / $width}]
    }

    dict for {key value} $result {
        if {$key ne "cjgate_ff_um" && $key ne "cjgate_vdd_ff_um" && !($value > 0)} {
            error "$corner $type: $key came out as $value"
        }
    }
    return $result
}

# Id and gm of the mid bench at every point of the curve grid
proc hydsa::kit::curve {corner type table} {
    variable curve
    set t [string index $type 0]
    set gate [column $table v-sweep]
    set mid [current $table mid_$t $type]
    lassign $curve first last spacing
    set points [expr {round(($last - $first) / $spacing)}]
    set result [dict create vgs_v {} id_ua {} gm_us {}]
    try {
        for {set i 0} {$i <= $points} {incr i} {
            set vg [expr {$first + $i * $spacing}]
            dict lappend result vgs_v $vg
            dict lappend result id_ua [expr {1e6 * [lindex $mid [at $gate $vg]]}]
            dict lappend result gm_us [expr {1e6 * [slope $gate $mid $vg]}]
        }
    } on error {message} {
        error "$corner $type curve: $message"
    }
    foreach key {id_ua gm_us} {
        foreach value [dict get $result $key] vg [dict get $result vgs_v] {
            if {!($value > 0)} {
                error "$corner $type curve: $key came out as $value at $vg V"
            }
        }
    }
    return $result
}

# A cell device at its own width, with the same fits as the 1 um finger. The pass
# gate and the switch also give body, the rise of |vt| per volt of reverse bias
# between source and bulk.
proc hydsa::kit::cell {corner device finger table} {
    variable length
    variable vlin
    variable vsb
    variable cell_devices
    variable cell_keys
    set type [lindex [dict get $cell_devices $device] 1]
    set gate [column $table v-sweep]
    try {
        set result [dict create w $finger]
        set lin [current $table lin_$device $type]
        set sat [current $table sat_$device $type]
        set result [dict merge $result [laws $gate $lin $sat [expr {$finger / $length}]]]
        if {"body" in [dict get $cell_keys $device]} {
            lassign [to_vdd $gate [current $table body_$device $type]] moved body
            set shift [expr {[threshold $moved $body $vlin] - [dict get $result vt_v]}]
            dict set result body [expr {$shift / $vsb}]
        }
    } on error {message} {
        error "$corner $device: $message"
    }
    dict for {key value} $result {
        if {!($value > 0)} {
            error "$corner $device: $key came out as $value"
        }
    }
    return $result
}

# Pelgrom coefficient: sample sigma of vt_a - vt_b times sqrt(W L), in mV um
proc hydsa::kit::mismatch {table} {
    variable samples
    variable seed
    variable vlin
    variable width
    variable length
    set gate [column $table v-sweep]
    set result {}
    foreach type {nfet pfet} sign {-1 1} {
        set t [string index $type 0]
        set differences {}
        for {set pair 1} {$pair <= $samples} {incr pair} {
            set thresholds {}
            foreach half {a b} {
                set current [lmap value [column $table i(v$half${pair}_$t)] {expr {$sign * $value}}]
                try {
                    lappend thresholds [threshold $gate $current $vlin]
                } on error {message} {
                    error "mismatch $type pair $pair: $message"
                }
            }
            lappend differences [expr {[lindex $thresholds 0] - [lindex $thresholds 1]}]
        }
        set mean [expr {[tcl::mathop::+ {*}$differences] / $samples}]
        set sum 0.0
        foreach difference $differences {
            set sum [expr {$sum + ($difference - $mean) ** 2}]
        }
        set sigma [expr {sqrt($sum / ($samples - 1))}]
        if {!($sigma > 0)} {
            error "mismatch $type: the pairs do not differ, so mismatch is off"
        }
        dict set result ${type}_mv_um [expr {1e3 * $sigma * sqrt($width * $length)}]
    }
    dict set result samples $samples
    dict set result seed $seed
    return $result
}

# kit file

proc hydsa::kit::number {value} {
    if {[string is integer -strict $value]} {
        return $value
    }
    format %.5g $value
}

proc hydsa::kit::text {pdk corners mismatch} {
    variable library
    variable vdd
    variable width
    variable length
    variable diffusion
    variable vlin
    variable vmid
    variable samples
    variable seed
    variable vsb
    variable curve
    lassign $curve first last

    set lines [list \
        "# Generated by hydsa kit -pdk $pdk, rerun that command instead of editing." \
        "# Models: \$PDK_ROOT/$library" \
        "#" \
        "# Every device is one finger of W = $width um, L = $length um with $diffusion um diffusions, and those" \
        "# of cell are one finger of their own width w. The laws hold for fingers of the width they were" \
        "# measured at, because the narrow-width effect gives a 2 um nfet finger about 11 % more" \
        "# saturated current per um." \
        "# Voltages and currents of the pfet are magnitudes." \
        "#" \
        "# vt_v              peak-gm linear extrapolation at |Vds| = $vlin V" \
        "# k_ua, alpha       Id = k (W/L) (|Vgs| - vt)^alpha at |Vds| = VDD, fitted from vt + 0.2 V to VDD" \
        "# fit_pct           largest error of that law over its range, in percent" \
        "# klin_ua           Id = klin (W/L) (|Vgs| - vt) |Vds| at |Vgs| = VDD, |Vds| = $vlin V" \
        "# gm_us, id_ua      |Vgs| = |Vds| = $vmid V, gm at the terminals" \
        "# cg_ff_um2         intrinsic gate capacitance per drawn area at |Vgs| = VDD, Vds = 0 (op cgg)" \
        "# cov_ff_um         overlap and fringe, per side and per width (op cgdo)" \
        "# cj, cjsw, cjgate  drain junction C = cj AD + cjsw PD + cjgate W at 0 V, and *_vdd_* at VDD reverse bias," \
        "#                   fitted from op capbd of three drains" \
        "# cell              the laws above for the bitcell's nfet pass gate and pull-down at width w, and" \
        "#                   body = (vt at Vsb = $vsb V - vt) / $vsb V of the pass gate" \
        "# cell switch       the same for the slice's pfet at the precharge width, body with its source $vsb V below the bulk" \
        "# curves            id_ua and gm_us against vgs_v from $first to $last V at |Vds| = $vmid V, gm at the terminals" \
        "# mismatch          sigma of the pair difference of vt times sqrt(W L), $samples pairs of section tt_mm, seed $seed" \
        "" \
        "set kit \{" \
        "    pdk $pdk" \
        "    vdd $vdd" \
        "    geometry {w $width l $length diffusion $diffusion}" \
        "    corners \{"]
    dict for {corner setting} $corners {
        lappend lines "        $corner \{"
        lappend lines "            process [dict get $setting process] temp [dict get $setting temp]"
        foreach type {nfet pfet} {
            set pairs {}
            dict for {key value} [dict get $setting $type] {
                lappend pairs "$key [number $value]"
            }
            lappend lines "            $type {[join $pairs { }]}"
        }
        lappend lines "            cell \{"
        dict for {device figures} [dict get $setting cell] {
            set pairs {}
            dict for {key value} $figures {
                lappend pairs "$key [number $value]"
            }
            lappend lines "                $device {[join $pairs { }]}"
        }
        lappend lines "            \}" "            curves \{"
        dict for {type lists} [dict get $setting curves] {
            lappend lines "                $type \{"
            dict for {key values} $lists {
                lappend lines "                    $key {[join [lmap value $values {number $value}] { }]}"
            }
            lappend lines "                \}"
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}"
    set pairs {}
    dict for {key value} $mismatch {
        lappend pairs "$key [number $value]"
    }
    lappend lines "    mismatch {[join $pairs { }]}" "\}"
    return [join $lines \n]\n
}

# The kit file runs in a safe interpreter with a command budget, like a size file.
# Only comments and one braced set kit may stand in it, because a loop without a
# command in its body would never use up the budget.
proc hydsa::kit::load {pdk {folder ""}} {
    variable corners
    variable keys
    variable cell_keys
    variable curve_keys
    if {$folder eq ""} {
        set folder [folder]
    }
    set path [file join $folder $pdk.tcl]
    set name [file tail $path]
    if {![file isfile $path]} {
        fail "" "no $name, run hydsa kit -pdk $pdk first"
    }

    set channel [open $path r]
    set text [read $channel]
    close $channel
    set commands {}
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {[info complete $command]} {
            set command [string trim $command]
            if {$command ne "" && [string index $command 0] ne "#"} {
                lappend commands $command
            }
            set command ""
        }
    }
    if {[string trim $command] ne ""} {
        fail "" "$name: the file ends inside a command"
    }
    if {[llength $commands] != 1 || ![regexp {^set\s+kit\s+\{} [lindex $commands 0]]
            || [llength [lindex $commands 0]] != 3} {
        fail "" "$name: a kit file holds comments and one set kit {...} only"
    }

    set interp [interp create -safe]
    interp limit $interp command -value 100000
    try {
        interp invokehidden $interp source $path
        set kit [$interp eval {set kit}]
    } on error {message} {
        fail "" "$name: [lindex [split $message \n] 0]"
    } finally {
        interp delete $interp
    }

    # each place with its keys and those of them that hold a number
    set mismatch_keys {nfet_mv_um pfet_mv_um samples seed}
    set needed [list {} {pdk vdd corners mismatch} vdd mismatch $mismatch_keys $mismatch_keys]
    foreach corner [dict keys $corners] {
        set place [list corners $corner]
        lappend needed $place {process temp nfet pfet cell curves} temp
        foreach type {nfet pfet} {
            lappend needed [list {*}$place $type] $keys $keys
        }
        lappend needed [list {*}$place cell] [dict keys $cell_keys] {}
        dict for {device names} $cell_keys {
            lappend needed [list {*}$place cell $device] $names $names
        }
        lappend needed [list {*}$place curves] {nfet pfet} {}
        foreach type {nfet pfet} {
            lappend needed [list {*}$place curves $type] $curve_keys {}
        }
    }
    foreach {place names numbers} $needed {
        if {[catch {dict get $kit {*}$place} part] || [catch {dict size $part}]} {
            fail "" "$name: [expr {$place eq "" ? "the kit" : [join $place]}] is not a dict"
        }
        foreach key $names {
            if {![dict exists $part $key]} {
                fail "" "$name: [join [list {*}$place $key]] is missing"
            }
            if {$key in $numbers && ![string is double -strict [dict get $part $key]]} {
                fail "" "$name: [join [list {*}$place $key]] is not a number"
            }
        }
    }
    foreach corner [dict keys $corners] {
        foreach type {nfet pfet} {
            set place [list corners $corner curves $type]
            set problem [curve_problem $place [dict get $kit {*}$place]]
            if {$problem ne ""} {
                fail "" "$name: $problem"
            }
        }
    }
    if {[dict get $kit pdk] ne $pdk} {
        fail "" "$name: the kit is [dict get $kit pdk], not $pdk"
    }
    set problem [out_of_range $kit]
    if {$problem ne ""} {
        fail "" "$name: $problem"
    }
    return $kit
}

# Every list of a curve holds numbers, as many as vgs_v, which must rise
proc hydsa::kit::curve_problem {place curve} {
    variable curve_keys
    foreach key $curve_keys {
        set values [dict get $curve $key]
        if {[catch {llength $values} count]} {
            return "[join $place] $key is not a list"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                return "[join $place] $key holds '$value', not a number"
            }
        }
        if {$key eq "vgs_v"} {
            set points $count
            if {$points < 2} {
                return "[join $place] vgs_v holds $points points, not two or more"
            }
        } elseif {$count != $points} {
            return "[join $place] $key holds $count points, not the $points of vgs_v"
        }
    }
    set previous ""
    foreach value [dict get $curve vgs_v] {
        if {$previous ne "" && !($value > $previous)} {
            return "[join $place] vgs_v does not rise after $previous"
        }
        set previous $value
    }
    return ""
}

# The first constant outside its range, or "". Only the keys present are held,
# so a kit with fewer keys (tests/cases/kit_provisional.tcl) passes the same
# check. The samples and seed of the mismatch run are settings, not constants
# of the devices, so they are held to whole numbers only.
proc hydsa::kit::out_of_range {kit} {
    variable ranges
    variable curve_ranges
    variable cell_devices
    set places {}
    set curves {}
    if {[dict exists $kit corners] && ![catch {dict keys [dict get $kit corners]} corners]} {
        foreach corner $corners {
            dict for {type table} $curve_ranges {
                lappend curves [list corners $corner curves $type] $table
            }
            foreach type {nfet pfet} {
                lappend places [list corners $corner $type] [dict get $ranges $type]
            }
            dict for {device setting} $cell_devices {
                lappend places [list corners $corner cell $device] [dict get $ranges cell [lindex $setting 1]]
            }
        }
    }
    lappend places mismatch [dict get $ranges mismatch]
    foreach {place table} $places {
        if {![dict exists $kit {*}$place] || [catch {dict size [dict get $kit {*}$place]}]} {
            continue
        }
        set part [dict get $kit {*}$place]
        dict for {key range} $table {
            if {![dict exists $part $key]} {
                continue
            }
            lassign $range least most
            set value [dict get $part $key]
            if {![string is double -strict $value] || $value < $least || $value > $most} {
                return "[join $place] $key is $value, outside its range of $least to $most"
            }
        }
    }
    foreach {place table} $curves {
        if {![dict exists $kit {*}$place] || [catch {dict size [dict get $kit {*}$place]}]} {
            continue
        }
        set part [dict get $kit {*}$place]
        dict for {key range} $table {
            if {![dict exists $part $key] || [catch {llength [dict get $part $key]}]} {
                continue
            }
            lassign $range least most
            foreach value [dict get $part $key] {
                if {![string is double -strict $value] || $value < $least || $value > $most} {
                    return "[join $place] $key holds $value, outside its range of $least to $most"
                }
            }
        }
    }
    foreach {key least} {samples 30 seed 0} {
        if {[dict exists $kit mismatch $key]} {
            set value [dict get $kit mismatch $key]
            if {![string is entier -strict $value] || $value < $least} {
                return "mismatch $key is $value, not a whole number of $least or more"
            }
        }
    }
    return ""
}
