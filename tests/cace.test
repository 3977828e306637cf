# hydsa emit -cace, and real CACE runs of a case datasheet and of the latch core

package require tcltest 2
namespace import tcltest::*

set cace_repo [file dirname [file dirname [file normalize [info script]]]]
set cace_cases [file join $cace_repo tests cases cace]

close [file tempfile cace_scratch]
file delete $cace_scratch
set cace_tree [file join $cace_scratch tree]
set cace_home [file join $cace_scratch home]
file mkdir $cace_home
set cace_saved_env [array get env]
set env(HOME) $cace_home

# The tree's own CACE, as .ci/run installs it. The scratch trees have none,
# so check finds this one on PATH.
set env(PATH) "[file join $cace_repo build cace-venv bin]:$env(PATH)"

set cace_lib [interp create]
$cace_lib eval [list source [file join $cace_repo lib hydsa.tcl]]
set cace_start [$cace_lib eval {set hydsa::latch::start_sizes}]
set cace_slice [$cace_lib eval {
    set cells [hydsa::size::cells sky130A]
    dict filter $cells script {key value} {expr {$key in $hydsa::slice::size_keys}}
}]

proc cace_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc cace_write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# The schematics of the starting sizes, written once by emit -xschem, since
# emit -cace and check take only those that emit wrote from the size.tcl
# beside them
set cace_sizes "[list set sizes $cace_start]\n[list set slice $cace_slice]\n"
set cace_emitted [file join $cace_scratch emitted]
cace_write [file join $cace_emitted sky130A size.tcl] $cace_sizes
exec [info nameofexecutable] [file join $cace_repo hydsa] emit -xschem $cace_emitted >& [file join $cace_scratch emit.log]

# A scratch tree of the command, its package, benches and sign-off files,
# with DIR = build/sa_col4 holding sizes, their schematics, stand-ins for
# the layout, and the record of a layout drawn from those sizes. Only emit
# -cace and the refusals of check read them here. check extracts the bitcell
# before it starts CACE, so its layout is real, drawn by make once.
proc cace_tree {} {
    file delete -force $::cace_tree
    file mkdir $::cace_tree
    foreach name {hydsa lib signoff benches cells kits Makefile} {
        file copy [file join $::cace_repo $name] [file join $::cace_tree $name]
    }
    set sky [file join $::cace_tree build sa_col4 sky130A]
    cace_write [file join $sky size.tcl] $::cace_sizes
    cace_write [file join $sky layout_sizes.tcl] $::cace_sizes
    foreach name {schematic_sizes.tcl sa_latch.sch sa_latch.sym sa_latch.spice sa_col4.sch sa_col4.sym sa_col4.spice} {
        file copy [file join $::cace_emitted sky130A $name] [file join $sky $name]
    }
    foreach suffix {gds mag} {
        cace_write [file join $sky sa_latch.$suffix] "* stand-in\n"
    }
    cace_write [file join $::cace_tree build xschem hydsa_bitcell.spice] ".subckt hydsa_bitcell bl blb wl vdd vss\n.ends\n"

    set drawn [file join $::cace_scratch bitcell hydsa_bitcell.mag]
    if {![file isfile $drawn]} {
        set here [pwd]
        cd $::cace_tree
        exec make build/magic/hydsa_bitcell.mag >& [file join $::cace_scratch make_bitcell.log]
        cd $here
        file mkdir [file dirname $drawn]
        file copy [file join $::cace_tree build magic hydsa_bitcell.mag] $drawn
    }
    file mkdir [file join $::cace_tree build magic]
    file copy -force $drawn [file join $::cace_tree build magic hydsa_bitcell.mag]
}

# a case's configuration, limits file and bench in place of the tree's own
proc cace_case {name} {
    file copy -force [file join $::cace_cases $name.toml] [file join $::cace_tree signoff sa_col4_sky130.toml]
    file copy -force [file join $::cace_cases $name.limits.toml] [file join $::cace_tree signoff sa_col4_sky130.limits.toml]
    file copy -force [file join $::cace_cases edges.sp] [file join $::cace_tree benches edges.sp]
}

proc cace_edit {path from to} {
    set file [file join $::cace_tree $path]
    set text [cace_read $file]
    if {[string first $from $text] < 0} {
        error "no $from in $path"
    }
    cace_write $file [string map [list $from $to] $text]
}

