# sa_col4, the sense and write slice

`sa_col4` serves four columns of `hydsa_bitcell`. Each column has its own precharge pair and equaliser on `pre_n`, and a transmission-gate mux that joins its bitlines to the two data lines `dl` and `dlb` when its select is high. Below the mux the data lines have a precharge and equaliser of their own, the write driver, and the latch core `sa_latch` (`doc/latch.md`). One slice reads or writes one of its four columns at a time.

`hydsa emit -xschem build/sa_col4` writes the slice's schematic, symbol and netlist (`sa_col4.sch`, `sa_col4.sym`, `sa_col4.spice`) into `build/sa_col4/sky130A/`, after those of `sa_latch`, from the device table in `lib/slice.tcl`. The slice places `sa_latch` by its symbol. `hydsa layout -magic build/sa_col4` draws its layout from the same sizes, and sign-off holds every row of the slice to Magic's extraction of that layout.

## Ports

| port | direction | meaning |
|---|---|---|
| `bl0`..`bl3`, `blb0`..`blb3` | inout | column bitlines, one pair per column |
| `pre_n` | input | precharge and equalise of the bitlines, the data lines and the latch nodes, active low |
| `sel0`..`sel3` | input | column select, active high. Each column makes its own complement |
| `sae` | input | sense enable, buffered inside `sa_latch` |
| `we` | input | write enable |
| `din` | input | write data. A 1 pulls `dlb` low and stores a 1 that reads back as `dout` high |
| `dout`, `dout_n` | output | read data and its complement, valid while `sae` is high. Row 2 holds with 10 fF on each output. A heavier load slows the output, and row 2 can be missed at ss_hot |
| `vdd`, `vss` | supply | |

## Devices

Every device is one finger at L = 0.15 um and carries the junctions of a single finger with both ends free (ad = as = 0.265 W, pd = ps = 2 (W + 0.265)), so a schematic run counts them. The layout shares the diffusion of the precharge pair and the equaliser, so there the schematic overstates the junctions a little. LVS compares widths and lengths only, and the rows are measured on the extraction, which has the drawn junctions.

| devices (K = 0..3) | role | type | W (um) |
|---|---|---|---|
| MPREK, MPREBK | precharge of `blK` and `blbK` | pfet | 0.42 |
| MEQK | equaliser between `blK` and `blbK` | pfet | 0.42 |
| MMUXNK, MMUXNBK | mux nfets, gate `selK` | nfet | 0.84 |
| MMUXPK, MMUXPBK | mux pfets, gate `selK_n` | pfet | 0.84 |
| MSELNK, MSELPK | select inverter, `selK` to `selK_n` | nfet, pfet | 0.84, 0.84 |
| MDPRE, MDPREB, MDEQ | data-line precharge and equaliser | pfet | 0.42 |
| MWE, MWD | write stack on `dl`: `we` next to the line, then `din_n` | nfet | 2.0 |
| MWEB, MWDB | write stack on `dlb`: `we`, then `din` | nfet | 2.0 |
| MDINN, MDINP | `din` inverter | nfet, pfet | 0.42, 0.84 |
| `xlatch` | `sa_latch` on `dl`, `dlb`, `sae`, `pre_n`, `dout`, `dout_n` | | |

The column and data-line sizes are the architecture's starting table, held in `hydsa::size::cells`. `hydsa size` writes them into `size.tcl` beside the latch's sizes (`set slice`), and `emit` takes them from there and refuses a `size.tcl` without them. `hydsa size` prints the delay of the select and `din` inverters with their loads (two mux pfet gates and one write nfet gate): 22.6, 26.6 and 19.5 ps for the select inverter and 38.2, 46.8 and 32.2 ps for the `din` inverter at tt, ss_hot and ff_cold, far inside the 100 ps between the select and the wordline of the benches.

## Operation

All times below are from the benches, in which every edge takes 50 ps and the wordline reaches 50 % at 1.025 ns.

| phase | time | signals | what happens |
|---|---|---|---|
| precharge | until 0.9 ns | `pre_n` low, every select, `sae` and `we` low | bitlines, data lines and latch nodes at VDD and equal |
| access | from 0.9 ns | `pre_n` and `sel0` rise, the wordline rises at 1.0 ns | the cell discharges one bitline of column 0, and the split reaches the latch nodes through the mux and the closed isolation switches |
| sense | `sae` at 50 % t_sae after the wordline | t_sae = 600 ps from `hydsa size` | the isolation switches open, the latch regenerates and one output rises |
| write | with the wordline, for 1 ns | `sel0` from 0.9 ns, `we` from 0.95 ns, once `pre_n` is high, and `din` held for the whole access | the write stack pulls one data line and, through the mux, one bitline to 0 V, and the cell flips |
| restore | 1 ns | wordline, `sae`, `sel0` and `we` low, then `pre_n` low | bitlines, data lines and latch nodes return to VDD |

The latch nodes have their own restore since this release. A column read on the extracted latch core without it, with `pre_n` falling 50 ps after the wordline, `sae` and the select, left 1.34 V between `sa` and `sab` after 1 ns of restore at tt, because the low node could recover only through its isolation pfet and the data-line precharge in series. `doc/latch.md` has the three pfets that `sa_latch` now carries and how `hydsa size` sizes them.

## Layout

`hydsa layout -magic build/sa_col4` draws `sa_col4` after `sa_latch`, from the plan in `lib/layout/sa_col4.tcl` and the same sizes. The slice is exactly four bitcell pitches wide (16.96 um), and sign-off measures that width against the bitcell's for the goal `pitch_ratio`, which comes out at 4.0. It is 29.14 um tall. The nmos mux row and the write-driver row grow with the widths of their nfets beyond 0.42 um and 1.0 um and lift every row above them, which makes the slice taller but not wider.

![sa_col4, metal3 hidden](slice.png)

The picture was made at commit 94756c2 with `klayout -zz -r doc/bitcell_png.py -rd gds=build/sa_col4/sky130A/sa_col4.gds -rd png=doc/slice.png -rd hide=70/20 -rd size=760x1240`.

From the top edge, where the bitcells sit, down to the latch core:

