# hydsa emit -xschem on sa_latch

package require tcltest 2
namespace import tcltest::*

set emit_repo [file dirname [file dirname [file normalize [info script]]]]

# scratch folder, with its own HOME so xschem starts without a .xschem
close [file tempfile emit_scratch]
file delete $emit_scratch
file mkdir $emit_scratch
set emit_home [file join $emit_scratch home]
set emit_work [file join $emit_scratch work]
set emit_bin [file join $emit_scratch bin]
file mkdir $emit_home $emit_work $emit_bin
set emit_saved_env [array get env]
set env(HOME) $emit_home

# The cell tables come from a child interpreter, so the test files do not
# share the hydsa namespace.
set emit_lib [interp create]
$emit_lib eval [list source [file join $emit_repo lib hydsa.tcl]]
set emit_ports [$emit_lib eval {set hydsa::latch::ports}]
set emit_devices [$emit_lib eval {set hydsa::latch::devices}]
set emit_start [$emit_lib eval {set hydsa::latch::start_sizes}]
set emit_count [tcl::mathop::+ {*}[lmap {emit_name emit_size} $emit_start {dict get $emit_size fingers}]]
set emit_cells [$emit_lib eval {hydsa::size::cells sky130A}]
set emit_slice [dict create]
foreach emit_key [$emit_lib eval {set hydsa::slice::size_keys}] {
    dict set emit_slice $emit_key [dict get $emit_cells $emit_key]
}
interp delete $emit_lib

proc emit_contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name in {. ..}} continue
        set name
    }]
}

proc emit_clear {} {
    file delete -force {*}[lmap name [emit_contents $::emit_work] {file join $::emit_work $name}]
}

# Root writes into read-only folders, so the tests of those run hydsa as nobody.
set emit_prefix {}
proc emit_unprivileged {} {
    if {[exec id -u] == 0} {
        return {setpriv --reuid=65534 --regid=65534 --clear-groups}
    }
}

