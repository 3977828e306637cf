package require tcltest 2
namespace import -force ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib hydsa.tcl]

# slice sizes as hydsa size writes them, and a size file of both
set layout_slice [dict filter [hydsa::size::cells sky130A] script {layout_key layout_value} {
    expr {$layout_key in $hydsa::slice::size_keys}
}]

proc layout_size_text {sizes {slice ""}} {
    if {$slice eq ""} {
        set slice $::layout_slice
    }
    return "[list set sizes $sizes]\n[list set slice $slice]\n"
}

proc layout_shapes {sizes} {
    hydsa::layout::sa_latch $sizes
    return $hydsa::layout::shapes
}

# Shapes inside the window whose mirror about x = centre is missing. The
# metal3 bridges of sa and sab cross at two heights, so they are left out,
# and so is the sae buffer above the well-tap strip, which has one stage on
# each side of the centre line.
proc layout_unmirrored {shapes centre half} {
    set ceiling [expr {[lindex [lsearch -inline -index 0 $shapes nsd] 4] + 0.075}]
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
        if {$x1 < $centre - $half || $x2 > $centre + $half || $y2 > $ceiling} {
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

test layout-1.4 {the restore pfets and their straps lie under the well-tap strip, inside the mirror check} -body {
    set shapes [layout_shapes [hydsa::latch::sizes]]
    set ceiling [lindex [lsearch -inline -index 0 $shapes nsd] 4]
    set pdiff [lsearch -all -inline -index 0 $shapes pdiff]
    set top [tcl::mathfunc::max {*}[lmap shape $pdiff {
        expr {[lindex $shape 4] < $ceiling ? [lindex $shape 4] : 0}
    }]]
    set band [lsearch -all -inline -real -index 4 $pdiff $top]
    list [llength $band] [lmap shape $band {format %.3f [expr {([lindex $shape 1] + [lindex $shape 3]) / 2.0}]}]
} -result {1 6.505}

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

# 0.575 um leaves 0.405 um beside one contact, an odd number of 5 nm steps, so
# the column sits 0.2 um from the lower edge and 0.205 um from the upper one
proc layout_on_grid {value} {
    expr {abs($value / 0.005 - round($value / 0.005)) < 1e-6}
}

test layout-2.10 {contact columns stay on the 5 nm grid for odd and even margins} -body {
    lmap layout_w {0.575 0.58 1.15} {
        lassign [hydsa::layout::contacts 0.0 $layout_w] layout_count layout_first layout_span
        list $layout_count [format %.3f $layout_first] [layout_on_grid $layout_first] \
            [expr {$layout_first >= 0.06 && $layout_w - $layout_first - $layout_span >= 0.06}]
    }
} -result {{1 0.200 1 1} {1 0.205 1 1} {3 0.150 1 1}}

test layout-2.11 {a diffusion too short for one contact is refused} -body {
    hydsa::layout::contacts 0.0 0.28
} -returnCodes error -result {a diffusion of 0.28 um holds no contact}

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

test layout-2.5 {sizes without a restore pfet are refused} -body {
    lmap name {MRSTL MRSTR MRSTEQ} {
        catch {hydsa::layout::sa_latch [dict remove [hydsa::latch::sizes] $name]} message
        set message
    }
} -result {{no size for MRSTL} {no size for MRSTR} {no size for MRSTEQ}}

test layout-2.6 {restore pfets of unequal widths are refused, as they share one diffusion} -body {
    set sizes [hydsa::latch::sizes]
    dict set sizes MRSTEQ w 0.6
    hydsa::layout::sa_latch $sizes
} -returnCodes error -result {MRSTL, MRSTR and MRSTEQ share one diffusion, so they need one width, not 0.42, 0.42 and 0.6}

test layout-2.7 {two fingers of a restore pfet are refused} -body {
    set sizes [hydsa::latch::sizes]
    dict set sizes MRSTR fingers 2
    hydsa::layout::sa_latch $sizes
} -returnCodes error -result {MRSTR: the layout draws one finger, not 2}

# Junctions of the restore band at 0.42 um by hand: the sa and sab columns are
# shared, 0.14 x 0.42 = 0.0588 um2 and 0.42 + 0.28 = 0.70 um a side, and the vdd
# ends are 0.265 x 0.42 = 0.1113 um2 and 2 (0.42 + 0.265) = 1.37 um.
test layout-2.8 {junctions of the restore pfets as drawn} -body {
    set junctions [hydsa::layout::junctions [hydsa::latch::sizes]]
    lmap name {MRSTL MRSTR MRSTEQ} {
        lmap key {ad as pd ps} {format %.4f [dict get $junctions $name $key]}
    }
} -result {{0.0588 0.1113 0.7000 1.3700} {0.0588 0.1113 0.7000 1.3700} {0.0588 0.0588 0.7000 0.7000}}

test layout-2.9 {every finger has junctions, and end fingers differ from inner ones} -body {
    set junctions [hydsa::layout::junctions [hydsa::latch::sizes]]
    list [dict size $junctions] [lsort [dict keys $junctions]] \
        [format %.4f [dict get $junctions MPL_2 ad]] [format %.4f [dict get $junctions MPL_1 as]] \
        [format %.4f [dict get $junctions MNL_1 ad]]
} -result [list 44 [lsort [lmap finger [hydsa::latch::fingers [hydsa::latch::sizes]] {lindex $finger 0}]] 0.2650 0.1400 0.1400]

test layout-3.6 {a size file without MRSTEQ: status 2, nothing written} -setup {
    set layout_dir [makeDirectory layout_no_restore]
    file mkdir [file join $layout_dir sky130A]
    makeFile [list set sizes [dict remove [hydsa::latch::sizes] MRSTEQ]] [file join $layout_dir sky130A size.tcl]
} -body {
    set status [catch {exec tclsh [file join [file dirname [file normalize [info script]]] .. hydsa] \
        layout -magic $layout_dir} message options]
    list [lindex [dict get $options -errorcode] 2] [string match {*no size for MRSTEQ*} $message] \
        [lsort [glob -tails -directory [file join $layout_dir sky130A] *]]
} -cleanup {
    removeDirectory layout_no_restore
} -result {2 1 size.tcl}

test layout-3.1 {refused sizes stop the command with status 2 and write nothing} -setup {
    set layout_dir [makeDirectory layout_refused]
    file mkdir [file join $layout_dir sky130A]
    set sizes [hydsa::latch::sizes]
    dict set sizes MNR fingers 6
    makeFile [layout_size_text $sizes] [file join $layout_dir sky130A size.tcl]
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
        foreach name {MNL MNR MPL MPR MFOOT MOUTLN MOUTLP MOUTRN MOUTRP MBUF2N MBUF2P MRSTL MRSTR MRSTEQ} {
            dict set sizes $name w [expr {max(0.42, [dict get $sizes $name w] * $layout_scale)}]
        }
        makeFile [layout_size_text $sizes] [file join $layout_dir sky130A size.tcl]
        makeFile [layout_size_text $sizes] [file join $layout_dir sky130A schematic_sizes.tcl]
    } -body {
        exec tclsh [file join [file dirname [file normalize [info script]]] .. hydsa] layout -magic $layout_dir
        lmap layout_cell {sa_latch sa_col4} {
            set channel [open [file join $layout_dir sky130A $layout_cell.magic.log]]
            set text [read $channel]
            close $channel
            regexp -line -inline {^drc: .*$} $text
        }
    } -cleanup {
        removeDirectory layout_scaled
    } -result {{{drc: 0 kinds}} {{drc: 0 kinds}}}
}

# Refusals and stale outputs of hydsa layout

set layout_hydsa [file join [file dirname [file normalize [info script]]] .. hydsa]
set layout_cases [file join [file dirname [file normalize [info script]]] cases]

proc layout_contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name in {. ..}} continue
        set name
    }]
}

