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

The architecture's estimate was read from short ngspice runs of single devices, so the schematic agrees with it within 0.5 %. The hand figure of `hydsa size` solves the pass gate in saturation over the pull-down in triode with the kit's alpha-power constants, and has no body effect or narrow-width term. It was 7 % high at tt, 17 % high at ss_hot and 2 % low at ff_cold against the schematic. Since run K of `doc/hand_figures.md` it takes the laws that `hydsa kit` measures on the cell's own pass gate and pull-down, with the pass gate's body effect, and lies within 4 % of the extracted cell at every corner. The extracted cell draws about 5 % less than the schematic. Each diffusion contact is 185 ohm in the kit's extraction, and the bitline side has a single contact, so 239 ohm lie between `bl` and the pass gate. The pull-down source has two contacts in parallel (135 ohm to the `vss` label). That resistance also raises the bump by about 12 mV. The read noise margin below is measured with that bump in place.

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

## Local mismatch

Benches that skew a cell by a few sigma need the threshold sigma of each kind of device in it. We measure it with a Monte Carlo of the kit's own local mismatch at tt and 27 C, and keep the result in `benches/study/bitcell_sigma/sigma.tcl`, which a later script can `source`. Each variable is a dict keyed by `pass`, `pulldown` and `pullup`, except the count.

| variable | holds |
|---|---|
| `bitcell_samples` | instances of each device in the Monte Carlo (100) |
| `bitcell_nominal_mv` | threshold with mismatch off |
| `bitcell_mean_mv` | mean threshold over the instances |
| `bitcell_sigma_mv` | sample sigma of the threshold |
| `bitcell_three_sigma_mv` | 3 sigma, the gate offset of a 3-sigma device |

For example, `dict get $bitcell_three_sigma_mv pass` gives 174.6 after the file is sourced. A 3-sigma device is modelled as a source of that value in series with its gate, in whichever direction the bench needs.

### Method

`benches/study/bitcell_sigma/run.tcl` reads the sizes of the six devices from the schematic and refuses a cell whose two halves differ. It writes two decks, `bitcell_sigma.sp` with 100 instances of each device and `bitcell_nominal.sp` with one instance of each and mismatch off, runs them in `build/bitcell_sigma/` under the current folder, where a link named `pdk` to `$PDK_ROOT` lets the decks load the kit without a path of the machine, and writes both decks and `sigma.tcl` beside itself (or into a folder given as its one argument). `post.tcl` reads the two logs and prints the table, and it also runs on its own as `tclsh benches/study/bitcell_sigma/post.tcl MISMATCH_LOG NOMINAL_LOG`.

Mismatch is switched on as sign-off does it for a sample. The header of sample N (in `signoff sim signoff/sa_col4_sky130.toml snm --corner tt --samples 30`, for example) sets `MC_MM_SWITCH=1` and `.option seed=N` and includes the continuous models of `libs.tech/combined`. The section `tt_mm` of `sky130.lib.spice` holds the same switches and includes, so the deck loads that section. In ngspice 45 every instance of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8` then draws its own `AGAUSS` into its `delvto` when the netlist is expanded, and the draws follow `.options seed`, which is 1 here. Test `sigma-3.1` runs the study's deck with two instances of each device and checks that the two differ, that a second run gives the same numbers, and that the two are equal with mismatch off.

Every instance has its own drain supply at |Vds| = 50 mV, with source and bulk at 0 V, and the gates of each type share one DC sweep from 0 to 1.8 V in 1 mV steps. The threshold of an instance is the gate voltage at which its own drain current reaches 100 nA x W/L, found by a `meas` on its supply. We use this constant-current threshold because a source in series with the gate shifts exactly that voltage. The pfets sit below their grounded source, so their thresholds come out as |Vgs|. The sigma is the sample sigma (over n - 1).

### Results

The run was `taskset -c 4-7 tclsh benches/study/bitcell_sigma/run.tcl` at commit de08811, and it took 19 s of wall time. The same command at commit 07d7703, whose decks load the kit through the `pdk` link, gave the same figures to the last digit of the table.

| device | W/L (um) | current (nA) | nominal (mV) | mean (mV) | sigma (mV) | 3 sigma (mV) |
|---|---|---|---|---|---|---|
| pass gate (`MPGL`, `MPGR`) | 0.42/0.15 | 280 | 699.7 | 702.9 | 58.2 | 174.6 |
| pull-down (`MPDL`, `MPDR`) | 0.64/0.15 | 427 | 692.8 | 697.5 | 36.6 | 109.9 |
| pull-up (`MPUL`, `MPUR`) | 0.42/0.15 | 280 | 741.3 | 739.2 | 24.1 | 72.3 |

Each row has 100 instances. A sample sigma of 100 values is itself uncertain by about 7 % (1 / sqrt(2 x 99)), so 3 sigma of the pass gate is known to about 12 mV. The means lie within 5 mV of the nominal thresholds, which is less than 0.3 sigma (three standard errors of a mean over 100), and test `sigma-4.4` holds them to that. Attempt 2 of the `iso_closed` study in `doc/slice.md` used earlier offsets of 148, 95 and 56 mV. Ours are 16 to 29 % larger, and that study was not run again.

### Pelgrom check

In `libs.tech/combined/continuous/models_global.spice` the kit gives the single-device threshold coefficient of each device as `sw_mm_vth0_sky130_fd_pr__nfet_01v8` (3.356e-3) and `sw_mm_vth0_sky130_fd_pr__pfet_01v8` (5.856e-3), in V um with W and L in um. In `continuous/models_fet.spice` each instance adds that coefficient times `AGAUSS(0,1.0,1) / sqrt(l*w*mult)` to its threshold shift, so sigma = A_vt / sqrt(W L). The pfet adds it as it is. The nfet adds it inside `swx_vth`, and its `delvto` multiplies all of `swx_vth` by a size factor,

```
(0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999)
```

which is large for narrow, short devices. For the pass gate, sqrt(0.42 x 0.15) = 0.2510 um, so A_vt / sqrt(W L) = 3.356 / 0.2510 = 13.37 mV. The factor is 1.419 x 1.548 x 1.888 = 4.147, which gives 55.4 mV.

| device | A_vt (mV um) | sqrt(W L) (um) | A_vt / sqrt(W L) (mV) | size factor | Pelgrom sigma (mV) | Monte Carlo sigma (mV) | ratio |
|---|---|---|---|---|---|---|---|
| pass gate | 3.356 | 0.2510 | 13.37 | 4.147 | 55.4 | 58.2 | 1.05 |
| pull-down | 3.356 | 0.3098 | 10.83 | 3.026 | 32.8 | 36.6 | 1.12 |
| pull-up | 5.856 | 0.2510 | 23.33 | 1 | 23.3 | 24.1 | 1.03 |

The Monte Carlo lies 3 to 12 % above the kit's figure, within the 7 % spread of a 100-instance sigma for the pass gate and pull-up and at 1.6 times that spread for the pull-down. Note that the plain A_vt / sqrt(W L) without the size factor would be 4 times too small for the pass gate. For the same reason the pair coefficients in `kits/sky130A.tcl` (A_n = 11.5 mV um, from pairs at W = 1 um) must not be scaled down to these widths. Test `sigma-4.2` holds the Pelgrom arithmetic above, `sigma-4.1` checks that the kit's model files still read as described, and `sigma-4.3` holds every committed Monte Carlo sigma within 25 % of the Pelgrom figure. That is 3.5 times the spread of the sample, and a factor of 2 either way fails it.
