# Magic layout of the latch core. Rows of vertical-gate fingers share
# diffusion, with nmos at the bottom, pmos above, the gate contacts of both
# facing into the band between them, and metal1 tracks over the rows. The
# latch pairs run A B B A B A A B, a common centroid that reflection about the
# centre turns into its own mirror with A and B swapped, and the sa and sab
# wiring is drawn to match. The restore pfets and the sae buffer sit on the
# mirror axis above.

namespace eval hydsa::layout {
    variable shapes {}
    variable labels {}
    variable drawn {}

    # finger geometry on the SKY130 logic rules, in um
    variable end_region 0.265
    variable pitch 0.43
}

proc hydsa::layout {options} {
    set dir [dict get $options -magic]
    set folder [file join $dir sky130A]
    set size_file [file join $folder size.tcl]
    if {[file exists $folder] && ![file isdirectory $folder]} {
        fail layout "$folder is not a folder"
    }

    # A refusal removes the cell of an earlier run too, so no later step takes it for fresh.
    try {
        if {![file isfile $size_file]} {
            fail layout "no $size_file, size the latch with hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1,\
                which writes build/sa_col4/sky130A/size.tcl"
        }
        try {
            set sizes [latch::sizes $size_file]
            set script [layout::sa_latch $sizes]
        } on error message {
            fail layout "$size_file: [lindex [split $message \n] 0]"
        }
        puts "hydsa layout: sizes from $size_file"
        layout::run_magic $folder $script sa_latch
    } on error {message options} {
        layout::clear $folder sa_latch
        return -options $options $message
    }
}

proc hydsa::layout::clear {folder cell} {
    foreach suffix {mag gds lef} {
        catch {file delete [file join $folder $cell.$suffix]}
    }
}

# Magic runs the script in a scratch folder of its own, so it draws the cell
# from nothing and never loads a .mag of an earlier run. The .mag, GDS and LEF
# move into the folder only when Magic loaded sky130A, DRC is clean and all
# three are there. The script and Magic's log move there in any case.
proc hydsa::layout::run_magic {folder script cell} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        hydsa::fail layout "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        hydsa::fail layout "no Magic setup for sky130A at $rc"
    }
    if {[auto_execok magic] eq ""} {
        hydsa::fail layout "magic is not on PATH"
    }

    set scratch [file join $folder $cell.scratch]
    set log [file join $folder $cell.magic.log]
    try {
        hydsa::guard layout {
            file delete -force $scratch $log
            file mkdir $scratch
            set channel [open [file join $scratch ${cell}_layout.tcl] w]
            puts $channel $script
            close $channel
        }

        set here [pwd]
        cd $scratch
        try {
            catch {exec magic -dnull -noconsole -rcfile $rc ${cell}_layout.tcl < /dev/null > $cell.magic.log 2>@1}
        } finally {
            cd $here
        }

        set text ""
        hydsa::guard layout {
            foreach name [list ${cell}_layout.tcl $cell.magic.log] {
                if {[file isfile [file join $scratch $name]]} {
                    file rename -force [file join $scratch $name] [file join $folder $name]
                }
            }
            if {[file isfile $log]} {
                set channel [open $log]
                set text [read $channel]
                close $channel
            }
        }

        if {![regexp -line {^tech: (.*)$} $text -> tech]} {
            hydsa::fail layout "Magic did not say which technology it loaded, see $log"
        }
        if {$tech ne "sky130A"} {
            hydsa::fail layout "Magic loaded the technology $tech, not sky130A, see $log"
        }
        foreach suffix {mag gds lef} {
            set path [file join $scratch $cell.$suffix]
            if {![file isfile $path] || [file size $path] == 0} {
                hydsa::fail layout "Magic left $cell.$suffix missing or empty, see $log"
            }
        }
        if {![regexp -line {^drc: 0 kinds$} $text]} {
            hydsa::fail layout "Magic's DRC of $cell is not clean, see $log"
        }

        # the .mag last, as make takes it for the whole cell
        hydsa::guard layout {
            foreach suffix {gds lef mag} {
                file rename -force [file join $scratch $cell.$suffix] [file join $folder $cell.$suffix]
            }
        }
    } on error {message options} {
        clear $folder $cell
        return -options $options $message
    } finally {
        catch {file delete -force $scratch}
    }
    puts "hydsa layout: $cell.mag, $cell.gds and $cell.lef in $folder"
}

