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

hydsa runs from the top of the tree, for example `./hydsa size -pdk sky130A -rows 16 -mux 4 -split 0.1`. The kit is `sky130A` or `ihp-sg13g2`. Every command checks its arguments before it does anything else. A wrong kit, a row count it cannot serve or a missing input stops it with one line on stderr and status 2, and nothing is written. `./hydsa help` prints the usage.

| command | writes | state |
|---|---|---|
| `hydsa kit -pdk P` | `kits/P.tcl` with the device constants, from ngspice runs on the kit's models | SKY130 only |
| `hydsa size -pdk P -rows N -mux 4 -split V [-cbl auto\|C]` | `build/sa_col4/P/size.tcl` and the printed hand figures (`doc/hand_figures.md`) | SKY130 only |
| `hydsa emit -xschem DIR` | schematic, symbol and netlist of the latch core `sa_latch` in `DIR/sky130A/` | latch core only |
| `hydsa emit -cace DIR` | a CACE datasheet for those testbenches | not written yet |
| `hydsa layout -magic DIR` | a Magic script of `sa_latch`, and from Magic its `.mag`, GDS and LEF | latch core only |
| `hydsa check DIR` | the results over corners and Monte Carlo, from CACE or from `signoff sim` | not written yet |

The slice is signed off at 16 rows and a 4:1 mux only. `size` prints its figures for other row counts too, and says so. `-split` is the split between the latch nodes at which `sae` fires, in volts, and must lie below the supply of the kit. `-cbl` takes a bitline capacitance such as `5p` in place of the one computed from the bitcell.
