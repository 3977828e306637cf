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
        mismatch {nfet_mv_um {3 40} pfet_mv_um {3 40}}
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

        set scratch [kit::scratch]
        # the longest deck first, so the corners run beside it
        set decks [dict create mismatch [kit::mismatch_deck $library]]
        dict for {corner setting} $kit::corners {
            dict set decks $corner [kit::corner_deck $library $corner [dict get $setting process] [dict get $setting temp]]
        }
        set outputs [kit::simulate $scratch $decks]

        set corners {}
        dict for {corner setting} $kit::corners {
            set values [kit::values $corner [dict get $outputs $corner] [kit::op_names]]
            set table [kit::table $corner [file join $scratch $corner.txt]]
            dict set setting nfet [kit::device $corner nfet $values $table]
            dict set setting pfet [kit::device $corner pfet $values $table]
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

proc hydsa::kit::instance {name drain gate type {drain_geometry ""}} {
    variable models
    variable width
    variable length
    variable diffusion
    set area [expr {$width * $diffusion}]
    set perimeter [expr {2 * ($width + $diffusion)}]
    if {$drain_geometry eq ""} {
        set drain_geometry [list $area $perimeter]
    }
    lassign $drain_geometry drain_area drain_perimeter
    set squares [expr {$diffusion / $width}]
    return "x$name $drain $gate 0 0 [dict get $models $type] W=$width L=$length\
        AD=$drain_area PD=$drain_perimeter AS=$area PS=$perimeter NRD=$squares NRS=$squares"
}

proc hydsa::kit::probe {name type parameter} {
    variable models
    set model [dict get $models $type]
    return "@m.x$name.m$model\[$parameter\]"
}

# The pfet sits with source and bulk at 0 V and every other node below it, so both
# devices share the sweep of vgate and every current keeps the sign of an nfet's.
proc hydsa::kit::corner_deck {library corner process temp} {
    variable vdd
    variable vlin
    variable vmid
    variable step
    variable drains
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
            lappend lines [instance ${drain}zero_$t 0 0 $type $geometry]
            lappend lines [instance ${drain}vdd_$t junction_$t 0 $type $geometry]
        }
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
    lappend lines "dc vgate 0 $vdd $step"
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

proc hydsa::kit::device {corner type values table} {
    variable vdd
    variable vlin
    variable vmid
    variable step
    variable width
    variable length
    variable drains
    set t [string index $type 0]
    set ratio [expr {$width / $length}]
    set gate [column $table v-sweep]

    # nfet currents leave the drain source at its plus end
    set sign [expr {$type eq "nfet" ? -1 : 1}]
    foreach bench {lin mid sat} {
        set $bench [lmap value [column $table i(v${bench}_$t)] {expr {$sign * $value}}]
    }

    try {
        set vt [threshold $gate $lin $vlin]
        lassign [alpha_fit $gate $sat $vt $ratio] k alpha worst

        # klin at full gate drive, where every switch of the slice works
        set top [at $gate $vdd]
        set klin [expr {[lindex $lin $top] / ($ratio * ($vdd - $vt) * $vlin)}]

        # gm by central difference on the sweep, so the source resistance is inside it
        set middle [at $gate $vmid]
        set gm [expr {([lindex $mid $middle+1] - [lindex $mid $middle-1]) / (2 * $step)}]
        set id [lindex $mid $middle]
    } on error {message} {
        error "$corner $type: $message"
    }

    set result [dict create vt_v $vt k_ua [expr {1e6 * $k}] alpha $alpha fit_pct $worst \
        klin_ua [expr {1e6 * $klin}] gm_us [expr {1e6 * $gm}] id_ua [expr {1e6 * $id}]]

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

    set lines [list \
        "# Generated by hydsa kit -pdk $pdk, rerun that command instead of editing." \
        "# Models: \$PDK_ROOT/$library" \
        "#" \
        "# Every device is one finger of W = $width um, L = $length um with $diffusion um diffusions." \
        "# The laws hold for fingers of this width, because the narrow-width effect gives" \
        "# a 2 um nfet finger about 11 % more saturated current per um." \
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
        lappend lines "        \}"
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

    set needed [list {} {pdk vdd corners mismatch} mismatch {nfet_mv_um pfet_mv_um samples seed}]
    foreach corner [dict keys $corners] {
        lappend needed "corners $corner" {process temp nfet pfet}
        lappend needed "corners $corner nfet" $keys "corners $corner pfet" $keys
    }
    foreach {place names} $needed {
        if {[catch {dict get $kit {*}$place} part] || [catch {dict size $part}]} {
            fail "" "$name: [expr {$place eq "" ? "the kit" : $place}] is not a dict"
        }
        foreach key $names {
            if {![dict exists $part $key]} {
                fail "" "$name: [string trim "$place $key"] is missing"
            }
            if {$key ni {pdk corners mismatch process nfet pfet} && ![string is double -strict [dict get $part $key]]} {
                fail "" "$name: [join [list {*}$place $key]] is not a number"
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

# The first constant outside its range, or "". Only the keys present are held,
# so a kit with fewer keys (tests/cases/kit_provisional.tcl) passes the same
# check. The samples and seed of the mismatch run are settings, not constants
# of the devices, so they are held to whole numbers only.
proc hydsa::kit::out_of_range {kit} {
    variable ranges
    set places {}
    if {[dict exists $kit corners] && ![catch {dict keys [dict get $kit corners]} corners]} {
        foreach corner $corners {
            foreach type {nfet pfet} {
                lappend places [list corners $corner $type] [dict get $ranges $type]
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
