# 2x2 tile of hydsa_bitcell, upper row mirrored, flattened for sign-off
# Run in the folder that holds hydsa_bitcell.mag.

set width 4.24
set height 1.72

puts "tech: [tech name]"
drc off
snap internal
load tile_hier -silent
foreach {column row orientation} {0 0 {} 1 0 {} 0 1 v 1 1 v} {
    set x [expr {$column * $width}]
    set y [expr {$row * $height}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell hydsa_bitcell {*}$orientation
}
flatten -nolabels hydsa_bitcell_tile
load hydsa_bitcell_tile -silent

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# columns: bitlines and vdd on metal2, vss on metal1
foreach column {0 1} {
    set x [expr {$column * $width}]
    set xb [expr {$x + $width - 0.855}]
    tag bl$column metal2 [expr {$x + 0.595}] 0.8 [expr {$x + 0.855}] 0.9
    tag blb$column metal2 $xb 0.8 [expr {$xb + 0.26}] 0.9
    tag vdd metal2 [expr {$x + 1.99}] 1.0 [expr {$x + 2.25}] 1.1
    tag vss metal1 [expr {$x + 1.8}] 0.76 [expr {$x + 2.0}] 0.96
}

# rows: wordlines on metal3
tag wl0 metal3 2.0 0.8 2.3 0.9
tag wl1 metal3 2.0 [expr {2 * $height - 0.9}] 2.3 [expr {2 * $height - 0.8}]

# full rule deck
source [file join [file dirname [info script]] drc_full.tcl]

save hydsa_bitcell_tile
gds write hydsa_bitcell_tile.gds
quit -noprompt
