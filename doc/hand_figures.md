# Hand figures of hydsa size

`hydsa size` computes every figure of the read path from the device constants in `kits/sky130A.tcl` and the drawn geometry of the bitcell, the slice and the latch core. It then picks t_sae and the latch-core sizes, and writes both to `build/sa_col4/sky130A/size.tcl`, from which `make` rebuilds the latch core. This page describes the equations, holds each kind of hand figure against one simulation of the same circuit, and names every figure that misses by more than 20 %.

The device constants come from `hydsa kit -pdk sky130A`, which runs four short ngspice decks on the kit's models (one per locked corner and a 400-pair Monte Carlo at tt). Beside the laws of a 1 um finger of each type, it measures the bitcell's pass gate and pull-down at their own widths (0.42 and 0.64 um), the slice's pfet switch at the precharge width (0.42 um), the body effect of the pass gate and of the switch (vt at 0.25 V of source bias) and the current and g_m of one finger against |Vgs| at |Vds| = 0.85 V. It is not rerun by `make`. `tests/kit.test` reruns it and holds every constant to the committed file within 1 %, and checks the cell's laws once against a direct ngspice run of the same devices. `hydsa::kit::load` refuses a kit file with any constant outside the ranges of SKY130 1.8 V devices in `lib/kit.tcl`.

## The read

A read is a small network of switches, and most of the split at the latch nodes is made by how they conduct as their nodes fall. `hydsa size` therefore writes the node equations of the column, C dV/dt = I on `bl`, `dl` and `sa` and on `blb`, `dlb` and `sab`, and steps them in time from the wordline's 0 % point in steps of 2 ps (`hydsa::eq::column_read`). Each switch carries the current of the kit's law at its own bias in that step:

- The cell draws from `bl` through its pass gate, solved over its pull-down for the storage node at every bitline voltage, with the laws measured at the cell's own widths and the pass gate's body effect.
- The mux pair joins `bl` and `dl`. The pfet has its source at `dl` and loses gate drive as `dl` falls, and the nfet, whose source is `bl`, turns on once `bl` has fallen a threshold (plus its body effect) below VDD.
- The isolation pfet joins `dl` and `sa`, its source at `sa`.
- Every device follows the alpha-power law in saturation and the parabola of Sakurai and Newton below it, whose slope at small Vds is the kit's klin.
- `bl` couples into `dl` (0.705 fF), `sa` into `sab` (C_x, the 5.50 fF between the two straps and the gate-drain overlaps of both pairs), and each half-selected bitline into `dlb` (0.705 fF each). The three half-selected columns, when they hold the opposite data, fall like a bare bitline with their own cells.
- The wordline's rising edge lifts every bitline through the pass gate's overlap, and each line starts above VDD by the charge its precharge and equaliser leave as `pre_n` rises.

The node capacitances are the hand's own sums of junctions, gates and the extracted wire of the slice. The data line carries 12.94 fF of wire and a latch node 14.11 fF in the extracted `sa_col4`, summed per net. Up to commit a8f3b66 the data line was given 0.285 fF/um over the slice's 16.96 um (4.83 fF), the wire per um of a bitline, but the data line also runs down to the latch and along the mux islands. `read_core` and `steps` now place the 12.94 fF as a capacitor on each data line too.

From one run of these equations come the time at which the split between the latch nodes reaches 100 mV, alone (`t_split`) and against three opposing half-selected columns (`t_opposed`), and the split at t_sae for both. A run with the mux off gives the bare bitline's times to the 100 mV split and to VDD/2, and the selected bitline's time to VDD/2 in the run alone gives the reference step with the latch on the data lines.

### Why the old model missed

The old split was a uniform ramp of the whole read load, C_read dV / I_read, after the lag of a linear RC ladder whose resistances were those of the switches at full gate drive. It met the split time within 9 %, but it put the split at t_sae 115 to 153 % above `read_core` and the time against the opposing columns 13.6 to 25.6 % short of `read` (run I). To see why, we saved every node and the selected cell's current (through a zero-volt source in series with it) in the `read` deck of run I and ran it alone in ngspice at each corner. At tt, 525 ps after the wordline, the run read:

| node | bl | dl | sa | sab | dlb | blb |
|---|---|---|---|---|---|---|
| voltage at t_sae | 0.521 | 0.729 | 1.481 | 1.718 | 1.743 | 1.750 |

and the cell still drew 91 uA of its 120 uA. Four things the old model left out show there:

- The switches are far from their full-drive resistance. `sa` lags `dl` by 0.75 V, so the isolation pfet runs saturated with a gate drive that falls with `sa`, and `dl` lags `bl` by 0.2 V while the mux nfet only conducts late. The ladder never reaches its uniform ramp before t_sae.
- `sab` falls 142 mV while `sa` falls 380 mV, because the two straps and the pair's gate-drain overlaps couple them. A split grows by only the part of the fall that `sab` does not follow.
- The extracted data line carries 12.94 fF of wire, not the 4.83 fF assumed.
- The hand read current was 12 to 21 % above the extracted cell, because it took the laws of the kit's 1 um finger and no body effect. In a probe of single devices at Vgs = Vds = 1.8 V, a 0.42 um nfet carried 7 % less current per um than a 1 um finger at tt and 15 % less at ss_hot, and 4 to 5 % less again with its source 0.25 V above the bulk, where the storage node sits during a read.

