# benches over corners and Monte Carlo, by CACE or by signoff sim

namespace eval hydsa::check {
    namespace path ::hydsa

    # CACE as .ci/run installs it, then any other on PATH
    variable venv build/cace-venv/bin/cace

    # CACE's summary columns and its words for a row's status
    variable columns 10
    variable states {Pass Fail Error Skip Unknown Cancel}
}

proc hydsa::check {options} {
    global env
    set dir [dict get $options DIR]
    set short [dict get $options -short]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail check "PDK_ROOT is not set"
    }
    set folder [cace::folder $dir]
    set datasheet [file join $folder [expr {$short ? "sa_latch_short.yaml" : "sa_latch.yaml"}]]
    if {![file isfile $datasheet]} {
        fail check "no $datasheet, write it with hydsa emit -cace $dir"
    }
    emit::require_current check $dir sky130A 1
    check::layout_current $dir

    lassign [check::find_cace] program reason
    if {$program eq ""} {
        return [check::signoff $dir $short $reason $datasheet]
    }
    check::cells $folder
    check::cace $program $datasheet $folder $short
}

# The layout that the datasheet names must exist and must have been drawn
# from the size.tcl beside it. hydsa layout writes its record of that file
# last, so a run that was stopped halfway leaves none.
proc hydsa::check::layout_current {dir} {
    set sky [file join $dir sky130A]
    foreach name [list $hydsa::cace::cell.gds $hydsa::cace::cell.mag] {
        if {![file isfile [file join $sky $name]]} {
            fail check "no [file join $sky $name], draw the layout with hydsa layout -magic $dir"
        }
    }
    set size_file [file join $sky size.tcl]
    if {![file isfile $size_file]} {
        fail check "no $size_file, size the slice with hydsa size and draw it again with hydsa layout -magic $dir"
    }
    set record [file join $sky $hydsa::layout::record]
    if {![file isfile $record]} {
        fail check "no $record, so the layout in $sky was not drawn to the end, draw it again with hydsa layout -magic $dir"
    }
    if {[guard check {hydsa::read_file $record}] ne [guard check {hydsa::read_file $size_file}]} {
        fail check "the layout in $sky was drawn from other sizes than $size_file, draw it again with hydsa layout -magic $dir"
    }
}

# Every cell that a testbench of the datasheet includes is extracted from the
# layout that the configuration names, afresh on every check.
proc hydsa::check::cells {folder} {
    set spec [guard check {hydsa::cace::spec}]
    set wanted {}
    foreach template [lsort [glob -nocomplain -directory [file join $folder templates] *.sch]] {
        set bench [regsub {_mismatch$} [file rootname [file tail $template]] ""]
        foreach {- name} [regexp -all -inline {templates\\?\}/cells/([A-Za-z0-9_]+)\.spice} [hydsa::read_file $template]] {
            if {![dict exists $wanted $name]} {
                dict set wanted $name $bench
            }
        }
    }
    guard check {file delete -force [file join $folder templates cells]}
    dict for {name bench} $wanted {
        if {![dict exists $spec cells $name]} {
            fail check "a testbench of $bench includes $name, which [dict get $spec config] does not name"
        }
        set text [guard check [list hydsa::cace::extract $name [dict get $spec cells $name] $bench [dict get $spec config] $folder]]
        guard check [list hydsa::write_file [file join $folder templates cells $name.spice] $text]
    }
}

# The CACE command and its version, or an empty command and the reason.
# Running --version imports the package, so a broken install shows here.
proc hydsa::check::find_cace {} {
    variable venv
    set program [file join [cace::root] $venv]
    if {![file executable $program]} {
        set program [lindex [auto_execok cace] 0]
    }
    if {$program eq ""} {
        return [list "" "no cace command in [file dirname $venv] or on PATH"]
    }
    if {[catch {exec $program --version 2>@1} output]} {
        return [list "" "$program does not start: [lindex [split $output \n] 0]"]
    }
    if {![regexp {^cace (\S+)$} [string trim $output] -> version]} {
        return [list "" "$program --version printed \"[string range [string trim $output] 0 60]\""]
    }
    list $program ""
}

proc hydsa::check::cace {program datasheet folder short} {
    global env
    set form [expr {$short ? "short" : "full"}]
    set runs [file normalize [file join $folder runs $form]]
    set log [file join $folder runs $form.log]

    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        fail check "HOME is not set, xschem needs it"
    }
    guard check {
        file delete -force $runs $log
        file mkdir $runs

        # xschem exits 1 without a netlist when HOME has no .xschem
        file mkdir [file join $env(HOME) .xschem]
    }

    regexp {^cace (\S+)$} [string trim [exec $program --version 2>@1]] -> version
    puts "hydsa check: CACE $version on $datasheet, [expr {$short ? "typical corner without" : "every corner with"}] Monte Carlo"

    # CACE extracts the latch core with capacitance, as sign-off does. At most
    # two ngspice runs go at once, each with one thread from the spiceinit.
    # Parameters run one after the other: CACE 2.13.0 loads every user script
    # as the same module, so two post scripts at once can run with each
    # other's globals. That failed one script and left CACE spinning in a CI
    # run at commit 6180301.
    set command [list $program [file normalize $datasheet] --source pex --jobs 2 --parallel-parameters 1 \
        --no-plot --no-progress-bar --run-path $runs]
    set status [run $command $log]

    set summaries [glob -nocomplain -directory $runs RUN_*/summary.md]
    if {[llength $summaries] != 1} {
        fail check "CACE exited with $status and wrote [llength $summaries] summaries in $runs, see $log"
    }
    set summary [lindex $summaries 0]
    set channel [open $summary]
    set text [read $channel]
    close $channel
    puts [string trim $text \n]

    verdict [read_summary $text $summary] [expected $datasheet] $status $summary
}