| band | holds |
|---|---|
| seam | the bitcells' metal2 bitlines and vdd end on the slice's own, and their metal1 vss meets a stub of the slice's tap row |
| substrate tap | a p+ tap row with the vss rail, 0.3 um below the seam |
| mux, nmos | each column's two mux nfets under its bitlines, the select inverter's nfet between them |
| mux, pmos | the two mux pfets and the select pfet, whose gate runs up to the nfet's contact, so the inverter has one gate |
| n-well tap | an n+ tap row with the vdd rail |
| precharge | the precharge pair and the equaliser of each column in one diffusion, their gates joined below it onto the `pre_n` track |
| data lines | `dl` and `dlb` on metal1 across all four columns, each between two vdd tracks |
| data-line precharge | the data lines' precharge and equaliser in one diffusion, and the `din` inverter's pfet |
| write driver | the two stacks mirrored about the centre, each split into two islands joined by local interconnect, and the `din` inverter's nfet, with the `din`, `we` and `din_n` tracks above them |
| latch core | `sa_latch`, placed as the cell `xlatch`, centred |

The bitlines come down on metal2 at the bitcell's own x, and each column's data-line straps and select-complement straps run beside them. The data lines drop onto the latch core's `dl` and `dlb` contacts on metal2, `sae` and `pre_n` reach the contacts on the latch's mirror axis through metal1 run out sideways in this cell, and two straps at the cell's edges join the latch's top tap row to the seam's vss rail. The well ties sit inside the slice, so it needs nothing from the level above but its ports.

The first drawing put -9.5 mV of systematic offset at the selected bitlines at tt, with mismatch off, although the latch core alone sits within one bisection step of 0. One latch node carries about 14 fF, and a trial that added 0.1 fF to `sa` in the ff_cold deck of `signoff sim` moved the offset by -0.9 mV. The `pre_n` metal1 had been run out to one side only, and its strap passed near the `sab` straps, which loaded `sab` with 0.23 fF more than `sa`. The slice now runs `pre_n` out to both sides by the same length and places a `pre_n` stub where the strap's mirror image would lie. The same care went into the data lines. Each column has a select-complement strap beside both its data-line straps, and both data lines run between vdd tracks across the whole slice. The tracks also keep the falling line from coupling into the other, which without them moved the undischarged bitline by about 25 mV more at ss_hot in the `kickback` bench. After these changes Magic's extraction gives 14.112 and 14.112 fF on `sa` and `sab`, and 12.9 and 13.2 fF on `dl` and `dlb`, and the offset with mismatch off is -0.0017 mV at all three corners. These figures are from `signoff sim signoff/sa_col4_sky130.toml offset --corner C --samples 0` at commit 94756c2, for C = tt, ss_hot and ff_cold, and the capacitances are the sum of the capacitors on each net in the extracted `cells.spice` of the tt run.

The bench labels of the latch's inner nets `sa`, `sab` and `tail` are kept in `sa_latch` as labels that are no ports. A net named by its label keeps its name in an extraction that no LVS has matched, as under a planted fault, so the benches can still probe these nets there.

### The slice under the array

The abutment cell `sa_col4_array` places the slice under four columns of 16 rows of `hydsa_bitcell` at their pitch, row 0 unmirrored and every second row mirrored, and flattens it, like the bitcells' 2x2 tile. Its Magic script `cells/sky130A/sa_col4_array.tcl` reads the seam from the slice's top edge. Its netlist `cells/sky130A/sa_col4_array.spice` is written by `cells/sky130A/sa_col4_array_spice.tcl`. It has the wordlines, the bitlines and the slice's ports as its ports, and sign-off runs its DRC in KLayout and Magic and its LVS, so the seam is checked as drawn. The vdd and vss of the cells join the slice's rails inside the cell. A mirrored row 0 would break the metal1 spacing between the slice's vss stub and the flipped cell. The cell is also the circuit of the pattern test, which is not built yet.

## Benches

`benches/slice_decks.tcl` writes the seven decks of the slice (`tclsh benches/slice_decks.tcl benches`), and a unit test holds the committed decks to its output. The eighth bench, `write_weak`, writes its deck for each run (see below). Every deck but `offset` places the slice with 16 extracted `hydsa_bitcell`s on column 0, and reads or writes both data values, each in its own copy of the circuit on its own supply. The post step `benches/slice.tcl` checks that every read and write came out right, prints the worse data value under the row's name, and holds the hand figures of `hydsa size` against it.

| bench | circuit and method | figure |
|---|---|---|
| `offset` | Precharge off and column 0 selected from the start. Bench switches hold `bl0` at VDD and `blb0` at VDD - dV until 0.1 ns before `sae`, and 12.5 fF on each stands for the 16 cells (their share of the hand C_bl at tt). `benches/offset_bisect.inc` bisects dV from -150.15 to +150 mV to a bracket under 0.2 mV, as for the latch core alone (`doc/latch.md`). | `offset_mv`, row 1, and with mismatch off our row `offset_nominal` |
| `sense` | A first pass with `sae` held low finds the time at which the split between the latch nodes reaches 100 mV. Then `sae` is moved there (`alterparam`, `reset`) and the run repeated. | `sae_to_out_ps`: `sae` at 50 % to the rising output at 90 %, row 2 |
| `read` | Three half-selected columns with 16 cells each, their cell 0 on the same wordline and holding the opposite data, and `sae` at t_sae. The read counts only when the other output stays under 10 % and the split at the `sae` edge is at least the 100 mV of `-split`. | `wl_to_data_ps`, row 3, `energy_fj`: the charge from the supply from the release of precharge to the end of the 1 ns restore, times VDD, and our rows `sae_split_mv`, the smaller split at the `sae` edge, and `sae_margin_pct`, the measured `sae` edge over the time at which the slower read's split reaches 100 mV, less 1 |
| `kickback` | Each data value runs twice: firing, and with the latch's `tail` held at VDD, so the isolation switches open at the same moment but the pair never pulls. The wordline and `sel0` stay high until 2.3 ns, so the window below ends before they fall. | `kickback_mv`, row 4: over 500 ps after `sae`, the larger of the undischarged bitline's excursion from its value at the `sae` edge and the difference on the falling bitline between the two runs |
| `equalise` | The selected cell holds the opposite value and is written for 1 ns, then `pre_n` falls. Column 1 is half-selected, with its cell 0 on the same wordline. | `residual_mv`, row 5: abs(`bl` - `blb`) 1 ns after `pre_n` falls, on the written and the half-selected column |
| `write` | The same write without the half-selected column. | `write_ps`: the wordline at 50 % to the flip of the cell at VDD/2, counted only when the cell still holds the value after the wordline. The deck also prints the peak supply current and the charge drawn from 0.9 to 1.05 ns |
| `write_weak` | The write of `write` on two copies of the extracted `sa_col4_array`, with cell 0 of column 0 skewed 3 sigma against the write of each data value. | `write_weak_ps`, as `write_ps` |
| `latch_recovery` | A full read, 1 ns of restore, and a read of the opposite value from the cell below on a second wordline. | `recovery_mv`: abs(`sa` - `sab`) 1 ns after `pre_n` falls, counted only when the second read comes out right |

