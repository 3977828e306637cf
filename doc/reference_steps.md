# The reference steps

The method of the slice comes from the exercise "Exercise 8: CAM, Part 3: RAM Sense Amplifier" (Chair of Circuit Design and Simulation, Heidelberg University). Its sections "Simplified Simulation", "A Sense Amplifier" and "Getting Rid of the Bus Capacitance" build up the read path in four steps: a cell discharging a bare bitline, a latch put on the bitlines, a switch between the bitlines and the latch that opens when the latch fires, and the same switch left closed. We keep those steps as one testbench, `benches/steps.sp`, on our own column, so that each step has a simulated figure and a hand figure of `hydsa size` beside it.

## The bench

Every circuit of the bench is a column of 16 extracted `hydsa_bitcell`s with its precharge pair, equaliser and transmission-gate mux from `benches/column.inc`, each device with the junctions that the layout draws. Cell 0 of every column holds a 0, so `bl` falls. All columns share one wordline, one `pre_n` and one `sae`, so the wordline rises at the same moment in each, and every time is taken from the wordline at 50 %. `sae` crosses 50 % at t_sae after it, the t_sae of `hydsa size` (600 ps since run N of `doc/hand_figures.md`, 430 ps in run F).

| circuit | on the selected bitlines | figure |
|---|---|---|
| bare | nothing but the column, mux off | `t_bare_ps`: `bl` to VDD/2 |
| closed | the data lines of the slice (three unselected mux pairs, data-line precharge and equaliser, write stacks, 12.94 fF of wire, the sum of the extracted `sa_col4`'s data line, and 4.83 fF in run F) and the simplified latch, its switches held closed | `t_latch_ps`: `bl` to VDD/2, and `t_noiso_ps`: the falling latch node to VDD/2 |
| open | the same, with the switches opened by `sae` | `t_iso_ps`: the falling latch node to VDD/2 |
| core | the same data lines with the extracted `sa_latch` and 10 fF on each output | `t_core_ps`: the falling latch node `sa` to VDD/2 |

The exercise's latch is a plain cross-coupled pair with an enable. Ours is built in the bench from kit devices at the sizes of `size.tcl`: the latch nfet and pfet pairs, the footer, and a pfet of the isolation switch's size on each side, whose gate is a port. Tied to 0 V the switches stay closed, and tied to `sae` they open as the footer turns on, so one latch serves the last three steps. It has no `sae` buffer, no output inverters and no wiring. `benches/steps.tcl` writes it into `benches/steps.inc` from `build/sa_col4/sky130A/size.tcl`, with t_sae, and a unit test holds the committed file to the generator's output. This latch belongs to the study only and never to the product.

## Figures

The simulated figures come from `signoff run signoff/sa_col4_sky130.toml` on the tree of commit 39f2dc9, run N of `doc/hand_figures.md`, on the extracted netlists, with t_sae = 600 ps and the sizes of that commit. The hand figures are those of `hydsa size` at the same commit. The post step `benches/hand.tcl` prints each error from the unrounded hand figures of `size.tcl`, and rows of our own hold it under 40 %. In brackets stand the figures of run F (`signoff run` at commit 37cd70c, t_sae = 430 ps, 4.83 fF on each data line and the older hand model), which the answers below quote.

| step | figure | corner | hand | simulated | error |
|---|---|---|---|---|---|
| 1 | `t_bare_ps` | tt | 122.2 ps (108.0) | 128.0 ps (126.0) | 4.55 % (14.3 %) |
| | | ss_hot | 178.6 ps (146.7) | 190.8 ps (187.6) | 6.42 % (21.8 %) |
| | | ff_cold | 88.3 ps (83.7) | 92.3 ps (90.9) | 4.25 % (8.0 %) |
| 2 | `t_latch_ps` | tt | 189.8 ps (167.6) | 217.9 ps (191.9) | 12.90 % (12.7 %) |
| | | ss_hot | 314.0 ps (230.7) | 370.1 ps (315.7) | 15.14 % (26.9 %) |
| | | ff_cold | 125.8 ps (128.2) | 142.8 ps (129.1) | 11.90 % (0.7 %) |
| 3 | `t_iso_ps` | tt | 626.7 ps (456.0) | 627.0 ps (459.7) | 0.05 % (0.8 %) |
| | | ss_hot | 631.7 ps (460.7) | 639.4 ps (472.0) | 1.20 % (2.4 %) |
| | | ff_cold | 623.1 ps (452.5) | 619.3 ps (451.8) | 0.61 % (0.2 %) |
| 4 | `t_noiso_ps` | tt | 626.7 ps (456.0) | 626.2 ps (458.7) | 0.09 % (0.6 %) |
| | | ss_hot | 631.7 ps (460.7) | 638.0 ps (470.7) | 0.98 % (2.1 %) |
| | | ff_cold | 623.1 ps (452.5) | 618.6 ps (451.0) | 0.73 % (0.3 %) |

Steps 1 and 2 are over before `sae` rises, so t_sae does not enter them. In run F the bare discharge and the bitline with the latch missed 20 % at ss_hot, where the hand read current was 21 % above the DC run of the extracted cell. The hand figures now come from the node equations of the column with the cell's own devices (`doc/hand_figures.md`), and every step holds 20 % at every corner in run N.

The simplified latch stands in for the product, so its falling node is held against that of the extracted `sa_latch` in the same run. The row `iso_core` takes 100 abs(t_iso - t_core) / t_core and must stay within 20 %.

| corner | `t_iso_ps` | `t_core_ps` | `iso_core_pct` |
|---|---|---|---|
| tt | 627.0 (459.7) | 717.2 (549.1) | 12.57 (16.3) |
| ss_hot | 639.4 (472.0) | 752.8 (583.5) | 15.06 (19.1) |
| ff_cold | 619.3 (451.8) | 695.3 (527.2) | 10.93 (14.3) |

These are the figures of run N, and in brackets of run F. The following explanation quotes run F. The product is 75 to 112 ps later, because its isolation gates and footer see `sae` through the two-inverter buffer (70 to 88 ps by hand) and its latch nodes also carry the output inverters and about 13.9 fF each of extracted wiring (the sum of the capacitors on `sa` in run F's extraction of `sa_latch`). At ss_hot the row is 0.9 percentage points inside its limit.

![the four steps at tt](reference_steps.png)

The picture shows the run at tt of run F (`build/signoff/sa_col4_sky130/spec/steps/tt/steps.txt` of that run). It is drawn by `doc/reference_steps_png.py` from the bench's own `wrdata` output, with `build/cace-venv/bin/python doc/reference_steps_png.py build/signoff/sa_col4_sky130/spec/steps/tt/steps.txt doc/reference_steps.png` (any Python with matplotlib will do).

## Answers to the exercise

### How long does a cell take to discharge the bus, and does it agree with its current?

On the 5 pF bus of the exercise (`benches/bus5p.sp`, one extracted cell and no column devices), the bus reaches VDD/2 after 37.9 ns at tt in run F. By hand, t = C (VDD/2) / I_read with the 139.7 uA that `hydsa size` solves for the pass gate in saturation over the pull-down in triode gives 32.2 ns, so the hand time is the ratio 0.85 of the simulated one. Most of the difference is in the current. The DC run of the extracted cell (`bitcell_read`, run F) gives 124.8 uA into a bitline at VDD, 11 % below the hand figure, and as the bus falls the pass gate's current drops further with its drain voltage. At ss_hot the hand time was 21.5 % short (the ratio 0.785 in run F). With the laws of the cell's own devices and the pass gate's body effect, `hydsa size` now solves 120.7 uA at tt, and the ratio is 0.983, 0.969 and 0.979 at tt, ss_hot and ff_cold in runs K and N.

On our own 16-row column the same discharge takes 126.0 ps at tt (run F). Here the plain t = C dV / I came out 31 % short to VDD/2 and 69 % short to the 100 mV split in run A of `doc/hand_figures.md`, because the bitline does not start at VDD. As `pre_n` rises, the precharge pfet and the equaliser release half their channel charge and their overlap charge onto the floating bitline, 0.66 fC at tt, which lifts it 49 mV above VDD. The rising wordline adds the pass gate's overlap, another 14 mV. The cell's current also starts only once the wordline has passed vt + V(q), about 0.98 V, 2 ps after its 50 % point, and grows over the rest of the 50 ps edge. The hand model now carries all three terms (see "Hand figures" below). On the 5 pF bus they are lost in the noise, 0.2 mV and 15 ps against 32 ns.

### With the latch on the bitlines, how much faster is the discharge?

On our column it is slower. `bl` reaches VDD/2 after 191.9 ps with the latch against 126.0 ps bare at tt, and 315.7 against 187.6 ps at ss_hot (run F). The cell alone brings the line below VDD/2 long before the latch fires at 430 ps, so the latch only adds load: the data line, 8.5 fF by hand, and through the closed switches part of its own node. The latch can speed up only a line that is still high when `sae` fires. On the exercise's 5 pF bus the hand figures of `hydsa size -cbl 5p` at commit 37cd70c give 24.4 ns with the latch against 32.2 ns bare at tt, about 25 % faster. The gain is small because the latch pulls the bus through a closed isolation pfet of 0.42 um, which passes at most 69 uA. These 5 pF figures are hand figures only, and no bench simulates them.

### Does the switch need an nmos or a pmos?

A pmos. The bitlines and data lines stay within a few hundred mV of VDD while the cell builds the split, and an nfet whose gate is at VDD has no gate drive there. The pfet, with its gate at 0 V, has its full drive near VDD, 10.1 kOhm by hand at tt, and it opens when `sae` rises, so one edge turns the footer on and the switches off. Our 4:1 mux uses a transmission gate for the same reason, and its pfet carries the signal near VDD.

### How does the speed at the latch side change when the switch is opened?

The latch then moves only its own node, 20.4 fF by hand, with the 1.29 mA that the pair and footer carry at tt. In run F the node falls from VDD to VDD/2 in 29.7 ps after `sae` at 50 % (459.7 - 430 ps), and the hand figure t_sae + footer turn-on + C_node (VDD/2) / I_stack gives 456.0 ps, within 1 %. On the 5 pF bus the bus no longer enters this figure at all.

### What happens when the switch is not opened, and why?

On our column, nothing at the latch node. In run F it reaches VDD/2 at 458.7 ps with the switches closed against 459.7 ps with them opened at tt, and the other corners differ by under 1.3 ps. There are two reasons. First, by t_sae the bitline has already fallen to 0.37 V at tt and the data line to 0.59 V, both far below the latch node at 1.33 V, so the closed switch on the falling side lets charge leave the node rather than feed it. These three voltages come from a copy of run F's tt deck with measures at the `sae` edge added, which gave run F's five step figures again. Second, a pfet switch with its gate at 0 V can carry at most its saturated current, 69 uA by hand, from a line that is still high, against the latch's 1.29 mA, and it cuts itself off once the node falls below |vt,p|. Where a closed switch does show is on the bitlines, in the kickback of row 4 and the restore of row 5. The `iso_closed_kickback` fault entry holds the switches closed against row 4, and in run F it read 99.5 to 139.9 mV over the corners against the 30 mV limit.

The exercise expects the latch to slow down, because there a closed switch makes it discharge the whole bus. That needs a switch strong enough to carry the latch's current. With our isolation pfet the hand figures of `hydsa size -cbl 5p` for the 5 pF bus give 8466.8 ps closed against 8466.0 ps opened, so the small pfet isolates the latch by itself. The design review saw the same in the slice: holding the isolation switches closed moved row 2 by only 16 ps at tt.

### Equal bitlines matter more than bitlines at VDD

The release of `pre_n` lifts both bitlines of a pair alike, by 49 mV at tt, and cancels in the split that the latch sees. It only delays a single-ended measurement such as the bare discharge to a fixed level. The equaliser makes both lines equal before the wordline rises, which is what the latch needs.

## Hand figures

`hydsa size` prints the discharge and the four steps with their numbers. These are the tt lines of its printout at commit 39f2dc9 (`build/sa_col4/sky130A/size.txt`), with the committed kit:

```
Read transient from the wordline at 0 %, stepped in time: every switch at its own bias by the kit's laws
  kick tt      = (released + lifted) / C_bl = (0.660 + 0.186) fC / 13.77 fF = 61.5 mV above VDD
  t_bl tt      = 30.5 ps to the split, 122.2 ps to VDD/2, bare bitline of 13.77 fF
      with the mux, the data line and the closed isolation switch on it: 189.8 ps to VDD/2

Reference steps from the wordline at 50 %, with the latch pair, footer and switches alone on the data lines (benches/steps.sp)
  t_bare  tt      = t_bl to VDD/2 = 122.2 ps
  t_latch tt      = the line to VDD/2 by the cell = 189.8 ps, before t_sae = 600 ps, so the latch takes no part
  t_iso   tt      = t_sae + turn-on + C_node (VDD/2) / I_stack = 600 + 11.7 + 17.61 fF x 0.90 V / 1059.4 uA = 626.7 ps
  t_noiso tt      = t_iso = 626.7 ps, as the line is below VDD/2 at t_sae and a closed switch feeds the node nothing
      turn-on is the footer's share of the 50 ps sae edge, I_switch the saturated current of a closed isolation pfet
```

The bare discharge and the bitline with the latch come from the read transient of `doc/hand_figures.md`: the bare bitline with the mux off, and the selected bitline of the read alone with the mux, the data line and the closed isolation switch on it. The steps use the latch nfet and pfet pairs, the footer and the isolation switch from `size.tcl`. Turn-on is the footer's share of the 50 ps `sae` edge, the same slope term as in the path to the output. When the line is still above VDD/2 at t_sae, as on the 5 pF bus, `t_latch` becomes t_sae + turn-on + C_line (V_line - VDD/2) / (I_read + I_switch), and `t_noiso` takes I_stack - I_switch in place of I_stack.
