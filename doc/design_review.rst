Design review
=============

``sa_col4`` serves four columns of ``hydsa_bitcell`` with a 4:1 mux, one
latch-type sense amplifier and one write driver. The design review of the
architecture found nine cases in which the slice or its checks would have
failed (R1 to R9), the review of the array, its views and SG13G2 five more
(R10 to R14), and the review of the built slice two (R15 and R16). Each one is listed below with its severity, the change to the design
(or the reason there is none) and the test or run that covers it. Row
numbers are the specification rows in ``signoff/sa_col4_sky130.limits.toml``.

The bitcell, the latch core and the whole slice are drawn. The layout of
``sa_col4`` is four bitcell pitches wide, it is clean in DRC and LVS, and every
row of the slice but those of the pattern test is measured on its extraction.
That was first done in run E of ``doc/slice.md`` (commit 20494f2), and the
states below quote run F, ``signoff run signoff/sa_col4_sky130.toml`` at commit
37cd70c. In run F the five cells passed DRC, LVS and extraction, 29 of the 31
spec items passed, and three of the four faults were caught. The two open spec
items are the rows of the pattern test, which is not built, and the fault that
was not caught is ``iso_closed`` (R5), so the run ended ``SIGNOFF OPEN``. The
SG13G2 configuration does not exist yet. R9, R15 and R16 quote run I of
``doc/slice.md``, the same command on the tree of commit aad2e6b, after the
write path was resized and t_sae moved. In run I 30 of the 32 spec items
passed, the two open ones again those of the pattern test, and the same three
faults were caught. R4, R16 and C2 also quote run N of
``doc/hand_figures.md``, the same command on the tree of commit 39f2dc9, after
the hand equations of the timing and the charge were repaired and the latch
resized from them. In run N 37 of the 39 spec items passed, the two open ones
those of the pattern test, and the same three faults were caught. The figures in the failing cases come
from the short ngspice decks of the design review and not from the project's
benches.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An output inverter (n 0.42, p 0.84 into 10 fF) on one latch node and
       none on the other moves the decision point by -153 to -159 mV over the
       three corners with nominal devices. A matched pair gives 0.03 mV. Row 1
       fails before any mismatch, and for one data value ``dout`` has no edge
       for row 2 to time.
     - high
     - Each latch node drives an output inverter of equal size, and both are
       placed inside the common centroid. The slice has ``dout`` and
       ``dout_n``, and row 2 times the output that rises.
     - Built and met. The own rows ``offset_nominal`` and
       ``latch_offset_nominal`` of ``signoff run`` hold the ``offset`` bench at
       the selected bitlines of the extracted slice and the ``latch_offset``
       bench on the extracted ``sa_latch``, both with mismatch off, within one
       0.2 mV step of 0 at the three corners. In run F the slice measured
       -0.0017 mV at each corner and the latch core +0.1448, +0.1448 and
       -0.0017 mV at tt, ss_hot and ff_cold, as in run E. Row 1 itself, with
       mismatch over 30 samples, stayed between -20.5 and +22.6 mV over the
       three corners in run F. The first slice layout loaded ``sab`` with
       0.23 fF more of ``pre_n`` and gave -9.5 mV at tt, which
       ``offset_nominal`` caught (``doc/slice.md``).
   * - R2
     - The comparison run of the kickback bench held ``sae`` low, so the
       isolation switches stayed closed and the cell discharged the latch
       nodes too. Its difference from the firing run was 63 to 230 mV, while
       the undischarged bitline rose by 10 to 21 mV at the ``sae`` edge. Row 4
       would fail a good design. The hand kick of 32 mV was about 2.5 times
       too high.
     - high
     - Row 4 takes the larger of two figures. One is the excursion of the
       undischarged bitline from its value at the ``sae`` edge. The other is
       the difference on the discharging bitline against a run in which the
       isolation switches open at the same time but the footer stays off, so
       both runs carry the same load. The hand figure keeps the overlap term
       only.
     - Built and met. The ``kickback`` bench of the slice runs each data value
       twice, firing and with the latch's ``tail`` held at VDD, and prints both
       figures at every corner. On the extracted slice in run F row 4 measured
       11.49, 7.97 and 8.66 mV at tt, ss_hot and ff_cold, the excursion of the
       undischarged bitline being the larger part at each (at tt 11.49 mV
       against a difference of 2.85 mV), as in run E. The schematic gave 7.18,
       13.04 and 7.07 mV in run C. The post step's arithmetic is held to two
       capacitive dividers that ngspice simulates, with kicks known by hand, in
       the unit tests of ``tests/slice_bench.test``, which are not part of run
       F. The hand overlap term is 69 to 78 % short in run F, so its row is a
       stretch row.
   * - R3
     - One 0.42/0.15 precharge pfet restores an 11 fF bitline from 0 V to
       within 0.04 mV at tt, 2.4 to 2.7 mV at ss 125 C and about 0 mV at
       ff -40 C in 1 ns. Without the equalisers row 5 breaks only above about
       12 fF and only at ss 125 C. The first estimate of tens of mV assumed a
       precharge resistance near 20 kOhm.
     - high
     - No change to the design. The precharge is not weakened to expose the
       fault, and a restore led by the equaliser is taken only if it wins in
       area or energy. The hand residual is corrected. The ``no_equaliser``
       fault runs on the extracted slice at all three corners, and if row 5
       still passes the entry stays in ``signoff/pending`` and in this table
       with its figures.
     - Built, and the fault is caught. The ``no_equaliser`` entry of ``signoff
       run`` removes the column and data-line equalisers from the generator,
       and the slice is rebuilt and extracted with it. In run F row 5 then read
       6.76, 21.59 and 1.52 mV at tt, ss_hot and ff_cold, over 5 mV at tt and
       ss_hot. Without the fault the extracted slice gives 0.0375, 0.134 and
       0.0081 mV (run F, as run E).
   * - R4
     - The row 2 budget of 60 ps left out the ``sae`` buffer, the common-mode
       droop of both latch nodes and the output edge. The first sizes gave
       376 to 412 ps at tt and 532 to 540 ps at ss 125 C against 300 ps. The
       hand split time was 7 to 11 times too short, because near VDD the mux
       nfet has almost no gate drive and the latch nodes (about 5 to 13 fF)
       hang on the bitline until ``sae``. A t_sae taken from it leaves 0 to
       77 mV at the latch, which is inside the offset, and the read returns
       wrong data.
     - high
     - The hand model runs from the ``sae`` pin to the output at 90 % and
       adds the mux pfet's resistance to the split at the latch nodes. The
       latch spends its area on width at the shortest length, the output
       inverters are larger, and row 2 is closed on the schematic before any
       layout.
     - Built and met. Every hand figure of ``hydsa size`` that has a bench of
       the same circuit is held against it (``doc/hand_figures.md`` and
       ``doc/slice.md``). On the extracted slice in run F the ``sense`` bench
       gave 205.9, 249.5 and 173.8 ps for row 2 at tt, ss_hot and ff_cold, and
       the ``read`` bench with t_sae = 430 ps from ``hydsa size`` gave 629.3,
       677.4 and 595.7 ps for row 3, the same as run E. The hand figures held
       their 40 % in run F: ``sae_to_out_hand`` 11.2, 0.9 and 19.3 %,
       ``split_hand`` 1.3, 9.0 and 5.8 % and ``access_hand`` 0.9, 2.4 and 3.2
       %. The schematic gave 152.2, 186.0 and 126.8 ps for row 2 and 570.5,
       604.8 and 546.4 ps for row 3 in run C. Since the hand equations of the
       timing were repaired, every timing figure of ``hydsa size`` lies within
       15.2 % of its bench in run N (``doc/hand_figures.md``), and the latch
       sized from them gives 216.0, 263.1 and 181.9 ps for row 2 and 800.4,
       849.3 and 767.3 ps for row 3.
   * - R5
     - A pfet isolation switch held closed turns itself off once the latch
       node falls below its threshold, and the cell keeps pulling the losing
       side. Row 2 moved from 232 to 248 ps in one case and from 412 to
       305 ps in another. Only a design without margin would fail.
     - high
     - The design is not slowed to catch the fault. A second entry,
       ``iso_closed_kickback``, applies the same patch against row 4, where a
       closed switch lets the latch pull the bitline down. The row 2 entry
       stays and is listed as a miss if it does not show.
     - Built, and open for row 2. ``tests/faults/iso_closed.patch`` ties the
       isolation gates to ``vss`` in the schematic and the layout. Against row
       4 (``iso_closed_kickback``) the kick read 131.2, 139.9 and 99.5 mV at
       tt, ss_hot and ff_cold in run F, so that fault is caught. Against row 2
       (``iso_closed``, whose entry is back in the configuration since commit
       37cd70c) the slice still read 197.9, 240.7 and 166.6 ps in run F, 7 to
       9 ps faster than without the fault, so the fault does not show and run
       F's faults check is open. The entry stands in ``signoff/pending`` with
       the figures of run E, which run F repeated to 0.1 ps, and with its best
       figure of the three attempts of R14 (286.83 ps). Run F's report gives
       the nominal figures under ``spec`` and the patched ones under
       ``faults``. Run H of ``doc/slice.md`` shows that the finding's
       explanation is only part of the gain: most of it comes from the data
       line, which lags below the falling latch node when ``sae`` fires and
       drains it through the closed switch, and from the ``sae`` buffer,
       which no longer drives the isolation gates.
   * - R6
     - The CI estimate of 41 minutes held on 8 cores only. Row 1 at 90
       samples, its rerun under ``latch_half_width``, the full 16x16 pattern
       at three corners on both kits and the other benches need at least 115
       CPU minutes, or 65 to 75 minutes of wall time on 2 cores against the
       60 minute limit.
     - high
     - The budget is set for 2 cores. CI runs the pattern on one slice under
       its four 16-row columns, and ``hydsa check`` runs its short form
       without Monte Carlo. The full 16x16 pattern runs at review and for the
       release. The estimate is now about 47 CPU minutes.
     - Measured for what is built. A complete ``bash .ci/run`` on a fresh
       clone of commit b829711 under ``taskset -c 2,3`` with an empty HOME
       took 16 min 47 s of wall time (README), of which the sign-off's rows
       took 478 s and its four faults 276 s. The pattern test and the SG13G2
       configuration are not built yet, so the figure grows with them.
   * - R7
     - The SG13G2 layout belongs to a later step, so every SG13G2 row stays
       open in ``signoff/pending``, and no release can be cut while the list
       holds a row.
     - medium
     - The first release tag waits for the SG13G2 layout (step 10 of the
       order of work). No row is eased.
     - Not built yet. ``signoff run signoff/sa_col4_sg13g2.toml --release``
       must end open until the SG13G2 layout is extracted. ``signoff/`` holds
       the SG13G2 limits and its pending rows but no configuration yet, so that
       run cannot be made, and run F covers SKY130 only.
   * - R8
     - A latch width given as "2.0/0.40, four fingers" can be read as total
       or per finger. The two readings differ four times in area, which gives
       21 or 38 mV of 3 sigma offset and moves the row 2 delay by 60 ps.
     - medium
     - Every width in the device table is written as fingers x W per finger
       (8 x 1.0/0.15 for each latch nfet on SKY130).
     - Built for the latch core and the slice. The sizes of ``sa_latch`` are
       fingers x W per finger, one instance per finger, and the column and
       data-line devices of the slice are single fingers. ``hydsa size`` prints
       fingers and W for every latch device and W/L for every device of the
       slice (the printout kept for run F). LVS with sizes holds each layout to
       its netlist, and in run F it matched 44 devices of ``sa_latch``, 89 of
       ``sa_col4`` and 473 of ``sa_col4_array``.
   * - R9
     - A write through the mux and the write driver needs about 450 ps of
       wordline at ss 125 C, and a 470 ps pulse lets the cell fall back at
       ss 125 C and fs 125 C. No pulse width had been given.
     - medium
     - The write wordline is 1 ns wide, and the write time is printed.
     - Not covered as planned. The ``pattern`` bench that the finding names is
       not built, so its rows ``pattern_errors`` and ``pattern_bits`` are open
       in run F, and the fs corner of the crossing study has not been run. What
       exists is the ``write`` bench, which writes both data values through the
       mux within a 1 ns wordline and requires the cell to hold after it. On
       the extracted slice it gave 327.8, 618.6 and 194.4 ps at tt, ss_hot and
       ff_cold in run F (as in run E), and 241.8, 490.3 and 133.5 ps on the
       schematic in run C. Its own row holds at most 1000 ps. After the
       resize of R15 it gives 190.4, 306.4 and 125.3 ps in run I, and
       ``write_weak`` writes a 3-sigma weak cell in 222.7, 384.1 and 142.7 ps.
   * - R10
     - ``hydsa size``, ``emit -xschem`` and then ``emit -cace`` on a fresh
       folder stopped at ``emit -cace``, which wanted the latch core's GDS
       before ``layout -magic`` had run. ``make test`` draws the layout first,
       so CI never took the user's order.
     - high
     - ``emit -cace`` needs only ``size.tcl`` and the schematics and names
       the layout that ``layout -magic`` writes. ``check`` refuses, naming
       that command, when the layout is missing, when ``layout -magic`` did
       not finish, or when it drew other sizes than ``size.tcl``. ``check``
       extracts the other cells of the benches itself.
     - Built for SKY130. Test ``cace-6.1`` types ``size``, ``emit -xschem``,
       ``emit -cace``, ``layout -magic`` and ``check -short`` into an empty
       folder and expects status 0 from each, with CACE passing all 25 rows.
       ``cace-3.15``, ``cace-3.16``, ``cace-3.17`` and ``check-3.1`` hold the
       refusals. SG13G2 has no datasheet yet.
   * - R11
     - The Verilog comparison read transistor-level files that do not exist
       when the unit tests run, and sign-off empties its run folder first.
     - high
     - The pattern's post step runs the testbench in its own run folder and
       prints ``model_mismatches``, held at 0 by a row of our own.
     - Not built. The pattern bench and the model do not exist yet.
   * - R12
     - A read sampled at the end of a 1 ns wordline asks for data 1.0 ns
       after the wordline, while row 3 allows 1.5 ns.
     - high
     - Reads are sampled 1.5 ns after the wordline, and the write wordline
       is 1 ns or 1.5 times the kit's slowest write, from ``size.tcl``.
     - Not built. The pattern's deck generator does not exist yet.
   * - R13
     - The CI budget was estimated and left out parts of the run.
     - high
     - The budget starts from a measured clean-clone run.
     - The README gives the time of one named ``.ci/run`` on a clean clone
       under two cores, 16 min 47 s at commit b829711, and 15 min 31 s at
       commit f6aa736 with Debian's own ``python3``. The pattern and SG13G2
       are not in CI yet.
   * - R14
     - ``iso_closed`` misses row 2 (197.9, 240.7 and 166.6 ps with the
       switches closed, against 205.9, 249.5 and 173.8 ps), and the built
       configuration had dropped its entry.
     - high
     - The entry and its pending row come back with the figures. The design
       is not slowed to catch the fault, and the slice note gives the
       analysis and three recorded attempts.
     - Built. The entry runs in every ``signoff run`` (run F) and its row
       stands in ``signoff/pending`` with the best figure reached.
       ``doc/slice.md`` gives the node voltages of run H at tt, and three
       attempts: the split forced at the latch core against the split made
       by the cell through the mux (runs G and H), a 3-sigma weak cell, and
       the tightest of eleven corners (ss, 125 C, 1.62 V). The faulted slice
       was 6.7 to 11.7 ps faster than the nominal one in all 22 pairs, and
       the largest faulted figure was 286.83 ps. Row 2 can catch the fault
       only where the nominal slice already fails it.
   * - R15
     - A 3-sigma weak cell is not written through the mux at the slow
       corners, and ``write`` takes 618.6 ps at ss_hot on the extraction.
     - high
     - The write path is resized inside the four pitches, and the row
       ``write_weak`` writes the skewed cell at every corner.
     - Built. The mux and select nfets are 0.84 um and the write stacks
       2.0 um, and ``we`` rises after ``pre_n``. ``write_weak`` writes cell 0
       of the extracted ``sa_col4_array`` with gate offsets of 174.6, 109.9
       and 72.3 mV (the kit's 3-sigma thresholds, ``doc/bitcell.md``) on the
       four devices that resist the write. It gives 222.7, 384.1 and 142.7 ps
       in run I, and ``write`` 190.4, 306.4 and 125.3 ps. The gap between the
       schematic and the extraction is the wire capacitance of the bitline and
       the data line (``doc/slice.md``). The fs 125 C corner of the crossing
       study has not been run.
   * - R16
     - The half-selected columns couple into the data lines, and the split
       at ``sae`` on the whole slice leaves 8.9 % of margin at ss_hot.
     - high
     - ``sae_split`` and ``sae_margin`` move onto the ``read`` bench with the
       half-selected columns holding the opposing data, and the margin is
       mended.
     - Built. ``sae_split`` and ``sae_margin`` come from ``read``, whose
       three half-selected columns hold the opposing data. ``hydsa size``
       counts their coupling and allowed for the hand split's 25.6 % miss, so
       t_sae went from 430 to 525 ps, at a cost of about 90 ps of row 3. In
       run I the split at ``sae`` is 237.5, 153.1 and 317.4 mV and the margin
       63.3, 27.7 and 105.2 %. The hand split now comes from the node
       equations of the column, 4.0 % from the bench at ss_hot, and t_sae is
       1.2 / 0.8 of it, 600 ps since the slice's pfets take the laws of their
       own width. In run N the split at ``sae`` is 303.8, 205.0 and 383.6 mV
       and the margin 94.3, 52.3 and 143.6 %. At ss 125 C and 1.62 V the
       margin is 23.2 % (3 % at 525 ps), every one of 30 mismatch samples
       holds 100 mV (13 fell under it at 525 ps), 14 of them keep under 20 %
       of margin, and every read decides (``tests/misses``). A 3-sigma weak read cell with opposing neighbours
       gave 125.3 mV at ``sae`` at ss_hot. The data-line straps are not
       shielded.

Second review
-------------

A second review of the architecture raised two more cases. Both are now covered
by benches of the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - Failing case
     - Rule taken into the design
     - Status
   * - C1
     - The latch nodes ``sa`` and ``sab`` have no precharge of their own and
       recover only through the 0.42 um isolation pfet in series with the
       data-line precharge. Reading a 0, restoring for 1 ns and then reading
       a 1 can leave from tens of mV up to about 160 mV between the latch
       nodes in favour of the old data. No row sees it, because row 5 reads
       only the bitlines and row 1 starts from settled nodes.
     - Precharge and equaliser pfets on ``sa`` and ``sab``, driven by
       ``pre_n``. The ``equalise`` bench also measures abs(``sa`` - ``sab``)
       1 ns after a full read and reports the worst case.
     - Built. A probe of the extracted latch core without a restore of its
       own left 1.34 V between the nodes after 1 ns at tt. ``sa_latch`` now
       has two precharge pfets and an equaliser on ``pre_n``, at 0.77 um,
       drawn on the mirror axis, and ``offset_nominal`` stays within one
       0.2 mV step (``doc/latch.md``). The ``latch_recovery`` bench reads a
       value, restores for 1 ns, reads the opposite value from the next
       cell, and prints abs(``sa`` - ``sab``) at the end of the restore:
       0.353, 1.485 and 0.066 mV at tt, ss_hot and ff_cold on the extracted
       slice in run F (as in run E of ``doc/slice.md``), against the 5 mV of
       its own row, and 0.0007, 0.010 and 0.00002 mV on the schematic
       (run C).
   * - C2
     - No row checks that the t_sae given by ``hydsa size`` leaves the latch
       its split. Hand sizing can place ``sae`` early (for example at 145 ps
       where the extracted slice needs 240 ps to reach 100 mV), and the latch
       then fires at about 50 mV. Within the 60 mV offset that row 1 allows
       it misreads, while rows 1, 2, 3 and the pattern can all pass.
     - The ``read`` bench measures the split between the latch nodes at the
       ``sae`` edge on the extracted slice at every corner. It prints
       ``wl_to_data_ps`` only when the output is correct and the split is at
       least the ``-split`` value.
     - Built. The own row ``sae_split`` of ``signoff run`` reads one column
       through the mux onto the data lines and the extracted latch core, for a
       stored 0 and a stored 1, and needs 100 mV between the latch nodes at the
       t_sae of ``hydsa size`` for the smaller of the two. The own row
       ``sae_margin`` needs t_sae to come at least 20 % after the time at which
       the slower read reaches 100 mV. With t_sae at 430 ps run F measured
       243.8, 165.5 and 323.9 mV and 76.8, 37.8 and 119.8 % at tt, ss_hot and
       ff_cold. At the earlier t_sae of 340 ps, with the column devices given
       the junctions that the layout draws, the split at ss_hot was only 116 mV
       and the margin 9.4 %. The ``read`` bench of the slice prints
       ``wl_to_data_ps`` only when the other output stays under 10 % and the
       split at the ``sae`` edge is at least the 100 mV of ``-split``. On the
       schematic of ``sa_col4`` it found 371.5, 261.7 and 457.1 mV at
       t_sae = 430 ps (run C). On the extracted slice in run F the smaller
       split at the ``sae`` edge was 175.0, 115.5 and 247.2 mV at tt, ss_hot
       and ff_cold, so row 3 was printed and met at every corner, with 15.5 mV
       above the 100 mV at ss_hot. Since finding R16 both own rows come from
       the ``read`` bench, with the three half-selected columns holding the
       opposing data, and ``read_core`` prints its split for the hand figure
       only. In run I of ``doc/slice.md``, with t_sae at 525 ps, they gave
       237.5, 153.1 and 317.4 mV and 63.3, 27.7 and 105.2 %, and in run N of
       ``doc/hand_figures.md``, with t_sae at 600 ps, 303.8, 205.0 and
       383.6 mV and 94.3, 52.3 and 143.6 %.
