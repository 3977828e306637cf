# Hand figures of hydsa size

`hydsa size` computes every figure of the read path from the device constants in `kits/sky130A.tcl` and the drawn geometry of the bitcell and latch core. It then picks t_sae and the latch-core sizes, and writes both to `build/sa_col4/sky130A/size.tcl`, from which `make` rebuilds the latch core. This page holds each kind of hand figure against one simulation of the same circuit, and names every figure that misses by more than 20 %.

The device constants come from `hydsa kit -pdk sky130A`, which runs four short ngspice decks on the kit's models (one per locked corner and a 400-pair Monte Carlo at tt). It is not rerun by `make`. `tests/kit.test` reruns it and holds every constant to the committed file within 1 %, and `hydsa::kit::load` refuses a kit file with any constant outside the ranges of SKY130 1.8 V devices in `lib/kit.tcl`.

## Comparison

Every simulated figure below comes from one run, `signoff run signoff/sa_col4_sky130.toml` at commit a425e65, on the netlists that Magic extracts from the layout, with the latch core built at the sizes of `size.tcl`. We call it run A. The rows of the bare discharge come from run B, `signoff run signoff/sa_col4_sky130.toml` at commit 768c10b, where the hand model of that discharge changed. Run B reproduced every other figure of run A exactly. The hand figures of the table are those of `hydsa size` at commit 1a1cf03, where only the discharge lines and the reference steps differed from a425e65. The printout below is taken at commit 04a88fe, where the latch-node restore moved the output inverters to 2.5 um and t_sae to 430 ps. The post script `benches/hand.tcl` prints the error of the hand figure, 100 abs(hand - sim) / sim, and our own rows hold it under 40 %. A factor of 2 either way is at least 50 %, so those rows catch it.

The column benches place the precharge pair, the equaliser, the mux, the data-line devices and the write stacks from `benches/column.inc`. `benches/column.tcl` generates that file from the column devices of `lib/size.tcl`, and every device carries the drain and source junctions that the layout generator draws for a single finger (ad = as = W x 0.265 um, pd = ps = 2 (W + 0.265 um)), which `hydsa size` counts too. Before, those devices had no junction at all, and C_bl at tt read 13.21 fF in the sign-off run of commit 4137245.

| figure | bench | corner | hand | simulated | error |
|---|---|---|---|---|---|
| C_bl, 16 rows with precharge, equaliser and mux | `discharge`, charge on a 200 mV ramp | tt | 13.52 fF | 13.95 fF | 3.1 % |
| | | ss_hot | 14.01 fF | 14.56 fF | 3.8 % |
| | | ff_cold | 12.99 fF | 13.36 fF | 2.8 % |
| I_read into a bitline at VDD | `bitcell_read`, DC | tt | 139.7 uA | 124.8 uA | 11.9 % |
| | | ss_hot | 102.6 uA | 84.7 uA | 21.2 % (miss) |
| | | ff_cold | 180.2 uA | 173.3 uA | 4.0 % |
| bare bitline to the 100 mV split (run B) | `discharge`, transient | tt | 30.6 ps | 31.3 ps | 2.4 % |
| | | ss_hot | 37.5 ps | 41.9 ps | 10.4 % |
| | | ff_cold | 26.0 ps | 24.9 ps | 4.4 % |
| bare bitline to VDD/2 (run B) | `discharge`, transient | tt | 108.0 ps | 126.0 ps | 14.3 % |
| | | ss_hot | 146.7 ps | 187.6 ps | 21.8 % (miss) |
| | | ff_cold | 83.7 ps | 90.8 ps | 7.8 % |
| `sae` to the rising output at 90 %, 100 mV split | `latch_delay` | tt | 231.4 ps | 207.0 ps | 11.8 % |
| | | ss_hot | 254.5 ps | 250.9 ps | 1.4 % |
| | | ff_cold | 209.2 ps | 174.3 ps | 20.1 % (miss) |
| wordline to a 100 mV split at the latch nodes, through mux and isolation, slower data value | `read_core`, transient | tt | 239.2 ps | 242.7 ps | 1.5 % |
| | | ss_hot | 282.8 ps | 310.7 ps | 9.0 % |
| | | ff_cold | 206.2 ps | 195.7 ps | 5.4 % |
| split at the latch nodes at t_sae = 425 ps, smaller data value | `read_core`, transient | tt | 526 mV | 240 mV | 119 % (miss) |
| | | ss_hot | 337 mV | 164 mV | 106 % (miss) |
| | | ff_cold | 758 mV | 317 mV | 139 % (miss) |
| regeneration tau = C_sa / (g_m,n + g_m,p), large signal | `latch_delay`, split from 0.2 to 0.6 V | tt | 15.8 ps | 29.0 ps | 45.7 % (miss) |
| | | ss_hot | 19.2 ps | 38.6 ps | 50.2 % (miss) |
| | | ff_cold | 11.8 ps | 22.5 ps | 47.6 % (miss) |
| regeneration tau, small signal | `latch_delay`, split from 10 to 30 mV after a 2 mV start | tt | 15.8 ps | 24.5 ps | 35.6 % (miss) |
| | | ss_hot | 19.2 ps | 33.1 ps | 41.9 % (miss) |
| | | ff_cold | 11.8 ps | 17.7 ps | 33.3 % (miss) |
| offset, 3 sigma | `latch_offset` (then `offset`), 30 samples | tt | 26.8 mV | 24.7 mV | 8.6 % |
| | | ss_hot | 27.0 mV | 24.5 mV | 10.4 % |
| | | ff_cold | 26.7 mV | 24.7 mV | 8.2 % |
| restore after a read, VDD sum(C dV) with the node drops of the run, worse data value | `read_core`, charge from each read's supply | tt | 87.3 fJ | 90.7 fJ | 3.8 % |
| | | ss_hot | 66.9 fJ | 76.3 fJ | 12.3 % |
| | | ff_cold | 98.5 fJ | 98.6 fJ | 0.1 % |
| 5 pF bus to VDD/2, t = C dV / I | `bus5p` | tt | 32.2 ns | 37.9 ns | 15.0 % |
| | | ss_hot | 43.8 ns | 55.9 ns | 21.5 % (miss) |
| | | ff_cold | 25.0 ns | 27.6 ns | 9.6 % |

