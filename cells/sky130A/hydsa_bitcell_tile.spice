* 2x2 tile of hydsa_bitcell: two columns, two rows
.subckt hydsa_bitcell_tile bl0 blb0 bl1 blb1 wl0 wl1 vdd vss
x00 bl0 blb0 wl0 vdd vss hydsa_bitcell
x10 bl1 blb1 wl0 vdd vss hydsa_bitcell
x01 bl0 blb0 wl1 vdd vss hydsa_bitcell
x11 bl1 blb1 wl1 vdd vss hydsa_bitcell
.ends
