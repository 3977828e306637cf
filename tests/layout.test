package require tcltest 2
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib hydsa.tcl]

proc layout_shapes {sizes} {
    hydsa::layout::sa_latch $sizes
    return $hydsa::layout::shapes
}

# Shapes inside the window whose mirror about x = centre is missing. The
# metal3 bridges of sa and sab cross at two heights, so they are left out,
# and so is the sae buffer above the well taps (top above 6.2 um), which has
# one stage on each side of the centre line.
proc layout_unmirrored {shapes centre half} {
    set present [dict create]
    foreach s $shapes {
        dict set present $s 1
    }
    set missing {}
    foreach s $shapes {
        lassign $s layer x1 y1 x2 y2
        if {$layer in {m3 via2}} {
            continue
        }
        if {$x1 < $centre - $half || $x2 > $centre + $half || $y2 > 6.2} {
            continue
        }
        set mirror [list $layer [hydsa::layout::round [expr {2 * $centre - $x2}]] $y1 \
            [hydsa::layout::round [expr {2 * $centre - $x1}]] $y2]
        if {![dict exists $present $mirror]} {
            lappend missing $s
        }
    }
    return $missing
}

test layout-1.1 {latch and output inverters mirror about the centre} -body {
    set shapes [layout_shapes [hydsa::latch::sizes]]
    llength [layout_unmirrored $shapes 6.505 6.5]
} -result 0

test layout-1.2 {the mirror check sees a shape moved on one side} -body {
    set shapes [layout_shapes [hydsa::latch::sizes]]
    set index [lsearch -index 0 $shapes ndc]
    lset shapes $index 1 [expr {[lindex $shapes $index 1] + 0.005}]
    expr {[llength [layout_unmirrored $shapes 6.505 6.5]] > 0}
} -result 1

test layout-1.3 {common centroid of the two latch nfets} -body {
    set pattern {A B B A B A A B}
    set a {}
    set b {}
    foreach unit $pattern index [lsearch -all $pattern *] {
        lappend [string tolower $unit] $index
    }
    list [expr {[tcl::mathop::+ {*}$a] / double([llength $a])}] \
        [expr {[tcl::mathop::+ {*}$b] / double([llength $b])}]
} -result {3.5 3.5}

test layout-2.1 {a latch nfet at half width still draws} -body {
    set sizes [hydsa::latch::sizes]
    dict set sizes MNL w 0.5
    expr {[llength [layout_shapes $sizes]] > 500}
} -result 1

test layout-2.2 {a finger count the floorplan does not hold is refused} -body {
    set sizes [hydsa::latch::sizes]
    dict set sizes MNR fingers 6
    hydsa::layout::sa_latch $sizes
} -returnCodes error -result {MNR: the layout draws 8 fingers, not 6}

test layout-2.3 {another gate length is refused} -body {
    set sizes [hydsa::latch::sizes]
    dict set sizes MPL l 0.3
    hydsa::layout::sa_latch $sizes
} -returnCodes error -result {MPL: the layout draws L = 0.15 um only, not 0.3}

test layout-2.4 {a missing device is refused} -body {
    set sizes [dict remove [hydsa::latch::sizes] MFOOT]
    hydsa::layout::sa_latch $sizes
} -returnCodes error -result {no size for MFOOT}

test layout-3.1 {refused sizes stop the command with status 2 and write nothing} -setup {
    set layout_dir [makeDirectory layout_refused]
    file mkdir [file join $layout_dir sky130A]
    set sizes [hydsa::latch::sizes]
    dict set sizes MNR fingers 6
    makeFile [list set sizes $sizes] [file join $layout_dir sky130A size.tcl]
} -body {
    set status [catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. hydsa] \
        layout -magic $layout_dir} message options]
    list [lindex [dict get $options -errorcode] 2] [lsort [glob -tails -directory [file join $layout_dir sky130A] *]]
} -cleanup {
    removeDirectory layout_refused
} -result {2 size.tcl}

test layout-3.4 {a size file that would loop is refused, not run} -setup {
    set layout_file [makeFile "while 1 {}" layout_loop.tcl]
} -body {
    hydsa::latch::sizes $layout_file
} -cleanup {
    removeFile layout_loop.tcl
} -returnCodes error -match glob -result {*only set NAME {...} commands may stand in a size file*}

test layout-3.5 {a size file with sizes and other figures is read} -setup {
    set layout_file [makeFile "# generated\nset sizes {MNL {fingers 8 w 1.2 l 0.15}}\nset figures {t_sae_ps 340}" layout_read.tcl]
} -body {
    dict get [hydsa::latch::sizes $layout_file] MNL w
} -cleanup {
    removeFile layout_read.tcl
} -result 1.2

# Magic's full DRC of latches that hydsa size may ask for
foreach {layout_case layout_scale} {3.2 0.6 3.3 1.6} {
    test layout-$layout_case "latch and outputs at $layout_scale times their widths are DRC clean" -setup {
        set layout_dir [makeDirectory layout_scaled]
        file mkdir [file join $layout_dir sky130A]
        set sizes [hydsa::latch::sizes]
        foreach name {MNL MNR MPL MPR MFOOT MOUTLN MOUTLP MOUTRN MOUTRP MBUF2N MBUF2P} {
            dict set sizes $name w [expr {max(0.42, [dict get $sizes $name w] * $layout_scale)}]
        }
        makeFile [list set sizes $sizes] [file join $layout_dir sky130A size.tcl]
    } -body {
        exec tclsh [file join [file dirname [file normalize [info script]]] .. hydsa] layout -magic $layout_dir
        set channel [open [file join $layout_dir sky130A sa_latch.magic.log]]
        set text [read $channel]
        close $channel
        regexp -line -inline {^drc: .*$} $text
    } -cleanup {
        removeDirectory layout_scaled
    } -result {{drc: 0 kinds}}
}

cleanupTests
