# hydsa_bitcell: 6T cell on SKY130 logic rules, drawn by Magic
# Run from the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc hydsa_bitcell.tcl

set width 4.24
set height 1.72

puts "tech: [tech name]"
drc off
snap internal
load hydsa_bitcell -silent
select top cell
erase *

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The cell is point-symmetric: every left-half shape is also painted turned
# by 180 degrees about the centre, which gives the right half.
proc pair {layer x1 y1 x2 y2} {
    global width height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$width - $x2}] [expr {$height - $y2}] \
        [expr {$width - $x1}] [expr {$height - $y1}]
}

proc tag {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# nwell for both pull-ups
rect nwell 1.275 0 [expr {$width - 1.275}] $height

# nmos strip: substrate tap at its end, pull-down 0.64 wide, pass gate 0.42 wide
pair psd 0.295 0 0.935 0.315
pair psd 0.935 0 1.145 0.19
pair ndiff 0.295 0.315 0.935 1.05
pair ndiff 0.515 1.05 0.935 $height

# pmos strip and the well tap island beside the other pull-up
pair pdiff 1.455 0.18 1.875 0.88
pair nsd 1.685 1.33 2.095 1.54

# inverter gate: jogs between the strips and ends in a contact pad beyond the other pull-up
pair poly 0.165 0.65 1.205 0.80
pair poly 1.055 0.445 1.205 0.80
pair poly 1.055 0.445 2.965 0.595
pair poly 2.695 0.355 2.965 0.685

# pass gate and its wordline contact pad
pair poly 0.105 1.245 1.065 1.395
pair poly 0.105 1.16 0.375 1.49

# diffusion contacts
pair psc 0.53 0.085 0.70 0.255
pair ndc 0.335 0.425 0.505 0.595
pair ndc 0.675 0.425 0.845 0.595
pair ndc 0.64 0.855 0.81 1.025
pair ndc 0.64 1.45 0.81 1.62
pair pdc 1.515 0.22 1.685 0.39
pair pdc 1.515 0.65 1.685 0.82
pair nsc 1.805 1.35 1.975 1.52

# poly contacts
pair pc 2.745 0.435 2.915 0.605
pair pc 0.155 1.24 0.325 1.41

# local interconnect
pair li 0.255 0.085 0.925 0.595
pair li 1.415 0.20 2.545 0.39
pair li 0.56 0.855 1.745 1.025
pair li 1.325 0.855 1.495 1.365
pair li 1.495 0.57 1.685 1.025
pair li 0.56 1.45 0.89 1.62
pair li 0.155 1.16 0.325 1.49

# mcon
pair mcon 0.53 0.29 0.70 0.46
pair mcon 2.035 0.22 2.205 0.39
pair mcon 0.64 1.45 0.81 1.62
pair mcon 0.155 1.24 0.325 1.41

# metal1: vss zig-zag, via pads
pair m1 0.50 0 0.73 0.96
rect m1 0.50 0.76 [expr {$width - 0.50}] 0.96
pair m1 1.96 0.175 2.28 0.435
pair m1 0.565 1.345 0.885 1.65
pair m1 0.11 1.16 0.37 1.48

# via1
pair via1 1.99 0.175 2.25 0.435
pair via1 0.595 1.375 0.855 1.635
pair via1 0.11 1.19 0.37 1.45

# metal2: bitlines, vdd, wordline pads
pair m2 0.595 0 0.855 $height
rect m2 1.99 0 2.25 $height
pair m2 0.10 1.135 0.38 1.505

# via2 and the wordline on metal3
pair via2 0.10 1.18 0.38 1.46
rect m3 0 0.235 $width 1.485

# ports on metal, storage nodes on local interconnect
tag bl metal2 0.595 0.8 0.855 0.9
tag blb metal2 [expr {$width - 0.855}] 0.8 [expr {$width - 0.595}] 0.9
tag wl metal3 2.0 0.8 2.3 0.9
tag vdd metal2 1.99 1.0 2.25 1.1
tag vss metal1 1.8 0.76 2.0 0.96
tag q locali 0.9 0.855 1.2 1.025
tag qb locali [expr {$width - 1.2}] [expr {$height - 1.025}] [expr {$width - 0.9}] [expr {$height - 0.855}]

foreach port {bl blb wl vdd vss} index {1 2 3 4 5} {
    select clear
    findlabel $port
    port make $index
}

# full rule deck
source [file join [file dirname [info script]] drc_full.tcl]

save hydsa_bitcell
gds write hydsa_bitcell.gds
quit -noprompt
