# sa_col4, the sense and write slice

`sa_col4` serves four columns of `hydsa_bitcell`. Each column has its own precharge pair and equaliser on `pre_n`, and a transmission-gate mux that joins its bitlines to the two data lines `dl` and `dlb` when its select is high. Below the mux the data lines have a precharge and equaliser of their own, the write driver, and the latch core `sa_latch` (`doc/latch.md`). One slice reads or writes one of its four columns at a time.

`hydsa emit -xschem build/sa_col4` writes the slice's schematic, symbol and netlist (`sa_col4.sch`, `sa_col4.sym`, `sa_col4.spice`) into `build/sa_col4/sky130A/`, after those of `sa_latch`, from the device table in `lib/slice.tcl`. The slice places `sa_latch` by its symbol. Its layout is not drawn yet, so sign-off holds the slice's rows to this schematic for now.

## Ports

| port | direction | meaning |
|---|---|---|
| `bl0`..`bl3`, `blb0`..`blb3` | inout | column bitlines, one pair per column |
| `pre_n` | input | precharge and equalise of the bitlines, the data lines and the latch nodes, active low |
| `sel0`..`sel3` | input | column select, active high. Each column makes its own complement |
| `sae` | input | sense enable, buffered inside `sa_latch` |
| `we` | input | write enable |
| `din` | input | write data. A 1 pulls `dlb` low and stores a 1 that reads back as `dout` high |
| `dout`, `dout_n` | output | read data and its complement, valid while `sae` is high |
| `vdd`, `vss` | supply | |

## Devices

Every device is one finger at L = 0.15 um and carries the junctions of a single finger as the layout will draw it (ad = as = 0.265 W, pd = ps = 2 (W + 0.265)), so a schematic run counts them.

| devices (K = 0..3) | role | type | W (um) |
|---|---|---|---|
| MPREK, MPREBK | precharge of `blK` and `blbK` | pfet | 0.42 |
| MEQK | equaliser between `blK` and `blbK` | pfet | 0.42 |
| MMUXNK, MMUXNBK | mux nfets, gate `selK` | nfet | 0.42 |
| MMUXPK, MMUXPBK | mux pfets, gate `selK_n` | pfet | 0.84 |
| MSELNK, MSELPK | select inverter, `selK` to `selK_n` | nfet, pfet | 0.42, 0.84 |
| MDPRE, MDPREB, MDEQ | data-line precharge and equaliser | pfet | 0.42 |
| MWE, MWD | write stack on `dl`: `we` next to the line, then `din_n` | nfet | 1.0 |
| MWEB, MWDB | write stack on `dlb`: `we`, then `din` | nfet | 1.0 |
| MDINN, MDINP | `din` inverter | nfet, pfet | 0.42, 0.84 |
| `xlatch` | `sa_latch` on `dl`, `dlb`, `sae`, `pre_n`, `dout`, `dout_n` | | |

The column and data-line sizes are the architecture's starting table, held in `hydsa::size::cells`. `hydsa size` writes them into `size.tcl` beside the latch's sizes (`set slice`), and `emit` takes them from there and refuses a `size.tcl` without them. `hydsa size` prints the delay of the select and `din` inverters with their loads (two mux pfet gates and one write nfet gate): 31.6, 38.5 and 26.7 ps for the select inverter and 27.8, 33.4 and 23.7 ps for the `din` inverter at tt, ss_hot and ff_cold, far inside the 100 ps between the select and the wordline of the benches.

## Operation

All times below are from the benches, in which every edge takes 50 ps and the wordline reaches 50 % at 1.025 ns.

| phase | time | signals | what happens |
|---|---|---|---|
| precharge | until 0.9 ns | `pre_n` low, every select, `sae` and `we` low | bitlines, data lines and latch nodes at VDD and equal |
| access | from 0.9 ns | `pre_n` and `sel0` rise, the wordline rises at 1.0 ns | the cell discharges one bitline of column 0, and the split reaches the latch nodes through the mux and the closed isolation switches |
| sense | `sae` at 50 % t_sae after the wordline | t_sae = 430 ps from `hydsa size` | the isolation switches open, the latch regenerates and one output rises |
| write | with the wordline, for 1 ns | `we` and `din` with `sel0` | the write stack pulls one data line and, through the mux, one bitline to 0 V, and the cell flips |
| restore | 1 ns | wordline, `sae`, `sel0` and `we` low, then `pre_n` low | bitlines, data lines and latch nodes return to VDD |