# shapes
proc hydsa::layout::rect {layer x1 y1 x2 y2} {
    variable shapes
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    lappend shapes [list $layer [round $x1] [round $y1] [round $x2] [round $y2]]
}

proc hydsa::layout::round {value} {
    # 5 nm grid
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc hydsa::layout::tag {name layer x1 y1 x2 y2} {
    variable labels
    lappend labels [list $name $layer [round $x1] [round $y1] [round $x2] [round $y2]]
}

# Contacts of one column in a diffusion of height w from y0: count, first y
proc hydsa::layout::contacts {y0 w} {
    set count [expr {int(floor(($w - 0.12 + 0.17) / 0.34 + 1e-9))}]
    if {$count < 1} {
        error "a diffusion of $w um holds no contact"
    }
    set span [expr {0.34 * $count - 0.17}]
    return [list $count [expr {$y0 + ($w - $span) / 2.0}] $span]
}

# One island of fingers sharing diffusion.
#   side:    n (gates contacted above) or p (gates contacted below)
#   x0:      left edge of the diffusion
#   base:    bottom (n) or top (p) of the diffusion
#   nets:    one net for each column, count = fingers + 1
#   fingers: one {w kind} for each finger, kind single, pair (with the next
#            finger, contacted over the column between them), or dummy
#   returns a dict: columns (x of each column), gates (x of each gate),
#   contacts {column {y1 y2}}, pcs (list of {x net y1 y2 kind})
# width of the diffusion of an island of count fingers
proc hydsa::layout::island_width {count} {
    variable end_region
    variable pitch
    expr {2 * $end_region + 0.15 + $pitch * ($count - 1)}
}

# pc_floor keeps the gate contacts of an n island at or above it, and those
# of a p island at or below it.
proc hydsa::layout::island {side x0 base nets fingers gate_nets {pc_floor ""} {type ""}} {
    variable end_region
    variable pitch
    set count [llength $fingers]
    if {[llength $nets] != $count + 1 || [llength $gate_nets] != $count} {
        error "island at $x0: [llength $nets] nets and [llength $gate_nets] gates for $count fingers"
    }
    set widths [lsort -unique -real [lmap finger $fingers {lindex $finger 0}]]
    if {[llength $widths] != 1} {
        error "island at $x0 mixes finger widths $widths"
    }
    set w [lindex $widths 0]
    set x1 [expr {$x0 + [island_width $count]}]
    # side sets the geometry, type the device; by default n rows are nmos
    if {$type eq ""} {
        set type [expr {$side eq "n" ? "nmos" : "pmos"}]
    }
    if {$side eq "n"} {
        set y0 $base
        set y1 [expr {$base + $w}]
    } else {
        set y0 [expr {$base - $w}]
        set y1 $base
    }
    if {$type eq "nmos"} {
        set diffusion ndiff
        set contact ndc
        set pc_gap 0.19
    } else {
        set diffusion pdiff
        set contact pdc
        set pc_gap 0.235
    }
    rect $diffusion $x0 $y0 $x1 $y1

    # contact columns
    lassign [contacts $y0 $w] contact_count first span
    set columns {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + 0.125 + $pitch * $k}]
        lappend columns $x
        for {set j 0} {$j < $contact_count} {incr j} {
            set y [expr {$first + 0.34 * $j}]
            rect $contact [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        }
    }
    set li_low [expr {$first - 0.08}]
    set li_high [expr {$first + $span + 0.08}]

    # gates and their contacts
    if {$side eq "n"} {
        set cut_low [expr {$y1 + $pc_gap}]
        if {$pc_floor ne ""} {
            set cut_low [expr {max($cut_low, $pc_floor)}]
        }
        set endcap [expr {$y0 - 0.13}]
    } else {
        set cut_low [expr {$y0 - $pc_gap - 0.17}]
        if {$pc_floor ne ""} {
            set cut_low [expr {min($cut_low, $pc_floor - 0.17)}]
        }
        set endcap [expr {$y1 + 0.13}]
    }
    set cut_high [expr {$cut_low + 0.17}]
    set pad_low [expr {$cut_low - 0.05}]
    set pad_high [expr {$cut_high + 0.05}]
    set gates {}
    set pcs {}
    for {set k 0} {$k < $count} {incr k} {
        set g [expr {$x0 + $end_region + 0.075 + $pitch * $k}]
        lappend gates $g
        set kind [lindex $fingers $k 1]
        set net [lindex $gate_nets $k]
        record $type $g $net [lindex $nets $k] [lindex $nets $k+1] $w \
            [expr {$k == 0 ? "end" : "shared"}] [expr {$k == $count - 1 ? "end" : "shared"}]
        switch -- $kind {
            single {
                rect poly [expr {$g - 0.075}] $endcap [expr {$g + 0.075}] [expr {$side eq "n" ? $pad_high : $pad_low}]
                rect poly [expr {$g - 0.135}] [expr {$cut_low - 0.08}] [expr {$g + 0.135}] [expr {$cut_high + 0.08}]
                rect pc [expr {$g - 0.085}] $cut_low [expr {$g + 0.085}] $cut_high
                lappend pcs [list $g $net $cut_low $cut_high single]
            }
            pair {
                if {$k + 1 >= $count || [lindex $fingers $k+1 1] ne "pair_end"} {
                    error "island at $x0: finger $k opens a pair that does not close"
                }
                if {[lindex $gate_nets $k+1] ne $net} {
                    error "island at $x0: the fingers of a pair have gates on $net and [lindex $gate_nets $k+1]"
                }
                set c [lindex $columns $k+1]
                foreach gx [list $g [expr {$g + $pitch}]] {
                    rect poly [expr {$gx - 0.075}] $endcap [expr {$gx + 0.075}] [expr {$side eq "n" ? $pad_high : $pad_low}]
                }
                rect poly [expr {$c - 0.165}] $pad_low [expr {$c + 0.165}] $pad_high
                rect pc [expr {$c - 0.085}] $cut_low [expr {$c + 0.085}] $cut_high
                lappend pcs [list $c $net $cut_low $cut_high pair]
            }
            pair_end {}
            joined {
                # gate contacts drawn by the caller, on a bar across the fingers
                rect poly [expr {$g - 0.075}] $endcap [expr {$g + 0.075}] [expr {$side eq "n" ? $pad_high : $pad_low}]
            }
            dummy {
                # contact outside the island end, on the side away from the row
                if {$k == 0} {
                    set cx [expr {$x0 - $pc_gap - 0.085}]
                    set bar_from [expr {$cx}]
                } elseif {$k == $count - 1} {
                    set cx [expr {$x1 + $pc_gap + 0.085}]
                    set bar_from [expr {$cx}]
                } else {
                    error "island at $x0: a dummy must be an end finger"
                }
                set bar_low [expr {$side eq "n" ? $cut_low - 0.05 : $cut_high - 0.055}]
                set bar_high [expr {$bar_low + 0.15}]
                rect poly [expr {$g - 0.075}] $endcap [expr {$g + 0.075}] [expr {$side eq "n" ? $bar_high : $bar_low}]
                rect poly $bar_from $bar_low [expr {$g + ($k == 0 ? 0.075 : -0.075)}] $bar_high
                rect poly [expr {$cx - 0.165}] $pad_low [expr {$cx + 0.165}] $pad_high
                rect pc [expr {$cx - 0.085}] $cut_low [expr {$cx + 0.085}] $cut_high
                lappend pcs [list $cx $net $cut_low $cut_high dummy]
            }
            default {
                error "island at $x0: unknown finger kind $kind"
            }
        }
    }
    return [dict create columns $columns nets $nets gates $gates pcs $pcs \
        li [list $li_low $li_high] box [list $x0 $y0 $x1 $y1] side $side \
        cut [list $cut_low $cut_high] pad [list $pad_low $pad_high]]
}