The post step's arithmetic has tests of its own in `tests/slice_bench.test`. The kick is taken from two capacitive dividers that ngspice simulates (30 and 12 mV, and 6 and 24 mV, by hand), and the residual from RC discharges of known time constant.

## The write and the split at `sae`

Findings R15 and R16 of the design review found two weaknesses of the extracted slice that none of the six rows saw. A cell skewed against the write was not written through the mux at the slow corners, and the three half-selected columns took so much of the split at `sae` that t_sae kept 8.9 % of margin at ss_hot against the 20 % of our row `sae_margin`. Both are mended in the design, and each has a row of our own.

### Why the extraction writes slower than the schematic

Before the change, `signoff sim signoff/sa_col4_sky130.toml write --corner ss_hot` at commit f6aa736 gave 618.55 ps on the extraction and 224.2 ps with `--schematic`. We reran both ss_hot decks with ngspice and wrote out the bitlines, the data lines and the cell's nodes in the write of a 0.

| time (ns) | `bl0`, schematic | `dl`, schematic | `q`, schematic | `bl0`, extraction | `dl`, extraction | `q`, extraction | `blb0`, extraction |
|---|---|---|---|---|---|---|---|
| 1.0 | 1.29 | 0.60 | 1.80 | 1.80 | 1.24 | 1.80 | 1.84 |
| 1.1 | 0.53 | 0.27 | 1.47 | 1.39 | 0.74 | 1.83 | 1.56 |
| 1.2 | 0.44 | 0.21 | 0.92 | 1.02 | 0.42 | 1.80 | 1.28 |
| 1.4 | 0.03 | 0.04 | 0.01 | 0.54 | 0.24 | 1.42 | 0.84 |
| 1.6 | 0.02 | 0.03 | 0.01 | 0.42 | 0.18 | 0.70 | 0.74 |

All voltages are in V. The gap is charge. The schematic has no wire, so the write stack and the mux nfet discharge only the junctions of the bitline and the data line, about 10 fF at ss_hot by the hand figures of `hydsa size` (6.2 fF of the 14.0 fF of C_bl and the 3.9 fF of device terminals on the data line). The extraction adds the bitline's wire over 16 rows (7.8 fF) and the data line's wire across the slice (the data line carries 12.1 fF in all), so the same devices move about 26 fF, 2.6 times as much. In the old bench `we` rose with `pre_n` 100 ps before the wordline, and on the schematic the bitline was already at 1.29 V when the cell opened, while on the extraction it was still at VDD. The bitline then lagged the data line by 0.3 to 0.7 V through the 0.42 um mux nfet, and the cell's pull-up held `q` up until the bitline fell below about 0.7 V. Nothing holds the other bitline high either, and the cell's own read current pulled `blb0` from 1.84 to 0.71 V before it flipped, so the rising side got no help from it.

### The write path resized

The mux nfets went from 0.42 to 0.84 um and the write stacks from 1.0 to 2.0 um. The select inverter's nfet shares the mux row and went to 0.84 um with it. The slice keeps its width of four pitches and grew from 27.72 to 29.14 um in height (Layout above). The wider mux nfet adds about 0.8 fF to each data line, and the extracted `dl` and `dlb` carry 12.9 and 13.2 fF, with the same 0.26 fF between them as before, so the offset with mismatch off stays at -0.0017 mV.

The bench also raises `we` at 0.95 ns, once `pre_n` is high, rather than on the same edge. On the ss_hot deck of run I the peak supply current from 0.9 to 1.05 ns is 289 and 302 uA for the two data values. With `we` moved back onto the `pre_n` edge the same deck draws 475 and 490 uA and 6.4 fC more charge in that window, which is the write stack fighting the data-line precharge, and writes 48 ps faster (258.1 against 306.4 ps), because it starts 50 ps earlier.

