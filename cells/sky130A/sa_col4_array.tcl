# sa_col4 under four columns of 16 hydsa_bitcell rows, flattened for sign-off
# Run in an output folder of its own. The two cells are read from build/.

set width 4.24
set height 1.72
set rows 16

set build [file normalize [file join [file dirname [info script]] .. .. build]]
addpath [file join $build magic]
addpath [file join $build sa_col4 sky130A]

puts "tech: [tech name]"
drc off
snap internal
load array_hier -silent

# slice at the origin, as drawn
box 0 0 0 0
getcell sa_col4 child 0 0

# the seam is the slice's top edge; Magic's internal unit is 5 nm here
set seam [expr {[lindex [box values] 3] / 200.0}]
puts "seam: $seam"

# bitcells above the seam, odd rows mirrored
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$seam + $row * $height}]
    set orientation [expr {$row % 2 ? "v" : ""}]
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$column * $width}]
        box ${x}um ${y}um ${x}um ${y}um
        getcell hydsa_bitcell {*}$orientation
    }
}

# slice port labels, in internal units, which hold as the slice is not moved
load sa_col4 -silent
set slice_ports {pre_n sel0 sel1 sel2 sel3 sae we din dout dout_n vdd vss}
foreach name $slice_ports {
    box 0 0 0 0
    select clear
    findlabel $name
    set place($name) [box values]
    select area label
    set place($name) [list [lindex [setlabel layer] 0] {*}$place($name)]
}
select clear

load array_hier -silent
flatten -nolabels sa_col4_array
load sa_col4_array -silent

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# wordlines on metal3, one a row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$seam + $row * $height}]
    tag wl$row metal3 2.0 [expr {$y + 0.8}] 2.3 [expr {$y + 0.9}]
}

# bitlines on metal2 in row 0
foreach column {0 1 2 3} {
    set x [expr {$column * $width}]
    set xb [expr {$x + $width - 0.855}]
    tag bl$column metal2 [expr {$x + 0.595}] [expr {$seam + 0.8}] [expr {$x + 0.855}] [expr {$seam + 0.9}]
    tag blb$column metal2 $xb [expr {$seam + 0.8}] [expr {$xb + 0.26}] [expr {$seam + 0.9}]
}

# slice ports where the slice has them
foreach name $slice_ports {
    lassign $place($name) layer x1 y1 x2 y2
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

set ports {}
for {set row 0} {$row < $rows} {incr row} {
    lappend ports wl$row
}
lappend ports bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 {*}$slice_ports
set index 0
foreach name $ports {
    select clear
    findlabel $name
    port make [incr index]
}
select clear

# full rule deck
source [file join [file dirname [info script]] drc_full.tcl]

save sa_col4_array
gds write sa_col4_array.gds
quit -noprompt
