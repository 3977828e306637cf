# hydsa

hydsa sizes `sa_col4`, the read and write slice of a small SRAM, from hand equations. From those sizes it writes the xschem schematics, the ngspice testbenches and the Magic layout of the slice. One slice serves four columns of our own 6T bitcell `hydsa_bitcell` through a 4:1 column mux, with one latch-type sense amplifier and one write driver. The first target is SKY130 at 1.8 V, and SG13G2 at 1.2 V follows with the same method.

The method follows the exercise "Exercise 8: CAM, Part 3: RAM Sense Amplifier" (Chair of Circuit Design and Simulation, Heidelberg University). Every hand figure is compared with a simulation of the same circuit.

## Building and testing

| command | what it does |
|---|---|
| `make` | builds the bitcell netlist with xschem and its layout with Magic, sizes the latch core with `hydsa size` and builds it with `hydsa emit` and `hydsa layout`, into `build/` |
| `make test` | runs the tcltest units, then `signoff run signoff/sa_col4_sky130.toml`, and at the end prints `signoff/pending` and `tests/misses` |

The units also run on their own with `tclsh tests/all.tcl` from the top of the tree. The last line gives the counts as `N passed, N failed`, and the status is non-zero when a test fails or is skipped, or when a test file does not load.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failing items, and every one of them is listed in `signoff/pending`.

A complete `bash .ci/run` on a fresh clone, with an empty HOME and under `taskset -c 0,1`, took 5 min 44 s of wall time and 10 min 37 s of CPU. Most of it is the 90 Monte Carlo runs of row 1 and their repeat under the planted fault. The bitcell and the latch core are built so far, so this figure will grow with every block.

## Tools

The project needs:

- tclsh 8.6
- xschem
- ngspice
- Magic
- netgen
- KLayout
- the SKY130 and IHP SG13G2 PDKs under `$PDK_ROOT`
- `signoff`, the sign-off command already installed on the machine

## The hydsa command

hydsa runs from the top of the tree, for example `./hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1`. The kit is `sky130A` or `ihp-sg13g2`, and every command refuses `ihp-sg13g2` for now. `./hydsa help` prints the usage and marks every command that is not written yet or serves sky130A only.

| command | writes | state |
|---|---|---|
| `hydsa kit -pdk P` | `kits/P.tcl` with the device constants, from ngspice runs on the kit's models | sky130A only |
| `hydsa size -pdk P -rows N -mux 4 -split V [-cbl auto\|C]` | `build/sa_col4/P/size.tcl` at 16 rows with `-cbl auto`, and the printed hand figures (`doc/hand_figures.md`) | sky130A only |
| `hydsa emit -xschem DIR` | schematic, symbol and netlist of the latch core `sa_latch` in `DIR/sky130A/`, at the sizes of `DIR/sky130A/size.tcl` | sky130A only, latch core only |
| `hydsa emit -cace DIR` | a CACE datasheet for those testbenches | not written yet |
| `hydsa layout -magic DIR` | the Magic script of `sa_latch`, and from Magic its `.mag`, GDS and LEF, in `DIR/sky130A/` at the sizes of `DIR/sky130A/size.tcl` | sky130A only, latch core only |
| `hydsa check DIR` | the results over corners and Monte Carlo, from CACE or from `signoff sim` | not written yet |

`size` takes these options:

| option | values |
|---|---|
| `-rows` | 16, or 32 and 64 (the next release's options) as a study |
| `-mux` | 4 |
| `-split` | the split between the latch nodes at which `sae` fires, in volts as `0.1`, `0.1V` or `100mV`, from 60 mV to VDD/4 of the kit (0.45 V on sky130A) |
| `-cbl` | `auto` for the bitline of the bitcell, or a capacitance with its scale letter (`13.5f`, `5p`, `5pF`) from 1 fF to 10 pF |

The slice is signed off at 16 rows and a 4:1 mux, with the bitline of the bitcell. Only such a run writes `size.tcl`. Any other run is a study, which prints its figures, writes nothing and says so in its first line. The split must reach the 60 mV offset limit of row 1, or the read decides on mismatch, and it stays below VDD/4 because the hand model holds both latch nodes near VDD. A bare `-cbl 5` is refused rather than read as 5 F. When the new `size.tcl` has the same text as the old one, `size` leaves the file and its time alone. `make` runs `size` every time, so a hand run with another split is put right by the next `make`, and the latch core is rebuilt only on a real change.

`emit` and `layout` read the sizes from `DIR/sky130A/size.tcl` and refuse to run without it (`make` uses `build/sa_col4` for `DIR`). `layout` runs Magic with `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` in a scratch folder of its own, so the cell is drawn from nothing. The `.mag`, GDS and LEF move into `DIR/sky130A/` only when Magic reports that it loaded sky130A, its DRC is clean (`drc: 0 kinds`) and none of the three is empty. Once Magic has run, the script `sa_latch_layout.tcl` and Magic's log `sa_latch.magic.log` are kept there whatever the outcome.

Every command checks its arguments before it does anything else. A wrong kit, an option out of range, a missing or broken input, a kit file with a constant outside the ranges of SKY130 1.8 V devices in `lib/kit.tcl`, or a folder it cannot write stops it with one line on stderr and status 2. A refused command writes nothing under its output names, and keeps only the logs of xschem and Magic and the Magic script to show what went wrong. A refused `emit` or `layout` also removes the outputs of an earlier run of `sa_latch` in `DIR/sky130A/`, and a refused `size` at 16 rows removes an earlier `size.tcl`, so that no later step takes them for fresh. A fault in hydsa itself ends with one line on stderr and status 1.
