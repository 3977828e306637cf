# sa_latch, the latch core of sa_col4

`sa_latch` is the lower half of the slice: everything between the two data lines and the two outputs. It is the first cell that hydsa generates, and it settles the offset against area trade-off on extracted layout before the rest of the slice is drawn.

Before `sae` rises, both latch nodes (`sa`, `sab`) follow the data lines through two pmos isolation switches, so they sit at VDD and both outputs are low. When `sae` rises, the two-inverter buffer drives `saebuf` high. That opens the isolation switches and turns on the footer, and the cross-coupled pair regenerates from the split it was left with. Exactly one output rises: `dout` when `dl` was higher, `dout_n` when `dlb` was higher.

After the read one latch node sits near 0 V. While `pre_n` is low, two precharge pfets pull `sa` and `sab` to VDD and a third pfet between them equalises the pair, so the latch does not depend on the isolation switches and the data-line precharge to recover. Without them, a read at tt left 1.34 V between the nodes after 1 ns of restore. `pre_n` must be high from the start of the access until `sae` has fallen. Benches without a precharge phase tie it to the supply.

| port | direction | meaning |
|---|---|---|
| `dl`, `dlb` | inout | data lines from the column mux |
| `sae` | input | sense enable, buffered inside the cell |
| `pre_n` | input | precharge and equalise of the latch nodes, active low |
| `dout`, `dout_n` | output | read data and its complement, from equal inverters on `sab` and `sa`. Row 2 holds with 10 fF on each output. A heavier load slows the output, and row 2 can be missed at ss_hot |
| `vdd`, `vss` | supply | |

## Devices

Every size is fingers x W per finger at L = 0.15 um, and every finger is its own instance. `make` runs `hydsa size`, which writes `build/sa_col4/sky130A/size.tcl`, and both generators take the sizes from there. Without that file both refuse to run. The starting sizes in `lib/latch.tcl` are where `hydsa size` begins. How `hydsa size` picks its sizes is in `doc/hand_figures.md`, whose sign-off runs I and K (commits aad2e6b and 51d2ffc) stand before and after the repair of its timing equations.

| device | role | type | starting, fingers x W (um) | from `hydsa size`, run I | from `hydsa size`, run K |
|---|---|---|---|---|---|
| MISOL, MISOR | isolation, `dl` to `sa` and `dlb` to `sab`, gate `saebuf` | pfet | 1 x 0.42 | 1 x 0.42 | 1 x 0.42 |
| MNL, MNR | latch pair, drains `sa` and `sab` | nfet | 8 x 1.0 | 8 x 1.4 | 8 x 1.15 |
| MPL, MPR | latch pull-ups | pfet | 4 x 1.0 | 4 x 1.0 | 4 x 1.0 |
| MFOOT | footer, gate `saebuf` | nfet | 2 x 1.0 | 2 x 1.4 | 2 x 1.15 |
| MBUF1N, MBUF1P | first buffer inverter, `sae` to `saeb` | nfet, pfet | 1 x 0.42, 2 x 0.42 | 1 x 1.57, 2 x 1.57 | 1 x 1.57, 2 x 1.57 |
| MBUF2N, MBUF2P | second buffer inverter, `saeb` to `saebuf` | nfet, pfet | 2 x 0.5, 2 x 1.0 | 2 x 1.05, 2 x 2.1 | 2 x 0.95, 2 x 1.9 |
| MOUTLN, MOUTLP | output inverter on `sa`, drives `dout_n` | nfet, pfet | 1 x 1.0, 2 x 1.0 | 1 x 2.5, 2 x 2.5 | 1 x 2.3, 2 x 2.3 |
| MOUTRN, MOUTRP | output inverter on `sab`, drives `dout` | nfet, pfet | 1 x 1.0, 2 x 1.0 | 1 x 2.5, 2 x 2.5 | 1 x 2.3, 2 x 2.3 |
| MRSTL, MRSTR | precharge, `sa` and `sab` to `vdd`, gate `pre_n` | pfet | 1 x 0.42 | 1 x 0.77 | 1 x 0.72 |
| MRSTEQ | equaliser between `sa` and `sab`, gate `pre_n` | pfet | 1 x 0.42 | 1 x 0.77 | 1 x 0.72 |

