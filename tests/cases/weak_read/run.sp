* a read deck as signoff sim writes it, cut down
.include cells.spice
xc0_0_0 bl0_0 blb0_0 wl0 vdd_0 0 hydsa_bitcell
xc1_0_0 bl0_0 blb0_0 0 vdd_0 0 hydsa_bitcell
xc0_1_0 bl1_0 blb1_0 wl0 vdd_0 0 hydsa_bitcell
xc0_0_1 bl0_1 blb0_1 wl0 vdd_1 0 hydsa_bitcell
.end