# one drawn finger: type, gate x, gate net, left and right nets, width, and
# whether each side is an island end or a column shared with the next finger
proc hydsa::layout::record {type x gate left right w left_side right_side} {
    variable drawn
    lappend drawn [list $type $x $gate $left $right $w $left_side $right_side]
}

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

# metal1 level: segment of a net between x1 and x2 at centre y
proc hydsa::layout::segment {net y x1 x2 {margin 0.16}} {
    variable segments
    lappend segments [list $net [round $y] [expr {min($x1, $x2) - $margin}] [expr {max($x1, $x2) + $margin}]]
}

# li column of an island joined to a metal1 level through one mcon
proc hydsa::layout::tap_column {x low high y} {
    set low [expr {min($low, $y - 0.085)}]
    set high [expr {max($high, $y + 0.085)}]
    rect li [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Columns of an island: each net goes to its level (a y), or to a rail y
# through li alone when the net is in rails.
proc hydsa::layout::route_columns {island levels rails} {
    lassign [dict get $island li] low high
    foreach x [dict get $island columns] net [dict get $island nets] {
        if {[dict exists $rails $net]} {
            set y [dict get $rails $net]
            rect li [expr {$x - 0.085}] [expr {min($low, $y)}] [expr {$x + 0.085}] [expr {max($high, $y)}]
            continue
        }
        set y [level_of $levels $net $x]
        tap_column $x $low $high $y
        if {[dict exists $island piece]} {
            segment $net#[dict get $island piece] $y $x $x 0.145
        } else {
            segment $net $y $x $x 0.145
        }
    }
}

# Gate contacts of an island to their levels; dummies join the outer column
proc hydsa::layout::route_gates {island levels rails} {
    foreach pc [dict get $island pcs] {
        lassign $pc x net low high kind
        rect li [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
        if {$kind eq "dummy"} {
            set columns [dict get $island columns]
            set outer [expr {$x < [lindex $columns 0] ? [lindex $columns 0] : [lindex $columns end]}]
            rect li $x $low $outer $high
            lassign [dict get $island li] li_low li_high
            set rail [dict get $rails $net]
            rect li [expr {$outer - 0.085}] [expr {min($low, $li_low, $rail)}] \
                [expr {$outer + 0.085}] [expr {max($high, $li_high, $rail)}]
            continue
        }
        set shift [expr {[dict exists $island shift] ? [dict get $island shift] : 0.0}]
        set stub [expr {$x + $shift}]
        if {$shift != 0.0} {
            rect li [expr {min($x - 0.165, $stub - 0.085)}] $low [expr {max($x + 0.165, $stub + 0.085)}] $high
        }
        set y [level_of $levels $net $stub]
        tap_column $stub $low $high $y
        segment $net $y $stub $stub 0.145
    }
}

# levels: list of {net y x1 x2}; the one for net that covers x
proc hydsa::layout::level_of {levels net x} {
    foreach level $levels {
        lassign $level name y x1 x2
        if {$name eq $net && $x >= $x1 && $x <= $x2} {
            return $y
        }
    }
    error "no metal1 level for $net at x = $x"
}

# Merge the segments of each net on each level and draw them. A name such as
# vss#left keeps a piece of a net apart from the rest of its level.
proc hydsa::layout::draw_segments {} {
    variable segments
    set groups [dict create]
    foreach s $segments {
        lassign $s net y x1 x2
        dict lappend groups [list $net $y] [list $x1 $x2]
    }
    # every net runs as one track on each of its levels
    set drawn {}
    dict for {key spans} $groups {
        lassign $key net y
        set from [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 0}]]
        set to [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 1}]]
        lappend drawn [list $net $y $from $to]
    }
    # A segment below the metal1 area grows to the side that stays clear.
    set grown {}
    foreach d $drawn {
        lassign $d net y x1 x2
        # 0.37 um of a 0.23 um track clears the 0.083 um2 after rounding to the grid
        if {$x2 - $x1 < 0.37} {
            set need [expr {0.37 - ($x2 - $x1)}]
            set done 0
            set half [expr {$need / 2.0}]
            foreach candidate [list [list [expr {$x1 - $half}] [expr {$x2 + $half}]] \
                [list [expr {$x1 - $need}] $x2] [list $x1 [expr {$x2 + $need}]]] {
                lassign $candidate c1 c2
                set clear 1
                foreach other $drawn {
                    lassign $other net_o y_o o1 o2
                    if {$net_o ne $net && abs($y_o - $y) < 0.3 && $c1 < $o2 + 0.1399 && $o1 < $c2 + 0.1399} {
                        set clear 0
                    }
                }
                if {$clear} {
                    lassign $candidate x1 x2
                    set done 1
                    break
                }
            }
            if {!$done} {
                error "metal1 of $net at y = $y is too small and has no room to grow"
            }
        }
        lappend grown [list $net $y $x1 $x2]
    }
    set drawn $grown
    foreach d $drawn {
        lassign $d net y x1 x2
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
    # different nets on one level must keep metal1 spacing
    foreach a $drawn {
        foreach b $drawn {
            lassign $a net_a y_a a1 a2
            lassign $b net_b y_b b1 b2
            if {[lindex [split $net_a #] 0] ne [lindex [split $net_b #] 0] && abs($y_a - $y_b) < 0.3
                && $a1 < $b2 + 0.1399 && $b1 < $a2 + 0.1399} {
                error "metal1 of $net_a and $net_b meet near y = $y_a"
            }
        }
    }
    return $drawn
}

# vertical metal2 strap at x from y1 to y2 with via1 on the given levels
proc hydsa::layout::strap {x y1 y2 vias} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.16}]
    foreach y $vias {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# metal3 bridge between two straps at height y
proc hydsa::layout::bridge {x1 x2 y} {
    foreach x [list $x1 $x2] {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}]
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
    foreach {name count} {MNL 8 MNR 8 MPL 4 MPR 4 MFOOT 2 MOUTLP 2 MOUTRP 2 MBUF1P 2 MBUF2P 2 MBUF2N 2} {
        if {[set n_$name] != $count} {
            error "$name: the layout draws $count fingers, not [set n_$name]"
        }
    }
    foreach name {MISOL MISOR MBUF1N MOUTLN MOUTRN MRSTL MRSTR MRSTEQ} {
        if {[set n_$name] != 1} {
            error "$name: the layout draws one finger, not [set n_$name]"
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
    lassign [dict get $band pad] pad_low pad_high
    lassign [dict get $band cut] cut_low cut_high
    set band_gates [dict get $band gates]
    rect poly [expr {[lindex $band_gates 0] - 0.075}] $pad_low [expr {[lindex $band_gates end] + 0.075}] $pad_high
    rect pc [expr {$centre - 0.085}] $cut_low [expr {$centre + 0.085}] $cut_high
    rect li [expr {$centre - 0.165}] $cut_low [expr {$centre + 0.165}] $cut_high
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
    foreach {name x y} [list sa [expr {$centre - 2.59}] $pl2 sab [expr {$centre + 2.59}] $pl2] {
        tag $name metal1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    return [script sa_latch]
}

# A row of fingers becomes one island while the width stays the same, and a
# new island starts 0.27 um on where it changes (a narrowed device).
proc hydsa::layout::split_island {side x0 base nets fingers gates {pc_floor ""}} {
    set result {}
    set start 0
    set count [llength $fingers]
    while {$start < $count} {
        set w [lindex $fingers $start 0]
        set stop $start
        while {$stop + 1 < $count && [lindex $fingers $stop+1 0] == $w} {
            incr stop
        }
        # a pair must not be cut
        if {[lindex $fingers $stop 1] eq "pair"} {
            error "a pair mixes widths at finger $stop"
        }
        set part [lrange $fingers $start $stop]
        lappend result [island $side $x0 $base [lrange $nets $start $stop+1] $part [lrange $gates $start $stop] $pc_floor]
        set x0 [expr {$x0 + [island_width [llength $part]] + 0.27}]
        set start [expr {$stop + 1}]
    }
    return $result
}

# Magic script for the collected shapes
proc hydsa::layout::script {cell} {
    variable shapes
    variable labels
    set lines [list \
        "# $cell, generated by hydsa layout -magic; edit lib/layout.tcl instead" \
        {puts "tech: [tech name]"} \
        "drc off" "snap internal" "load $cell -silent" "select top cell" "erase *"]
    foreach layer {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc li mcon m1 via1 m2 via2 m3} {
        foreach s $shapes {
            lassign $s name x1 y1 x2 y2
            if {$name eq $layer} {
                lappend lines "box ${x1}um ${y1}um ${x2}um ${y2}um" "paint $layer"
            }
        }
    }
    set index 0
    foreach label $labels {
        lassign $label name layer x1 y1 x2 y2
        lappend lines "box ${x1}um ${y1}um ${x2}um ${y2}um" "label $name c $layer"
        if {$name ni {sa sab}} {
            lappend lines "select clear" "findlabel $name" "port make [incr index]"
        }
    }
    # DRC lists only the errors under the box, and an error region of an edge
    # shape can lie outside the cell, so the box is grown past it.
    lappend lines \
        "drc style drc(full)" "drc on" "select top cell" "box grow c 1um" "drc check" "drc catchup" \
        {set errors [drc listall why]} \
        {puts "drc: [expr {[llength $errors] / 2}] kinds"} \
        {foreach {why boxes} $errors { puts "drc error: $why"; foreach b [lrange $boxes 0 5] { puts "    at $b" } }} \
        "save $cell" "gds write $cell.gds" "lef write $cell.lef" "quit -noprompt"
    return [join $lines \n]
}