# Run hydsa in the work folder and give back its status, stdout lines and stderr lines.
proc emit_run {args} {
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::emit_work
    set status [catch {
        exec {*}$::emit_prefix [info nameofexecutable] [file join $::emit_repo hydsa] {*}$args 2>@ $errors_out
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
    list $status [emit_lines $output] [emit_lines $errors]
}

proc emit_lines {text} {
    set text [string trimright $text \n]
    expr {$text eq "" ? {} : [split $text \n]}
}

proc emit_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc emit_write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# device lines of a netlist, continuation lines joined: a dict of name to words
proc emit_devices {file} {
    set text [string map {"\n+" " "} [emit_read $file]]
    set found {}
    foreach line [split $text \n] {
        if {[string match {[Xx]*} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[dict exists $found [lindex $words 0]]} {
                error "[lindex $words 0] appears twice in $file"
            }
            dict set found [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $found
}

proc emit_parameters {words} {
    set result {}
    foreach word $words {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict lappend result [string tolower $key] $value
        }
    }
    return $result
}

# expected fingers from a sizes dict: instance name, device, pins, w, l
proc emit_expected {sizes} {
    set result {}
    dict for {device pins} $::emit_devices {
        set size [dict get $sizes $device]
        set count [dict get $size fingers]
        for {set finger 1} {$finger <= $count} {incr finger} {
            set name [expr {$count == 1 ? $device : "${device}_$finger"}]
            lappend result X$name [list $device {*}$pins [dict get $size w] [dict get $size l]]
        }
    }
    return $result
}

proc emit_resized {device key value} {
    set sizes $::emit_start
    dict set sizes $device $key $value
    return $sizes
}

# size.tcl of a test: the latch sizes given, and the slice's own from the table
proc emit_sizes_file {sizes} {
    file mkdir [file join $::emit_work out sky130A]
    emit_write [file join $::emit_work out sky130A size.tcl] "[list set sizes $sizes]\n[list set slice $::emit_slice]\n"
}

proc emit_fake_xschem {body} {
    set file [file join $::emit_bin xschem]
    emit_write $file "#!/usr/bin/env tclsh\nset folder \[lindex \$argv \[lsearch \$argv -o\]+1\]\nset name \[lindex \$argv \[lsearch \$argv -N\]+1\]\n$body\n"
    file attributes $file -permissions 0755
}

set emit_netlist [file join $emit_work out sky130A sa_latch.spice]

# emit with a size file of the starting sizes
emit_clear
emit_sizes_file $emit_start
set emit_first [emit_run emit -xschem out]

test emit-1.1 {starting sizes: status, output and files} -body {
    list [lindex $emit_first 0] [lindex $emit_first 1] [lindex $emit_first 2] \
        [emit_contents [file join $emit_work out sky130A]] [file isdirectory [file join $emit_home .xschem]]
} -match glob -result [list 0 [list {sa_latch: sizes from out/sky130A/size.tcl} "sa_latch: $emit_count devices in *sa_latch.spice" \
    {sa_col4: sizes from out/sky130A/size.tcl} {sa_col4: 45 devices and the latch core in *sa_col4.spice}] {} \
    {sa_col4.sch sa_col4.spice sa_col4.sym sa_col4.xschem.log sa_latch.sch sa_latch.spice sa_latch.sym sa_latch.xschem.log schematic_sizes.tcl size.tcl} 1]

# Checks on the netlist, each giving back what is wrong
proc emit_port_lines {file} {
    set text [string map {"\n+" " "} [emit_read $file]]
    lsearch -all -inline -regexp [split $text \n] {^\.(subckt|ends)}
}

proc emit_wrong_nets {file sizes} {
    set wrong {}
    set expected [emit_expected $sizes]
    dict for {name words} [emit_devices $file] {
        lassign [dict get $expected $name] device type drain gate source bulk
        if {[lrange $words 0 4] ne [list $drain $gate $source $bulk sky130_fd_pr__${type}_01v8]} {
            lappend wrong $name [lrange $words 0 4]
        }
    }
    return $wrong
}

proc emit_wrong_sizes {file sizes} {
    set wrong {}
    set expected [emit_expected $sizes]
    dict for {name words} [emit_devices $file] {
        lassign [dict get $expected $name] device type drain gate source bulk w l
        set parameters [emit_parameters [lrange $words 5 end]]
        set values [lmap key {w l nf m} {
            expr {[dict exists $parameters $key] ? [dict get $parameters $key] : "none"}
        }]
        lassign $values found_w found_l found_nf found_m
        if {[llength $found_w] != 1 || $found_w != $w || [llength $found_l] != 1 || $found_l != $l
                || $found_nf ne "1" || $found_m ne "1"} {
            lappend wrong $name $values
        }
    }
    return $wrong
}

# every m= in the file: the values found and how many there are
proc emit_multipliers {file} {
    set values [lmap {- value} [regexp -all -inline {(?:^|\s)m=(\S*)} [emit_read $file]] {set value}]
    list [lsort -unique $values] [llength $values]
}

proc emit_symbol_pins {file} {
    set text [emit_read $file]
    set pins [lmap {- name direction} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=(\S+)\}$} $text] {
        list $name $direction
    }]
    list $pins [regexp {type=subcircuit} $text] [regexp {format="@name @pinlist @symname"} $text]
}

# A parent with every net on a pin, netlisted from the symbol's folder,
# because xschem looks for sa_latch.sym on its library path and in the
# current folder only.
proc emit_parent_call {folder} {
    set symbol [emit_read [file join $folder sa_latch.sym]]
    set lines {{v {xschem version=3.4.5 file_version=1.2}} {C {sa_latch.sym} 0 0 0 0 {name=x1}}}
    set index 0
    foreach {- x1 y1 x2 y2 direction} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=\S+ dir=(\S+)\}$} $symbol] \
            net {a b c d e f g h} {
        set kind [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {$kind.sym} [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] 0 0 {name=p[incr index] lab=$net}"
    }
    emit_write [file join $folder parent.sch] [join $lines \n]\n

    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    set here [pwd]
    cd $folder
    try {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory; set lvs_netlist 1} \
            -o $folder -N parent.spice parent.sch >& parent.log
    } finally {
        cd $here
    }

    set text [emit_read [file join $folder parent.spice]]
    file delete [file join $folder parent.sch] [file join $folder parent.spice] [file join $folder parent.log]
    regexp -all -inline -line {^x1 .*$} $text
}

