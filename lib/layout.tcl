# Magic drawing of the hydsa cells: islands of vertical-gate fingers that share
# diffusion, metal1 levels over them, straps and bridges, and the Magic run.
# Each cell has its own plan in lib/layout/.

namespace eval hydsa::layout {
    # the size.tcl that the cells in the folder were drawn from, written last
    variable record layout_sizes.tcl

    variable shapes {}
    variable labels {}
    variable drawn {}

    # Labels of inner nets, which are no ports. The benches probe them, and
    # a net named by its label keeps the name in an extraction that no LVS
    # has matched, as under a planted fault.
    variable inner_labels {sa sab tail}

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
            set size_text [hydsa::read_file $size_file]
            set cells [lindex [slice::check_file $size_file] 1]
            set sizes [latch::sizes $size_file]
            set latch_script [layout::sa_latch $sizes]
            set slice_script [layout::sa_col4 $sizes $cells]
        } on error message {
            fail layout "$size_file: [lindex [split $message \n] 0]"
        }
        emit::require_current layout $dir sky130A
        puts "hydsa layout: sizes from $size_file"

        # The record goes first and comes back last, so cells left by a run
        # that was stopped halfway never pass for the new sizes.
        set record [file join $folder $layout::record]
        guard layout {file delete $record}
        layout::run_magic $folder $latch_script sa_latch
        layout::run_magic $folder $slice_script sa_col4 sa_latch
        guard layout {hydsa::write_file $record $size_text}
    } on error {message options} {
        layout::clear $folder sa_latch
        layout::clear $folder sa_col4
        return -options $options $message
    }
}

proc hydsa::layout::clear {folder cell} {
    variable record
    foreach suffix {mag gds lef} {
        catch {file delete [file join $folder $cell.$suffix]}
    }
    catch {file delete [file join $folder $record]}
}

# Magic runs the script in a scratch folder of its own, so it draws the cell
# from nothing and never loads a .mag of an earlier run. The .mag, GDS and LEF
# move into the folder only when Magic loaded sky130A, DRC is clean and all
# three are there. The script and Magic's log move there in any case.
proc hydsa::layout::run_magic {folder script cell {subcells {}}} {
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
            foreach subcell $subcells {
                file copy [file join $folder $subcell.mag] [file join $scratch $subcell.mag]
            }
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

# Contacts of one column in a diffusion of height w from y0: count, first y.
# The column is centred down to the 5 nm grid, because half of an odd number
# of grid steps would leave Magic a contact 5 nm short of 0.17 um.
proc hydsa::layout::contacts {y0 w} {
    set count [expr {int(floor(($w - 0.12 + 0.17) / 0.34 + 1e-9))}]
    if {$count < 1} {
        error "a diffusion of $w um holds no contact"
    }
    set span [expr {0.34 * $count - 0.17}]
    set margin [expr {0.005 * floor(($w - $span) / 2.0 / 0.005 + 1e-6)}]
    return [list $count [expr {$y0 + $margin}] $span]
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

# via1 with metal1 and metal2 pads 0.26 wide, for straps on a 0.43 um pitch;
# a wide one has its metal1 pad grown sideways instead, where a track runs
# close above or below
proc hydsa::layout::via_narrow {x y {shape narrow}} {
    if {$shape eq "wide"} {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# vertical metal2 strap 0.26 wide with via1 on the given levels, each y or {y wide}
proc hydsa::layout::strap_narrow {x y1 y2 vias} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
    foreach via $vias {
        via_narrow $x {*}$via
    }
}

# mcon on an li column at x, with the column grown to reach y
proc hydsa::layout::mcon_at {x y {low ""} {high ""}} {
    if {$low eq ""} { set low $y }
    if {$high eq ""} { set high $y }
    rect li [expr {$x - 0.085}] [expr {min($low, $y - 0.085)}] [expr {$x + 0.085}] [expr {max($high, $y + 0.085)}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 track 0.23 high from x1 to x2, padded past mcons at its ends
proc hydsa::layout::track {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# gate contacts of an island to the li and mcon at level y, for the nets given
proc hydsa::layout::gate_taps {island levels} {
    foreach pc [dict get $island pcs] {
        lassign $pc x net low high kind
        rect li [expr {$x - 0.165}] $low [expr {$x + 0.165}] $high
        if {[dict exists $levels $net]} {
            mcon_at $x [dict get $levels $net] $low $high
        }
    }
}

# li over the contacts of every column of an island
proc hydsa::layout::li_columns {island} {
    lassign [dict get $island li] low high
    foreach x [dict get $island columns] {
        rect li [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    }
}

# li from every column of net in an island to the rail at y
proc hydsa::layout::to_rail {island net y} {
    lassign [dict get $island li] low high
    foreach x [dict get $island columns] name [dict get $island nets] {
        if {$name eq $net} {
            rect li [expr {$x - 0.085}] [expr {min($low, $y - 0.085)}] [expr {$x + 0.085}] [expr {max($high, $y + 0.085)}]
        }
    }
}

# tap strip of type psd or nsd from x1 to x2 centred on y, with its li and metal1 rail
proc hydsa::layout::tap_rail {type x1 x2 y} {
    set contact [dict get {psd psc nsd nsc} $type]
    rect $type [expr {$x1 + 0.2}] [expr {$y - 0.175}] [expr {$x2 - 0.2}] [expr {$y + 0.175}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    for {set x [expr {$x1 + 0.35}]} {$x + 0.52 <= $x2} {set x [expr {$x + 0.51}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
        rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
}

# a joined poly bar under or over the gates of a band, contacted at x
proc hydsa::layout::gate_bar {island x} {
    lassign [dict get $island pad] pad_low pad_high
    lassign [dict get $island cut] cut_low cut_high
    set gates [dict get $island gates]
    rect poly [expr {[lindex $gates 0] - 0.075}] $pad_low [expr {[lindex $gates end] + 0.075}] $pad_high
    rect pc [expr {$x - 0.085}] $cut_low [expr {$x + 0.085}] $cut_high
    rect li [expr {$x - 0.165}] $cut_low [expr {$x + 0.165}] $cut_high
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
# subcells: {cell instance x y} each, placed with their origin at x, y
proc hydsa::layout::script {cell {subcells {}}} {
    variable shapes
    variable labels
    variable inner_labels
    set lines [list \
        "# $cell, generated by hydsa layout -magic; edit lib/layout.tcl and lib/layout/$cell.tcl instead" \
        {puts "tech: [tech name]"} \
        "drc off" "snap internal" "load $cell -silent" "select top cell" "erase *"]
    foreach subcell $subcells {
        lassign $subcell name instance x y
        lappend lines "box ${x}um ${y}um ${x}um ${y}um" "getcell $name child 0 0" "identify $instance"
    }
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
        if {$name ni $inner_labels} {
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