proc layout_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc layout_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Root writes into read-only folders, so the tests of those run hydsa as nobody.
proc layout_unprivileged {} {
    if {[exec id -u] == 0} {
        return {setpriv --reuid=65534 --regid=65534 --clear-groups}
    }
}

# Run hydsa layout -magic on a folder, with env arguments and a command prefix,
# and give back the status and what it printed, less the line naming the size file.
proc layout_run {dir {environment {}} {prefix {}}} {
    lassign [chan pipe] errors_in errors_out
    set status [catch {
        exec {*}$prefix env {*}$environment [info nameofexecutable] $::layout_hydsa layout -magic $dir \
            >@ $errors_out 2>@ $errors_out
    } message options]
    close $errors_out
    set lines [lsearch -all -inline -not [split [string trimright [read $errors_in] \n] \n] {hydsa layout: sizes from *}]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $message"}]
    }
    list $status $lines
}

# a folder with a size file of the starting sizes and an earlier cell in DIR/sky130A
proc layout_folder {name {sizes ""}} {
    set dir [makeDirectory $name]
    if {$sizes eq ""} {
        set sizes [layout_size_text $::hydsa::latch::start_sizes]
    }
    layout_write [file join $dir sky130A size.tcl] $sizes
    layout_write [file join $dir sky130A schematic_sizes.tcl] $sizes
    foreach suffix {mag gds lef} {
        layout_write [file join $dir sky130A sa_latch.$suffix] "earlier run\n"
    }
    return $dir
}