The starting buffer keeps the architecture's totals (n 0.42/p 0.84, then n 1.0/p 2.0). Its fingers are split so that the buffer itself is mirror-symmetric (see below).

The three restore pfets share one width, because they share one diffusion. `hydsa size` takes the least width, in 0.05 um steps from 0.42 um, at which the hand residual abs(`sa` - `sab`) after 1 ns of `pre_n` from a full swing is at most 0.1 mV at every corner. The residual uses the bitline's restore equation (`hydsa::eq::restore_mv`) on the latch node, with the current and conductance of MRSTL plus twice those of MRSTEQ, because the equaliser also pulls the high node down. Before the difference starts to close, the low node must also lift the latch's `tail` through its nfet, from 0 V to about VDD - vt,n, so that charge (both pair sources, the footer's drain, the conducting nfet's gate-source capacitance and the other's overlap) takes the first part of the 1 ns. The latch node includes the junctions of the restore pfets, so the latch is sized again whenever their width moves. With them the output inverters moved one step, from 2.45 to 2.5 um, and t_sae from 425 to 430 ps.

The 0.1 mV is a fiftieth of the 5 mV that our own row holds, because the equation is optimistic after extraction. A probe of the extracted latch core in a column read, with the restore pfets at 0.52 um, left 7.8 mV at tt and 24.4 mV at ss_hot, where the equation without the tail gave 0.52 and 1.19 mV and the equation with it gives 4.9 mV at ss_hot. At 0.8 um the same probe left 0.16 and 0.78 mV. The residual halves about every 0.05 um, so 0.77 um should leave about 1 mV after extraction. The probe decks were not committed. `latch_recovery` measures the row on the schematic of the slice (`doc/slice.md`).

| corner | C_sa (fF) | tail (fF), lifted in (ps) | I, MRSTL + 2 MRSTEQ (uA) | g, MRSTL + 2 MRSTEQ (uS) | hand residual at 0.77 um (mV) | `latch_recovery`, schematic (mV) |
|---|---|---|---|---|---|---|
| tt | 39.31 | 24.13, 101.1 | 127.0 + 2 x 127.0 | 181.1 + 2 x 181.1 | 0.024 | 0.0007 |
| ss_hot | 39.40 | 25.24, 114.6 | 121.8 + 2 x 121.8 | 162.8 + 2 x 162.8 | 0.090 | 0.0103 |
| ff_cold | 39.17 | 23.01, 95.6 | 125.7 + 2 x 125.7 | 199.3 + 2 x 199.3 | 0.0073 | 0.00002 |

At 0.72 um the equation leaves 0.2 mV at ss_hot, so 0.77 um is the least width that holds. The figure is written into `size.tcl` as `latch_restore_mv`. The hand column comes from `hydsa size` at commit 04a88fe and the bench column from run C of `doc/slice.md`.

`hydsa emit -xschem build/sa_col4` writes `sa_latch.sch`, `sa_latch.sym` and the xschem netlist `sa_latch.spice` into `build/sa_col4/sky130A/`. Every finger in the schematic carries the drain and source area and perimeter that `lib/layout.tcl` draws for it, so a schematic simulation sees the same junctions as the extracted cell. A finger with an island end on one side has 0.265 W of area and 2 (W + 0.265) of perimeter there, and a column shared with the next finger gives it 0.14 W and W + 0.28, so the end fingers of a row differ from the inner ones. The kit symbols leave these parameters out of an LVS netlist, so each instance brings its own `lvs_format` that keeps them, and the emit check refuses a netlist in which a finger lacks them. Netgen drops them from the comparison, so LVS is not affected. `hydsa layout -magic build/sa_col4` writes the Magic script `sa_latch_layout.tcl` there and runs Magic on it for the `.mag`, GDS and LEF. `make` runs both.

## Layout

![sa_latch, metal3 hidden](latch.png)

The cell is 13.17 um wide, which is 3.11 bitcell pitches (the goal of our own configuration allows 4). At the sizes of `hydsa size` it is 15.97 um tall, and at the starting sizes 10.7 um, because finger widths set the height only. The picture was made with `klayout -zz -r doc/bitcell_png.py -rd gds=build/sa_col4/sky130A/sa_latch.gds -rd png=doc/latch.png -rd hide=70/20`.

From the bottom up the cell has a substrate-tap strip, the nmos row, the gate band, the pmos row, the restore band, a well-tap strip, the `sae` buffer and a second substrate-tap strip. Gates are vertical. Every source and drain has a column of contacts under local interconnect, and metal1 tracks run over the rows, so each column joins its net through one mcon. Columns on `vss` and `vdd` reach the tap strips on local interconnect alone. The gate contacts of the nmos row face up and those of the pmos row face down, into the gate band between them.

The nmos row is one diffusion of 20 fingers: a dummy, a footer finger, the 16 latch fingers as pairs that share a drain, a footer finger and a dummy. The pairs run A B B A B A A B (A is MNL, B is MNR). That order is a common centroid, and reflection about the centre of the cell turns every A pair into a B pair. The pmos row uses the same order on single fingers and pairs that share a source, with a dummy at each end. Dummies have gate, source and drain on the row's rail. The output inverters and isolation switches sit outside the latch at mirrored places.

The restore band holds MRSTL, MRSTEQ and MRSTR in one diffusion centred on the mirror axis, with MRSTEQ on the axis between the `sa` and `sab` columns and the `vdd` columns at both ends. Their gates are joined by a poly bar below the diffusion, with one contact on the axis for `pre_n`, and the bar keeps 0.21 um from the gate ends of the pmos row. The two latch-node straps nearest the axis continue up to the band, so its wiring mirrors like the rest.

Because reflection swaps A and B, the `sa` and `sab` tracks swap sides at the centre. Each latch node runs on one pair of metal1 levels in the left half and on the other pair in the right half. The two halves of a node join through a metal3 bridge between two metal2 straps, and the `sa` and `sab` bridges cross the centre at two heights. `tests/layout.test` checks that every shape below the well-tap strip, except the bridges, has its mirror image.

### Systematic offset after extraction

A latch that is symmetric on paper can still have an offset after extraction, because every net that switches during the sense can kick the two latch nodes by different amounts. We measured the offset bench of the latch core (then named `offset`, now `latch_offset`) with mismatch off on the extracted cell after each change of the floorplan, at tt and at the starting sizes (`signoff sim signoff/sa_col4_sky130.toml latch_offset --corner tt --samples 0` in today's names). The floorplans before the last line were not kept in the history, so only the last one can be run again. It is the floorplan of commit 15118c6, which the generator still draws.

| layout | offset at tt (mV) | what was unequal |
|---|---|---|
| buffer to the right of the latch, `saebuf` gate tracks ending at the left footer | 16.6 | `saebuf` coupling, 1.22 fF to `sa` against 1.49 fF to `sab` |
| `saebuf` tracks taken as far out on the left | 3.5 | `sae` ran 0.18 um from the end of a `sab` gate track |
| `sae` strap moved away, buffer 1.0 and then 1.8 um further out | 2.2, 1.0, 0.73 | fringe coupling from the buffer's gate contacts to `sab` |
| `vss` guards at the outer ends of the latch gate tracks | 0.44 | the buffer still faces `sab` only |
| buffer moved onto the mirror axis, mirrored, `saebuf` down two straps outside the latch | 0.29 | the bridges: the lower one sees more of the nmos row and `tail` |
| bridges raised by 25 nm from the even split | -0.0017 | |

The restore band keeps the last figure. With it, the extracted latch at the sizes of `hydsa size` gives -0.0017 mV at every corner.

Note that the extraction couples a metal3 run across the buffer to the two bridges about 4 um below by different amounts, so `saebuf` does not use metal3. A strap down the centre line, between the latch nodes, loaded each node with 0.75 fF of `saebuf` and was taken out too.

## Figures

`signoff run signoff/sa_col4_sky130.toml` measures every row below on the netlist that Magic extracts from the layout, with capacitance. The schematic figures come from `signoff sim signoff/sa_col4_sky130.toml BENCH --corner C --schematic`. The offset is v(`dl`) - v(`dlb`) at which the decision flips, so a latch that needs `dl` higher to read a 1 has a positive offset.

### Offset

Row 1 is measured at the selected bitlines of the slice (`doc/slice.md`). The latch core keeps its own bench, `latch_offset`, with the rows `latch_offset` (30 samples at tt, within -60 to 60 mV) and `latch_offset_nominal` (mismatch off, within one bisection step of 0). Before commit 20494f2 this bench was `offset` and carried row 1. It sets `dl` to VDD and `dlb` to VDD - dV through bench switches with 17 fF on each, opens them 0.1 ns before `sae`, fires `sae` through the cell's own buffer and bisects dV from -150.15 to +150 mV until the bracket is under 0.2 mV. Since commit 20494f2 the switches open at 0.6 ns, `sae` fires at 0.7 ns and the decision is read 1.5 ns after it, with a largest time step of 10 ps (3 ns after `sae` and 5 ps before), which both offset benches share in `benches/offset_bisect.inc`. The lower end lies 0.15 mV further out, so that no step lands on 0 mV, where a matched latch would not decide. The final bracket is 0.1465 mV wide.

| corner | mismatch off, schematic (mV) | mismatch off, layout (mV) | 30 samples, layout: mean - 3 sigma, mean + 3 sigma (mV) |
|---|---|---|---|
| tt | -0.0017 | +0.1448 | -27.0, +26.0 |
| ss_hot | -0.0017 | +0.1448 | -26.9, +25.7 |
| ff_cold | -0.0017 | -0.0017 | -27.1, +26.0 |

The layout columns come from run C of `doc/slice.md` (the sign-off run inside the `.ci/run` of commit 04a88fe), at the sizes of `hydsa size`, before the bench's timing changed. In run E at commit 20494f2, with the new timing, the layout gave +0.1448, +0.1448 and -0.0017 mV with mismatch off, and -27.0 and +26.0 mV over 30 samples at tt. The schematic column comes from `signoff sim signoff/sa_col4_sky130.toml offset --corner C --schematic --samples 0` at that commit, with the junctions of the layout in the schematic. With the restore pfets at 0.52 um the layout gave -0.0017 mV at every corner. At 0.77 um it gives +0.1448 mV at tt and ss_hot, still inside one bisection step and as in run A. Row 1 holds at every corner with about 33 mV to spare. The Monte Carlo samples are drawn over the devices in netlist order, so the three new devices changed the draws as well as the circuit (run A at commit a425e65 gave -25.1 to +24.3 mV at tt). Our own row `offset_nominal` holds the extracted latch with mismatch off to within one 0.2 mV step of 0, so a one-sided load like the one in finding R1 of the design review fails the run. At the starting sizes the sign-off run of commit ac93785 gave -32.3 to +26.3 mV.

### Pelgrom check

The hand figure is 3 sqrt(sigma_n^2 + (g_m,p / g_m,n)^2 sigma_p^2) with sigma = A / sqrt(W L) for one device of the pair (`hydsa::eq::latch_offset_3sigma_mv` in `lib/equations.tcl`). At the starting sizes, with the architecture's A_n = 9.9 mV um and A_p = 8.8 mV um, sigma_n = 9.04 mV and sigma_p = 11.36 mV. The g_m ratio came from `benches/latch_gm.sp` at the metastable point on the schematic (`signoff sim signoff/sa_col4_sky130.toml latch_gm --corner tt --schematic --samples 0` at commit ac93785). One nfet finger had 114.3 uS and one pfet finger 94.0 uS, so the ratio of whole devices (4 pfet fingers against 8 nfet fingers) was 0.411. At the sizes of `hydsa size` the same bench gives 147.6 uS for one 1.4 um nfet finger and 103.7 uS for one pfet finger at tt, and the deck now prints the ratio of the whole pairs, 0.351 (at commit a425e65).

| figure at tt, starting sizes, commit ac93785 | 3 sigma (mV) |
|---|---|
| hand, Pelgrom | 30.5 |
| Monte Carlo, layout, 30 samples (mean -3.0 mV) | 29.2 |
| Monte Carlo, schematic, 30 samples (mean +0.1 mV) | 37.0 |

The hand figure leaves out the isolation switches, the loads and any current-factor mismatch. A 3 sigma from 30 samples is uncertain by about 13 %, and the schematic and the extracted netlist draw different samples, because their devices come in a different order. The schematic run is `signoff sim signoff/sa_col4_sky130.toml latch_offset --corner tt --schematic --samples 30` in today's names. At the sizes of `hydsa size`, which uses the kit's own coefficients (A_n = 11.5 and A_p = 7.4 mV um), the hand figure is 26.8 mV at tt against 26.5 mV from the layout's Monte Carlo in run C (24.7 mV in run A of `doc/hand_figures.md`).

### sae to output

`benches/latch_delay.sp` holds the data lines on 17 fF with a 100 mV split, loads each output with 10 fF and times `sae` at 50 % to the rising output at 90 %, for both data values. It prints the worse one as `latch_sae_to_out`, and the time constant of the regeneration twice: from the split growing from 0.2 to 0.6 V, and from 10 to 30 mV on a third latch that starts from 2 mV. The starting-size columns were recorded at commit ac93785, and the other columns come from run C.

| corner | starting sizes, schematic (ps) | starting sizes, layout (ps) | sizes of `hydsa size`, layout (ps) | tau from 0.2 to 0.6 V, layout (ps) | tau from 10 to 30 mV, layout (ps) |
|---|---|---|---|---|---|
| tt | 207.7 | 309.2 | 208.3 | 29.3 | 24.6 |
| ss_hot | 252.7 | 381.0 | 252.6 | 39.1 | 33.4 |
| ff_cold | 179.5 | 264.6 | 175.4 | 22.8 | 17.8 |

At the sizes that `hydsa size` chose in run K of `doc/hand_figures.md` (8 x 1.15 um latch nfets), the layout gives 218.8, 266.8 and 183.7 ps, with tau 31.8, 42.9 and 24.5 ps from 0.2 to 0.6 V and 26.8, 36.8 and 19.1 ps from 10 to 30 mV.

This is the latch's share of row 2. At the starting sizes it missed the whole row's 300 ps at ss_hot after extraction, because the wiring added half again to the schematic delay, mostly on the buffer nodes. With the larger buffer and output inverters that `hydsa size` chose, it fits at every corner. Row 2 itself is measured by the `sense` bench of the slice, which reads a real cell through the mux (`doc/slice.md`).

### Planted fault

`tests/faults/latch_half_width.patch` halves the width of MNL where both generators read their sizes, so MNL is drawn and netlisted at 8 x 0.7 um against 8 x 1.4 um for MNR. The generator splits the nmos row into islands where the width changes, so the faulted cell still passes DRC. With it applied, sign-off's `faults` check finds that row 1 fails (-123.7 mV at ss_hot in run C). At the sizes of run K (`doc/hand_figures.md`) MNL is drawn at 8 x 0.575 um, which first showed a contact column off the 5 nm grid in the layout generator (run J). Once that was mended, row 1 failed with -147.2 mV at ss_hot in run K.