| `write.write_ps` (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| before, run E | 327.8 | 618.6 | 194.4 |
| before, `we` after `pre_n` (`signoff sim ... write --corner ss_hot` on f6aa736 with the new deck) | | 682.0 | |
| after, run I | 190.4 | 306.4 | 125.3 |

### The weak cell, `write_weak`

`benches/write_weak.tcl` is a command bench on the extracted `sa_col4_array`, so the cell sits in the abutted array with its real neighbours. It reads the array's netlist, finds the six devices of cell 0 of column 0 by their connections to `wl0`, `bl0` and `blb0`, and writes two copies of the array, each with a voltage source in series with the gates of the four devices that resist the write of one data value. Writing a 0 pulls `q` down through its pass gate against its pull-up, and `qb` must then rise through its pull-up against its pull-down, so the pass gate of `q` and the pull-up of `qb` are made weak and the pull-up of `q` and the pull-down of `qb` strong. A 1 is the mirror image. The offsets are the 3-sigma thresholds of the kit's Monte Carlo in `doc/bitcell.md`, 174.6 mV on the pass gate, 109.9 mV on the pull-down and 72.3 mV on the pull-up. The deck is the `write` deck, and the row `write_weak` must see the cell flip inside the 1 ns wordline and hold after it, at every corner.

The array is extracted with capacitance only in this bench. With `parasitics = "rc"` its netlist held 10088 resistors, and one corner ran for more than 10 minutes before we stopped it. To check the bench against a second simulation, we ran it on the ss_hot netlists of run I with offsets of 0.001 mV. It gave 247.8 and 297.1 ps for the two data values, against 253.5 and 306.4 ps of the `write` bench in run I, which carries the resistance of the cells. The unit test `weak-skew-4` holds the gate source against a device whose gate is driven 148 mV lower.

| `write_weak.write_weak_ps` (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| before the resize (`signoff sim ... write_weak` on cfb8057 with this bench) | 546.6 | the 0 never flipped, `q` stayed at 1.800 V | 325.9 |
| after, run I | 222.7 | 384.1 | 142.7 |

### The split at `sae` with the half-selected columns

Every unselected bitline couples 0.634 fF into the data line beside its mux in the extraction of run I, and 0.705 fF in that of run K (`Cw9 bl1 dl` and its kin). The `read` bench holds the three half-selected columns at the data that opposes the read, so as their cells discharge the other bitline of each column, the coupling pulls the data line that should stay high. The rows `sae_split` and `sae_margin` now come from this bench and no longer from `read_core`, which has no half-selected columns and no wiring of the slice. `read_core` still prints its own split at t_sae, for the hand figure `split_hand`. On f6aa736 with the new deck, `signoff sim signoff/sa_col4_sky130.toml read --corner ss_hot` gave 115.55 mV at `sae` and a margin of 8.82 %.

We mended the margin with a later t_sae and left the data-line straps unshielded. A metal2 supply track between each bitline and its data-line strap needs 0.56 um between their centres where the plan has 0.43 um, and part of the coupling lies in the local interconnect of the mux islands, where a metal2 track shields nothing. Row 3 had about 820 ps to spare at ss_hot. `hydsa size` now counts the opposing columns in the split it picks t_sae from. The three half-selected bitlines fall like a lone bitline, and the charge they couple into the other data line spreads over the whole read load, so the split grows more slowly by the factor 1 - 3 C_c / C_bl. That adds only 6 to 10 ps to the hand split (t_opposed), because most of the hand split is the lag through the mux and the isolation switch. The hand split was still 13.6 to 25.6 % short of the bench (257.3, 305.8 and 221.0 ps against the 321.4, 411.1 and 255.8 ps at which the read bench reaches 100 mV in run I), which is beyond the 20 % that t_sae allowed for. So t_sae became 1.2 t_opposed / 0.7 = 525 ps at ss_hot, the slowest corner, where it was 1.2 t_split / 0.8 = 430 ps. The hand split has since been rebuilt on the node equations of the column (`doc/hand_figures.md`), and it lies within 4.0 % of the bench in run K, so t_sae is again 1.2 / 0.8 of it, 570 ps. Since the slice's pfets of the switch width take their own laws it lies within 1.0 % in run N, and t_sae is 600 ps.

| figure, run I | tt | ss_hot | ff_cold |
|---|---|---|---|
| `read.sae_split_mv` (at least 100 mV) | 237.5 | 153.1 | 317.4 |
| `read.sae_margin_pct` (at least 20 %) | 63.3 | 27.7 | 105.2 |
| `read.wl_to_data_ps`, row 3, run E | 629.3 | 677.4 | 595.7 |
| `read.wl_to_data_ps`, row 3, run I | 720.3 | 767.6 | 687.9 |
| `read.energy_fj`, run E | 661.4 | 679.7 | 640.5 |
| `read.energy_fj`, run I | 674.1 | 686.9 | 654.4 |

The cost is about 90 ps of row 3, which keeps 732 ps to spare at ss_hot, and up to 2 % more energy per read. The later `sae` also moved the 500 ps window of the `kickback` bench past the falling edges of the wordline and `sel0` at 1.95 ns. In `signoff run signoff/sa_col4_sky130.toml --only lef,pex,spec` at commit 295c9c1, with t_sae = 445 ps, row 4 read 29.43 mV at tt, almost all of it the falling select coupling into the bitline through the wider mux nfets, against 11.49 mV in run E. The `kickback` deck now holds the wordline and `sel0` high until 2.3 ns, and row 4 reads 7.64, 5.37 and 7.58 mV in run I.

The specification binds at 1.8 V, and the rows above hold there. At the supply's low tolerance we ran `signoff sim signoff/sa_col4_sky130.toml read --corner ss_hot --at vdd=1.62` on aad2e6b, with mismatch off and with 30 samples of the kit's mismatch (`--samples 30`). Mismatch off, the split at `sae` is 105.1 mV and the margin 3.05 %, against 80.1 mV before the change (R16). Over the 30 samples the smaller split of each sample lies between 82.0 and 117.5 mV (62 to 94 mV before), and 13 of the 30 samples are under 100 mV, so the bench refuses them. Every read in them still came out right, with the other output at 6.0 mV at most and the output valid 832 ps after the wordline at the latest. The margin at 1.62 V is not met, and it is listed in `tests/misses` for the crossing study. With t_sae at 570 ps (run K's tree, the same commands on 5e518ef) the split at `sae` is 129.5 mV and the margin 17.0 % with mismatch off, and over the 30 samples the split lies between 101.3 and 147.6 mV, so every sample holds 100 mV, while 25 of the 30 keep less than 20 % of margin (0.75 % the least). With t_sae at 600 ps (run N's tree, 39f2dc9) the margin is 23.2 % with mismatch off, the split lies between 110.6 and 160.5 mV over the 30 samples, and 14 of them keep less than 20 % of margin (6.1 % the least).

A cell whose pass gate and pull-down on the side that reads 0 are both 3 sigma weak (174.6 and 109.9 mV) was run once at ss_hot, with the opposing half-selected columns in place. `benches/study/weak_read/decks.tcl` wrote the deck from the ss_hot folder of run I (`build/signoff/sa_col4_sky130/spec/read/ss_hot`), and ngspice ran it alone. The split at `sae` was 125.3 mV for both data values, and the split reached 100 mV 461 ps after the wordline (a margin of 13.9 % at the weak cell). That is 99 mV above the 26.0 mV of row 1's 3-sigma offset at ss_hot in run I.

## Figures

The figures come from `signoff run signoff/sa_col4_sky130.toml` on the tree of commit 39f2dc9, which we call run N after `doc/hand_figures.md`, on Magic's extraction of the slice with capacitance and of the bitcells with resistance and capacitance. Row 1 takes 30 samples with fixed seeds at each corner. Between run I (commit aad2e6b) and run N the hand equations of the timing and the charge were repaired, and `hydsa size` chose narrower latch nfets (8 x 1.15 um), buffers, output inverters and restore pfets and a t_sae of 600 ps (`doc/hand_figures.md`, Sizes). Run I's figures stand in brackets.

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 1 | `offset.offset_mv`, mean - 3 sigma and mean + 3 sigma | -60 to 60 mV | -26.3, +35.3 (-26.1, +24.9) | -26.2, +34.9 (-26.0, +24.7) | -26.4, +35.4 (-26.1, +25.0) |
| own | `offset.offset_mv`, mismatch off | -0.2 to 0.2 mV | -0.0017 | -0.0017 | -0.0017 |
| 2 | `sense.sae_to_out_ps` | at most 300 ps | 216.0 (205.9) | 263.1 (249.6) | 181.9 (173.8) |
| 3 | `read.wl_to_data_ps` | at most 1500 ps | 800.4 (720.3) | 849.3 (767.6) | 767.3 (687.9) |
| 4 | `kickback.kickback_mv` | at most 30 mV | 7.18 (7.64) | 5.88 (5.37) | 6.44 (7.58) |
| 5 | `equalise.residual_mv` | at most 5 mV | 0.0430 (0.0429) | 0.141 (0.141) | 0.0096 (0.0096) |
| 6 | `pitch_ratio`, slice width over bitcell width | at most 4 | 16.96 / 4.24 = 4.0 | | |
| stretch | `read.energy_fj` | printed | 641.8 (674.1) | 648.9 (686.9) | 624.8 (654.4) |
| own | `write.write_ps` | at most 1000 ps | 190.1 (190.4) | 305.7 (306.4) | 125.1 (125.3) |
| own | `write_weak.write_weak_ps` | at most 1000 ps | 222.2 (222.7) | 382.6 (384.1) | 142.5 (142.7) |
| own | `read.sae_split_mv` | at least 100 mV | 303.8 (237.5) | 205.0 (153.1) | 383.6 (317.4) |
| own | `read.sae_margin_pct` | at least 20 % | 94.3 (63.3) | 52.3 (27.7) | 143.6 (105.2) |
| own | `latch_recovery.recovery_mv` | at most 5 mV | 0.278 (0.403) | 1.14 (1.62) | 0.046 (0.077) |

Every row holds at every corner after extraction. Row 2 lost 64 to 77 ps against the schematic of run C (152.2, 186.0 and 126.8 ps, at the sizes before run K), and has 37 ps to spare at ss_hot, where the latch is now sized to 255 ps by a hand path that lies within 4.5 % of `latch_delay` there. The narrower latch nfets widened row 1 from about -26.1 and +25.0 mV in run I to -26.4 and +35.4 mV (the same samples in runs K and N), still well inside its 60 mV. In run I the wider mux nfets had moved it from about -20.5 and +22.6 mV in run E.

The Monte Carlo of row 1 is tighter at the bitlines than at the latch core alone, whose own row `latch_offset` gave -27.0 and +26.0 mV at tt in the same run with 17 fF ideal data lines. A first version of the `offset` deck released precharge 0.4 ns before the hold ended, and the latch nodes were still settling through the mux and the isolation pfets, with a time constant of about 300 ps, when `sae` fired. The latch then saw only part of dV, and row 1 read +61.1 mV at ss_hot. A 20 mV shift on the gate of one of the 16 latch nfet fingers moved that deck's offset by 6.7 mV, while the same shift on a mux pfet, a mux nfet, an isolation pfet, a write nfet or a precharge pfet moved it by 0.3 mV at most (trials on the tt deck of `signoff sim`). The deck now keeps precharge off and the column selected from the start, so the operating point already holds the split at the latch nodes.

`hydsa size` has a hand figure for rows 3 to 5 and for the read energy. The post step prints 100 abs(hand - sim) / sim. The errors are those of run N, on the extraction, and in brackets those of run C on the schematic.

| figure | bench | error |
|---|---|---|
| row 3, t_sae + `sae` to output | `read` | 0.2 / 1.4 / 1.1 % (11.3 / 9.3 / 12.5 %) |
| energy of a read, VDD (sum(C dV) + Q) | `read` | 9.1 / 9.2 / 8.0 % (2.0 / 3.4 / 5.8 %) |
| row 4, overlap and channel, against the rise of the steady line | `kickback` | 10.6 / 11.8 / 18.1 % (the overlap alone against the row's figure: 64.7 / 81.7 / 61.6 %) |
| row 5, with the equaliser, time constant from 100 to 30 mV | `equalise` | 0.5 / 3.6 / 1.9 % (the residual: 97.7 / 97.6 / 99.3 %) |
| latch recovery, time constant from 100 to 30 mV | `latch_recovery` | 5.4 / 1.7 / 10.3 % |

The energy compared well on the schematic only because the bench carries the three half-selected columns that the hand sum counts (a trial of the deck without them read 340 fJ at tt). On the extraction the old hand sum was 23 to 27 % short in run I. It now counts the data line's extracted wire, the latch node's wire in the slice, the charge that the pfets gated by `pre_n` draw, the select inverter and the latch's crowbar current, and lies within 9.2 % (`doc/hand_figures.md`, The charge).

Row 4's figures are for the `kickback` read, with the wordline high through `sae`. Where the bitlines float when `sae` fires, as with the wordline turned off before `sae`, the kick on the steady bitline is larger, because `saebuf` lifts both latch nodes while the isolation pfets still conduct. The kickback bench measures the undischarged bitline from its value at the `sae` edge, while that line is still drifting down, about 0.15 mV per ps at tt in run K, because `sab` follows the falling `sa` through the straps' coupling and pulls `dlb` and `blb` with it through the still open isolation pfet. The row's figure is mostly that drift, and the kick is the rise that follows when `saebuf` opens the isolation pfet. In run C three hand models were worked against the row's figure at tt: the overlap alone (2.54 mV, 64.7 % short), overlap and half the channel charge (14.9 mV, 108 % high), and the channel charge split between the two sides by their capacitance (11.5 mV, 60 % high). The post step now also prints the rise of the steady line from its lowest point in the window (`jump_mv`), and the hand kick, the overlap and the channel charge split by capacitance, holds within 18.1 % of it in run N. The row `kickback_hand` stays a stretch row.

The residual of row 5 is a difference of 1e-4 mV and less on both sides, where the simulator's tolerance and not the circuit sets the number, so `residual_hand` stays a stretch row. Both the `equalise` and the `latch_recovery` post steps now time the difference from 100 to 30 mV, well above that floor, and our rows `residual_tau_hand` and `recovery_tau_hand` hold the hand time constants against them.

The check of the second read of `latch_recovery` waits t_sae and row 2's 300 ps after its wordline. It used to wait a fixed 825 ps, which was t_sae + 300 ps at t_sae = 525 ps. With t_sae at 600 ps in run L (the sign-off run on the tree of commit 5cf6fc8) the output at ss_hot had reached 1.408 V at 825 ps, and the post step refused the run.

## Faults

Three planted faults are patches in `tests/faults/` that change the generator, so the schematic and the layout are rebuilt with them. `signoff run` applies each in a copy of the project, runs `make netlists layout` and runs the row alone at the three corners.

| fault | patch | row | with the fault, tt / ss_hot / ff_cold | caught |
|---|---|---|---|---|
| `iso_closed_kickback` | `iso_closed.patch`: `MISOL` and `MISOR` have their gates on `vss` | 4, at most 30 mV | 88.4 / 154.1 / 67.9 mV | yes |
| `no_equaliser` | `no_equaliser.patch`: `MEQ0` to `MEQ3` and `MDEQ` removed, the precharge diffusions split | 5, at most 5 mV | 8.21 / 25.5 / 1.90 mV, two corners over | yes |
| `iso_closed` | `iso_closed.patch` | 2, at most 300 ps | 206.9 / 253.2 / 173.7 ps | no |

The figures come from run N, against 216.0, 263.1 and 181.9 ps of row 2 without the fault. In run I `iso_closed_kickback` gave 109.4 / 179.9 / 85.1 mV and `iso_closed` 197.7 / 240.8 / 166.5 ps. In run F, `signoff run signoff/sa_col4_sky130.toml` at commit 37cd70c, which restored the `iso_closed` entry (`fails = "spec:sae_to_out"`), the same faults gave 99.5 to 139.9 mV, 1.5 to 21.6 mV and 197.9 / 240.7 / 166.6 ps, equal to those of run E. The study of `iso_closed` below was made on the sizes of run F.

### `iso_closed` against row 2

With the isolation switches held closed the latch still resolves, and row 2 comes out 7 to 9 ps faster than without the fault. The `iso_closed` entry is in `signoff/sa_col4_sky130.toml`, and because it breaks nothing its row `sa_col4_sky130:faults:iso_closed` stands in `signoff/pending` with the figures of run E. The design is not weakened or slowed to catch it. Below we explain why the fault makes the slice faster and record three attempts to show it on row 2 with the design as it is. None of them broke row 2.

| run | what was run |
|---|---|
| G | `signoff sim signoff/sa_col4_sky130.toml sense --corner C` and the same for `latch_delay`, for C = tt, ss_hot and ff_cold, in two clones of commit 37cd70c built with `make`, one of them with `tests/faults/iso_closed.patch` applied |
| H | the decks that `benches/study/iso_closed/decks.tcl` writes from the extracted netlists of run G at tt, each run alone with `ngspice -b` on one thread |

Run H's decks are the `sense` and `latch_delay` benches with the section of the kit's `sky130.lib.spice`, the temperature and the supply written into the deck, and with probes added. They repeat run G's figures to 0.01 ps wherever both ran. Magic's extraction of both copies at commit 191c3af is the same, byte for byte, as at 37cd70c. To repeat run H, run G at tt last in both clones (each `signoff sim` of a bench replaces that bench's folder), then, with `S` for `build/signoff/sa_col4_sky130.sim.sense/spec/sense/tt` and `L` for `build/signoff/sa_col4_sky130.sim.latch_delay/spec/latch_delay/tt`:

```
tclsh benches/study/iso_closed/decks.tcl NOMINAL/S/cells.spice FAULTED/S/cells.spice NOMINAL/L/cells.spice FAULTED/L/cells.spice FOLDER
cd FOLDER && ngspice -b strong_tt_faulted.sp
```

The decks are named `CELL_CORNER_COPY.sp` (`strong` or `weak`, a corner of the scan below, `nominal` or `faulted`), `latch_CORNER_COPY.sp`, `stop_tt_COPY.sp` and `strong_tt_one_closed.sp`.

#### Why the closed switches make row 2 faster

The `sense` bench fires `sae` when the split between the latch nodes reaches 100 mV. At that moment the latch nodes lag far behind the column, because the falling level reaches them through the mux pfet and the isolation pfet in series. The tables follow the read of a 0 at tt, in which `bl0`, `dl` and `sa` fall and `dout_n` rises, in run H (`strong_tt_nominal.sp` and `strong_tt_faulted.sp`). Time counts from `sae` at 50 %, voltages are in V, and the last column is the current of `MISOL`, the switch between `sa` and `dl`, without its sign.

Nominal slice, row 2 at 205.94 ps:

| time (ps) | `saebuf` | `sa` | `sab` | `dl` | `dlb` | `bl0` | `blb0` | `dout_n` | `MISOL` (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 1.720 | 1.820 | 1.36 | 1.84 | 0.75 | 1.84 | 0.00 | 31.1 |
| 60 | 0.68 | 1.733 | 1.869 | 1.24 | 1.85 | 0.60 | 1.84 | 0.00 | 8.0 |
| 80 | 1.31 | 1.736 | 1.869 | 1.17 | 1.86 | 0.56 | 1.84 | 0.00 | 0.0 |
| 100 | 1.59 | 1.534 | 1.716 | 1.10 | 1.86 | 0.53 | 1.85 | -0.01 | 0.0 |
| 120 | 1.69 | 1.123 | 1.528 | 1.02 | 1.85 | 0.49 | 1.85 | -0.03 | 0.0 |
| 160 | 1.75 | 0.384 | 1.361 | 0.86 | 1.85 | 0.44 | 1.85 | 0.41 | 0.0 |
| 200 | 1.79 | 0.134 | 1.468 | 0.70 | 1.84 | 0.40 | 1.85 | 1.54 | 0.0 |

Faulted slice, row 2 at 197.91 ps:

| time (ps) | `saebuf` | `sa` | `sab` | `dl` | `dlb` | `bl0` | `blb0` | `dout_n` | `MISOL` (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.00 | 1.720 | 1.820 | 1.36 | 1.84 | 0.75 | 1.84 | 0.00 | 31.2 |
| 60 | 0.80 | 1.722 | 1.861 | 1.25 | 1.84 | 0.60 | 1.84 | 0.00 | 38.3 |
| 80 | 1.42 | 1.671 | 1.815 | 1.22 | 1.84 | 0.57 | 1.84 | 0.00 | 35.4 |
| 100 | 1.65 | 1.386 | 1.640 | 1.16 | 1.83 | 0.54 | 1.84 | -0.02 | 13.7 |
| 120 | 1.72 | 0.955 | 1.482 | 1.08 | 1.81 | 0.51 | 1.83 | -0.03 | 3.2 |
| 160 | 1.77 | 0.298 | 1.401 | 0.91 | 1.75 | 0.45 | 1.80 | 0.65 | 1.4 |
| 200 | 1.79 | 0.113 | 1.535 | 0.76 | 1.72 | 0.41 | 1.77 | 1.64 | 0.1 |

When `sae` fires, `bl0` is already at 0.75 V and `dl` at 1.36 V while `sa` is at 1.72 V, and `MISOL` carries 31 uA from `sa` into `dl` in both copies. Nothing changes until the buffered `saebuf` rises, which opens the switches and turns on the footer. The tables show four things.

1. The `sae` buffer is faster in the faulted copy, 62.5 ps from `sae` to `saebuf` at 50 % against 65.8 ps, because it no longer drives the two isolation gates and the patched layout's `saebuf` track is shorter (7.5 fF of extracted capacitance on `saebuf` against 9.0 fF). That is 3.3 of the 8.0 ps at tt, 3.6 of 8.8 ps at ss_hot and 3.2 of 7.3 ps at ff_cold.
2. Behind the buffer the faulted `MISOL` keeps draining `sa` into `dl`, which sits 0.47 V lower, at 38 and 35 uA. The nominal `sa` stands at 1.73 V for 20 ps after the switch opens, and the faulted one is 65 mV lower at 80 ps and 148 mV lower at 100 ps, where the split is 254 mV against 182 mV. The lagging data line works on the falling node as one more pull-down, not as a load.
3. About 113 ps after `sae`, `sa` passes below `dl` and `MISOL` conducts the other way, from `dl` into `sa`. It carries only 3 uA, and less than 0.2 uA from 200 ps on, once `dl`, now its source, has fallen to about its threshold above the gate at 0 V (0.82 V, raised by the body at VDD). This is the cut-off of finding R5, and it keeps the 12 fF data line and the 11 fF bitline off the falling node. It is not what makes the fault faster, though. At ss 125 C and 1.62 V (run H, `strong_ss_hot_1v62_faulted.sp`) the threshold is 0.70 V and `dl` stays above it (0.94 V at 250 ps, 36 ps before `dout_n` reaches 90 %), so `MISOL` feeds 2 to 6 uA into `sa` from 160 ps on, and there the fault gains 10.7 ps.
4. On the standing side `dlb` and `blb0` hold `sab` up a little. Its lowest value is 1.40 V against 1.36 V, and at 200 ps it is back at 1.53 V against 1.47 V, while `dlb` is pulled from 1.84 to 1.72 V.

The share of each switch and of the cell's own current was measured at tt in run H. `strong_tt_one_closed.sp` runs the nominal extraction with the gate of `MISOL` alone moved onto `vss`, which closes the switch of the falling node in the read of a 0 and that of the standing node in the read of a 1. The `stop` decks turn each copy's wordline off at its own `sae` edge.

| case (run H deck) | read | row 2 figure (ps) | `sae` to `saebuf` (ps) | `saebuf` to `dout_n` at 90 % (ps) |
|---|---|---|---|---|
| nominal (`strong_tt_nominal.sp`) | 0 | 205.94 | 65.82 | 140.12 |
| falling node's switch closed (`strong_tt_one_closed.sp`) | 0 | 202.20 | 65.24 | 136.96 |
| standing node's switch closed (`strong_tt_one_closed.sp`) | 1 | 205.07, against 205.93 nominal | 65.24 | |
| both closed (`strong_tt_faulted.sp`) | 0 | 197.91 | 62.51 | 135.40 |
| nominal, wordline off at `sae` (`stop_tt_nominal.sp`) | 0 | 206.21 | 65.80 | 140.42 |
| both closed, wordline off at `sae` (`stop_tt_faulted.sp`) | 0 | 199.25 | 62.49 | 136.76 |

Of the 8.0 ps at tt, 3.3 ps come from the lighter buffer. Behind the buffer, the falling node's switch alone gives 3.2 ps, the standing node's about 0.3 ps, and both together 4.7 ps. The cell's current after `sae` is worth 1.3 ps in the faulted copy and 0.3 ps in the nominal one. So the cell does keep pulling the losing side through the mux, as R5 says, but most of the gain is charge that had left the data line and the bitline before `sae` fired.

#### Attempt 1: the split forced at the latch core

`latch_delay` forces a 100 mV split on 17 fF data lines at the latch core alone, holds it through bench switches for 1 ns and releases the lines 100 ps before `sae` starts to rise. The data lines then stand at the latch nodes' level when `sae` fires, and nothing lags behind the falling node. The `sense` bench makes its split with the cell through the mux. The first six figures of each row are from run G, and the last column from run H (`latch_CORNER_COPY.sp`, the case with `dl` high), where the time from `sae` to `saebuf` is taken off.

| corner | `sense`, nominal | `sense`, faulted | change | `latch_delay`, nominal | `latch_delay`, faulted | change | `latch_delay` behind the buffer, change |
|---|---|---|---|---|---|---|---|
| tt | 205.94 | 197.91 | -8.03 | 208.26 | 205.46 | -2.80 | +0.55 |
| ss_hot | 249.49 | 240.70 | -8.79 | 252.64 | 250.45 | -2.19 | +1.44 |
| ff_cold | 173.83 | 166.58 | -7.25 | 175.37 | 172.10 | -3.27 | -0.03 |

All figures are in ps. Without the lag, the closed switches only load the falling node and hold up the standing one, and behind the buffer they cost up to 1.4 ps. The buffer gains 3.3 to 3.7 ps in the same runs, so the latch core with the fault is still faster. The split made through the mux is what gives the fault its larger gain in `sense`, and the bench of row 2 always makes its split that way. Row 2 did not break, and `latch_delay` (our stretch row `latch_sae_to_out`) reached 250.45 ps at most with the fault.

#### Attempt 2: a 3-sigma weak cell

`hydsa_bitcell_weak` in run H's netlists is the extracted bitcell with a voltage source in series with every gate, 148 mV on the pass gates, 95 mV on the pull-downs and 56 mV on the pull-ups, each in the direction that weakens the device. These are the 3-sigma offsets of finding R15, from a 100-instance Monte Carlo of the kit at tt. In a read only the pass gate and the pull-down on the side that holds 0 and the pull-up on the other side carry current, so the one cell is weak against both data values. It replaces the cell that is read in both copies of the `weak_*` decks, so the split comes late and the cell pulls least after `sae`.

| corner | wordline to 100 mV split, strong / weak cell (ps) | row 2, nominal, weak cell (ps) | row 2, faulted, weak cell (ps) | change (ps) |
|---|---|---|---|---|
| tt | 274.5 / 296.0 | 206.29 | 198.71 | -7.57 |
| ss_hot | 351.8 / 382.7 | 249.89 | 241.60 | -8.29 |
| ff_cold | 221.3 / 238.7 | 174.14 | 167.07 | -7.07 |

The weak cell delays the split by 17 to 31 ps, and row 2 by under 1 ps. Its smaller current leaves the column less far ahead of the latch node when `sae` fires (at tt `bl0` is at 0.89 V and `dl` at 1.40 V rather than 0.75 and 1.36 V), so the fault gains up to 0.5 ps less, but it still gains 7.1 to 8.3 ps. Row 2 did not break.

#### Attempt 3: the corner where row 2 is tightest

Run H ran the nominal slice at the corners of the crossing study that bear on row 2, and the faulted slice beside it. The models are the kit's sections of `sky130.lib.spice`, and the extracted wiring does not change with the corner.

| corner | process, temperature, supply | nominal (ps) | faulted (ps) | change (ps) |
|---|---|---|---|---|
| tt | tt, 27 C, 1.8 V | 205.94 | 197.91 | -8.03 |
| ss_hot | ss, 125 C, 1.8 V | 249.49 | 240.70 | -8.79 |
| ff_cold | ff, -40 C, 1.8 V | 173.83 | 166.58 | -7.25 |
| ss_hot_1v62 | ss, 125 C, 1.62 V | 296.35 | 285.63 | -10.72 |
| ss_cold | ss, -40 C, 1.8 V | 230.93 | 222.06 | -8.87 |
| ss_cold_1v62 | ss, -40 C, 1.62 V | 293.12 | 281.42 | -11.71 |
| sf_cold | sf, -40 C, 1.8 V | 203.42 | 195.46 | -7.96 |
| sf_hot | sf, 125 C, 1.8 V | 212.36 | 203.96 | -8.41 |
| fs_cold | fs, -40 C, 1.8 V | 197.52 | 190.49 | -7.03 |
| fs_hot | fs, 125 C, 1.8 V | 220.01 | 212.35 | -7.67 |
| ff_hot_1v62 | ff, 125 C, 1.62 V | 218.41 | 209.30 | -9.11 |
| ss_hot_1v62, weak cell | ss, 125 C, 1.62 V | 296.87 | 286.83 | -10.04 |

Row 2 is tightest at ss, 125 C and 1.62 V, where the nominal slice reads 296.35 ps with an ideal 50 ps ramp on `sae`. With a kit buffer driving `sae` from the same 1.62 V supply, row 2 fails there. The faulted slice reads 285.63 ps there, and 286.83 ps with the weak cell of attempt 2 (`weak_ss_hot_1v62_faulted.sp`), the largest faulted figure of the study. The fault did not break row 2 on the `sense` bench. With the ideal ramp the nominal slice itself is only 3.1 to 3.7 ps inside the limit at this corner, with either cell. The row binds at 1.8 V only, so sign-off does not see this, but the crossing study should list it.

#### What the attempts show

In all 22 pairs of run H (11 corners, both cells) the faulted slice was faster, by 6.7 to 11.7 ps. The `sense` bench fires `sae` at a 100 mV split between the latch nodes, and at that moment the data line of the falling side sits well below its latch node (by 0.24 to 0.63 V in all 44 `strong_*` and `weak_*` runs). With the switches closed that data line drains the falling node, and the `sae` buffer also has less to drive. Both make the fault faster wherever row 2 is measured, so row 2 could catch `iso_closed` only where the nominal slice had already failed it. The fault stays pending. Its best figure is 286.83 ps (run H, ss at 125 C and 1.62 V with the weak cell), and at the three locked corners 241.60 ps (ss_hot with the weak cell). Row 4 catches the same patch through `iso_closed_kickback`.

Not run: the kit's own mismatch on the slice (attempt 2 uses fixed offsets on one cell), supplies under 1.62 V, other row counts and SG13G2.

## Still open

The pattern test on `sa_col4_array` is not built yet, so `pattern_errors` and `pattern_bits` stay pending. At ss 125 C and 1.62 V the split at `sae` keeps 23.2 % of margin with mismatch off, but 14 of 30 mismatch samples keep less than 20 %, although every sample holds 100 mV and every read decides, and the write of the weak cell at fs 125 C has not been run. Both belong to the crossing study. The `iso_closed` fault does not break row 2, and the analysis and three attempts above show it out of reach with the design as it is. Its row stays in `signoff/pending` with its best figure. At ss, 125 C and 1.62 V the nominal slice reads 296.35 ps on row 2 (run H) with an ideal 50 ps ramp on `sae`. With a kit buffer driving `sae` from the same 1.62 V supply, row 2 fails there, which the crossing study must take up. The residuals of row 5 and of the latch recovery are held through their time constants, as the figures lie at the simulator's floor (`tests/misses`).