# devices at w 0.55, and how many others kept their starting width
proc emit_resized_devices {file} {
    set changed {}
    set others 0
    dict for {name words} [emit_devices $file] {
        set w [dict get [emit_parameters $words] w]
        if {$w == 0.55} {
            lappend changed $name
        } elseif {$w == [dict get $::emit_start [regsub -all {^X|_[0-9]+$} $name ""] w]} {
            incr others
        }
    }
    list [lsort $changed] $others
}

test emit-1.2 {subckt line in port order} -body {
    emit_port_lines $emit_netlist
} -result [list ".subckt sa_latch $emit_ports" .ends]

test emit-1.3 {one device line per finger} -body {
    set emit_found [dict keys [emit_devices $emit_netlist]]
    list [llength $emit_found] [lsort $emit_found] [llength [lsearch -all $emit_found XMNL_*]]
} -result [list $emit_count [lsort [dict keys [emit_expected $emit_start]]] 8]

test emit-1.4 {nets and models follow the device table} -body {
    list [emit_wrong_nets $emit_netlist $emit_start] [lrange [dict get [emit_devices $emit_netlist] XMNL_3] 0 4]
} -result {{} {sa sab tail vss sky130_fd_pr__nfet_01v8}}

test emit-1.5 {W, L and nf follow the sizes, no multiplier but the kit's own} -body {
    list [emit_wrong_sizes $emit_netlist $emit_start] [emit_multipliers $emit_netlist]
} -result [list {} [list 1 $emit_count]]

# ad, as, pd and ps of every finger, against the layout's own figures
test emit-1.9 {every finger carries the junctions that the layout draws} -body {
    set emit_lib [interp create]
    $emit_lib eval [list source [file join $emit_repo lib hydsa.tcl]]
    set emit_junctions [$emit_lib eval [list hydsa::layout::junctions $emit_start]]
    interp delete $emit_lib
    set emit_wrong {}
    dict for {emit_name emit_words} [emit_devices $emit_netlist] {
        set emit_found [emit_parameters $emit_words]
        foreach emit_key {ad as pd ps} {
            if {![dict exists $emit_found $emit_key]
                    || abs([dict get $emit_found $emit_key] - [dict get $emit_junctions [string range $emit_name 1 end] $emit_key]) > 1e-6} {
                lappend emit_wrong $emit_name $emit_key
            }
        }
    }
    list $emit_wrong [lrange [dict get [emit_devices $emit_netlist] XMRSTEQ] 0 4] \
        [lmap emit_key {ad as pd ps} {dict get [emit_parameters [dict get [emit_devices $emit_netlist] XMRSTEQ]] $emit_key}]
} -result {{} {sa pre_n sab vdd sky130_fd_pr__pfet_01v8} {0.0588 0.0588 0.7 0.7}}

test emit-1.6 {generated files begin with a stamp} -body {
    lmap emit_name {sa_latch.sch sa_latch.sym} {
        lindex [split [emit_read [file join $emit_work out sky130A $emit_name]] \n] 0
    }
} -match glob -result {{T {generated by hydsa emit -xschem} *} {T {generated by hydsa emit -xschem} *}}

