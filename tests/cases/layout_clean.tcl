# layout_case for the tests of run_magic: one metal1 square, DRC clean
puts "tech: [tech name]"
drc off
snap internal
load layout_case -silent
box 0um 0um 1um 1um
paint m1
drc style drc(full)
drc on
select top cell
box grow c 1um
drc check
drc catchup
set errors [drc listall why]
puts "drc: [expr {[llength $errors] / 2}] kinds"
save layout_case
gds write layout_case.gds
lef write layout_case.lef
quit -noprompt