`read_core` reads one column of 16 extracted cells through its mux onto the data lines and the extracted latch core, with `sae` held low, once for a stored 0 (`bl` falls) and once for a stored 1 (`blb` falls). The three other columns' devices and the data-line devices load the lines, and the 4.83 fF of data-line wire that `hydsa size` assumes stands as a capacitor on each. The deck measures the wordline's 50 % crossing itself, and `benches/read_core.tcl` reads the split of each data value at that crossing plus t_sae and prints the smaller. The two data values differ by less than 0.1 ps and 0.1 mV, as they should in a symmetric column. The tau and bare-split rows are stretch rows, so they are printed and gate nothing. The offset errors are worked out from the mean and 3 sigma that sign-off prints for row 1. The bus errors come from the ratio that `benches/bus5p.tcl` prints. The locked stretch row `hand_error` is the split error of the bare bitline, and it now holds its 20 % at every corner. The four reference steps, with their hand figures and the bench that measures them, are in `doc/reference_steps.md`.

### t_sae and its margin

This section describes the rule of run A. Since finding R16, `hydsa size` takes t_sae from the hand split against three half-selected columns that hold the opposite data, and divides it by 0.7, which gives 525 ps (`doc/slice.md`, The write and the split at `sae`).

t_sae must come 20 % after the time at which the slower data value reaches the 100 mV split at the slowest corner in the bench. A hand figure counts as held while it lies within 20 % of its bench, so `hydsa size` divides the hand split by 0.8 as well, and t_sae = 1.2 x 282.8 ps / 0.8, rounded up to 425 ps (since commit 04a88fe the junctions of the latch-node restore lengthen the hand split to 284.2 ps, and t_sae is 430 ps). Our own row `sae_margin` holds t_sae / t_split - 1 at 20 % or more at every corner, on the split time that `read_core` measures. Run A gives 75.1, 36.8 and 117.2 % at tt, ss_hot and ff_cold, and the row `sae_split` gives 239.9, 163.7 and 316.9 mV at t_sae against the 100 mV it needs.

With the junctions left out, the split at ss_hot took 292.0 ps in the sign-off run of commit 4137245, and the earlier rule of 1.2 times the hand split (340 ps) looked like 16 % of margin. With the junctions it takes 310.7 ps (run A), so 340 ps kept only 9.4 % and a split of 116 mV (`signoff sim signoff/sa_col4_sky130.toml read_core --corner ss_hot` on the corrected bench, with t_sae still at 340 ps). The hand split had been 3 % short of the bench, and became 9 % short. A rule that leaned on the hand figure alone could not keep its margin, which is why the margin is now checked on the bench.

### Why the misses miss

- The hand tau uses the kit's g_m at |Vgs| = |Vds| = 0.85 V, close to the metastable point of the latch. Timed from 0.2 to 0.6 V, both pairs are well out of small-signal operation and g_m has dropped. Timed from 10 to 30 mV after a 2 mV start, the bench is still 34 to 42 % slower than the hand figure. At the metastable point the `latch_gm` bench finds the nodes at 0.81 V and the tail at 0.05 V at tt, so the nfets sit barely above threshold, where one 1.4 um finger has 147.6 uS, about half of what the kit's constant gives for its width. The g_m ratio of the whole pairs (4 pfet fingers of 1.0 um against 8 nfet fingers of 1.4 um) is 0.351, 0.348 and 0.324 at tt, ss_hot and ff_cold, against 0.104, 0.157 and 0.065 from the kit's constants. These come from `signoff sim signoff/sa_col4_sky130.toml latch_gm --corner C --schematic` at commit a425e65, which prints `latch_gm_ratio`.
- The hand read current has no body effect and no narrow-width term. Against the schematic it is 7 % high at tt and 17 % at ss_hot (`doc/bitcell.md`), and the 185 ohm contacts of the extracted cell add the rest.
- The hand path runs high at ff_cold. Its stage model counts every gate at a fixed 2/3 of its intrinsic capacitance, which is likely too much where the edges are as short as there.
- The hand split at t_sae carries the read current on past the split time at full strength, while in the bench the bitline has fallen and the cell draws less. The split time itself, where the ladder model applies, agrees within 9 %.
- The bus discharge by hand keeps the current of a bitline at VDD. The pass gate leaves saturation as the bus falls, so the real current drops and the hand time is short.

### The bare discharge

Up to commit a425e65 the hand figure of the bare discharge was C_bl dV / I_read, with the full read current from the moment the wordline crosses 50 %. It came out 67 to 71 % short of the bench to the 100 mV split and 29 to 35 % short to VDD/2 in run A. Three things in the bench were missing from it, and all three are in the printout now:

- The bitline does not start at VDD. As `pre_n` rises, the precharge pfet and the equaliser on each bitline turn off, and each leaves about half its channel charge and its overlap charge on the floating line. By hand that is 0.66 fC at tt, which lifts the line 49 mV above VDD. A probe of the bench at tt read 1.848 V on the bitline just before the wordline rose, 48 mV above VDD.
- The rising wordline lifts the line further through the pass gate's overlap, C_ov VDD / C_bl, 14 mV at tt. The same probe read 1.865 V at the wordline's 50 % point.
- The cell's current starts only when the wordline passes vt + V(q) and then grows with it. With the alpha-power law of the kit's fit, the charge that a linear edge of 50 ps delivers past that point leaves a delay of (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) times the edge, the slope term of Sakurai and Newton, which is 14.3 to 15.0 ps here.

So t = C_bl (dV + kick) / I_read + edge, and the measurement of the bench did not change. These are the attempts on the locked row `hand_error`, whose limit is 20 %:

| attempt | commit | hand model | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | a425e65 | C_bl dV / I_read | 69.1 % | 67.4 % | 71.1 % |
| 1 | 768c10b | C_bl (dV + kick) / I_read + edge | 2.4 % | 10.4 % | 4.4 % |

The first attempt brought the row home at every corner (run B), so no further attempt was made. The discharge to VDD/2 improved from 29 to 35 % to 8 to 22 %. At ss_hot it still misses 20 %, because the hand read current is already 21 % above the DC run of the extracted cell there, and the current also falls as the bitline does.

### The slice on its schematic

Commit 04a88fe added the latch-node restore to `sa_latch` and the whole slice `sa_col4` as a schematic, with six benches of its own (`doc/slice.md`). Run C is the sign-off run inside the `.ci/run` of that commit. The hand figures of rows 3 to 5 and of the read energy, which had no bench of the same circuit before, are now held against the slice's benches on the schematic:

| figure | bench | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| row 3, wordline to output: hand against bench | `read` | 635.0 / 570.5 ps, 11.3 % | 661.0 / 604.8 ps, 9.3 % | 614.9 / 546.4 ps, 12.5 % |
| energy of a read: hand against bench | `read` | 498.1 / 488.5 fJ, 2.0 % | 496.2 / 513.4 fJ, 3.4 % | 495.1 / 467.9 fJ, 5.8 % |
| row 4, overlap term: hand against bench | `kickback` | 2.54 / 7.18 mV, 64.7 % (miss) | 2.38 / 13.04 mV, 81.7 % (miss) | 2.72 / 7.07 mV, 61.6 % (miss) |
| row 5 with the equaliser: hand against bench | `equalise` | 1.8e-6 / 8.0e-5 mV (miss) | 2.9e-5 / 1.2e-3 mV (miss) | 9.0e-8 / 1.3e-5 mV (miss) |