test emit-1.7 {symbol pins in port order} -body {
    emit_symbol_pins [file join $emit_work out sky130A sa_latch.sym]
} -result {{{dl in} {dlb in} {sae in} {pre_n in} {dout out} {dout_n out} {vdd inout} {vss inout}} 1 1}

test emit-1.8 {an instance of the symbol netlists as a subckt call} -body {
    emit_parent_call [file join $emit_work out sky130A]
} -result {{x1 a b c d e f g h sa_latch}}

# emit with a size.tcl
test emit-2.1 {size.tcl with MNL at w 0.55} -setup {
    emit_clear
    emit_sizes_file [emit_resized MNL w 0.55]
} -body {
    list {*}[emit_run emit -xschem out] {*}[emit_resized_devices $emit_netlist]
} -match glob -result {0 {{sa_latch: sizes from out/sky130A/size.tcl} *} {} {XMNL_1 XMNL_2 XMNL_3 XMNL_4 XMNL_5 XMNL_6 XMNL_7 XMNL_8} 36}

# refusals
test emit-3.1 {missing nested folder} -setup {
    emit_clear
} -body {
    list {*}[emit_run emit -xschem missing/deeper] [emit_contents $emit_work]
} -match glob -result {2 {} {{hydsa emit: *missing/deeper*}} {}}

test emit-3.2 {size.tcl without MFOOT} -setup {
    emit_clear
    emit_sizes_file [dict remove $emit_start MFOOT]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: *size.tcl*MFOOT*}} size.tcl}

test emit-3.3 {size.tcl that does not parse} -setup {
    emit_clear
    file mkdir [file join $emit_work out sky130A]
    emit_write [file join $emit_work out sky130A size.tcl] "set sizes \{MNL\n"
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: *size.tcl*}} size.tcl}

test emit-3.4 {size.tcl with a width that is not a number} -setup {
    emit_clear
    emit_sizes_file [emit_resized MPL w 1u]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: *MPL*1u*}} size.tcl}

test emit-3.5 {size.tcl without the restore pfets} -setup {
    emit_clear
    emit_sizes_file [dict remove $emit_start MRSTL MRSTR MRSTEQ]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: *size.tcl*MRSTL*}} size.tcl}

test emit-3.6 {size.tcl with two fingers of MRSTEQ, which the layout does not draw} -setup {
    emit_clear
    emit_sizes_file [emit_resized MRSTEQ fingers 2]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: *size.tcl*MRSTEQ: the layout draws one finger, not 2}} size.tcl}

# xschem faults, with a stand-in xschem first on PATH
set emit_faults {
    emit-4.1 {xschem writes no netlist} {*no netlist*} {exit 0}
    emit-4.2 {xschem exits 1} {*xschem failed*} {exit 1}
    emit-4.3 {netlist with the ports out of order} {*sa_latch.spice*subckt*} {
        set channel [open [file join $folder $name] w]
        puts $channel ".subckt sa_latch dlb dl sae dout dout_n vdd vss\n.ends"
        close $channel
    }
    emit-4.4 {netlist with a finger missing} {*sa_latch.spice*XMISOR*} {
        set channel [open [file join $folder $name] w]
        puts $channel ".subckt sa_latch dl dlb sae pre_n dout dout_n vdd vss"
        puts $channel "XMISOL sa saebuf dl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37\n.ends"
        close $channel
    }
    emit-4.5 {netlist with a finger that lacks its junctions} {*sa_latch.spice: XMRSTEQ has no ad=0.0588 of the layout} {
        set self [file dirname [file normalize [info script]]]
        foreach dir [split $env(PATH) :] {
            if {$dir ne "" && [file normalize $dir] ne $self && [file executable [file join $dir xschem]]} {
                exec [file join $dir xschem] {*}$argv >@ stdout 2>@ stderr
                break
            }
        }
        set path [file join $folder $name]
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub -line {^(XMRSTEQ .*) ad=\S+ as=\S+ pd=\S+ ps=\S+} $text {\1} text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
}
foreach {emit_name emit_title emit_message emit_body} $emit_faults {
    test $emit_name $emit_title -setup {
        emit_clear
        emit_sizes_file $emit_start
        emit_fake_xschem $emit_body
        set env(PATH) $emit_bin:[dict get $emit_saved_env PATH]
    } -body {
        list {*}[emit_run emit -xschem out] [file exists $emit_netlist]
    } -cleanup {
        set env(PATH) [dict get $emit_saved_env PATH]
    } -match glob -result [list 2 {} [list "hydsa emit: $emit_message"] 0]
}

# refusals remove the outputs of an earlier run
proc emit_earlier {} {
    file mkdir [file join $::emit_work out sky130A]
    foreach suffix {sch sym spice} {
        emit_write [file join $::emit_work out sky130A sa_latch.$suffix] "earlier run\n"
    }
}

test emit-5.1 {no size.tcl: refused, naming hydsa size, earlier outputs removed} -setup {
    emit_clear
    emit_earlier
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: no out/sky130A/size.tcl, size the latch with hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1*}} {}}

