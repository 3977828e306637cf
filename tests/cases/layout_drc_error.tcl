# layout_case for the tests of run_magic: two metal1 squares 0.1 um apart,
# below the 0.14 um spacing of the rules
puts "tech: [tech name]"
drc off
snap internal
load layout_case -silent
box 0um 0um 1um 1um
paint m1
box 1.1um 0um 2.1um 1um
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