`doc/slice.md` explains the two misses. The kickback bench mixes the settling of the bitline with the kick, and three hand models were worked against it without reaching 40 %. The residuals are under the simulator's tolerance on both sides. Both rows are stretch rows. The review's suspicion that the residual's g_pre + 2 g_eq counts one equaliser twice does not hold: for the difference of the two lines the equaliser's current leaves one line and enters the other, so it counts twice.

The new sizes also moved the figures of the table above a little. In run C the rows of our own gave `sae_to_out_hand` 11.2, 0.9 and 19.3 %, `split_hand` 1.3, 9.0 and 5.8 %, `sae_split` 243.8, 165.5 and 323.9 mV and `sae_margin` 76.8, 37.8 and 119.8 % at tt, ss_hot and ff_cold. `energy_hand` of `read_core` went from 3.8, 12.3 and 0.1 % to 15.6, 25.5 and 9.5 %, because the gates of the restore pfets draw charge from the supply when `pre_n` falls, which the hand sum leaves out. It misses 20 % at ss_hot and is listed. The latch-node restore itself is sized by hand and measured by `latch_recovery` (`doc/latch.md`).

## Sizes

`hydsa size` widens one group of devices at a time by 0.05 um until row 1 holds at 0.7 of its limit (42 mV) and row 2 at 0.85 of its limit (255 ps) at every corner by hand. Finger counts stay as the layout generator draws them, so the latch core stays 13.17 um wide. The first buffer stage may load the `sae` pin with at most 5 fF.

| device | starting size | size from `hydsa size` |
|---|---|---|
| MNL, MNR | 8 x 1.0 | 8 x 1.4 |
| MFOOT | 2 x 1.0 | 2 x 1.4 |
| MPL, MPR | 4 x 1.0 | 4 x 1.0 |
| MISOL, MISOR | 1 x 0.42 | 1 x 0.42 |
| MBUF1N, MBUF1P | 1 x 0.42, 2 x 0.42 | 1 x 1.57, 2 x 1.57 |
| MBUF2N, MBUF2P | 2 x 0.5, 2 x 1.0 | 2 x 1.05, 2 x 2.1 |
| MOUTLN/RN, MOUTLP/RP | 1 x 1.0, 2 x 1.0 | 1 x 2.45, 2 x 2.45 |

At the starting sizes the extracted latch core took 309, 381 and 265 ps from `sae` to the output at tt, ss_hot and ff_cold, as `doc/latch.md` recorded them at commit ac93785. At these sizes it takes 207, 251 and 174 ps in run A, so its share of row 2 now fits under 300 ps at every corner.

## Printout for 16 rows

`./hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.10 -cbl auto`, as `make` runs it, at commit 04a88fe on a fresh tree:

```
hydsa size: sky130A at 1.8 V, 16 rows, 4:1 mux, split 100 mV at the latch, C_bl from the bitcell
kit: kits/sky130A.tcl

Bitline and read current
  C_bl tt      =   13.52 fF = 16 rows x (0.189 junction + 0.103 pass-gate overlap + 0.489 wire) + 1.02 precharge, equaliser and mux
  C_bl ss_hot  =   14.01 fF = 16 rows x (0.219 junction + 0.100 pass-gate overlap + 0.489 wire) + 1.08 precharge, equaliser and mux
  C_bl ff_cold =   12.99 fF = 16 rows x (0.156 junction + 0.107 pass-gate overlap + 0.489 wire) + 0.94 precharge, equaliser and mux
  C_dl tt      =    8.52 fF = 3.69 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_dl ss_hot  =    8.77 fF = 3.94 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_dl ff_cold =    8.24 fF = 3.41 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_read tt      = C_bl + C_dl + C_sa = 13.52 + 8.52 + 39.31 = 61.36 fF (C_sa is the latch node with its output inverter)
  C_read ss_hot  = C_bl + C_dl + C_sa = 14.01 + 8.77 + 39.40 = 62.17 fF (C_sa is the latch node with its output inverter)
  C_read ff_cold = C_bl + C_dl + C_sa = 12.99 + 8.24 + 39.17 = 60.39 fF (C_sa is the latch node with its output inverter)
  I_read tt      =  139.7 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.248 V
  I_read ss_hot  =  102.6 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.261 V
  I_read ff_cold =  180.2 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.240 V

Discharge from the wordline at 50 %, t = C (dV + kick) / I + edge
  kick tt      = (released + lifted) / C_bl = (0.660 + 0.186) fC / 13.52 fF = 62.6 mV above VDD
  edge tt      = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.984 / 1.8) / 2.230) x 50 = 14.8 ps
  t_bl tt      = 13.52 fF x (100 + 62.6) mV / 139.7 uA + 14.8 = 30.6 ps to the split
  t_bl tt      = 13.52 fF x (900 + 62.6) mV / 139.7 uA + 14.8 = 108.0 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 22.04 fF, kick 68.3 mV, 167.6 ps to VDD/2
  kick ss_hot  = (released + lifted) / C_bl = (0.736 + 0.180) fC / 14.01 fF = 65.3 mV above VDD
  edge ss_hot  = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.955 / 1.8) / 2.340) x 50 = 15.0 ps
  t_bl ss_hot  = 14.01 fF x (100 + 65.3) mV / 102.6 uA + 15.0 = 37.5 ps to the split
  t_bl ss_hot  = 14.01 fF x (900 + 65.3) mV / 102.6 uA + 15.0 = 146.7 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 22.77 fF, kick 72.5 mV, 230.7 ps to VDD/2
  kick ff_cold = (released + lifted) / C_bl = (0.611 + 0.193) fC / 12.99 fF = 61.9 mV above VDD
  edge ff_cold = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.995 / 1.8) / 2.099) x 50 = 14.3 ps
  t_bl ff_cold = 12.99 fF x (100 + 61.9) mV / 180.2 uA + 14.3 = 26.0 ps to the split
  t_bl ff_cold = 12.99 fF x (900 + 61.9) mV / 180.2 uA + 14.3 = 83.7 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 21.22 fF, kick 66.7 mV, 128.2 ps to VDD/2
      released = (W L C_g (VDD - |vt,p|) / 2 + C_ov W VDD) of precharge and equaliser as pre_n rises, lifted = C_ov,pass VDD

Split at the latch nodes, through the mux pfet and the isolation pfet (the mux nfet has no gate drive near VDD)
  t_split tt      = C_read dV / I + lag = 61.36 fF x 100 mV / 139.7 uA + 196.3 ps = 240.2 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 5.06 kOhm, R_iso 10.12 kOhm
  t_split ss_hot  = C_read dV / I + lag = 62.17 fF x 100 mV / 102.6 uA + 223.6 ps = 284.2 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 5.63 kOhm, R_iso 11.26 kOhm
  t_split ff_cold = C_read dV / I + lag = 60.39 fF x 100 mV / 180.2 uA + 173.5 ps = 207.0 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 4.60 kOhm, R_iso 9.20 kOhm
  t_sae = 284.2 ps at ss_hot (slowest) x 1.20 / 0.80, rounded up to 5 ps = 430 ps after the wordline
  split at t_sae tt      = 532 mV, access = t_sae + sae to output = 430 + 205.0 = 635.0 ps, row 3 holds
  split at t_sae ss_hot  = 341 mV, access = t_sae + sae to output = 430 + 231.0 = 661.0 ps, row 3 holds
  split at t_sae ff_cold = 765 mV, access = t_sae + sae to output = 430 + 184.9 = 614.9 ps, row 3 holds

sae to output at 90 %, with a 100 mV split = t_buffer + t_droop + tau ln(0.9 VDD / dV) + t_out
  each stage = slope share of its input edge + C (VDD/2) / I_eff, I_eff = (I_sat at VDD + I at 0.85 V) / 2
  sae to output tt      = 77.0 + 58.3 + 44.4 + 51.8 = 231.6 ps
      buffer = saeb 11.7 + 10.03 fF x 0.90 V / 377.2 uA = 35.7 ps after a 50 ps edge, saebuf 11.2 + 12.15 fF x 0.90 V / 362.5 uA = 41.3 ps after a 48 ps edge
      droop = 14.2 ps footer turn-on + C_sa |vt,p| / (I / 2) = 14.2 + 39.31 fF x 0.724 V / 644.9 uA = 58.3 ps, tail at 0.868 V
      regeneration = tau ln(0.9 VDD / dV) = 39.31 fF / (2231 + 232 uS) x ln(1.62 / 0.100) = 15.96 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 13.80 fF x 1.62 V / 431.5 uA = 51.8 ps
  sae to output ss_hot  = 87.6 + 59.7 + 54.2 + 53.3 = 254.8 ps
      buffer = saeb 11.9 + 10.17 fF x 0.90 V / 289.6 uA = 43.5 ps after a 50 ps edge, saebuf 13.5 + 12.31 fF x 0.90 V / 361.6 uA = 44.1 ps after a 63 ps edge
      droop = 14.5 ps footer turn-on + C_sa |vt,p| / (I / 2) = 14.5 + 39.40 fF x 0.563 V / 490.9 uA = 59.7 ps, tail at 0.871 V
      regeneration = tau ln(0.9 VDD / dV) = 39.40 fF / (1748 + 275 uS) x ln(1.62 / 0.100) = 19.48 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 14.15 fF x 1.62 V / 430.5 uA = 53.3 ps
  sae to output ff_cold = 69.7 + 54.4 + 33.2 + 51.9 = 209.2 ps
      buffer = saeb 11.2 + 9.89 fF x 0.90 V / 468.6 uA = 30.2 ps after a 50 ps edge, saebuf 8.9 + 12.00 fF x 0.90 V / 352.9 uA = 39.5 ps after a 38 ps edge
      droop = 13.7 ps footer turn-on + C_sa |vt,p| / (I / 2) = 13.7 + 39.17 fF x 0.832 V / 800.0 uA = 54.4 ps, tail at 0.887 V
      regeneration = tau ln(0.9 VDD / dV) = 39.17 fF / (3083 + 201 uS) x ln(1.62 / 0.100) = 11.93 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 13.45 fF x 1.62 V / 420.2 uA = 51.9 ps
  row 2 holds by hand: 254.8 ps at ss_hot (worst), target 255 ps, limit 300 ps
  at the starting sizes: tt 370.8, ss_hot 403.4, ff_cold 343.3, worst 403.4 ps at ss_hot, of which the buffer is 157.0 ps
  the extracted wiring of the latch core adds 128.2 ps of it at ss_hot (buffer 63.9, droop 33.0, regeneration 19.9, output 11.4)

Offset = |mean| + 3 sqrt(sigma_n^2 + (g_m,p / g_m,n)^2 sigma_p^2), sigma = A / sqrt(W L)
  offset tt      = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.104 x 7.41 / sqrt(0.600))^2) = 0.00 + 26.83 = 26.83 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.724 V x (39.315 - 39.315) fF / 39.315 fF
  offset ss_hot  = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.157 x 7.41 / sqrt(0.600))^2) = 0.00 + 27.04 = 27.04 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.563 V x (39.400 - 39.400) fF / 39.400 fF
  offset ff_cold = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.065 x 7.41 / sqrt(0.600))^2) = 0.00 + 26.73 = 26.73 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.832 V x (39.169 - 39.169) fF / 39.169 fF
  worst 27.04 mV at ss_hot. A latch nfet needs W L = 0.341 um2 for the 60 mV limit and 0.696 um2 for the 42 mV target, and has 1.680 um2
      (the pfet pair scaled with it, g_m ratio held)

Kickback = C_ov,iso VDD / (C_bl + C_dl)
  kick tt      = 0.0311 fF x 1.8 V / 22.04 fF = 2.54 mV, row 4 holds. Half the channel charge, 0.274 fC, would add 12.43 mV
  kick ss_hot  = 0.0302 fF x 1.8 V / 22.77 fF = 2.38 mV, row 4 holds. Half the channel charge, 0.313 fC, would add 13.77 mV
  kick ff_cold = 0.0321 fF x 1.8 V / 21.22 fF = 2.71 mV, row 4 holds. Half the channel charge, 0.248 fC, would add 11.68 mV

Residual after 1 ns of precharge: saturated to |Vds| = Vov, then v = 2 Vov / (1 + exp(t / tau)), tau = C_bl / g
  residual tt      = 1.82e-06 mV with the equaliser (I 69.3 + 2 x 69.3 uA, g 98.8 + 2 x 98.8 uS), row 5 holds
      4.05 mV without it (I 69.3 uA, g 98.8 uS, tau 136.8 ps), Vov 1.076 V
  residual ss_hot  = 2.88e-05 mV with the equaliser (I 66.4 + 2 x 66.4 uA, g 88.8 + 2 x 88.8 uS), row 5 holds
      9.23 mV without it (I 66.4 uA, g 88.8 uS, tau 157.7 ps), Vov 1.237 V
  residual ff_cold = 8.97e-08 mV with the equaliser (I 68.6 + 2 x 68.6 uA, g 108.7 + 2 x 108.7 uS), row 5 holds
      1.67 mV without it (I 68.6 uA, g 108.7 uS, tau 119.5 ps), Vov 0.968 V

Latch nodes after 1 ns of pre_n from a full read, by the same equation on C_sa with MRSTL (MRSTR) and MRSTEQ
  restore tt      = 0.0243 mV (I 127.0 + 2 x 127.0 uA, g 181.1 + 2 x 181.1 uS, C_sa 39.31 fF, tau 72.3 ps, after 101.1 ps lifting 24.13 fF of tail), target 0.1 mV holds
  restore ss_hot  = 0.0897 mV (I 121.8 + 2 x 121.8 uA, g 162.8 + 2 x 162.8 uS, C_sa 39.40 fF, tau 80.7 ps, after 114.6 ps lifting 25.24 fF of tail), target 0.1 mV holds
  restore ff_cold = 0.00732 mV (I 125.7 + 2 x 125.7 uA, g 199.3 + 2 x 199.3 uS, C_sa 39.17 fF, tau 65.5 ps, after 95.6 ps lifting 23.01 fF of tail), target 0.1 mV holds
      MRSTL, MRSTR and MRSTEQ at 0.77/0.15, the least width in 0.05 um steps from 0.42 um that holds 0.1 mV (a fiftieth of the 5 mV row) at every corner
      at 0.72 um the worst is 0.2 mV at ss_hot

Energy per read = VDD sum(C dV), wordline held until the output is valid
  E tt      = 1.8 V x (22.0 fF x 1.800 V selected line + 40.6 fF x 1.800 V three half-selected bitlines + 39.3 fF x (1.8 + 0.724) V latch nodes + 13.8 fF x 1.8 V output + 10.0 + 12.2 fF x 1.8 V sae buffer) = 0.498 pJ
  E ss_hot  = 1.8 V x (22.8 fF x 1.800 V selected line + 42.0 fF x 1.800 V three half-selected bitlines + 39.4 fF x (1.8 + 0.563) V latch nodes + 14.2 fF x 1.8 V output + 10.2 + 12.3 fF x 1.8 V sae buffer) = 0.496 pJ
  E ff_cold = 1.8 V x (21.2 fF x 1.800 V selected line + 39.0 fF x 1.800 V three half-selected bitlines + 39.2 fF x (1.8 + 0.832) V latch nodes + 13.5 fF x 1.8 V output + 9.9 + 12.0 fF x 1.8 V sae buffer) = 0.495 pJ

Inverters of the slice, input at 50 % to output at 50 % after a 50 ps edge
  select tt      = 31.6 ps into 2.23 fF (two mux pfets) at 100.9 uA, din 27.8 ps into 1.80 fF (write nfet) at 100.9 uA
  select ss_hot  = 38.5 ps into 2.30 fF (two mux pfets) at 77.5 uA, din 33.4 ps into 1.85 fF (write nfet) at 77.5 uA
  select ff_cold = 26.7 ps into 2.17 fF (two mux pfets) at 125.4 uA, din 23.7 ps into 1.74 fF (write nfet) at 125.4 uA
      select inverters n 0.42/0.15, p 0.84/0.15, din inverter n 0.42/0.15, p 0.84/0.15, the least that the layout draws

Reference steps from the wordline at 50 %, with the latch pair, footer and switches alone on the data lines (benches/steps.sp)
  t_bare  tt      = t_bl to VDD/2 = 108.0 ps
  t_latch tt      = the line to VDD/2 by the cell = 167.6 ps, before t_sae = 430 ps, so the latch takes no part
  t_iso   tt      = t_sae + turn-on + C_node (VDD/2) / I_stack = 430 + 11.7 + 20.38 fF x 0.90 V / 1289.7 uA = 456.0 ps
  t_noiso tt      = t_iso = 456.0 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
  t_bare  ss_hot  = t_bl to VDD/2 = 146.7 ps
  t_latch ss_hot  = the line to VDD/2 by the cell = 230.7 ps, before t_sae = 430 ps, so the latch takes no part
  t_iso   ss_hot  = t_sae + turn-on + C_node (VDD/2) / I_stack = 430 + 11.9 + 20.55 fF x 0.90 V / 981.8 uA = 460.7 ps
  t_noiso ss_hot  = t_iso = 460.7 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
  t_bare  ff_cold = t_bl to VDD/2 = 83.7 ps
  t_latch ff_cold = the line to VDD/2 by the cell = 128.2 ps, before t_sae = 430 ps, so the latch takes no part
  t_iso   ff_cold = t_sae + turn-on + C_node (VDD/2) / I_stack = 430 + 11.2 + 20.16 fF x 0.90 V / 1599.9 uA = 452.5 ps
  t_noiso ff_cold = t_iso = 452.5 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
      turn-on is the footer's share of the 50 ps sae edge, I_switch the saturated current of a closed isolation pfet

Sizes after 72 steps of 0.05 um (fingers x W / L in um; the layout draws these finger counts and L = 0.15 only)
  MISOL   0.42/0.15
  MISOR   0.42/0.15
  MNL     8 x 1.4/0.15   (starting 1)
  MNR     8 x 1.4/0.15   (starting 1)
  MPL     4 x 1/0.15
  MPR     4 x 1/0.15
  MFOOT   2 x 1.4/0.15   (starting 1)
  MBUF1N  1.57/0.15   (starting 0.42)
  MBUF1P  2 x 1.57/0.15   (starting 0.42)
  MBUF2N  2 x 1.05/0.15   (starting 0.5)
  MBUF2P  2 x 2.1/0.15   (starting 1)
  MOUTLN  2.5/0.15   (starting 1)
  MOUTLP  2 x 2.5/0.15   (starting 1)
  MOUTRN  2.5/0.15   (starting 1)
  MOUTRP  2 x 2.5/0.15   (starting 1)
  MRSTL   0.77/0.15   (starting 0.42)
  MRSTR   0.77/0.15   (starting 0.42)
  MRSTEQ  0.77/0.15   (starting 0.42)
  sae pin 4.91 fF at ff_cold, budget 5.0 fF
  latch core width 13.17 um of 16.96 um (4 bitcell pitches), as finger widths set the height only

Rows by hand, worst corner
  row 1 offset, |mean| + 3 sigma          27 mV at ss_hot  limit 60 mV, holds
  row 2 sae to output                    255 ps at ss_hot  limit 300 ps, holds
  row 3 wordline to output               661 ps at ss_hot  limit 1500 ps, holds
  row 4 kickback, overlap term          2.71 mV at ff_cold limit 30 mV, holds
  row 5 residual after 1 ns         2.88e-05 mV at ss_hot  limit 5 mV, holds
  split at t_sae less the offset        314 mV at ss_hot  the read decides on the signal

sizes and figures written to build/sa_col4/sky130A/size.tcl
```

