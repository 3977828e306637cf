# the slice sa_col4: device table, netlist check and hydsa emit -xschem

package require tcltest 2
namespace import tcltest::*

set slice_repo [file dirname [file dirname [file normalize [info script]]]]
set slice_cases [file join $slice_repo tests cases slice]

# scratch folder, with its own HOME so xschem starts without a .xschem
close [file tempfile slice_scratch]
file delete $slice_scratch
file mkdir $slice_scratch
set slice_home [file join $slice_scratch home]
set slice_work [file join $slice_scratch work]
file mkdir $slice_home $slice_work
set slice_saved_home $env(HOME)
set env(HOME) $slice_home

# The hydsa package lives in a child interpreter, so the test files do not
# share its namespaces.
set slice_lib [interp create]
$slice_lib eval [list source [file join $slice_repo lib hydsa.tcl]]
set slice_ports [$slice_lib eval {set hydsa::slice::ports}]
set slice_table [$slice_lib eval {set hydsa::slice::devices}]
set slice_cells [$slice_lib eval {hydsa::size::cells sky130A}]
set slice_latch_ports [$slice_lib eval {set hydsa::latch::ports}]
set slice_start [$slice_lib eval {set hydsa::latch::start_sizes}]

proc slice_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc slice_write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc slice_contents {folder} {
    lsort [glob -nocomplain -tails -directory $folder *]
}

# Run hydsa in the work folder: status, stdout lines and stderr lines.
proc slice_run {args} {
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::slice_work
    set status [catch {
        exec [info nameofexecutable] [file join $::slice_repo hydsa] {*}$args 2>@ $errors_out
    } output options]
    cd $here
    close $errors_out
    set errors [read $errors_in]
    close $errors_in
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error $output"}]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    list $status [split [string trimright $output \n] \n] [split [string trimright $errors \n] \n]
}