# exit status of a command whose output goes to a log
proc hydsa::check::run {command log} {
    try {
        exec {*}$command >& $log
    } trap CHILDSTATUS {message options} {
        return [lindex [dict get $options -errorcode] 2]
    } on error message {
        fail check "[lindex $command 0] did not run: $message"
    }
    return 0
}

# rows of CACE's summary table as lists of cells, every line read
proc hydsa::check::read_summary {text path} {
    variable columns
    variable states
    set lines [split [string trimright $text \n] \n]
    set rows {}
    set header 0
    set count 0
    foreach line $lines {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match "# CACE Summary for *" $line] || [string match "**netlist source**: *" $line]} {
            continue
        }
        if {![string match {|*|} $line]} {
            fail check "$path:$count: cannot read \"$line\""
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim [string map [list \u200b ""] $cell]}]
        if {[llength $cells] != $columns} {
            fail check "$path:$count: [llength $cells] columns, CACE writes $columns"
        }
        if {!$header} {
            if {[lindex $cells 0] ne "Parameter" || [lindex $cells end] ne "Status"} {
                fail check "$path:$count: no header line"
            }
            incr header
            continue
        }
        if {$header == 1} {
            if {![regexp {^[:| -]+$} $line]} {
                fail check "$path:$count: no separator line under the header"
            }
            incr header
            continue
        }
        set state [lindex [lindex $cells end] 0]
        if {$state ni $states} {
            fail check "$path:$count: status \"[lindex $cells end]\" is none of [join $states {, }]"
        }
        lappend rows $cells
    }
    if {$header < 2} {
        fail check "$path: no result table"
    }
    return $rows
}

# spec entries of the datasheet, one display line each
proc hydsa::check::expected {datasheet} {
    set channel [open $datasheet]
    set text [read $channel]
    close $channel
    llength [regexp -all -inline -line {^        display: } $text]
}

# CACE's own statuses decide. A status that disagrees with its rows, or a
# table with rows missing, is taken for a garbled result.
proc hydsa::check::verdict {rows expected status path} {
    if {[llength $rows] != $expected} {
        fail check "$path has [llength $rows] rows, the datasheet has $expected"
    }
    set counts [dict create Pass 0 Fail 0]
    foreach row $rows {
        dict incr counts [lindex [lindex $row end] 0]
    }
    set others [expr {[llength $rows] - [dict get $counts Pass] - [dict get $counts Fail]}]
    if {$others} {
        fail check "CACE could not evaluate $others of [llength $rows] rows, see $path"
    }
    if {[dict get $counts Fail]} {
        if {$status == 0} {
            fail check "CACE exited with 0 beside [dict get $counts Fail] failed rows in $path"
        }
        fail check "CACE reports [dict get $counts Fail] of [llength $rows] rows missed"
    }
    if {$status != 0} {
        fail check "CACE exited with $status although every row of $path passed"
    }
    puts "hydsa check: CACE passes all [llength $rows] rows"
}

# The same benches through signoff sim at the datasheet's corners. signoff
# sim extracts the layout that its configuration names, so that must be the
# one in DIR.
proc hydsa::check::signoff {dir short reason datasheet} {
    puts "hydsa check: CACE is not available ($reason), so the benches run through signoff sim on the extracted layouts instead"

    set root [cace::root]
    set spec [guard check {hydsa::cace::spec}]
    if {[auto_execok signoff] eq ""} {
        fail check "signoff is not on PATH either"
    }

    # signoff sim reads the configuration and not the datasheet, so the
    # datasheet must be the one that emit -cace writes from it today
    set expected [guard check {hydsa::cace::datasheet_text $spec [hydsa::cace::decks $spec] $short}]
    if {[guard check [list hydsa::read_file $datasheet]] ne $expected} {
        fail check "$datasheet is not the datasheet that hydsa emit -cace writes from [dict get $spec config], write it again with hydsa emit -cace $dir"
    }

    set config [dict get $spec config]
    set settings [guard check [list hydsa::cace::read_toml [file join $root $config]]]
    set configured ""
    foreach entry [dict get $settings cell] {
        if {[dict get $entry name] eq $hydsa::cace::cell && [dict exists $entry layout]} {
            set configured [file join $root [dict get $entry layout]]
        }
    }
    set layout [file join $dir sky130A $hydsa::cace::cell.mag]
    if {![file isfile $layout]} {
        fail check "no $layout, draw it with hydsa layout -magic $dir"
    }
    if {$configured eq "" || ![file isfile $configured]} {
        fail check "$config names no layout of $hydsa::cace::cell that exists"
    }
    if {[hydsa::read_file $configured] ne [hydsa::read_file $layout]} {
        fail check "signoff sim extracts $configured, which differs from $layout"
    }

    set corners [expr {$short ? [dict get $spec typical] : [join [dict keys [dict get $spec corners]] ,]}]
    set failed {}
    set here [pwd]
    cd $root
    try {
        foreach bench [dict keys [dict get $spec benches]] {
            set command [list signoff sim $config $bench --corner $corners]
            if {$short} {
                lappend command --samples 0
            }
            puts "hydsa check: [join $command]"
            if {[catch {exec {*}$command >@ stdout 2>@ stdout} message options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                    fail check "signoff sim did not run on $bench: $message"
                }
                lappend failed $bench
            }
        }
    } finally {
        cd $here
    }
    if {[llength $failed]} {
        fail check "signoff sim reports a miss or a failed run on [join $failed {, }]"
    }
    puts "hydsa check: signoff sim passes every bench"
}