# status, stdout lines and stderr lines of hydsa in the tree
proc cace_run {args} {
    lassign [chan pipe] errors_in errors_out
    set here [pwd]
    cd $::cace_tree
    set status [catch {
        exec [info nameofexecutable] [file join $::cace_tree hydsa] {*}$args 2>@ $errors_out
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
    list $status [cace_lines $output] [cace_lines $errors]
}

proc cace_lines {text} {
    set text [string trimright $text \n]
    expr {$text eq "" ? {} : [split $text \n]}
}

# A cace first on PATH that prints its version and writes no summary, so
# check stops after the extraction of the other cells
proc cace_no_summary {} {
    set bin [file join $::cace_scratch bin]
    cace_write [file join $bin cace] "#!/bin/sh\n\[ \"\$1\" = --version \] && echo 'cace 2.13.0'\nexit 0\n"
    file attributes [file join $bin cace] -permissions 0755
    return $bin
}

proc cace_folder {} {
    file join $::cace_tree build sa_col4 sky130A cace
}

proc cace_files {} {
    set folder [cace_folder]
    set found {}
    foreach path [exec find $folder -type f] {
        lappend found [string range $path [string length $folder/] end]
    }
    lsort $found
}

# The spec lines of one figure in a datasheet, up to the next figure
proc cace_spec {datasheet figure} {
    set lines [split [cace_read [file join [cace_folder] $datasheet]] \n]
    set start [lsearch -exact $lines "      $figure:"]
    if {$start < 0} {
        return ""
    }
    set result {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![string match "        *" $line]} {
            break
        }
        lappend result [string trim $line]
    }
    return $result
}

# TOML as the sign-off files use it
test cace-1.1 {tables, arrays of tables and values} -body {
    set cace_file [makeFile {# comment
name = "a \"quoted\" word"   # after the value
count = 30
limit = -0.2e1
on = true
list = ["tt", "ss_hot"]
inline = {vddio = 3.0, kind = "x"}

[[spec]]
name = "first"

[[spec]]
name = "second"
max = 40

[spice]
options = "reltol=1e-4"
} cace_good.toml]
    $cace_lib eval [list hydsa::cace::read_toml $cace_file]
} -cleanup {
    removeFile cace_good.toml
} -result {name {a "quoted" word} count 30 limit -0.2e1 on true list {tt ss_hot} inline {vddio 3.0 kind x} spec {{name first} {name second max 40}} spice {options reltol=1e-4}}

test cace-1.2 {lines that TOML of the sign-off files never has are refused} -body {
    lmap cace_text {{max = = 40} {max 40} {list = ["a",} {name = "open} {name = "a" b} {x = 1
x = 2} {[[spec]}} {
        set cace_file [makeFile $cace_text cace_bad.toml]
        catch {$cace_lib eval [list hydsa::cace::read_toml $cace_file]} cace_message
        removeFile cace_bad.toml
        regsub {^.*/} $cace_message ""
    }
} -result {{cace_bad.toml:1: cannot read the value "= 40"} {cace_bad.toml:1: cannot read "max 40"} {cace_bad.toml:1: cannot read the value ""} {cace_bad.toml:1: cannot read the value ""open"} {cace_bad.toml:1: cannot read "name = "a" b"} {cace_bad.toml:2: x is given twice} {cace_bad.toml:1: cannot read "[[spec]"}}

# emit -cace on the tree's own configuration and limits
test cace-2.1 {emit -cace writes both datasheets, the testbenches, corners and post steps} -setup {
    cace_tree
} -body {
    lassign [cace_run emit -cace build/sa_col4] cace_status cace_output cace_errors
    list $cace_status $cace_output $cace_errors [cace_files]
} -result {0 {{sa_latch: sizes from build/sa_col4/sky130A/size.tcl} {sa_latch: no row holds a figure of bench latch_gm, so it is left out, as in sign-off} {sa_latch: CACE datasheet build/sa_col4/sky130A/cace/sa_latch.yaml, short form sa_latch_short.yaml, 4 testbenches} {sa_latch: CACE extracts build/sa_col4/sky130A/sa_latch.gds, which hydsa layout -magic build/sa_col4 writes, when hydsa check build/sa_col4 runs}} {} {sa_latch.yaml sa_latch_short.yaml scripts/latch_delay.py scripts/latch_offset.py scripts/latch_offset_mismatch.py scripts/read_core.py spiceinit templates/corners/ff_cold.spice templates/corners/ff_cold_mm.spice templates/corners/ss_hot.spice templates/corners/ss_hot_mm.spice templates/corners/tt.spice templates/corners/tt_mm.spice templates/latch_delay.sch templates/latch_offset.sch templates/latch_offset_mismatch.sch templates/read_core.sch}}

test cace-2.2 {every file but Magic's log says that it is generated} -body {
    lsort -unique [lmap name [lsearch -all -inline -not [cace_files] *.log] {
        set cace_text [cace_read [file join [cace_folder] $name]]
        expr {[string first "generated by hydsa emit -cace" [lindex [split $cace_text \n] 0]] >= 0
            || [string match *.sch $name] && [string first "T {generated by hydsa emit -cace}" $cace_text] >= 0}
    }]
} -result 1

test cace-2.3 {the limits of the rows, corners and seeds come from the limits file} -body {
    set cace_full [cace_read [file join [cace_folder] sa_latch.yaml]]
    list [cace_spec sa_latch.yaml offset_mv_3sigma] [cace_spec sa_latch.yaml offset_mv] \
        [cace_spec sa_latch.yaml sae_to_out_error_pct] [cace_spec sa_latch.yaml split_error_pct] \
        [regexp -inline -line {^    enumerate: .*$} $cace_full] [regexp -all {seed:\n.*\n        enumerate: \[1, 2, 3,[^\]]* 30\]} $cace_full]
} -result {{{display: 'latch_offset (mV), 3sigma of the samples'} minimum: {value: -60} maximum: {value: 60}} {{display: 'latch_offset_nominal (mV)'} minimum: {value: -0.2} maximum: {value: 0.2}} {{display: 'sae_to_out_hand (%)'} maximum: {value: 40}} {{display: 'split_hand (%)'} maximum: {value: 40}} {{    enumerate: [tt, ss_hot, ff_cold]}} 1}

test cace-2.4 {stretch rows and figures without a row are printed with the limit any} -body {
    list [cace_spec sa_latch.yaml sae_to_out_ps] [cace_spec sa_latch.yaml dl_high_ps]
} -result {{{display: 'latch_sae_to_out (ps), stretch'} minimum: {value: any} maximum: {value: any}} {{display: dl_high_ps} minimum: {value: any} maximum: {value: any}}}

test cace-2.5 {the short form runs the typical corner without Monte Carlo} -body {
    set cace_short [cace_read [file join [cace_folder] sa_latch_short.yaml]]
    list [regexp -all -inline -line {^    enumerate: .*$} $cace_short] [string first mismatch $cace_short] \
        [regexp -all -inline -line {^  [a-z_]+:$} $cace_short]
} -result {{{    enumerate: [tt]}} -1 {{  dl:} {  dlb:} {  sae:} {  pre_n:} {  dout:} {  dout_n:} {  vdd:} {  vss:} {  corner:} {  latch_offset:} {  latch_delay:} {  read_core:}}}

test cace-2.6 {a changed limit reaches the datasheet, in both files} -setup {
    cace_tree
    cace_edit signoff/sa_col4_sky130.toml "min = -60\nmax = 60" "min = -55.5\nmax = 54.5"
    cace_edit signoff/sa_col4_sky130.toml "unit = \"%\"\nmax = 40" "unit = \"%\"\nmax = 41.25"
} -body {
    lassign [cace_run emit -cace build/sa_col4] cace_status
    list $cace_status [cace_spec sa_latch.yaml offset_mv_3sigma] [cace_spec sa_latch.yaml split_error_pct]
} -result {0 {{display: 'latch_offset (mV), 3sigma of the samples'} minimum: {value: -55.5} maximum: {value: 54.5}} {{display: 'split_hand (%)'} maximum: {value: 41.25}}}

test cace-2.7 {the testbench holds the deck, which xschem gives back unchanged} -setup {
    cace_tree
    cace_run emit -cace build/sa_col4
    file mkdir [file join $cace_home .xschem]
} -body {
    set cace_out [file join $cace_scratch netlist]
    file mkdir $cace_out
    exec xschem -n -s -q -x --rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc] \
        -o $cace_out -N latch_delay.spice [file join [cace_folder] templates latch_delay.sch] >& [file join $cace_out xschem.log]
    set cace_netlist [cace_read [file join $cace_out latch_delay.spice]]
    set cace_deck [lrange [split [string trimright [cace_read [file join $cace_repo benches latch_delay.sp]] \n] \n] 1 end-1]
    set cace_echo {echo "$&dl_high_ps $&dlb_high_ps $&sae_to_out_ps $&tau_ps $&tau_small_ps" > CACE{simpath}/CACE{filename}_CACE{N}.data}
    list [expr {[string first [join [lrange $cace_deck 0 end-2] \n] $cace_netlist] >= 0}] \
        [expr {[string first "$cace_echo\n.endc" $cace_netlist] >= 0}] \
        [regexp -all -inline -line {^\.include .*$|^\.option .*$} $cace_netlist]
} -result {1 1 {{.include CACE{templates}/corners/CACE{corner}.spice} {.option seed=1} {.include CACE{DUT_path}}}}

test cace-2.8 {the mismatch testbench takes the _mm corner and a seed} -body {
    set cace_text [cace_read [file join [cace_folder] templates latch_offset_mismatch.sch]]
    list [regexp -all -inline -line {^\.include CACE.*$|^\.option .*$} $cace_text] \
        [cace_read [file join [cace_folder] templates corners ss_hot_mm.spice]]
} -result [list {{.include CACE\{templates\}/corners/CACE\{corner\}_mm.spice} {.option seed=CACE\{seed\}} {.include CACE\{DUT_path\}}} "* generated by hydsa emit -cace, corner ss_hot\n.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice ss_mm\n.temp 125\n.param vdd=1.8\n"]

test cace-2.9 {check extracts the bitcell from its layout, in the ports of its schematic} -setup {
    cace_tree
    cace_run emit -cace build/sa_col4
    set cace_path $env(PATH)
    set env(PATH) "[cace_no_summary]:$env(PATH)"
} -body {
    lassign [cace_run check -short build/sa_col4] cace_status cace_output cace_errors
    set cace_lines [split [cace_read [file join [cace_folder] templates cells hydsa_bitcell.spice]] \n]
    list $cace_status [lindex $cace_lines 0] [lsearch -inline -regexp $cace_lines {^\.subckt }] \
        [expr {[llength [lsearch -all -regexp $cace_lines {^X\d+ .* sky130_fd_pr__[np]fet_01v8 }]] == 6}] \
        [expr {[llength [lsearch -all -regexp $cace_lines {^C\d+ }]] > 10}]
} -cleanup {
    set env(PATH) $cace_path
} -result {2 {* extracted by hydsa check, by Magic from build/magic/hydsa_bitcell.mag with capacitance only} {.subckt hydsa_bitcell bl blb wl vdd vss} 1 1}

test cace-2.10 {the datasheet names the GDS and no .mag, and the testbenches take the DUT from CACE} -body {
    set cace_full [cace_read [file join [cace_folder] sa_latch.yaml]]
    list [regexp -all -inline -line {^  (?:layout|magic): .*$} $cace_full] \
        [lsort -unique [lmap cace_name [glob -directory [file join [cace_folder] templates] *.sch] {
            regexp -all -inline -line {^\.include CACE\\\{(?:DUT_path|root)\\\}.*$} [cace_read $cace_name]
        }]]
} -result {{{  layout: .}} {{{.include CACE\{DUT_path\}}}}}

test cace-2.11 {the datasheet names the layout that layout -magic writes, and emit needs no layout} -setup {
    cace_tree
    foreach cace_suffix {gds mag} {
        file delete [file join $cace_tree build sa_col4 sky130A sa_latch.$cace_suffix]
    }
} -body {
    lassign [cace_run emit -cace build/sa_col4] cace_status cace_output cace_errors
    list $cace_status $cace_errors [lindex [split [cace_read [file join [cace_folder] sa_latch.yaml]] \n] 1]
} -result {0 {} {# runs on CACE's extraction of sky130A/sa_latch.gds, which hydsa layout -magic writes}}

# refusals, each of which removes the earlier datasheet
proc cace_refused {args} {
    cace_tree
    cace_run emit -cace build/sa_col4
    if {![file exists [file join [cace_folder] sa_latch.yaml]]} {
        error "no datasheet to remove"
    }
    uplevel 1 $args
    lassign [cace_run emit -cace build/sa_col4] status output errors
    list $status $output $errors [cace_files]
}

# refusals of check, which extracts the other cells before CACE runs
proc cace_check_refused {args} {
    cace_tree
    cace_run emit -cace build/sa_col4
    uplevel 1 $args
    lassign [cace_run check -short build/sa_col4] status output errors
    list $status $errors [file exists [file join [cace_folder] templates cells]]
}

test cace-3.1 {no size.tcl} -body {
    cace_refused file delete [file join $cace_tree build sa_col4 sky130A size.tcl]
} -result {2 {} {{hydsa emit: no build/sa_col4/sky130A/size.tcl, size the latch with hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1, which writes build/sa_col4/sky130A/size.tcl}} {}}

test cace-3.2 {a garbled size.tcl} -body {
    cace_refused cace_write [file join $cace_tree build sa_col4 sky130A size.tcl] "set sizes \{MNL \{fingers 8 w 1.4\n"
} -match glob -result {2 {} {{hydsa emit: build/sa_col4/sky130A/size.tcl: *}} {}}

test cace-3.3 {no schematic of the latch core} -body {
    cace_refused file delete [file join $cace_tree build sa_col4 sky130A sa_latch.sch]
} -result {2 {} {{hydsa emit: no build/sa_col4/sky130A/sa_latch.sch, which CACE netlists, run hydsa emit -xschem build/sa_col4 first}} {}}

test cace-3.4 {no limits file} -body {
    cace_refused file delete [file join $cace_tree signoff sa_col4_sky130.limits.toml]
} -match glob -result {2 {} {{hydsa emit: no file */signoff/sa_col4_sky130.limits.toml}} {}}

test cace-3.5 {a garbled line in the limits file} -body {
    cace_refused cace_edit signoff/sa_col4_sky130.limits.toml "max = 60" "max = = 60"
} -match glob -result {2 {} {{hydsa emit: */signoff/sa_col4_sky130.limits.toml:*: cannot read the value "= 60"}} {}}

test cace-3.6 {a limit that is not a number} -body {
    cace_refused cace_edit signoff/sa_col4_sky130.toml "min = -60" "min = \"-60 mV\""
} -result {2 {} {{hydsa emit: signoff/sa_col4_sky130.toml: row latch_offset has min -60 mV, not a number}} {}}

test cace-3.7 {a limits file without corners} -body {
    cace_refused cace_edit signoff/sa_col4_sky130.limits.toml {[[corner]]} {[[other]]}
} -result {2 {} {{hydsa emit: signoff/sa_col4_sky130.limits.toml has no corner}} {}}

test cace-3.8 {a deck with an @ word that xschem would replace} -body {
    cace_refused cace_edit benches/latch_delay.sp "tran 2p 3n\n" "tran 2p 3n\necho @name\n"
} -match glob -result {2 {} {{hydsa emit: */benches/latch_delay.sp: xschem would read the @ in "echo @name" as an attribute}} {}}

test cace-3.9 {a figure that a row holds but neither the deck nor a post step gives} -body {
    cace_refused cace_edit signoff/sa_col4_sky130.toml "latch_delay.sae_to_out_ps\"" "latch_gm.sae_to_out_ps\""
} -result {2 {} {{hydsa emit: rows of latch_gm hold sae_to_out_ps, which the deck does not print and no post step gives}} {}}

test cace-3.10 {check: no netlist of a cell that a bench places} -body {
    cace_check_refused file delete [file join $cace_tree build xschem hydsa_bitcell.spice]
} -result {2 {{hydsa check: no netlist build/xschem/hydsa_bitcell.spice of hydsa_bitcell, which bench read_core places}} 0}

test cace-3.11 {check: no layout of a cell that a bench places} -body {
    cace_check_refused file delete [file join $cace_tree build magic hydsa_bitcell.mag]
} -result {2 {{hydsa check: no layout build/magic/hydsa_bitcell.mag of hydsa_bitcell, which bench read_core places}} 0}

# the configuration's bitcell layout moved to a garbled file
proc cace_garbled_layout {} {
    cace_write [file join $::cace_tree build magic garbled hydsa_bitcell.mag] "not a layout\n"
    cace_edit signoff/sa_col4_sky130.toml {layout = "build/magic/hydsa_bitcell.mag"} {layout = "build/magic/garbled/hydsa_bitcell.mag"}
}

test cace-3.12 {check: a layout from which Magic extracts no subcircuit} -body {
    cace_check_refused cace_garbled_layout
} -result {2 {{hydsa check: Magic extracted no netlist of hydsa_bitcell from build/magic/garbled/hydsa_bitcell.mag, see build/sa_col4/sky130A/cace/hydsa_bitcell.magic.log}} 0}

test cace-3.13 {check: a layout without the vss port of the schematic} -body {
    cace_check_refused cace_edit build/magic/hydsa_bitcell.mag "rlabel metal1 360 152 400 192 0 vss\nport 5 nsew\n" ""
} -result {2 {{hydsa check: Magic's netlist of build/magic/hydsa_bitcell.mag gives hydsa_bitcell the ports bl blb wl vdd, not those of build/xschem/hydsa_bitcell.spice (bl blb wl vdd vss)}} 0}

test cace-3.14 {check: a layout that is not a .mag} -body {
    cace_check_refused cace_edit signoff/sa_col4_sky130.toml {layout = "build/magic/hydsa_bitcell.mag"} {layout = "build/magic/hydsa_bitcell.gds"}
} -result {2 {{hydsa check: the layout build/magic/hydsa_bitcell.gds of hydsa_bitcell is not a .mag}} 0}

test cace-3.15 {check: no GDS of the latch core, naming layout -magic} -body {
    cace_check_refused file delete [file join $cace_tree build sa_col4 sky130A sa_latch.gds]
} -result {2 {{hydsa check: no build/sa_col4/sky130A/sa_latch.gds, draw the layout with hydsa layout -magic build/sa_col4}} 0}

# new sizes and their schematics, and no new layout
proc cace_resized {} {
    cace_edit build/sa_col4/sky130A/size.tcl "MNL    \{fingers 8 w 1.0 l" "MNL    \{fingers 8 w 1.05 l"
    cace_run emit -xschem build/sa_col4
}

test cace-3.16 {check: sizes changed after the layout was drawn, naming layout -magic} -body {
    cace_check_refused cace_resized
} -result {2 {{hydsa check: the layout in build/sa_col4/sky130A was drawn from other sizes than build/sa_col4/sky130A/size.tcl, draw it again with hydsa layout -magic build/sa_col4}} 0}

test cace-3.17 {check: a layout that was stopped before its record, naming layout -magic} -body {
    cace_check_refused file delete [file join $cace_tree build sa_col4 sky130A layout_sizes.tcl]
} -result {2 {{hydsa check: no build/sa_col4/sky130A/layout_sizes.tcl, so the layout in build/sa_col4/sky130A was not drawn to the end, draw it again with hydsa layout -magic build/sa_col4}} 0}

# Real CACE runs on a case bench that prints figures just past and just
# inside a limit of 40, at the typical corner
proc cace_real_tree {name} {
    cace_tree
    cace_case $name
    file delete [file join $::cace_tree build sa_col4 sky130A sa_latch.sch] [file join $::cace_tree build sa_col4 sky130A sa_latch.gds]
    cace_run emit -xschem build/sa_col4
    cace_run layout -magic build/sa_col4
    cace_run emit -cace build/sa_col4
}

proc cace_statuses {output} {
    set result {}
    foreach line $output {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] == 12 && [lindex $cells 3] ni {Result ""} && ![string match :* [lindex $cells 3]]} {
            lappend result [list [lindex $cells 3] [lindex [lindex $cells 10] 0]]
        }
    }
    return $result
}

test cace-4.1 {CACE fails exactly the rows just past their limit} -setup {
    cace_real_tree edges
} -body {
    lassign [cace_run check -short build/sa_col4] cace_status cace_output cace_errors
    list $cace_status [string match "hydsa check: CACE 2.13.0 on *" [lindex $cace_output 0]] [cace_statuses $cace_output] $cace_errors
} -result {2 1 {{over_max Fail} {under_min Fail} {inside_max Pass} {inside_min Pass} {free Pass}} {{hydsa check: CACE reports 2 of 5 rows missed}}}

test cace-4.2 {rows just inside their limit pass} -setup {
    cace_real_tree inside
} -body {
    lassign [cace_run check -short build/sa_col4] cace_status cace_output cace_errors
    list $cace_status [cace_statuses $cace_output] [lindex $cace_output end] $cace_errors
} -result {0 {{over_max Pass} {under_min Pass} {inside_max Pass} {inside_min Pass} {free Pass}} {hydsa check: CACE passes all 5 rows} {}}

# One figure of CACE against signoff sim, for the same deck and corner:
# sae_to_out_ps of latch_delay at tt, each on its own extraction of the
# layout. The two extractions differ a little, and a factor of 2 or a swapped
# edge is far outside 5 %. Both figures are printed.
test cace-5.1 {CACE and signoff sim agree on sae_to_out_ps at tt} -setup {
    cace_tree
    file delete [file join $cace_tree build sa_col4 sky130A sa_latch.sch] [file join $cace_tree build sa_col4 sky130A sa_latch.gds] \
        [file join $cace_tree build xschem hydsa_bitcell.spice]
    set cace_here [pwd]
    cd $cace_tree
    exec make build/xschem/hydsa_bitcell.spice >& [file join $cace_scratch make.log]
    cd $cace_here
    cace_run size -pdk sky130A -rows 16 -mux 4 -split 0.10 -cbl auto
    cace_run emit -xschem build/sa_col4
    cace_run layout -magic build/sa_col4
    cace_run emit -cace build/sa_col4
} -body {
    lassign [cace_run check -short build/sa_col4] cace_status cace_output cace_errors
    set cace_row [lsearch -inline $cace_output {| latch_sae_to_out*}]
    set cace_ps [string trim [lindex [split $cace_row |] 5]]

    set cace_here [pwd]
    cd $cace_tree
    catch {exec signoff sim signoff/sa_col4_sky130.toml latch_delay --corner tt 2>@1} cace_signoff_output
    cd $cace_here
    if {![regexp {sae_to_out_ps=([0-9.eE+-]+)} $cace_signoff_output -> cace_signoff_ps]} {
        return [list $cace_status $cace_errors $cace_signoff_output]
    }
    puts "cace-5.1: sae_to_out_ps at tt, CACE $cace_ps, signoff sim $cace_signoff_ps"
    list [string is double -strict $cace_ps] [expr {abs($cace_ps / $cace_signoff_ps - 1) < 0.05}] $cace_ps $cace_signoff_ps
} -match glob -result {1 1 * *}

# Finding R10: the commands as a user types them, from size to check, into
# an empty DIR. Each one must end with status 0, and check must pass on the
# layout that layout -magic drew after the datasheet was written.
test cace-6.1 {the SKY130 commands in the user's order on an empty folder} -setup {
    cace_tree
    file delete -force [file join $cace_tree build sa_col4] [file join $cace_tree build xschem]
    set cace_here [pwd]
    cd $cace_tree
    exec make build/xschem/hydsa_bitcell.spice >& [file join $cace_scratch make.log]
    cd $cace_here
} -body {
    set cace_statuses {}
    foreach cace_command {
        {size -pdk sky130A -rows 16 -mux 4 -split 0.10}
        {emit -xschem build/sa_col4}
        {emit -cace build/sa_col4}
        {layout -magic build/sa_col4}
        {check -short build/sa_col4}
    } {
        lassign [cace_run {*}$cace_command] cace_status cace_output cace_errors
        lappend cace_statuses [list [lindex $cace_command 0] $cace_status $cace_errors]
    }
    list $cace_statuses [lindex $cace_output end]
} -match glob -result {{{size 0 {}} {emit 0 {}} {emit 0 {}} {layout 0 {}} {check 0 {}}} {hydsa check: CACE passes all * rows}}

interp delete $cace_lib
# Tcl loses track of the process environment after array unset env, so
# every name is put back or removed one by one.
foreach cace_name [array names env] {
    if {![dict exists $cace_saved_env $cace_name]} {
        unset env($cace_name)
    }
}
array set env $cace_saved_env
file delete -force $cace_scratch
cleanupTests