The latch nodes have their own restore since this release. A column read on the extracted latch core without it, with `pre_n` falling 50 ps after the wordline, `sae` and the select, left 1.34 V between `sa` and `sab` after 1 ns of restore at tt, because the low node could recover only through its isolation pfet and the data-line precharge in series. `doc/latch.md` has the three pfets that `sa_latch` now carries and how `hydsa size` sizes them.

## Benches

`benches/slice_decks.tcl` writes the six decks of the slice (`tclsh benches/slice_decks.tcl benches`), and a unit test holds the committed decks to its output. Every deck places the slice with 16 extracted `hydsa_bitcell`s on column 0, and reads or writes both data values, each in its own copy of the circuit on its own supply. The post step `benches/slice.tcl` checks that every read and write came out right, prints the worse data value under the row's name, and holds the hand figures of `hydsa size` against it.

| bench | circuit and method | figure |
|---|---|---|
| `sense` | A first pass with `sae` held low finds the time at which the split between the latch nodes reaches 100 mV. Then `sae` is moved there (`alterparam`, `reset`) and the run repeated. | `sae_to_out_ps`: `sae` at 50 % to the rising output at 90 %, row 2 |
| `read` | Three half-selected columns with 16 cells each, their cell 0 on the same wordline, and `sae` at t_sae. The read counts only when the other output stays under 10 % and the split at the `sae` edge is at least the 100 mV of `-split`. | `wl_to_data_ps`, row 3, and `energy_fj`: the charge from the supply from the release of precharge to the end of the 1 ns restore, times VDD |
| `kickback` | Each data value runs twice: firing, and with the latch's `tail` held at VDD, so the isolation switches open at the same moment but the pair never pulls. | `kickback_mv`, row 4: over 500 ps after `sae`, the larger of the undischarged bitline's excursion from its value at the `sae` edge and the difference on the falling bitline between the two runs |
| `equalise` | The selected cell holds the opposite value and is written for 1 ns, then `pre_n` falls. Column 1 is half-selected, with its cell 0 on the same wordline. | `residual_mv`, row 5: abs(`bl` - `blb`) 1 ns after `pre_n` falls, on the written and the half-selected column |
| `write` | The same write without the half-selected column. | `write_ps`: the wordline at 50 % to the flip of the cell at VDD/2, counted only when the cell still holds the value after the wordline |
| `latch_recovery` | A full read, 1 ns of restore, and a read of the opposite value from the cell below on a second wordline. | `recovery_mv`: abs(`sa` - `sab`) 1 ns after `pre_n` falls, counted only when the second read comes out right |

The post step's arithmetic has tests of its own in `tests/slice_bench.test`. The kick is taken from two capacitive dividers that ngspice simulates (30 and 12 mV, and 6 and 24 mV, by hand), and the residual from RC discharges of known time constant.

## Figures

The figures come from `signoff run signoff/sa_col4_sky130.toml` inside the `.ci/run` of commit 04a88fe, which we call run C. The slice runs as its schematic, with the junctions above, and the bitcells run as extracted with resistance and capacitance.

| row | figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 2 | `sense.sae_to_out_ps` | at most 300 ps | 152.2 | 186.0 | 126.8 |
| 3 | `read.wl_to_data_ps` | at most 1500 ps | 570.5 | 604.8 | 546.4 |
| 4 | `kickback.kickback_mv` | at most 30 mV | 7.18 | 13.04 | 7.07 |
| 5 | `equalise.residual_mv` | at most 5 mV | 8.0e-5 | 1.2e-3 | 1.3e-5 |
| stretch | `read.energy_fj` | printed | 488.5 | 513.4 | 467.9 |
| own | `write.write_ps` | at most 1000 ps | 241.8 | 490.3 | 133.5 |
| own | `latch_recovery.recovery_mv` | at most 5 mV | 7.1e-4 | 1.0e-2 | 1.8e-5 |