test layout-4.1 {no size.tcl: refused, naming hydsa size, earlier cell removed} -setup {
    set layout_dir [layout_folder layout_unsized]
    file delete [file join $layout_dir sky130A size.tcl]
} -body {
    list {*}[layout_run $layout_dir] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_unsized
} -match glob -result {2 {{hydsa layout: no */sky130A/size.tcl, size the latch with hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1*}} schematic_sizes.tcl}

test layout-4.2 {a size.tcl cut off halfway: one line, earlier cell removed} -setup {
    set layout_text [list set sizes $::hydsa::latch::start_sizes]
    set layout_dir [layout_folder layout_cut [string range $layout_text 0 [expr {[string length $layout_text] / 2}]]]
} -body {
    list {*}[layout_run $layout_dir] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_cut
} -match glob -result {2 {{hydsa layout: */size.tcl: *not complete}} {schematic_sizes.tcl size.tcl}}

test layout-4.3 {DIR/sky130A is a file} -setup {
    set layout_dir [makeDirectory layout_file]
    layout_write [file join $layout_dir sky130A] "a file\n"
} -body {
    list {*}[layout_run $layout_dir] [layout_read [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_file
} -match glob -result {2 {{hydsa layout: */sky130A is not a folder}} {a file
}}

test layout-4.4 {read-only DIR/sky130A: one line, no scratch folder left} -setup {
    set layout_dir [layout_folder layout_locked]
    foreach layout_suffix {mag gds lef} {
        file delete [file join $layout_dir sky130A sa_latch.$layout_suffix]
    }
    file attributes [file join $layout_dir sky130A] -permissions 0555
} -body {
    list {*}[layout_run $layout_dir {} [layout_unprivileged]] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    file attributes [file join $layout_dir sky130A] -permissions 0755
    removeDirectory layout_locked
} -match glob -result {2 {{hydsa layout: *sa_latch.scratch*permission denied}} {schematic_sizes.tcl size.tcl}}

test layout-4.5 {read-only DIR without sky130A: refused for the missing size.tcl} -setup {
    set layout_dir [makeDirectory layout_bare]
    file attributes $layout_dir -permissions 0555
} -body {
    list {*}[layout_run $layout_dir {} [layout_unprivileged]] [layout_contents $layout_dir]
} -cleanup {
    file attributes $layout_dir -permissions 0755
    removeDirectory layout_bare
} -match glob -result {2 {{hydsa layout: no */sky130A/size.tcl*}} {}}

test layout-5.1 {PDK_ROOT without sky130A: refused before Magic runs} -setup {
    set layout_dir [layout_folder layout_nopdk]
    set layout_pdk [makeDirectory layout_pdk_empty]
} -body {
    list {*}[layout_run $layout_dir [list PDK_ROOT=$layout_pdk]] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_nopdk
    removeDirectory layout_pdk_empty
} -match glob -result {2 {{hydsa layout: no Magic setup for sky130A at */sky130A/libs.tech/magic/sky130A.magicrc}} {schematic_sizes.tcl size.tcl}}

test layout-5.2 {a magicrc that loads no sky130A: refused on the technology} -setup {
    set layout_dir [layout_folder layout_minimum]
    set layout_pdk [makeDirectory layout_pdk_minimum]
    layout_write [file join $layout_pdk sky130A libs.tech magic sky130A.magicrc] ""
} -body {
    list {*}[layout_run $layout_dir [list PDK_ROOT=$layout_pdk]] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_minimum
    removeDirectory layout_pdk_minimum
} -match glob -result {2 {{hydsa layout: Magic loaded the technology minimum, not sky130A, see *sa_latch.magic.log}} {sa_latch.magic.log sa_latch_layout.tcl schematic_sizes.tcl size.tcl}}

# An earlier .mag with a label of its own must not reach the new cell.
set layout_dir [layout_folder layout_fresh]
layout_write [file join $layout_dir sky130A sa_latch.mag] \
    "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal1 >>\nrect 0 0 100 100\n<< labels >>\nrlabel metal1 0 0 100 100 0 stale_label\n<< end >>\n"
set layout_fresh [layout_run $layout_dir]

test layout-5.3 {a run over an earlier cell: status, files and Magic's technology} -body {
    set layout_log [layout_read [file join $layout_dir sky130A sa_latch.magic.log]]
    list {*}$layout_fresh [layout_contents [file join $layout_dir sky130A]] \
        [regexp -all -inline -line {^(?:tech|drc): .*$} $layout_log]
} -match glob -result {0 {{hydsa layout: sa_latch.mag, sa_latch.gds and sa_latch.lef in *} {hydsa layout: sa_col4.mag, sa_col4.gds and sa_col4.lef in *}} {layout_sizes.tcl sa_col4.gds sa_col4.lef sa_col4.mag sa_col4.magic.log sa_col4_layout.tcl sa_latch.gds sa_latch.lef sa_latch.mag sa_latch.magic.log sa_latch_layout.tcl schematic_sizes.tcl size.tcl} {{tech: sky130A} {drc: 0 kinds}}}

test layout-5.4 {the cell is drawn from nothing, not from the earlier .mag} -body {
    set layout_mag [layout_read [file join $layout_dir sky130A sa_latch.mag]]
    list [regexp {stale_label} $layout_mag] [regexp -line {^rlabel metal1 .* sae$} $layout_mag] \
        [lmap layout_suffix {mag gds lef} {expr {[file size [file join $layout_dir sky130A sa_latch.$layout_suffix]] > 1000}}]
} -result {0 1 {1 1 1}}

test layout-5.5 {the record of a finished run holds the size.tcl that it drew} -body {
    expr {[layout_read [file join $layout_dir sky130A layout_sizes.tcl]] eq [layout_read [file join $layout_dir sky130A size.tcl]]}
} -result 1
removeDirectory layout_fresh

# run_magic on small scripts of our own, cell layout_case
proc layout_magic {script} {
    set folder [file join [temporaryDirectory] layout_magic]
    file delete -force $folder
    file mkdir $folder
    foreach suffix {mag gds lef} {
        layout_write [file join $folder layout_case.$suffix] "earlier run\n"
    }
    set status [catch {hydsa::layout::run_magic $folder $script layout_case} message]
    set result [list $status $message [layout_contents $folder]]
    file delete -force $folder
    return $result
}

set layout_clean [layout_read [file join $layout_cases layout_clean.tcl]]

test layout-6.1 {a DRC-clean cell moves into the folder} -body {
    layout_magic $layout_clean
} -match glob -output {hydsa layout: layout_case.mag, layout_case.gds and layout_case.lef in *} \
    -result {0 {} {layout_case.gds layout_case.lef layout_case.mag layout_case.magic.log layout_case_layout.tcl}}

test layout-6.2 {a DRC error: refused, the earlier cell removed} -body {
    layout_magic [layout_read [file join $layout_cases layout_drc_error.tcl]]
} -match glob -result {1 {hydsa layout: Magic's DRC of layout_case is not clean, see *layout_case.magic.log} {layout_case.magic.log layout_case_layout.tcl}}

test layout-6.3 {no GDS: refused} -body {
    layout_magic [string map {"gds write layout_case.gds" ""} $layout_clean]
} -match glob -result {1 {hydsa layout: Magic left layout_case.gds missing or empty, see *} {layout_case.magic.log layout_case_layout.tcl}}

test layout-6.4 {an empty LEF: refused} -body {
    layout_magic [string map {"lef write layout_case.lef" "close \[open layout_case.lef w\]"} $layout_clean]
} -match glob -result {1 {hydsa layout: Magic left layout_case.lef missing or empty, see *} {layout_case.magic.log layout_case_layout.tcl}}

test layout-6.5 {no technology line: refused} -body {
    layout_magic [string map {{puts "tech: [tech name]"} ""} $layout_clean]
} -match glob -result {1 {hydsa layout: Magic did not say which technology it loaded, see *} {layout_case.magic.log layout_case_layout.tcl}}

test layout-6.6 {a script that stops on its first line: refused} -body {
    layout_magic "no_such_command\n$layout_clean"
} -match glob -result {1 {hydsa layout: Magic did not say which technology it loaded, see *} {layout_case.magic.log layout_case_layout.tcl}}

test layout-6.7 {the generated script prints the technology before it draws} -body {
    lrange [split [hydsa::layout::sa_latch [hydsa::latch::sizes]] \n] 1 2
} -result {{puts "tech: [tech name]"} {drc off}}

# The bitcell rule of the Makefile, run in a copy with PDK_ROOT on a folder
# without sky130A: Magic comes up in its minimum technology, so make must fail
# and leave neither .mag nor GDS.
test layout-7.1 {the bitcell rule refuses another technology and leaves no cell} -setup {
    set layout_copy [makeDirectory layout_make]
    set layout_repo [file dirname [file dirname [file normalize [info script]]]]
    file mkdir [file join $layout_copy cells] [file join $layout_copy nokit_root]
    file copy [file join $layout_repo Makefile] $layout_copy
    file copy [file join $layout_repo cells sky130A] [file join $layout_copy cells sky130A]
} -body {
    set layout_status [catch {exec env PDK_ROOT=[file join $layout_copy nokit_root] \
        make -C $layout_copy build/magic/hydsa_bitcell.mag} layout_output]
    set layout_log [open [file join $layout_copy build magic hydsa_bitcell.magic.log]]
    set layout_tech [regexp -inline -line {^tech: .*$} [read $layout_log]]
    close $layout_log
    list $layout_status $layout_tech [lsort [glob -tails -directory [file join $layout_copy build magic] *]]
} -cleanup {
    removeDirectory layout_make
} -result {1 {{tech: minimum}} hydsa_bitcell.magic.log}

# The slice

proc layout_slice_box {} {
    set low_x 1e9
    set high_x -1e9
    foreach shape $hydsa::layout::shapes {
        lassign $shape layer x1 y1 x2 y2
        set low_x [expr {min($low_x, $x1)}]
        set high_x [expr {max($high_x, $x2)}]
    }
    list $low_x $high_x
}

test layout-8.1 {the slice is drawn inside four bitcell pitches} -body {
    hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_slice
    layout_slice_box
} -result {0.0 16.96}

test layout-8.2 {a slice device of two fingers is refused} -body {
    set layout_cells $layout_slice
    dict set layout_cells mux_p fingers 2
    hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_cells
} -returnCodes error -result {mux_p: the layout draws one finger, not 2}

test layout-8.3 {a mux pfet just wider than its row is refused} -body {
    set layout_cells $layout_slice
    dict set layout_cells mux_p w 0.845
    dict set layout_cells select_p w 0.845
    hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_cells
} -returnCodes error -result {mux_p: the slice has room for W = 0.84 um, not 0.845}

test layout-8.4 {a missing slice size is refused} -body {
    hydsa::layout::sa_col4 [hydsa::latch::sizes] [dict remove $layout_slice write]
} -returnCodes error -result {no slice size write}

test layout-8.6 {a size file without slice sizes: status 2, nothing written} -setup {
    set layout_dir [layout_folder layout_no_slice "[list set sizes $::hydsa::latch::start_sizes]\n"]
} -body {
    list {*}[layout_run $layout_dir] [layout_contents [file join $layout_dir sky130A]]
} -cleanup {
    removeDirectory layout_no_slice
} -match glob -result {2 {{hydsa layout: */size.tcl: sets no slice sizes, run hydsa size again}} {schematic_sizes.tcl size.tcl}}

test layout-8.7 {the latch nodes and tail are labelled, and none of them is a port} -body {
    set layout_script [hydsa::layout::sa_latch [hydsa::latch::sizes]]
    list [regexp -all -line {^label (sa|sab|tail) c metal1$} $layout_script] \
        [regexp -all -line {^findlabel (sa|sab|tail)$} $layout_script]
} -result {3 0}

test layout-8.8 {a write nfet just wider than its row is refused} -body {
    set layout_cells $layout_slice
    dict set layout_cells write w 2.005
    hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_cells
} -returnCodes error -result {write: the slice has room for W = 2 um, not 2.005}

# The plan holds the precharge and the equaliser at 0.42 um both, so the
# shared-diffusion check is reached only with a wider range.
test layout-8.9 {a precharge and an equaliser of unequal widths are refused, either way round} -setup {
    set layout_plan $hydsa::slice::plan
    dict set hydsa::slice::plan precharge {1 0.42 0.5}
    dict set hydsa::slice::plan equaliser {1 0.42 0.5}
} -body {
    set layout_cells $layout_slice
    lmap layout_pair {{0.42 0.5} {0.5 0.42}} {
        lassign $layout_pair layout_pre layout_eq
        dict set layout_cells precharge w $layout_pre
        dict set layout_cells equaliser w $layout_eq
        catch {hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_cells} layout_message
        set layout_message
    }
} -cleanup {
    set hydsa::slice::plan $layout_plan
} -result {{the precharge and equaliser share one diffusion, so they need one width, not 0.42 and 0.5} {the precharge and equaliser share one diffusion, so they need one width, not 0.5 and 0.42}}

test layout-8.10 {a select inverter of another width than the mux is refused, either way round} -body {
    lmap layout_pair {{0.42 0.5} {0.5 0.42}} {
        set layout_cells $layout_slice
        lassign $layout_pair layout_mux layout_select
        dict set layout_cells mux_n w $layout_mux
        dict set layout_cells select_n w $layout_select
        catch {hydsa::layout::sa_col4 [hydsa::latch::sizes] $layout_cells} layout_message
        set layout_message
    }
} -result {{the mux and the select inverter share their rows, so they need one width, not 0.42 and 0.5} {the mux and the select inverter share their rows, so they need one width, not 0.5 and 0.42}}

test layout-9.1 {sa_col4_array.spice is the output of its generator} -setup {
    set layout_dir [makeDirectory layout_array]
    set layout_cells [file join [file dirname [file normalize [info script]]] .. cells sky130A]
    file copy [file join $layout_cells sa_col4_array_spice.tcl] $layout_dir
} -body {
    exec [info nameofexecutable] [file join $layout_dir sa_col4_array_spice.tcl]
    expr {[layout_read [file join $layout_dir sa_col4_array.spice]] eq [layout_read [file join $layout_cells sa_col4_array.spice]]}
} -cleanup {
    removeDirectory layout_array
} -result 1

cleanupTests
