# Magic's full DRC of the top cell, sourced by the cell scripts. The log lines
# "drc: N kinds" and "drc error: ..." are what the Makefile reads.

drc style drc(full)
drc on
select top cell
# errors of edge shapes can lie outside the cell, and DRC lists only those under the box
box grow c 1um
drc check
drc catchup
set errors [drc listall why]
puts "drc: [expr {[llength $errors] / 2}] kinds"
foreach {why boxes} $errors {
    puts "drc error: $why"
    foreach b $boxes { puts "    at $b" }
}