Both data values agree within 0.1 ps and 0.1 mV in every bench but `write`, where the written 1 is the slower (490.3 against 406.9 ps at ss_hot). The split between the latch nodes reached 100 mV in 175.8, 228.4 and 141.8 ps in the first pass of `sense`, and at t_sae `read` found 371.5, 261.7 and 457.1 mV between them, against the 100 mV it needs. The write at ss_hot takes about half of its 1 ns wordline, as finding R9 of the design review foresaw. The residuals of row 5 and of the latch nodes lie far under the simulator's tolerance. Sign-off asked whether such small figures were printed without their unit prefix, and the two benches confirm with `as_printed` that they are in mV.

Note that these are schematic figures. The extracted latch core is slower than its schematic (208.3 against 156.3 ps from `sae` to the output at tt in `latch_delay`, the latter from `signoff sim signoff/sa_col4_sky130.toml latch_delay --corner tt --schematic` at 04a88fe), so row 2 will lose part of its margin with the layout.

`hydsa size` has a hand figure for rows 3 to 5 and for the read energy. The post step prints 100 abs(hand - sim) / sim.

| figure | hand, tt / ss_hot / ff_cold | bench | error |
|---|---|---|---|
| row 3, t_sae + `sae` to output | 635.0 / 661.0 / 614.9 ps | `read` | 11.3 / 9.3 / 12.5 % |
| energy of a read, VDD sum(C dV) | 498.1 / 496.2 / 495.1 fJ | `read` | 2.0 / 3.4 / 5.8 % |
| row 4, overlap term | 2.54 / 2.38 / 2.72 mV | `kickback` | 64.7 / 81.7 / 61.6 % (miss) |
| row 5, with the equaliser | 1.8e-6 / 2.9e-5 / 9.0e-8 mV | `equalise` | 97.7 / 97.6 / 99.3 % (miss) |

The energy compares well only because the bench carries the three half-selected columns that the hand sum counts. A trial of the deck without them read 340 fJ at tt.

The kickback bench measures the undischarged bitline from its value at the `sae` edge, while that line is still settling from the 49 mV that the precharge release left on it, about 0.2 mV per ps at tt. The buffered `sae` reaches the isolation gates about 30 ps later, so the figure mixes that drift with the kick. In a probe of the kickback deck at tt, which wrote out the latch's inner nodes, the data line jumped by 44 mV when `saebuf` rose, and the bitline by about 13 mV from its lowest point, which the overlap and half the channel charge of the isolation pfet (14.9 mV by hand) describe better than the overlap alone. Three hand models were worked against the bench at tt: the overlap alone (2.54 mV, 64.7 % short), overlap and half the channel charge (14.9 mV, 108 % high), and the channel charge split between the two sides by their capacitance (11.5 mV, 60 % high). None holds 40 %, so the row `kickback_hand` is a stretch row and the miss is listed. The printout keeps the overlap term, the closest.

The residual of row 5 is a difference of 1e-4 mV and less on both sides, where the simulator's tolerance and not the circuit sets the number, so `residual_hand` is a stretch row too. Its equation is right for the difference of the two lines: the precharge pfets pull each line towards VDD, and the equaliser moves charge from one to the other, so the difference falls with g_pre + 2 g_eq. A check of the equation at a time where the difference is still large (200 ps into the restore) would need the write's 1.3 V start rather than a full swing, and is not built.

## Still open

The slice is not drawn yet, so sign-off keeps rows 2 to 5 in `signoff/pending` with their schematic items met, and the own rows `write`, `latch_recovery`, `access_hand` and `read_energy_hand` are stretch rows until the layout exists. Sign-off fails a row whose cell has no layout, and the pending list may hold no own row. These rows bind once the layout exists.