# elements of one subcircuit, continuation lines joined: name to words
proc slice_elements {file cell} {
    set text [string map {"\n+" " "} [slice_read $file]]
    set inside 0
    set result {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 1] eq [list .subckt $cell]} {
            set inside 1
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match -nocase x* [lindex $words 0]]} {
            dict set result [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $result
}

# Switch-level run of the slice's own devices: every net that a path of
# conducting devices ties to vss or vdd, given the inputs.
proc slice_levels {file inputs} {
    set devices {}
    dict for {name words} [slice_elements $file sa_col4] {
        lassign $words drain gate source bulk model
        if {[regexp {(nfet|pfet)_01v8$} $model -> type]} {
            lappend devices [list $type $drain $gate $source]
        }
    }
    set levels [dict merge $inputs {vss 0 vdd 1}]
    for {set pass 0} {$pass < 10} {incr pass} {
        set on {}
        foreach device $devices {
            lassign $device type drain gate source
            if {[dict exists $levels $gate] && [dict get $levels $gate] == ($type eq "nfet")} {
                lappend on $drain $source
            }
        }
        set next [dict merge $inputs {vss 0 vdd 1}]
        foreach rail {vss vdd} level {0 1} {
            set reached [list $rail]
            set grown 1
            while {$grown} {
                set grown 0
                foreach {a b} $on {
                    if {($a in $reached) != ($b in $reached)} {
                        lappend reached [expr {$a in $reached ? $b : $a}]
                        set grown 1
                    }
                }
            }
            foreach net $reached {
                if {[dict exists $next $net] && [dict get $next $net] != $level && $net ni {vss vdd}} {
                    dict set next $net X
                } elseif {![dict exists $next $net]} {
                    dict set next $net $level
                }
            }
        }
        if {$next eq $levels} {
            break
        }
        set levels $next
    }
    return $levels
}

# nets of a list that sit at 0
proc slice_low {levels nets} {
    lmap net $nets {
        if {![dict exists $levels $net] || [dict get $levels $net] ne "0"} continue
        set net
    }
}

# table: rows by column, and the data lines
proc slice_counts {} {
    set counts {}
    foreach row $::slice_table {
        dict incr counts [lindex $row 6]
    }
    list [llength $::slice_table] [lsort -stride 2 $counts] \
        [llength [lsort -unique [lmap row $::slice_table {lindex $row 0}]]]
}

proc slice_column_misses {} {
    set missing {}
    foreach k {0 1 2 3} {
        set wanted [list \
            [list MPRE$k pfet bl$k pre_n vdd vdd precharge] \
            [list MPREB$k pfet blb$k pre_n vdd vdd precharge] \
            [list MEQ$k pfet bl$k pre_n blb$k vdd equaliser] \
            [list MMUXN$k nfet bl$k sel$k dl vss mux_n] \
            [list MMUXP$k pfet bl$k sel${k}_n dl vdd mux_p] \
            [list MMUXNB$k nfet blb$k sel$k dlb vss mux_n] \
            [list MMUXPB$k pfet blb$k sel${k}_n dlb vdd mux_p] \
            [list MSELN$k nfet sel${k}_n sel$k vss vss select_n] \
            [list MSELP$k pfet sel${k}_n sel$k vdd vdd select_p]]
        foreach row $wanted {
            if {$row ni $::slice_table} {
                lappend missing [lindex $row 0]
            }
        }
    }
    return $missing
}

# fingers whose junctions are not those of one finger with 0.265 um end regions
proc slice_wrong_junctions {} {
    set wrong {}
    foreach finger [$::slice_lib eval [list hydsa::slice::fingers $::slice_cells]] {
        lassign $finger name type drain gate source bulk w l ad as pd ps
        set area [expr {0.265 * $w}]
        set perimeter [expr {2 * ($w + 0.265)}]
        if {abs($ad - $area) > 1e-4 || abs($as - $area) > 1e-4
                || abs($pd - $perimeter) > 1e-4 || abs($ps - $perimeter) > 1e-4} {
            lappend wrong $name
        }
    }
    return $wrong
}

# fingers of the table at changed cells, or the refusal
proc slice_fingers {key parameter value} {
    set cells $::slice_cells
    if {$parameter eq ""} {
        dict unset cells $key
    } else {
        dict set cells $key $parameter $value
    }
    if {[catch {$::slice_lib eval [list hydsa::slice::fingers $cells]} result]} {
        return [list refused $result]
    }
    lmap finger $result {lindex $finger 0}
}

test slice-1.1 {45 devices: nine a column and nine on the data lines} -body {
    slice_counts
} -result {45 {data_n 1 data_p 1 equaliser 5 mux_n 8 mux_p 8 precharge 10 select_n 4 select_p 4 write 4} 45}

test slice-1.2 {every column has its precharge pair, equaliser, mux and select inverter} -body {
    slice_column_misses
} -result {}

test slice-1.3 {data lines: precharge, equaliser, write stacks and the din inverter} -body {
    lmap slice_name {MDPRE MDPREB MDEQ MWE MWD MWEB MWDB MDINN MDINP} {
        lrange [lsearch -inline -index 0 $slice_table $slice_name] 1 end
    }
} -result {{pfet dl pre_n vdd vdd precharge} {pfet dlb pre_n vdd vdd precharge} {pfet dl pre_n dlb vdd equaliser} {nfet dl we wmid vss write} {nfet wmid din_n vss vss write} {nfet dlb we wmidb vss write} {nfet wmidb din vss vss write} {nfet din_n din vss vss data_n} {pfet din_n din vdd vdd data_p}}

test slice-1.4 {latch core pins by port name, with and without pre_n} -body {
    list [$slice_lib eval {hydsa::slice::latch_pins {dl dlb sae dout dout_n vdd vss}}] \
        [$slice_lib eval {hydsa::slice::latch_pins {dl dlb sae pre_n dout dout_n vdd vss}}] \
        [catch {$slice_lib eval {hydsa::slice::latch_pins {dl dlb clk}}} slice_message] $slice_message
} -result {{dl dlb sae dout dout_n vdd vss} {dl dlb sae pre_n dout dout_n vdd vss} 1 {sa_col4 has no net for the sa_latch port clk}}

test slice-1.5 {single-finger junctions with 0.265 um end regions} -body {
    slice_wrong_junctions
} -result {}

test slice-1.6 {two fingers of a size make two instances} -body {
    set slice_names [slice_fingers write fingers 2]
    list [llength $slice_names] [lsearch -all -inline $slice_names MWE*]
} -result {49 {MWE_1 MWE_2 MWEB_1 MWEB_2}}

test slice-1.7 {a missing size is refused} -body {
    slice_fingers write "" ""
} -result {refused {sa_col4: no size write for MWE}}

test slice-1.8 {a size under the kit's least width is refused} -body {
    slice_fingers mux_p w 0.3
} -result {refused {sa_col4: size mux_p has w = 0.3, the kit's least is 0.42 um}}

# Netlist check on cut-down cases, with the three devices of the cases as the table
set slice_small {
    {MPRE0 pfet bl0 pre_n vdd vdd 0.42 0.15 0.1113 0.1113 1.37 1.37}
    {MEQ0 pfet bl0 pre_n blb0 vdd 0.42 0.15 0.1113 0.1113 1.37 1.37}
    {MWDB nfet wmidb din vss vss 1.0 0.15 0.265 0.265 2.53 2.53}
}
set slice_small_latch {dl dlb sae dout dout_n vdd vss}

proc slice_problem {case} {
    $::slice_lib eval [list hydsa::emit::slice_problem [file join $::slice_cases $case.spice] $::slice_small \
        [dict get [$::slice_lib eval {set hydsa::emit::kits}] sky130A] $::slice_small_latch \
        [file join $::slice_cases sa_latch.spice]]
}

# status and message of slice_check on a copy of a case, and whether the copy is left
proc slice_check_case {case} {
    set file [file join $::slice_work sa_col4.spice]
    file copy -force [file join $::slice_cases $case.spice] $file
    set status [catch {$::slice_lib eval [list hydsa::emit::slice_check $file $::slice_small sky130A \
        $::slice_small_latch [file join $::slice_cases sa_latch.spice]]} message]
    set left [file exists $file]
    file delete $file
    list $status $message $left
}

test slice-2.1 {a good netlist passes} -body {
    slice_problem good
} -result {}

test slice-2.2 {a device missing} -body {
    slice_problem missing
} -result {no device line XMEQ0}

test slice-2.3 {a device on a swapped node} -body {
    slice_problem swapped
} -result {XMWDB is wmidb din_n vss vss sky130_fd_pr__nfet_01v8, not wmidb din vss vss sky130_fd_pr__nfet_01v8}

test slice-2.4 {ports out of order} -body {
    slice_problem port_order
} -result "no line \".subckt sa_col4 $slice_ports\""

test slice-2.5 {m= on the latch core instance} -body {
    slice_problem multiplier
} -result {xlatch dl dlb sae dout dout_n vdd vss sa_latch m=1, not xlatch dl dlb sae dout dout_n vdd vss sa_latch}

test slice-2.6 {a device without its junctions} -body {
    slice_problem no_junctions
} -result {XMPRE0 has no AD}

test slice-2.7 {a latch core that differs from its own netlist} -body {
    slice_problem latch_differs
} -match glob -result {the sa_latch in it differs from *sa_latch.spice}

test slice-2.8 {a failing netlist is deleted and the emit refused} -body {
    slice_check_case missing
} -match glob -result {1 {hydsa emit: *sa_col4.spice: no device line XMEQ0} 0}

test slice-2.9 {a good netlist is kept} -body {
    slice_check_case good
} -result {0 {} 1}

# emit in the work folder, at the latch's starting sizes
# size.tcl of the tests, optionally without one of the slice's sizes
proc slice_sizes_file {{without ""}} {
    file mkdir [file join $::slice_work out sky130A]
    set slice [dict create]
    foreach key [$::slice_lib eval {set hydsa::slice::size_keys}] {
        if {$key ne $without} {
            dict set slice $key [dict get $::slice_cells $key]
        }
    }
    slice_write [file join $::slice_work out sky130A size.tcl] "[list set sizes $::slice_start]\n[list set slice $slice]\n"
}

file delete -force {*}[glob -nocomplain -directory $slice_work *]
slice_sizes_file
set slice_emit [slice_run emit -xschem out]
set slice_folder [file join $slice_work out sky130A]
set slice_netlist [file join $slice_folder sa_col4.spice]

proc slice_emitted_problem {} {
    $::slice_lib eval [list set netlist $::slice_netlist]
    $::slice_lib eval [list set latch_netlist [file join $::slice_folder sa_latch.spice]]
    $::slice_lib eval {
        hydsa::emit::slice_problem $netlist [hydsa::slice::fingers [hydsa::size::cells sky130A]] \
            [dict get $hydsa::emit::kits sky130A] [hydsa::slice::latch_pins] $latch_netlist
    }
}

# element count of sa_col4, and the kit devices without a number for a junction
proc slice_junction_misses {} {
    set elements [slice_elements $::slice_netlist sa_col4]
    set wrong {}
    dict for {name words} $elements {
        if {$name eq "xlatch"} continue
        foreach key {ad as pd ps} {
            if {![regexp "(?:^| )$key=(\[0-9.\]+)(?: |\$)" [join $words]]} {
                lappend wrong $name $key
            }
        }
    }
    list [dict size $elements] $wrong
}

# data and bitlines pulled low for each we and din
proc slice_writes {} {
    set inputs {pre_n 1 sae 0 sel0 1 sel1 0 sel2 0 sel3 0}
    lmap {we din} {1 1 1 0 0 1 0 0} {
        set levels [slice_levels $::slice_netlist [dict merge $inputs [list we $we din $din]]]
        list $we $din [slice_low $levels {dl dlb bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3}]
    }
}

# The gate nets of the devices that drive dout, and the data lines that one
# device joins to them
proc slice_read_side {} {
    set devices [slice_elements $::slice_netlist sa_latch]
    set gates [lsort -unique [lmap {name words} $devices {
        if {[lindex $words 0] ne "dout" && [lindex $words 2] ne "dout"} continue
        lindex $words 1
    }]]
    set sides [lsort -unique [lmap {name words} $devices {
        lassign $words drain gate source
        if {$drain ni $gates && $source ni $gates} continue
        set other [expr {$drain in $gates ? $source : $drain}]
        if {$other ni {dl dlb}} continue
        set other
    }]]
    list [llength $gates] $sides
}

# symbol pins in B order, and the names on each side by direction
proc slice_symbol_sides {} {
    set text [slice_read [file join $::slice_folder sa_col4.sym]]
    set sides {}
    set order {}
    foreach {- x1 y1 name direction} [regexp -all -inline -line {^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=(\S+)\}$} $text] {
        lappend order $name
        set x [expr {$x1 + 2.5}]
        set y [expr {$y1 + 2.5}]
        set side [expr {$y < -100 ? "top" : $y > 120 ? "bottom" : $x < 0 ? "left" : "right"}]
        dict lappend sides $side/$direction $name
    }
    list [expr {$order eq $::slice_ports}] $sides
}

# A short transient on the kit's models: with pre_n low every bitline comes
# up from 0 V, and a write of a 1 on column 0 then pulls blb0 down.
proc slice_ngspice {} {
    set deck [file join $::slice_work precharge.sp]
    slice_write $deck [join [list \
        "* sa_col4 precharge and write" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include $::slice_netlist" \
        "vvdd vdd 0 1.8" \
        "vpre pre_n 0 pwl(0 0 1n 0 1.05n 1.8)" \
        "vsel sel0 0 pwl(0 0 1.1n 0 1.15n 1.8)" \
        "vwe we 0 pwl(0 0 1.1n 0 1.15n 1.8)" \
        "vdin din 0 1.8" \
        "xslice bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_n sel0 0 0 0 0 we din dout dout_n vdd 0 sa_col4" \
        "cbl0 bl0 0 10f" "cblb0 blb0 0 10f" \
        ".ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(bl2)=0 v(blb2)=0 v(bl3)=0 v(blb3)=0" \
        ".control" \
        "tran 10p 3n uic" \
        "meas tran lowest_bl min v(bl0) from=0.95n to=1n" \
        "meas tran lowest_rest min v(blb3) from=0.95n to=1n" \
        "meas tran bl0_end find v(bl0) at=3n" \
        "meas tran blb0_end find v(blb0) at=3n" \
        ".endc" ".end"] \n]\n
    set here [pwd]
    cd $::slice_work
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    set values {}
    foreach name {lowest_bl lowest_rest bl0_end blb0_end} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value]} {
            error "ngspice gave no $name"
        }
        lappend values $name [expr {$value > 1.7 ? "high" : $value < 0.1 ? "low" : $value}]
    }
    return $values
}

test slice-3.1 {emit writes the schematic, symbol and netlist of sa_col4} -body {
    list [lindex $slice_emit 0] [lrange [lindex $slice_emit 1] end-1 end] [lindex $slice_emit 2] \
        [lsearch -all -inline [slice_contents $slice_folder] sa_col4*]
} -result {0 {{sa_col4: sizes from out/sky130A/size.tcl} {sa_col4: 45 devices and the latch core in out/sky130A/sa_col4.spice}} {} {sa_col4.sch sa_col4.spice sa_col4.sym sa_col4.xschem.log}}

test slice-3.2 {the emitted netlist passes the check against the whole table} -body {
    slice_emitted_problem
} -result {}

test slice-3.3 {junctions are numbers in the netlist} -body {
    slice_junction_misses
} -result {46 {}}

test slice-3.4 {latch core placed on the slice nets} -body {
    dict get [slice_elements $slice_netlist sa_col4] xlatch
} -result [list {*}[$slice_lib eval {hydsa::slice::latch_pins}] sa_latch]

test slice-3.5 {write stacks: din high pulls dlb and the selected blb low} -body {
    slice_writes
} -result {{1 1 {dlb blb0}} {1 0 {dl bl0}} {0 1 {}} {0 0 {}}}

test slice-3.6 {read: the latch node that drives dout sits behind dlb} -body {
    slice_read_side
} -result {1 dlb}

test slice-3.7 {generated files begin with a stamp} -body {
    lmap slice_name {sa_col4.sch sa_col4.sym} {
        lindex [split [slice_read [file join $slice_folder $slice_name]] \n] 0
    }
} -match glob -result {{T {generated by hydsa emit -xschem} *} {T {generated by hydsa emit -xschem} *}}

test slice-3.8 {symbol pins in port order, bitlines on top, controls left, outputs right, supplies below} -body {
    slice_symbol_sides
} -result {1 {top/inout {bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3} left/in {pre_n sel0 sel1 sel2 sel3 sae we din} right/out {dout dout_n} bottom/inout {vdd vss}}}

test slice-3.9 {ngspice: precharge and a write through column 0} -body {
    slice_ngspice
} -result {lowest_bl high lowest_rest high bl0_end high blb0_end low}

# refusals
proc slice_earlier {names} {
    foreach name $names {
        slice_write [file join $::slice_folder $name] "earlier run\n"
    }
}

# Run emit on a size.tcl without one of the slice's sizes: status, the refusal
# and what is left in the folder
proc slice_without_size {key} {
    slice_sizes_file $key
    lassign [slice_run emit -xschem out] status output errors
    list $status $errors [slice_contents $::slice_folder]
}

test slice-4.1 {no size.tcl: earlier outputs of sa_col4 and sa_latch removed} -setup {
    slice_earlier {sa_col4.sch sa_col4.sym sa_col4.spice sa_latch.sch sa_latch.sym sa_latch.spice}
    file delete [file join $slice_folder size.tcl]
} -body {
    list [lindex [slice_run emit -xschem out] 0] \
        [lsearch -all -inline -regexp [slice_contents $slice_folder] {\.(sch|sym|spice)$}]
} -result {2 {}}

test slice-4.2 {a missing slice size refuses, and the earlier outputs of both cells go} -setup {
    file delete -force {*}[glob -nocomplain -directory $slice_folder *]
    slice_earlier {sa_col4.sch sa_col4.sym sa_col4.spice}
} -body {
    slice_without_size write
} -result {2 {{hydsa emit: out/sky130A/size.tcl: no slice size write}} size.tcl}

test slice-4.3 {a size.tcl without slice sizes} -setup {
    file delete -force {*}[glob -nocomplain -directory $slice_folder *]
    slice_write [file join $slice_folder size.tcl] [list set sizes $slice_start]\n
} -body {
    lassign [slice_run emit -xschem out] status output errors
    list $status $errors
} -match glob -result {2 {{hydsa emit: *size.tcl: sets no slice sizes, run hydsa size again}}}

interp delete $slice_lib
set env(HOME) $slice_saved_home
file delete -force $slice_scratch
cleanupTests