Each is now in the equations. Once the pass gate had its own laws, one more term mattered: the old stack held the pass gate saturated, and a stack that allowed the long-channel triode law as well would clip it at the parabola's peak, which for these short channels lies below the saturated current. The parabola of Sakurai and Newton, fitted to the kit's klin at small Vds and to the saturated current at its knee, avoids that. The body effect and the narrow-width laws come from the kit, and the couplings and wires from the extraction of `sa_col4` (`Cw198` between the straps, `Cw9 bl1 dl` and its kin, and the sums per net).

## The latch

After `sae` the footer turns on during its share of the `saebuf` edge, and from then on the split grows. The old model let both nodes first droop by |vt,p| and only then regenerate with tau = C_sa / (g_m,n + g_m,p), which put tau 46 to 50 % short of `latch_delay` and took the droop as time in which nothing grew. In the bench the nfets, whose gates start at VDD, amplify the split while both nodes droop, and the pfets join only later. The model is now:

- The nfet whose gate is the high node keeps the gate drive the pair had over the footer with both nodes at VDD (0.93 V at tt), and the other nfet loses gate drive with the split, so C dDV/dt = I(V_A) - I(V_A - DV) with the alpha-power law. `hydsa::eq::regeneration_large_ps` integrates it by Simpson's rule.
- C is C_sa + C_x, as the coupling between the nodes counts twice for their difference (the Miller doubling of the pair's gate-drain capacitance, plus the straps).
- The output inverter starts once the split has reached VDD/2, where the falling node passes its threshold, and then charges its load to 90 %.
- The small-signal tau is (C_sa + C_x) / g_m,n, with the kit's g_m at 0.85 V and without the pfets, which are still off while the split grows from 10 to 30 mV in `latch_delay`. The large-signal tau is the same integral from 0.2 to 0.6 V over ln 3.

So sae to output = buffer + footer turn-on + regeneration to VDD/2 + output. At the sizes of run I (`hydsa::size::path` of commit 51d2ffc on the sizes of run I) this gives 208.2, 242.3 and 187.0 ps at tt, ss_hot and ff_cold against 208.3, 252.6 and 175.4 ps of `latch_delay` in run I, where the old model had 231.6, 254.8 and 209.2 ps, and the two taus 28.8 and 22.8 ps at tt against 29.3 and 24.6 ps of the bench.

## The offset's g_m ratio

Row 1 refers the pfet pair's mismatch to the nfet gates by the ratio of their g_m. The kit's g_m at 0.85 V gave 0.104, 0.157 and 0.065 at tt, ss_hot and ff_cold, against 0.351, 0.348 and 0.324 that the `latch_gm` bench found on the schematic at the metastable point (`signoff sim signoff/sa_col4_sky130.toml latch_gm --corner C --schematic` at commit a425e65, with 8 x 1.4 um nfets). There the nodes sit at 0.81 V and the tail at 0.05 V, so the nfets, starved by the footer, barely clear their threshold while the pfets have a full volt of gate drive. `hydsa size` now finds that point from the kit's curves of one finger at |Vds| = 0.85 V: each nfet and pfet has its gate and drain at the node voltage, one current flows through both, and the two nfets share the footer's current. At those sizes it gives the nodes at 0.809 V, the tail at 0.053 V and the ratios 0.352, 0.348 and 0.326 (`tests/size.test`, size-metastable-bench). At the sizes of run K the hand 3 sigma is 31.4, 31.3 and 31.1 mV, against 30.8, 30.6 and 30.9 mV from run K's 30 samples (half the spread between the two figures of row 1), within 2 %. The sizes do not move, as row 1 was never the target that stopped the sizing.

## The charge

The charge figures missed in run K by the same kind of omission as the timing: charge that leaves vdd without charging a node of the hand sum, and restores taken at the wrong bias.

- Restore energy of `read_core`. When `pre_n` falls, every pfet it gates draws its whole channel and both overlaps from vdd: W L C_g (VDD - |vt,p|) + 2 C_ov W VDD. The slice has fifteen such pfets of 0.42 um (two precharge pfets and an equaliser on each of four columns and on the data line) and the three restore pfets of the latch, 13.3 fC at tt. The hand restore energy, VDD (sum(C dV) + Q_pre) with the run's own node drops, was 13.5, 23.7 and 7.2 % short in run K without this term.
- Energy of a read. Besides Q_pre, the hand sum now counts the select inverter's output, the latch node with the slice's extracted wire (14.11 fF rather than the latch core's 10.9 fF) and the crowbar current of the latch. While the split regenerates, the nfet whose gate is the falling node still conducts, from half the stack current down to none, and that current comes from vdd through the winning pfet, I_stack t_regeneration / 4 (13.9 fC at tt). A probe of the `read` deck of run K at tt, which integrated the supply current over the phases of the cycle, found 12 fC before `sae`, 112 fC while the latch fires, 65 fC around the falling edges and 168 fC in the restore (643 fJ in all). The hand sum without these terms counted 284 fC of the 357 fC.
- Kickback. The `kickback` bench takes the largest excursion of the steady bitline in the 500 ps after `sae`. At tt in run K that line was falling by 0.15 mV/ps when `sae` fired, as `sab` follows `sa` down through the straps' coupling and pulls `dlb` and `blb` through the open isolation pfet, and its lowest point came 52 ps later, 7.35 mV down. The row's figure is therefore mostly drift. The kick itself is the rise that follows as `saebuf` opens the isolation pfet: the gate's overlap and the share of the pfet's channel charge that leaves towards the data line, which splits with the capacitances on either side, C_line / (C_line + C_sa). The post step now prints that rise (`jump_mv`), and the hand kick, (C_ov VDD + Q_channel C_line / (C_line + C_sa)) / C_line with the isolation pfet's channel at the switch's own threshold, is held against it. The three models of run C (the overlap alone, overlap and half the channel, the channel split by capacitance) were held against the row's figure instead, and none came within 40 %.
- The latch restore. After a full read the isolation pfets are open again, so the latch nodes restore together with the data lines, which were also pulled low and restore through their own precharge and equaliser. The difference of the latch nodes closes with the slower mode of the two nodes, C_sa + C_x (the coupling counts twice for a difference) with MRSTL + 2 MRSTEQ, and the data line with its precharge and equaliser, joined by the isolation pfet. The old figure took the latch node alone and came out 5 to 20 times short.
- The residual of row 5. After a write both lines of a column are restored from 0 V and VDD. The difference closes while both lines are still 200 to 300 mV below VDD (a probe of the `equalise` deck of run L, the sign-off run on the tree of commit 5cf6fc8, read 1.53 and 1.59 V at tt when the difference passed 60 mV), where the precharge pfets carry a larger Vds and the equaliser less gate drive than at small Vds from VDD. `hydsa size` now steps both lines in time with the switch's laws (`hydsa::eq::line_restore`), from 0 V and VDD.
- The pfets of the slice's switch width (precharge, equaliser and isolation, 0.42 um) take the laws that `hydsa kit` now measures at that width, with their body effect. At |Vgs| = 1.8 V and |Vds| = 0.05 V such a pfet carries 7.7, 10.6 and 4.3 % less current per um than the kit's 1 um finger.

Both residuals lie far under 1 mV in the benches (0.043 mV for row 5 and 0.28 mV for the latch at tt), where the simulator's tolerance and small leaks, not the decay, set the figure. The post steps of `equalise` and `latch_recovery` therefore also time the difference from 100 to 30 mV and print the time constant over ln(10 / 3), and our rows `residual_tau_hand` and `recovery_tau_hand` hold the hand time constants against them. The residuals themselves are still printed. The latch restore's target in the sizing of the restore pfets moved from 0.1 mV (a fiftieth of the 5 mV row, while the equation was 20 times optimistic) to 1 mV (a fifth), as the restore runs for about ten time constants and a 10 % error of tau moves the residual by a factor of 2 to 3. The width stays at 0.72 um.

## Comparison

Every simulated figure below comes from `signoff run signoff/sa_col4_sky130.toml` on the tree of commit 39f2dc9, which we call run N, on the netlists that Magic extracts from the layout, with the latch core built at the sizes of `size.tcl` of that commit. The hand figures are those of `hydsa size` at the same commit. The post steps print the error, 100 abs(hand - sim) / sim, and our own rows hold it under 40 %. A factor of 2 either way is at least 50 %, so those rows catch it. Where a row gives two figures, the first is the hand figure and the second the bench.

| figure | bench | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| C_bl, 16 rows with precharge, equaliser and mux | `discharge` | 3.07 % | 3.73 % | 2.78 % |
| I_read into a bitline at VDD | `bitcell_read` | 120.7 / 124.8 uA, 3.25 % | 83.1 / 84.7 uA, 1.88 % | 166.4 / 173.3 uA, 3.96 % |
| bare bitline to the 100 mV split (`hand_error`) | `discharge` | 30.5 / 31.5 ps, 3.39 % | 40.4 / 42.2 ps, 4.32 % | 24.2 / 25.1 ps, 3.42 % |
| bare bitline to VDD/2 | `discharge`, `steps` | 122.2 / 128.0 ps, 4.55 % | 178.6 / 190.8 ps, 6.42 % | 88.3 / 92.3 ps, 4.25 % |
| bitline with the latch on the data lines to VDD/2 | `steps` | 189.8 / 217.9 ps, 12.90 % | 314.0 / 370.1 ps, 15.14 % | 125.8 / 142.8 ps, 11.90 % |
| wordline to a 100 mV split at the latch nodes | `read_core` | 273.8 / 269.0 ps, 1.80 % | 347.4 / 345.5 ps, 0.53 % | 218.2 / 215.5 ps, 1.28 % |
| split at the latch nodes at t_sae = 600 ps | `read_core` | 347.3 / 352.9 mV, 1.58 % | 248.5 / 243.8 mV, 1.94 % | 429.4 / 439.3 mV, 2.25 % |
| the same two against the opposing half-selected columns | `read` | 311.8 / 308.8 ps, 0.97 % | 397.6 / 393.9 ps, 0.93 % | 248.0 / 246.4 ps, 0.66 % |
| | `read` | 303.6 / 303.8 mV, 0.06 % | 210.7 / 205.0 mV, 2.77 % | 381.4 / 383.6 mV, 0.59 % |
| `sae` to the rising output at 90 %, 100 mV split | `latch_delay` | 218.6 / 218.8 ps, 0.06 % | 254.8 / 266.8 ps, 4.51 % | 196.4 / 183.7 ps, 6.91 % |
| regeneration tau, split from 0.2 to 0.6 V | `latch_delay` | 32.0 / 31.8 ps, 0.61 % | 42.0 / 42.9 ps, 2.09 % | 25.8 / 24.5 ps, 5.50 % |
| regeneration tau, split from 10 to 30 mV | `latch_delay` | 25.4 / 26.8 ps, 5.18 % | 32.3 / 36.8 ps, 12.22 % | 18.4 / 19.1 ps, 3.41 % |
| offset, 3 sigma | `offset`, 30 samples | 31.4 / 30.8 mV, 1.8 % | 31.3 / 30.6 mV, 2.5 % | 31.1 / 30.9 mV, 0.6 % |
| wordline to output, row 3 | `read` | 0.23 % | 1.39 % | 1.09 % |
| 5 pF bus to VDD/2, C (VDD/2) / I_read | `bus5p` | ratio 0.983 | ratio 0.969 | ratio 0.979 |
| steps after `sae`, switches open and closed | `steps` | 0.05 %, 0.09 % | 1.20 %, 0.98 % | 0.61 %, 0.73 % |
| restore energy after a read | `read_core` | 8.55 % | 6.90 % | 9.86 % |
| energy of a read | `read` | 583.5 / 641.8 fJ, 9.09 % | 589.1 / 648.9 fJ, 9.22 % | 574.6 / 624.8 fJ, 8.04 % |
| kick of the opening isolation pfet on the steady bitline | `kickback`, `jump_mv` | 9.67 / 8.74 mV, 10.64 % | 10.30 / 9.21 mV, 11.77 % | 9.46 / 11.56 mV, 18.12 % |
| latch restore, tau from 100 to 30 mV | `latch_recovery` | 90.7 / 86.0 ps, 5.40 % | 101.5 / 99.8 ps, 1.69 % | 81.8 / 74.2 ps, 10.34 % |
| row 5 restore, tau from 100 to 30 mV | `equalise` | 61.9 / 62.2 ps, 0.47 % | 73.1 / 75.8 ps, 3.61 % | 52.3 / 51.3 ps, 1.86 % |

`read_core` reads one column of 16 extracted cells through its mux onto the data lines and the extracted latch core, with `sae` held low, once for each data value. The other columns' bitlines stay at VDD there, and the data lines carry the 12.94 fF of wire. `read` is the whole extracted slice, whose three half-selected columns hold the opposite data. Its rows `opposed_hand` and `sae_split_hand` hold the hand time to the 100 mV split against the slower read and the hand split at t_sae against the smaller one. The split at t_sae alone is held by `core_split_hand` against `read_core`. The tau rows, stretch rows until run K, now hold their 40 % too. The offset is the hand figure of commit 428662a against the samples of run K, which run N repeats.

The residuals themselves stay apart from the table. The latch nodes keep 0.224, 0.662 and 0.082 mV by hand after 1 ns against 0.278, 1.144 and 0.046 mV of `latch_recovery`, and row 5 keeps 6e-5, 1.3e-3 and 1.4e-6 mV by hand against 0.043, 0.141 and 0.0096 mV of `equalise`. The row 5 figures of the bench lie at the simulator's floor, and those of the latch under 1.2 mV, where a time constant within 10 % moves the residual by a factor of 2.

## t_sae and its margin

t_sae must come 20 % after the time at which the slower data value reaches the 100 mV split at the slowest corner in the `read` bench, with the opposing half-selected columns in place. A hand figure counts as held while it lies within 20 % of its bench, so `hydsa size` divides the hand time by 0.8 as well: t_sae = 1.2 x 397.6 ps / 0.8 at ss_hot, rounded up to 600 ps. In run I the hand time had been 25.6 % short of the bench at ss_hot, and t_sae was 1.2 t_opposed / 0.7 = 525 ps. In run K, the sign-off run on the tree of commit 51d2ffc, before the isolation pfet took the switch's laws, the hand time was 378.1 ps and t_sae 570 ps, and every timing figure already lay within 20 % of its bench. Run N gives `sae_margin` 94.3, 52.3 and 143.6 % and `sae_split` 303.8, 205.0 and 383.6 mV at tt, ss_hot and ff_cold, against the 20 % and 100 mV they need. Row 3 reads 800.4, 849.3 and 767.3 ps in run N, against 720.3, 767.6 and 687.9 ps in run I.

## Attempts on the bare discharge

The locked stretch row `hand_error` holds the bare bitline's time to the 100 mV split within 20 %.

| attempt | commit | hand model | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 0 | a425e65 | C_bl dV / I_read | 69.1 % | 67.4 % | 71.1 % |
| 1 | 768c10b | C_bl (dV + kick) / I_read + the wordline edge's delay | 2.4 % | 10.4 % | 4.4 % |
| 2 | 51d2ffc (run K) | the node equations with the mux off | 3.39 % | 4.32 % | 3.42 % |

The kick is the charge that the precharge pfet and the equaliser leave on the line as `pre_n` rises (0.66 fC at tt, 48 mV), and the edge's delay is the slope term of Sakurai and Newton for a current that starts at vt + V(q). The node equations keep the first as the starting level of the line and follow the edge and the wordline's overlap step by step, and they let the cell's current fall with the line, which brings the time to VDD/2 within 6.4 % where it had been 21.9 % short at ss_hot.

## Sizes

`hydsa size` widens one group of devices at a time by 0.05 um until row 1 holds at 0.7 of its limit (42 mV) and row 2 at 0.85 of its limit (255 ps) at every corner by hand. Finger counts stay as the layout generator draws them, so the latch core stays 13.17 um wide. The gates of the first buffer stage may load the `sae` pin with at most 5 fF. The pin's load is larger, because it also carries the `sae` wire and the stage's gate-drain charge.

| device | starting size | run I | run K |
|---|---|---|---|
| MNL, MNR | 8 x 1.0 | 8 x 1.4 | 8 x 1.15 |
| MFOOT | 2 x 1.0 | 2 x 1.4 | 2 x 1.15 |
| MPL, MPR | 4 x 1.0 | 4 x 1.0 | 4 x 1.0 |
| MISOL, MISOR | 1 x 0.42 | 1 x 0.42 | 1 x 0.42 |
| MBUF1N, MBUF1P | 1 x 0.42, 2 x 0.42 | 1 x 1.57, 2 x 1.57 | 1 x 1.57, 2 x 1.57 |
| MBUF2N, MBUF2P | 2 x 0.5, 2 x 1.0 | 2 x 1.05, 2 x 2.1 | 2 x 0.95, 2 x 1.9 |
| MOUTLN/RN, MOUTLP/RP | 1 x 1.0, 2 x 1.0 | 1 x 2.5, 2 x 2.5 | 1 x 2.3, 2 x 2.3 |
| MRSTL, MRSTR, MRSTEQ | 1 x 0.42 | 1 x 0.77 | 1 x 0.72 |

At the sizes of run I the corrected path is 12.5 ps shorter at ss_hot, its worst corner, than the old one (242.3 against 254.8 ps), so it meets the 255 ps target with narrower latch nfets, buffers and output inverters, and the narrower nodes let the restore pfets shrink too. In run K row 2 reads 216.0, 263.1 and 181.9 ps (limit 300 ps) and row 1 reads -26.3 to +35.4 mV (limit 60 mV) over 30 samples at each corner. The hand offset, 31.3 mV at ss_hot since its g_m ratio was mended, lies 2.5 % from the 3 sigma of those samples (30.6 mV, half the spread between the two figures).

The narrower latch nfets uncovered a fault in the layout generator. Our planted fault `latch_half_width` halves MNL to 0.575 um, and Magic refused the drawn cell (run J, `signoff run` on the tree of commit 2bc4ac0), because the contact column of a finger was centred on a 2.5 nm step and Magic drew the contact 5 nm short. The column is now centred down to the 5 nm grid (`tests/layout.test`, layout-2.10), and in run K the fault builds and row 1 catches it.

## Printout for 16 rows

`./hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.10 -cbl auto`, as `make` runs it, at commit 39f2dc9, the tree of run N:

```
hydsa size: sky130A at 1.8 V, 16 rows, 4:1 mux, split 100 mV at the latch, C_bl from the bitcell
kit: kits/sky130A.tcl

Bitline and read current
  C_bl tt      =   13.77 fF = 16 rows x (0.189 junction + 0.103 pass-gate overlap + 0.489 wire) + 1.26 precharge, equaliser and mux
  C_bl ss_hot  =   14.27 fF = 16 rows x (0.219 junction + 0.100 pass-gate overlap + 0.489 wire) + 1.35 precharge, equaliser and mux
  C_bl ff_cold =   13.21 fF = 16 rows x (0.156 junction + 0.107 pass-gate overlap + 0.489 wire) + 1.17 precharge, equaliser and mux
  C_dl tt      =   18.22 fF = 5.28 fF of mux, precharge, equaliser, write and isolation terminals + 12.94 fF of extracted wire
  C_dl ss_hot  =   18.59 fF = 5.65 fF of mux, precharge, equaliser, write and isolation terminals + 12.94 fF of extracted wire
  C_dl ff_cold =   17.80 fF = 4.86 fF of mux, precharge, equaliser, write and isolation terminals + 12.94 fF of extracted wire
  C_read tt      = C_bl + C_dl + C_sa = 13.77 + 18.22 + 39.12 = 71.11 fF (C_sa is the latch node with its output inverter and the slice's wire)
  C_read ss_hot  = C_bl + C_dl + C_sa = 14.27 + 18.59 + 39.19 = 72.05 fF (C_sa is the latch node with its output inverter and the slice's wire)
  C_read ff_cold = C_bl + C_dl + C_sa = 13.21 + 17.80 + 38.99 = 70.01 fF (C_sa is the latch node with its output inverter and the slice's wire)
  I_read tt      =  120.7 uA: pass gate 0.42/0.15 over pull-down 0.64/0.15 at their own widths, solved at V(q) = 0.242 V
  I_read ss_hot  =   83.1 uA: pass gate 0.42/0.15 over pull-down 0.64/0.15 at their own widths, solved at V(q) = 0.238 V
  I_read ff_cold =  166.4 uA: pass gate 0.42/0.15 over pull-down 0.64/0.15 at their own widths, solved at V(q) = 0.251 V

Read transient from the wordline at 0 %, stepped in time: every switch at its own bias by the kit's laws
  C dV/dt = I on bl, dl, sa and on blb, dlb, sab, with the cell's current at each bitline voltage,
  the mux pair and the isolation pfet, the nfets with body effect, and the couplings bl-dl, sa-sab and half-selected bitline to dlb
  kick tt      = (released + lifted) / C_bl = (0.660 + 0.186) fC / 13.77 fF = 61.5 mV above VDD
  t_bl tt      = 30.5 ps to the split, 122.2 ps to VDD/2, bare bitline of 13.77 fF
      with the mux, the data line and the closed isolation switch on it: 189.8 ps to VDD/2
  kick ss_hot  = (released + lifted) / C_bl = (0.736 + 0.180) fC / 14.27 fF = 64.1 mV above VDD
  t_bl ss_hot  = 40.4 ps to the split, 178.6 ps to VDD/2, bare bitline of 14.27 fF
      with the mux, the data line and the closed isolation switch on it: 314.0 ps to VDD/2
  kick ff_cold = (released + lifted) / C_bl = (0.611 + 0.193) fC / 13.21 fF = 60.9 mV above VDD
  t_bl ff_cold = 24.2 ps to the split, 88.3 ps to VDD/2, bare bitline of 13.21 fF
      with the mux, the data line and the closed isolation switch on it: 125.8 ps to VDD/2
      released = (W L C_g (VDD - |vt,p|) / 2 + C_ov W VDD) of precharge and equaliser as pre_n rises, lifted = C_ov,pass VDD
  t_split tt      = 273.8 ps to 100 mV at the latch nodes alone, 311.8 ps against the opposing half-selected columns
      C_bl 13.77, C_dl 18.22, C_sa 39.12, C_x 10.62, C_c 0.705 fF, 912 ps run in steps of 2 ps
  t_split ss_hot  = 347.4 ps to 100 mV at the latch nodes alone, 397.6 ps against the opposing half-selected columns
      C_bl 14.27, C_dl 18.59, C_sa 39.19, C_x 10.45, C_c 0.705 fF, 1102 ps run in steps of 2 ps
  t_split ff_cold = 218.2 ps to 100 mV at the latch nodes alone, 248.0 ps against the opposing half-selected columns
      C_bl 13.21, C_dl 17.80, C_sa 38.99, C_x 10.81, C_c 0.705 fF, 775 ps run in steps of 2 ps
  t_sae = 397.6 ps at ss_hot (slowest) x 1.20 / 0.80, rounded up to 5 ps = 600 ps after the wordline
  split at t_sae tt      = 304 mV (347 mV alone), access = t_sae + sae to output = 600 + 198.6 = 798.6 ps, row 3 holds
  split at t_sae ss_hot  = 211 mV (248 mV alone), access = t_sae + sae to output = 600 + 237.5 = 837.5 ps, row 3 holds
  split at t_sae ff_cold = 381 mV (429 mV alone), access = t_sae + sae to output = 600 + 175.6 = 775.6 ps, row 3 holds

sae to output at 90 %, with a 100 mV split = t_buffer + t_turn-on + t_regeneration to VDD/2 + t_out
  each stage = slope share of its input edge + C (VDD/2) / I_eff, I_eff = (I_sat at VDD + I at 0.85 V) / 2
  sae to output tt      = 76.0 + 14.7 + 72.5 + 55.5 = 218.6 ps
      buffer = saeb 11.7 + 9.41 fF x 0.90 V / 377.2 uA = 34.2 ps after a 50 ps edge, saebuf 10.5 + 11.40 fF x 0.90 V / 328.0 uA = 41.8 ps after a 45 ps edge
      turn-on = the footer's share of the saebuf edge = 14.7 ps, tail at 0.868 V with the nodes at VDD
      regeneration = integral of (C_sa + C_x) dV / (I(0.932 V) - I(0.932 V - dV)) from 0.100 to 0.90 V, C_sa 35.91 + C_x 10.62 fF = 72.5 ps
      output = C_out 0.9 VDD / I_eff = 13.60 fF x 1.62 V / 397.0 uA = 55.5 ps
      tau = (C_sa + C_x) / g_m,n = 46.53 fF / 1833 uS = 25.39 ps small signal, 31.98 ps from 0.2 to 0.6 V
  sae to output ss_hot  = 86.0 + 15.1 + 96.7 + 57.0 = 254.8 ps
      buffer = saeb 11.9 + 9.56 fF x 0.90 V / 289.6 uA = 41.6 ps after a 50 ps edge, saebuf 12.7 + 11.54 fF x 0.90 V / 327.2 uA = 44.4 ps after a 59 ps edge
      turn-on = the footer's share of the saebuf edge = 15.1 ps, tail at 0.871 V with the nodes at VDD
      regeneration = integral of (C_sa + C_x) dV / (I(0.929 V) - I(0.929 V - dV)) from 0.100 to 0.90 V, C_sa 35.98 + C_x 10.45 fF = 96.7 ps
      output = C_out 0.9 VDD / I_eff = 13.93 fF x 1.62 V / 396.1 uA = 57.0 ps
      tau = (C_sa + C_x) / g_m,n = 46.43 fF / 1436 uS = 32.34 ps small signal, 42.04 ps from 0.2 to 0.6 V
  sae to output ff_cold = 69.0 + 14.2 + 57.6 + 55.7 = 196.4 ps
      buffer = saeb 11.2 + 9.26 fF x 0.90 V / 468.6 uA = 29.0 ps after a 50 ps edge, saebuf 8.4 + 11.25 fF x 0.90 V / 319.3 uA = 40.1 ps after a 36 ps edge
      turn-on = the footer's share of the saebuf edge = 14.2 ps, tail at 0.887 V with the nodes at VDD
      regeneration = integral of (C_sa + C_x) dV / (I(0.913 V) - I(0.913 V - dV)) from 0.100 to 0.90 V, C_sa 35.78 + C_x 10.81 fF = 57.6 ps
      output = C_out 0.9 VDD / I_eff = 13.28 fF x 1.62 V / 386.5 uA = 55.7 ps
      tau = (C_sa + C_x) / g_m,n = 46.59 fF / 2532 uS = 18.40 ps small signal, 25.82 ps from 0.2 to 0.6 V
  row 2 holds by hand: 254.8 ps at ss_hot (worst), target 255 ps, limit 300 ps
  at the starting sizes: tt 349.4, ss_hot 395.7, ff_cold 322.0, worst 395.7 ps at ss_hot, of which the buffer is 157.0 ps
  the extracted wiring of the latch core adds 130.0 ps of it at ss_hot (buffer 63.9, turn-on 15.5, regeneration 39.3, output 11.4)

Offset = |mean| + 3 sqrt(sigma_n^2 + (g_m,p / g_m,n)^2 sigma_p^2), sigma = A / sqrt(W L)
  offset tt      = |0.00| + 3 sqrt((11.52 / sqrt(1.380))^2 + (0.380 x 7.41 / sqrt(0.600))^2) = 0.00 + 31.37 = 31.37 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.724 V x (35.909 - 35.909) fF / 35.909 fF
      g_m ratio at the metastable point, nodes at 0.824 V and the tail at 0.061 V, from the kit's curves
  offset ss_hot  = |0.00| + 3 sqrt((11.52 / sqrt(1.380))^2 + (0.376 x 7.41 / sqrt(0.600))^2) = 0.00 + 31.33 = 31.33 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.563 V x (35.979 - 35.979) fF / 35.979 fF
      g_m ratio at the metastable point, nodes at 0.874 V and the tail at 0.104 V, from the kit's curves
  offset ff_cold = |0.00| + 3 sqrt((11.52 / sqrt(1.380))^2 + (0.351 x 7.41 / sqrt(0.600))^2) = 0.00 + 31.09 = 31.09 mV
      mean = |vt,p| (C_sa - C_sab) / C = 0.832 V x (35.785 - 35.785) fF / 35.785 fF
      g_m ratio at the metastable point, nodes at 0.795 V and the tail at 0.043 V, from the kit's curves
  worst 31.37 mV at tt. A latch nfet needs W L = 0.377 um2 for the 60 mV limit and 0.770 um2 for the 42 mV target, and has 1.380 um2
      (the pfet pair scaled with it, g_m ratio held)

Kickback = (C_ov,iso VDD + Q_channel C_line / (C_line + C_sa)) / C_line, C_line = C_bl + C_dl
  kick tt      = (0.0311 fF x 1.8 V + 0.563 fC x 0.450) / 31.99 fF = 9.67 mV, row 4 holds
  kick ss_hot  = (0.0302 fF x 1.8 V + 0.623 fC x 0.456) / 32.87 fF = 10.30 mV, row 4 holds
  kick ff_cold = (0.0321 fF x 1.8 V + 0.532 fC x 0.443) / 31.01 fF = 9.46 mV, row 4 holds
      Q_channel = W L C_g (VDD - |vt,p|) of the isolation pfet

Residual after 1 ns of precharge: both lines from 0 V and VDD, stepped in time with the switch's laws, tau from 100 to 30 mV
  residual tt      = 6.12e-05 mV with the equaliser (I 69.3 + 2 x 69.3 uA, g 91.2 + 2 x 91.2 uS, tau 61.9 ps), row 5 holds
      5.67 mV without it (I 69.3 uA, g 91.2 uS, tau 153.6 ps), Vov 1.076 V
  residual ss_hot  = 0.0013 mV with the equaliser (I 66.4 + 2 x 66.4 uA, g 79.4 + 2 x 79.4 uS, tau 73.1 ps), row 5 holds
      15.8 mV without it (I 66.4 uA, g 79.4 uS, tau 182.8 ps), Vov 1.237 V
  residual ff_cold = 1.43e-06 mV with the equaliser (I 68.6 + 2 x 68.6 uA, g 104.0 + 2 x 104.0 uS, tau 52.3 ps), row 5 holds
      1.62 mV without it (I 68.6 uA, g 104.0 uS, tau 129.2 ps), Vov 0.968 V

Latch nodes after 1 ns of pre_n from a full read, by the same equation with MRSTL (MRSTR) and MRSTEQ,
  tau the slower mode of the latch nodes (C_sa + C_x) and the data lines, joined by the open isolation pfets
  restore tt      = 0.224 mV (I 118.8 + 2 x 118.8 uA on C_sa 39.12 fF, after 88.9 ps lifting 19.86 fF of tail), target 1 mV holds
      tau 90.7 ps: 49.74 fF with 169.4 + 2 x 169.4 uS, 18.22 fF of data line with 273.7 uS, 91.2 uS between
  restore ss_hot  = 0.662 mV (I 113.9 + 2 x 113.9 uA on C_sa 39.19 fF, after 100.8 ps lifting 20.77 fF of tail), target 1 mV holds
      tau 101.5 ps: 49.64 fF with 152.2 + 2 x 152.2 uS, 18.59 fF of data line with 238.3 uS, 79.4 uS between
  restore ff_cold = 0.0821 mV (I 117.6 + 2 x 117.6 uA on C_sa 38.99 fF, after 84.1 ps lifting 18.93 fF of tail), target 1 mV holds
      tau 81.8 ps: 49.80 fF with 186.4 + 2 x 186.4 uS, 17.80 fF of data line with 312.1 uS, 104.0 uS between
      MRSTL, MRSTR and MRSTEQ at 0.72/0.15, the least width in 0.05 um steps from 0.42 um that holds 1 mV at every corner
      at 0.67 um the worst is 1.19 mV at ss_hot

Energy per read = VDD (sum(C dV) + Q_pre + Q_crowbar), wordline held until the output is valid
  E tt      = 1.8 V x (32.0 fF x 1.800 V selected line + 41.3 fF x 1.800 V three half-selected bitlines + 39.1 fF x (1.8 + 0.724) V latch nodes + 13.6 fF x 1.8 V output + 9.4 + 11.4 fF x 1.8 V sae buffer + 2.44 fF x 1.8 V select + 13.30 fC pre_n pfets + 13.88 fC crowbar) = 0.584 pJ
  E ss_hot  = 1.8 V x (32.9 fF x 1.800 V selected line + 42.8 fF x 1.800 V three half-selected bitlines + 39.2 fF x (1.8 + 0.563) V latch nodes + 13.9 fF x 1.8 V output + 9.6 + 11.5 fF x 1.8 V sae buffer + 2.54 fF x 1.8 V select + 14.82 fC pre_n pfets + 16.01 fC crowbar) = 0.589 pJ
  E ff_cold = 1.8 V x (31.0 fF x 1.800 V selected line + 39.6 fF x 1.800 V three half-selected bitlines + 39.0 fF x (1.8 + 0.832) V latch nodes + 13.3 fF x 1.8 V output + 9.3 + 11.3 fF x 1.8 V sae buffer + 2.33 fF x 1.8 V select + 12.31 fC pre_n pfets + 12.08 fC crowbar) = 0.575 pJ
      Q_pre = W L C_g (VDD - |vt,p|) + 2 C_ov W VDD of each pfet that pre_n gates, Q_crowbar = I_stack t_regeneration / 4

Inverters of the slice, input at 50 % to output at 50 % after a 50 ps edge
  select tt      = 22.6 ps into 2.44 fF (two mux pfets) at 201.8 uA, din 38.2 ps into 2.97 fF (write nfet) at 100.9 uA
  select ss_hot  = 26.6 ps into 2.54 fF (two mux pfets) at 154.9 uA, din 46.8 ps into 3.00 fF (write nfet) at 77.5 uA
  select ff_cold = 19.5 ps into 2.33 fF (two mux pfets) at 250.7 uA, din 32.2 ps into 2.94 fF (write nfet) at 125.4 uA
      select inverters n 0.84/0.15, p 0.84/0.15, din inverter n 0.42/0.15, p 0.84/0.15, the least that the layout draws

Reference steps from the wordline at 50 %, with the latch pair, footer and switches alone on the data lines (benches/steps.sp)
  t_bare  tt      = t_bl to VDD/2 = 122.2 ps
  t_latch tt      = the line to VDD/2 by the cell = 189.8 ps, before t_sae = 600 ps, so the latch takes no part
  t_iso   tt      = t_sae + turn-on + C_node (VDD/2) / I_stack = 600 + 11.7 + 17.61 fF x 0.90 V / 1059.4 uA = 626.7 ps
  t_noiso tt      = t_iso = 626.7 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
  t_bare  ss_hot  = t_bl to VDD/2 = 178.6 ps
  t_latch ss_hot  = the line to VDD/2 by the cell = 314.0 ps, before t_sae = 600 ps, so the latch takes no part
  t_iso   ss_hot  = t_sae + turn-on + C_node (VDD/2) / I_stack = 600 + 11.9 + 17.75 fF x 0.90 V / 806.5 uA = 631.7 ps
  t_noiso ss_hot  = t_iso = 631.7 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
  t_bare  ff_cold = t_bl to VDD/2 = 88.3 ps
  t_latch ff_cold = the line to VDD/2 by the cell = 125.8 ps, before t_sae = 600 ps, so the latch takes no part
  t_iso   ff_cold = t_sae + turn-on + C_node (VDD/2) / I_stack = 600 + 11.2 + 17.42 fF x 0.90 V / 1314.2 uA = 623.1 ps
  t_noiso ff_cold = t_iso = 623.1 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
      turn-on is the footer's share of the 50 ps sae edge, I_switch the saturated current of a closed isolation pfet

Sizes after 61 steps of 0.05 um (fingers x W / L in um; the layout draws these finger counts and L = 0.15 only)
  MISOL   0.42/0.15
  MISOR   0.42/0.15
  MNL     8 x 1.15/0.15   (starting 1)
  MNR     8 x 1.15/0.15   (starting 1)
  MPL     4 x 1/0.15
  MPR     4 x 1/0.15
  MFOOT   2 x 1.15/0.15   (starting 1)
  MBUF1N  1.57/0.15   (starting 0.42)
  MBUF1P  2 x 1.57/0.15   (starting 0.42)
  MBUF2N  2 x 0.95/0.15   (starting 0.5)
  MBUF2P  2 x 1.9/0.15   (starting 1)
  MOUTLN  2.3/0.15   (starting 1)
  MOUTLP  2 x 2.3/0.15   (starting 1)
  MOUTRN  2.3/0.15   (starting 1)
  MOUTRP  2 x 2.3/0.15   (starting 1)
  MRSTL   0.72/0.15   (starting 0.42)
  MRSTR   0.72/0.15   (starting 0.42)
  MRSTEQ  0.72/0.15   (starting 0.42)
  sae buffer gates 4.91 fF at ff_cold, budget 5.0 fF
  slice devices, as the architecture's table gives them: precharge 0.42/0.15, equaliser 0.42/0.15, mux_n 0.84/0.15, mux_p 0.84/0.15, select_n 0.84/0.15, select_p 0.84/0.15, write 2/0.15, data_n 0.42/0.15, data_p 0.84/0.15
  latch core width 13.17 um of 16.96 um (4 bitcell pitches), as finger widths set the height only

Rows by hand, worst corner
  row 1 offset, |mean| + 3 sigma        31.4 mV at tt      limit 60 mV, holds
  row 2 sae to output                    255 ps at ss_hot  limit 300 ps, holds
  row 3 wordline to output               837 ps at ss_hot  limit 1500 ps, holds
  row 4 kickback, overlap and channel      10.3 mV at ss_hot  limit 30 mV, holds
  row 5 residual after 1 ns           0.0013 mV at ss_hot  limit 5 mV, holds
  split at t_sae less the offset        179 mV at ss_hot  the read decides on the signal
```