## Printout for the 5 pF bus

`./hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.10 -cbl 5p` at commit 04a88fe. A given C_bl makes the run a study, which writes nothing. The 5 pF bus exists only for the reference's bare discharge, so rows 3 and 5 are expected to miss.

```
Study with C_bl given as 5000 fF, nothing is written.
hydsa size: sky130A at 1.8 V, 16 rows, 4:1 mux, split 100 mV at the latch, C_bl given as 5000 fF
kit: kits/sky130A.tcl
The sizes are signed off with C_bl from the bitcell only, so build/sa_col4/sky130A/size.tcl is not written.

Bitline and read current
  C_bl tt      = 5000.00 fF, given by -cbl (from the bitcell it would be 13.52 fF = 16 rows x (0.189 junction + 0.103 pass-gate overlap + 0.489 wire) + 1.02 precharge, equaliser and mux)
  C_bl ss_hot  = 5000.00 fF, given by -cbl (from the bitcell it would be 14.01 fF = 16 rows x (0.219 junction + 0.100 pass-gate overlap + 0.489 wire) + 1.08 precharge, equaliser and mux)
  C_bl ff_cold = 5000.00 fF, given by -cbl (from the bitcell it would be 12.99 fF = 16 rows x (0.156 junction + 0.107 pass-gate overlap + 0.489 wire) + 0.94 precharge, equaliser and mux)
  C_dl tt      =    8.52 fF = 3.69 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_dl ss_hot  =    8.77 fF = 3.94 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_dl ff_cold =    8.24 fF = 3.41 fF of mux, precharge, equaliser, write and isolation terminals + 0.285 fF/um x 16.96 um of wire
  C_read tt      = C_bl + C_dl + C_sa = 5000.00 + 8.52 + 39.31 = 5047.84 fF (C_sa is the latch node with its output inverter)
  C_read ss_hot  = C_bl + C_dl + C_sa = 5000.00 + 8.77 + 39.40 = 5048.17 fF (C_sa is the latch node with its output inverter)
  C_read ff_cold = C_bl + C_dl + C_sa = 5000.00 + 8.24 + 39.17 = 5047.41 fF (C_sa is the latch node with its output inverter)
  I_read tt      =  139.7 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.248 V
  I_read ss_hot  =  102.6 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.261 V
  I_read ff_cold =  180.2 uA: pass gate 0.42/0.15 sat, pull-down 0.64/0.15 triode, solved at V(q) = 0.240 V

Discharge from the wordline at 50 %, t = C (dV + kick) / I + edge
  kick tt      = (released + lifted) / C_bl = (0.660 + 0.186) fC / 5000.00 fF = 0.2 mV above VDD
  edge tt      = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.984 / 1.8) / 2.230) x 50 = 14.8 ps
  t_bl tt      = 5000.00 fF x (100 + 0.2) mV / 139.7 uA + 14.8 = 3600.5 ps to the split
  t_bl tt      = 5000.00 fF x (900 + 0.2) mV / 139.7 uA + 14.8 = 32237.5 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 5008.52 fF, kick 0.3 mV, 32297.2 ps to VDD/2
  kick ss_hot  = (released + lifted) / C_bl = (0.736 + 0.180) fC / 5000.00 fF = 0.2 mV above VDD
  edge ss_hot  = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.955 / 1.8) / 2.340) x 50 = 15.0 ps
  t_bl ss_hot  = 5000.00 fF x (100 + 0.2) mV / 102.6 uA + 15.0 = 4894.9 ps to the split
  t_bl ss_hot  = 5000.00 fF x (900 + 0.2) mV / 102.6 uA + 15.0 = 43862.8 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 5008.77 fF, kick 0.3 mV, 43946.8 ps to VDD/2
  kick ff_cold = (released + lifted) / C_bl = (0.611 + 0.193) fC / 5000.00 fF = 0.2 mV above VDD
  edge ff_cold = (1/2 - (1 - (vt + V(q)) / VDD) / (1 + alpha)) x 50 ps = (1/2 - (1 - 0.995 / 1.8) / 2.099) x 50 = 14.3 ps
  t_bl ff_cold = 5000.00 fF x (100 + 0.2) mV / 180.2 uA + 14.3 = 2793.6 ps to the split
  t_bl ff_cold = 5000.00 fF x (900 + 0.2) mV / 180.2 uA + 14.3 = 24992.3 ps to VDD/2
      with C_dl, and both lines' precharge and equaliser released: 5008.24 fF, kick 0.3 mV, 25036.8 ps to VDD/2
      released = (W L C_g (VDD - |vt,p|) / 2 + C_ov W VDD) of precharge and equaliser as pre_n rises, lifted = C_ov,pass VDD

Split at the latch nodes, through the mux pfet and the isolation pfet (the mux nfet has no gate drive near VDD)
  t_split tt      = C_read dV / I + lag = 5047.84 fF x 100 mV / 139.7 uA + 634.6 ps = 4248.5 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 5.06 kOhm, R_iso 10.12 kOhm
  t_split ss_hot  = C_read dV / I + lag = 5048.17 fF x 100 mV / 102.6 uA + 708.7 ps = 5626.7 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 5.63 kOhm, R_iso 11.26 kOhm
  t_split ff_cold = C_read dV / I + lag = 5047.41 fF x 100 mV / 180.2 uA + 573.5 ps = 3374.6 ps
      lag = R_mux (C_dl + C_sa) C_bl / C_read + R_iso C_sa (C_bl + C_dl) / C_read, R_mux 4.60 kOhm, R_iso 9.20 kOhm
  t_sae = 5626.7 ps at ss_hot (slowest) x 1.20 / 0.80, rounded up to 5 ps = 8440 ps after the wordline
  split at t_sae tt      = 216 mV, access = t_sae + sae to output = 8440 + 219.3 = 8659.3 ps, row 3 misses by 7.16e+03
  split at t_sae ss_hot  = 157 mV, access = t_sae + sae to output = 8440 + 246.0 = 8686.0 ps, row 3 misses by 7.19e+03
  split at t_sae ff_cold = 281 mV, access = t_sae + sae to output = 8440 + 196.9 = 8636.9 ps, row 3 misses by 7.14e+03

sae to output at 90 %, with a 100 mV split = t_buffer + t_droop + tau ln(0.9 VDD / dV) + t_out
  each stage = slope share of its input edge + C (VDD/2) / I_eff, I_eff = (I_sat at VDD + I at 0.85 V) / 2
  sae to output tt      = 77.0 + 58.3 + 44.4 + 51.8 = 231.6 ps
      buffer = saeb 11.7 + 10.03 fF x 0.90 V / 377.2 uA = 35.7 ps after a 50 ps edge, saebuf 11.2 + 12.15 fF x 0.90 V / 362.5 uA = 41.3 ps after a 48 ps edge
      droop = 14.2 ps footer turn-on + C_sa |vt,p| / (I / 2) = 14.2 + 39.31 fF x 0.724 V / 644.9 uA = 58.3 ps, tail at 0.868 V
      regeneration = tau ln(0.9 VDD / dV) = 39.31 fF / (2231 + 232 uS) x ln(1.62 / 0.100) = 15.96 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 13.80 fF x 1.62 V / 431.5 uA = 51.8 ps
  sae to output ss_hot  = 87.6 + 59.7 + 54.2 + 53.3 = 254.8 ps
      buffer = saeb 11.9 + 10.17 fF x 0.90 V / 289.6 uA = 43.5 ps after a 50 ps edge, saebuf 13.5 + 12.31 fF x 0.90 V / 361.6 uA = 44.1 ps after a 63 ps edge
      droop = 14.5 ps footer turn-on + C_sa |vt,p| / (I / 2) = 14.5 + 39.40 fF x 0.563 V / 490.9 uA = 59.7 ps, tail at 0.871 V
      regeneration = tau ln(0.9 VDD / dV) = 39.40 fF / (1748 + 275 uS) x ln(1.62 / 0.100) = 19.48 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 14.15 fF x 1.62 V / 430.5 uA = 53.3 ps
  sae to output ff_cold = 69.7 + 54.4 + 33.2 + 51.9 = 209.2 ps
      buffer = saeb 11.2 + 9.89 fF x 0.90 V / 468.6 uA = 30.2 ps after a 50 ps edge, saebuf 8.9 + 12.00 fF x 0.90 V / 352.9 uA = 39.5 ps after a 38 ps edge
      droop = 13.7 ps footer turn-on + C_sa |vt,p| / (I / 2) = 13.7 + 39.17 fF x 0.832 V / 800.0 uA = 54.4 ps, tail at 0.887 V
      regeneration = tau ln(0.9 VDD / dV) = 39.17 fF / (3083 + 201 uS) x ln(1.62 / 0.100) = 11.93 ps x 2.785
      output = C_out 0.9 VDD / I_eff = 13.45 fF x 1.62 V / 420.2 uA = 51.9 ps
  row 2 holds by hand: 254.8 ps at ss_hot (worst), target 255 ps, limit 300 ps
  at the starting sizes: tt 370.8, ss_hot 403.4, ff_cold 343.3, worst 403.4 ps at ss_hot, of which the buffer is 157.0 ps
  the extracted wiring of the latch core adds 128.2 ps of it at ss_hot (buffer 63.9, droop 33.0, regeneration 19.9, output 11.4)

Offset = |mean| + 3 sqrt(sigma_n^2 + (g_m,p / g_m,n)^2 sigma_p^2), sigma = A / sqrt(W L)
  offset tt      = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.104 x 7.41 / sqrt(0.600))^2) = 0.00 + 26.83 = 26.83 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.724 V x (39.315 - 39.315) fF / 39.315 fF
  offset ss_hot  = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.157 x 7.41 / sqrt(0.600))^2) = 0.00 + 27.04 = 27.04 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.563 V x (39.400 - 39.400) fF / 39.400 fF
  offset ff_cold = |0.00| + 3 sqrt((11.52 / sqrt(1.680))^2 + (0.065 x 7.41 / sqrt(0.600))^2) = 0.00 + 26.73 = 26.73 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.832 V x (39.169 - 39.169) fF / 39.169 fF
  worst 27.04 mV at ss_hot. A latch nfet needs W L = 0.341 um2 for the 60 mV limit and 0.696 um2 for the 42 mV target, and has 1.680 um2
      (the pfet pair scaled with it, g_m ratio held)

Kickback = C_ov,iso VDD / (C_bl + C_dl)
  kick tt      = 0.0311 fF x 1.8 V / 5008.52 fF = 0.01 mV, row 4 holds. Half the channel charge, 0.274 fC, would add 0.05 mV
  kick ss_hot  = 0.0302 fF x 1.8 V / 5008.77 fF = 0.01 mV, row 4 holds. Half the channel charge, 0.313 fC, would add 0.06 mV
  kick ff_cold = 0.0321 fF x 1.8 V / 5008.24 fF = 0.01 mV, row 4 holds. Half the channel charge, 0.248 fC, would add 0.05 mV

Residual after 1 ns of precharge: saturated to |Vds| = Vov, then v = 2 Vov / (1 + exp(t / tau)), tau = C_bl / g
  residual tt      = 1.76e+03 mV with the equaliser (I 69.3 + 2 x 69.3 uA, g 98.8 + 2 x 98.8 uS), row 5 misses by 1.75e+03
      1.79e+03 mV without it (I 69.3 uA, g 98.8 uS, tau 50606.3 ps), Vov 1.076 V
  residual ss_hot  = 1.76e+03 mV with the equaliser (I 66.4 + 2 x 66.4 uA, g 88.8 + 2 x 88.8 uS), row 5 misses by 1.76e+03
      1.79e+03 mV without it (I 66.4 uA, g 88.8 uS, tau 56298.8 ps), Vov 1.237 V
  residual ff_cold = 1.76e+03 mV with the equaliser (I 68.6 + 2 x 68.6 uA, g 108.7 + 2 x 108.7 uS), row 5 misses by 1.75e+03
      1.79e+03 mV without it (I 68.6 uA, g 108.7 uS, tau 45994.0 ps), Vov 0.968 V

Latch nodes after 1 ns of pre_n from a full read, by the same equation on C_sa with MRSTL (MRSTR) and MRSTEQ
  restore tt      = 0.0243 mV (I 127.0 + 2 x 127.0 uA, g 181.1 + 2 x 181.1 uS, C_sa 39.31 fF, tau 72.3 ps, after 101.1 ps lifting 24.13 fF of tail), target 0.1 mV holds
  restore ss_hot  = 0.0897 mV (I 121.8 + 2 x 121.8 uA, g 162.8 + 2 x 162.8 uS, C_sa 39.40 fF, tau 80.7 ps, after 114.6 ps lifting 25.24 fF of tail), target 0.1 mV holds
  restore ff_cold = 0.00732 mV (I 125.7 + 2 x 125.7 uA, g 199.3 + 2 x 199.3 uS, C_sa 39.17 fF, tau 65.5 ps, after 95.6 ps lifting 23.01 fF of tail), target 0.1 mV holds
      MRSTL, MRSTR and MRSTEQ at 0.77/0.15, the least width in 0.05 um steps from 0.42 um that holds 0.1 mV (a fiftieth of the 5 mV row) at every corner
      at 0.72 um the worst is 0.2 mV at ss_hot

Energy per read = VDD sum(C dV), wordline held until the output is valid
  E tt      = 1.8 V x (5008.5 fF x 0.241 V selected line + 15000.0 fF x 0.242 V three half-selected bitlines + 39.3 fF x (1.8 + 0.724) V latch nodes + 13.8 fF x 1.8 V output + 10.0 + 12.2 fF x 1.8 V sae buffer) = 9.004 pJ
  E ss_hot  = 1.8 V x (5008.8 fF x 0.178 V selected line + 15000.0 fF x 0.178 V three half-selected bitlines + 39.4 fF x (1.8 + 0.563) V latch nodes + 14.2 fF x 1.8 V output + 10.2 + 12.3 fF x 1.8 V sae buffer) = 6.706 pJ
  E ff_cold = 1.8 V x (5008.2 fF x 0.311 V selected line + 15000.0 fF x 0.311 V three half-selected bitlines + 39.2 fF x (1.8 + 0.832) V latch nodes + 13.5 fF x 1.8 V output + 9.9 + 12.0 fF x 1.8 V sae buffer) = 11.505 pJ

Inverters of the slice, input at 50 % to output at 50 % after a 50 ps edge
  select tt      = 31.6 ps into 2.23 fF (two mux pfets) at 100.9 uA, din 27.8 ps into 1.80 fF (write nfet) at 100.9 uA
  select ss_hot  = 38.5 ps into 2.30 fF (two mux pfets) at 77.5 uA, din 33.4 ps into 1.85 fF (write nfet) at 77.5 uA
  select ff_cold = 26.7 ps into 2.17 fF (two mux pfets) at 125.4 uA, din 23.7 ps into 1.74 fF (write nfet) at 125.4 uA
      select inverters n 0.42/0.15, p 0.84/0.15, din inverter n 0.42/0.15, p 0.84/0.15, the least that the layout draws

Reference steps from the wordline at 50 %, with the latch pair, footer and switches alone on the data lines (benches/steps.sp)
  t_bare  tt      = t_bl to VDD/2 = 32237.5 ps
  t_latch tt      = t_sae + turn-on + C_line (V_line - VDD/2) / (I_read + I_switch) = 8440 + 11.7 + 5008.52 fF x 0.665 V / (139.7 + 69.3) uA = 24398.0 ps
  t_iso   tt      = t_sae + turn-on + C_node (VDD/2) / I_stack = 8440 + 11.7 + 20.38 fF x 0.90 V / 1289.7 uA = 8466.0 ps
  t_noiso tt      = t_sae + turn-on + C_node (VDD/2) / (I_stack - I_switch) = 8440 + 11.7 + 20.38 fF x 0.90 V / (1289.7 - 69.3) uA = 8466.8 ps
  t_bare  ss_hot  = t_bl to VDD/2 = 43862.8 ps
  t_latch ss_hot  = t_sae + turn-on + C_line (V_line - VDD/2) / (I_read + I_switch) = 8440 + 11.9 + 5008.77 fF x 0.728 V / (102.6 + 66.4) uA = 30007.4 ps
  t_iso   ss_hot  = t_sae + turn-on + C_node (VDD/2) / I_stack = 8440 + 11.9 + 20.55 fF x 0.90 V / 981.8 uA = 8470.7 ps
  t_noiso ss_hot  = t_sae + turn-on + C_node (VDD/2) / (I_stack - I_switch) = 8440 + 11.9 + 20.55 fF x 0.90 V / (981.8 - 66.4) uA = 8472.1 ps
  t_bare  ff_cold = t_bl to VDD/2 = 24992.3 ps
  t_latch ff_cold = t_sae + turn-on + C_line (V_line - VDD/2) / (I_read + I_switch) = 8440 + 11.2 + 5008.24 fF x 0.597 V / (180.2 + 68.6) uA = 20472.8 ps
  t_iso   ff_cold = t_sae + turn-on + C_node (VDD/2) / I_stack = 8440 + 11.2 + 20.16 fF x 0.90 V / 1599.9 uA = 8462.5 ps
  t_noiso ff_cold = t_sae + turn-on + C_node (VDD/2) / (I_stack - I_switch) = 8440 + 11.2 + 20.16 fF x 0.90 V / (1599.9 - 68.6) uA = 8463.0 ps
      turn-on is the footer's share of the 50 ps sae edge, I_switch the saturated current of a closed isolation pfet

Sizes after 72 steps of 0.05 um (fingers x W / L in um; the layout draws these finger counts and L = 0.15 only)
  MISOL   0.42/0.15
  MISOR   0.42/0.15
  MNL     8 x 1.4/0.15   (starting 1)
  MNR     8 x 1.4/0.15   (starting 1)
  MPL     4 x 1/0.15
  MPR     4 x 1/0.15
  MFOOT   2 x 1.4/0.15   (starting 1)
  MBUF1N  1.57/0.15   (starting 0.42)
  MBUF1P  2 x 1.57/0.15   (starting 0.42)
  MBUF2N  2 x 1.05/0.15   (starting 0.5)
  MBUF2P  2 x 2.1/0.15   (starting 1)
  MOUTLN  2.5/0.15   (starting 1)
  MOUTLP  2 x 2.5/0.15   (starting 1)
  MOUTRN  2.5/0.15   (starting 1)
  MOUTRP  2 x 2.5/0.15   (starting 1)
  MRSTL   0.77/0.15   (starting 0.42)
  MRSTR   0.77/0.15   (starting 0.42)
  MRSTEQ  0.77/0.15   (starting 0.42)
  sae pin 4.91 fF at ff_cold, budget 5.0 fF
  latch core width 13.17 um of 16.96 um (4 bitcell pitches), as finger widths set the height only

Rows by hand, worst corner
  row 1 offset, |mean| + 3 sigma          27 mV at ss_hot  limit 60 mV, holds
  row 2 sae to output                    255 ps at ss_hot  limit 300 ps, holds
  row 3 wordline to output          8.69e+03 ps at ss_hot  limit 1500 ps, misses by 7.19e+03
  row 4 kickback, overlap term        0.0115 mV at ff_cold limit 30 mV, holds
  row 5 residual after 1 ns         1.76e+03 mV at ss_hot  limit 5 mV, misses by 1.76e+03
  split at t_sae less the offset        130 mV at ss_hot  the read decides on the signal
```