test emit-5.2 {a size.tcl cut off halfway: refused, earlier outputs removed} -setup {
    emit_clear
    emit_earlier
    set emit_text [list set sizes $emit_start]
    emit_write [file join $emit_work out sky130A size.tcl] [string range $emit_text 0 [expr {[string length $emit_text] / 2}]]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -match glob -result {2 {} {{hydsa emit: out/sky130A/size.tcl: *}} size.tcl}

test emit-5.3 {xschem fails: earlier schematic, symbol and netlist removed} -setup {
    emit_clear
    emit_earlier
    emit_sizes_file $emit_start
    emit_fake_xschem {exit 1}
    set env(PATH) $emit_bin:[dict get $emit_saved_env PATH]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -cleanup {
    set env(PATH) [dict get $emit_saved_env PATH]
} -match glob -result {2 {} {{hydsa emit: xschem failed*}} {sa_latch.xschem.log size.tcl}}

test emit-5.4 {DIR/sky130A is a file} -setup {
    emit_clear
    file mkdir [file join $emit_work out]
    emit_write [file join $emit_work out sky130A] "a file\n"
} -body {
    list {*}[emit_run emit -xschem out] [emit_read [file join $emit_work out sky130A]] [emit_contents [file join $emit_work out]]
} -result {2 {} {{hydsa emit: out/sky130A is not a folder}} {a file
} sky130A}

test emit-5.5 {read-only DIR/sky130A: one line, no .partial file} -setup {
    emit_clear
    emit_sizes_file $emit_start
    file attributes [file join $emit_work out sky130A] -permissions 0555
    set emit_prefix [emit_unprivileged]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out sky130A]]
} -cleanup {
    set emit_prefix {}
    file attributes [file join $emit_work out sky130A] -permissions 0755
} -match glob -result {2 {} {{hydsa emit: *sa_latch.sch.partial*permission denied}} size.tcl}

test emit-5.6 {read-only DIR without sky130A: refused for the missing size.tcl} -setup {
    emit_clear
    file mkdir [file join $emit_work out]
    file attributes [file join $emit_work out] -permissions 0555
    set emit_prefix [emit_unprivileged]
} -body {
    list {*}[emit_run emit -xschem out] [emit_contents [file join $emit_work out]]
} -cleanup {
    set emit_prefix {}
    file attributes [file join $emit_work out] -permissions 0755
} -match glob -result {2 {} {{hydsa emit: no out/sky130A/size.tcl*}} {}}

# Restore the variables one by one, because unsetting the whole env array
# would cut it loose from the real environment for every later test file.
foreach emit_name [array names env] {
    if {![dict exists $emit_saved_env $emit_name]} {
        unset env($emit_name)
    }
}
array set env $emit_saved_env
file delete -force $emit_scratch
cleanupTests
