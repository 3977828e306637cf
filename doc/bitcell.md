# hydsa_bitcell on SKY130

`hydsa_bitcell` is the 6T cell that the `sa_col4` slice is sized against. It is drawn on the kit's logic rules, with no SRAM rule relaxation and nothing taken from the kit's own SRAM cells. It holds one bit on two cross-coupled inverters and reaches the bitlines through two nfet pass gates on the wordline.

## Schematic

```
                 vdd             vdd
                  |               |
          qb ---[MPUL]         [MPUR]--- q
                  |               |
  bl ---[MPGL]--- q               qb ---[MPGR]--- blb
           |      |               |        |
           wl     |               |        wl
          qb ---[MPDL]         [MPDR]--- q
                  |               |
                 vss             vss
```

The schematic is `cells/sky130A/hydsa_bitcell.sch`, and `make` netlists it with the kit's xschemrc into `build/xschem/hydsa_bitcell.spice`.

| device | role | type | W/L (um) |
|---|---|---|---|
| MPGL, MPGR | pass gates, bl to q and blb to qb | `sky130_fd_pr__nfet_01v8` | 0.42/0.15 |
| MPDL, MPDR | pull-downs | `sky130_fd_pr__nfet_01v8` | 0.64/0.15 |
| MPUL, MPUR | pull-ups | `sky130_fd_pr__pfet_01v8` | 0.42/0.15 |

The cell ratio (pull-down over pass gate) is 1.5 and the pull-up ratio is 1.0.

| port | layer | runs |
|---|---|---|
| `bl`, `blb` | metal2 | vertically, one pair per column |
| `wl` | metal3, strapped to the pass-gate poly | horizontally, one per row |
| `vdd` | metal2 | vertically, between the bitlines |
| `vss` | metal1 | vertically, with a strap through the middle of the cell |

The storage nodes `q` and `qb` are labelled on local interconnect, so benches can force or probe them as `xcell.q` on the extracted netlist too.

## Layout

![hydsa_bitcell, metal3 hidden](bitcell.png)

The Magic script `cells/sky130A/hydsa_bitcell.tcl` draws the cell, and `make` runs it into `build/magic/` (`.mag` and GDS). The picture was made from that GDS with `klayout -zz -r doc/bitcell_png.py -rd gds=build/magic/hydsa_bitcell.gds -rd png=doc/bitcell.png -rd hide=70/20`. Metal3 (the wordline) is hidden in it because it covers most of the cell.

The cell is a thin cell with four vertical diffusion strips: the nmos strip of the left half, the two pmos strips in one nwell, and the nmos strip of the right half. Each nmos strip carries its pass gate and pull-down in series, with `q` (or `qb`) on the shared diffusion between them. The layout is point-symmetric about the centre of the cell, so the right half is the left half turned by 180 degrees. Each inverter gate runs across its own nmos and pmos strips and ends in a poly contact beyond the other pull-up, where the other storage node reaches it on local interconnect. The pass-gate polys end in contacts at the cell's left and right edges, and a via stack takes each up to the wordline on metal3.

Wells and substrate are tied inside the cell, because sign-off judges it on its own. The p-tap sits at the end of each nmos strip, butted to the pull-down source. The n-taps are islands in the nwell beside each pull-up's source.

| dimension | value |
|---|---|
| width (column pitch) | 4.24 um |
| height (row pitch) | 1.72 um |
| drawn area | 7.29 um2 |
| kit SRAM cell, for comparison | 1.31 x 1.58 um (2.07 um2) |

The cell tiles at its bounding box: the next column abuts it unchanged, and the next row is mirrored about the horizontal edge. The nmos strips run into the top and bottom edges, so the diffusion, the p-taps and the metal1 `vss` lines continue into the mirrored row. `cells/sky130A/hydsa_bitcell_tile.tcl` builds a flat 2x2 tile in that arrangement, and sign-off checks it as its own cell (`hydsa_bitcell_tile`).

![2x2 tile, upper row mirrored](bitcell_tile.png)

On logic rules the cell is 3.5 times the area of the kit's SRAM cell. These rules set its size:

- the width of each outer zone, because a poly contact must stay 0.19 um from diffusion (licon.14)
- the gap between the nmos and pmos strips, from 0.34 um of ndiff to nwell and 0.18 um of nwell around pdiff
- the gap between the two pull-ups, which holds the n-tap islands 0.27 um from pdiff (diff/tap.3) and the cross-couple contacts 0.19 um from the taps
- the height, because a poly contact must stay 0.235 um from pdiff (licon.9), and each cross-couple contact sits between the end of one pull-up and the other pull-up's strip

A p-tap butted along the side of a strip does not work, because the ndiff must end with the butted junction (psd.5b). The p-tap at the end of the strip is widened along the cell edge, so its implant merges with the pull-up's implant across a full width. A narrower tap left a 0.32 um neck that KLayout's psdm.2 rule refuses.

## Figures

All figures come from benches of ours, run by sign-off at commit a425e65. The layout figures are those of `signoff run signoff/sa_col4_sky130.toml` (run A of `doc/hand_figures.md`), on the netlist that Magic extracts from the layout, with wire and contact resistance (`parasitics = "rc"`). The schematic figures come from `signoff sim signoff/sa_col4_sky130.toml BENCH --corner C --schematic`. The corners are the locked ones: tt at 27 C, ss at 125 C and ff at -40 C, all at 1.8 V.

### Read current and read disturb

`benches/bitcell_read.sp` holds the cell at `q = 0` with the wordline at VDD and both bitlines held at VDD. It prints the current that the cell sinks from `bl` and the bump on `q`.

| corner | architecture's estimate (uA) | `hydsa size` (uA) | schematic (uA) | layout (uA) | bump, schematic (mV) | bump, layout (mV) |
|---|---|---|---|---|---|---|
| tt | 131 | 139.7 | 130.7 | 124.8 | 221.2 | 233.0 |
| ss_hot | 88 | 102.6 | 87.5 | 84.7 | 224.1 | 231.8 |
| ff_cold | 184 | 180.2 | 184.5 | 173.3 | 218.6 | 235.4 |

The architecture's estimate was read from short ngspice runs of single devices, so the schematic agrees with it within 0.5 %. The hand figure of `hydsa size` solves the pass gate in saturation over the pull-down in triode with the kit's alpha-power constants, and has no body effect or narrow-width term. It is 7 % high at tt, 17 % high at ss_hot and 2 % low at ff_cold against the schematic, and `doc/hand_figures.md` holds it against the layout. The extracted cell draws about 5 % less than the schematic. Each diffusion contact is 185 ohm in the kit's extraction, and the bitline side has a single contact, so 239 ohm lie between `bl` and the pass gate. The pull-down source has two contacts in parallel (135 ohm to the `vss` label). That resistance also raises the bump by about 12 mV. The read noise margin below is measured with that bump in place.

### Noise margins and write trip

`benches/snm.sp` sweeps one storage node at a time on full cells and writes the two transfer curves for hold (wordline low) and for read (wordline high, bitlines held at VDD). `benches/snm.tcl` turns them into the side of the largest square in each lobe of the butterfly and prints the smaller lobe. The write trip is the `bl` voltage at which a stored 1 flips, with `blb` at VDD, found by a DC sweep of `bl` down from VDD.

| corner | hold SNM, schematic | hold SNM, layout | read SNM, schematic | read SNM, layout | write trip, schematic | write trip, layout |
|---|---|---|---|---|---|---|
| tt | 711.6 | 709.8 | 368.4 | 361.9 | 664.6 | 671.6 |
| ss_hot | 693.5 | 691.2 | 379.0 | 373.7 | 581.7 | 589.7 |
| ff_cold | 709.0 | 707.2 | 353.7 | 345.9 | 720.6 | 726.6 |

All values are in mV. The cell is read-stable and writable at every locked corner. The project's own rows ask for a hold SNM and a write trip of at least 20 % of VDD (360 mV) and a read SNM of at least 10 % (180 mV). The worst read SNM is 346 mV at ff_cold and the worst write trip is 590 mV at ss_hot. Both lobes come out equal, as they should for a symmetric cell. The measurement picks the smaller lobe, and `tests/snm.test` checks that on unequal lobes in both orders.

### Layout checks

In run A, `signoff run signoff/sa_col4_sky130.toml` passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex for `hydsa_bitcell` and for the 2x2 tile, and prints the stretch row `bitcell_width` as 4.24 um. The extracted cell carries 3.9 fF of wiring capacitance.
