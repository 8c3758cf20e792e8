Design review
=============

The plan was reviewed before any design work by three reviewers who had no
part in it, each hunting one kind of failure (ordinary operation, limits and
mode changes, budgets). A later change to the architecture goes through the
same review.

At present inv_1, the latch dlxtp_1, the flip-flop dfxtp_1, the Schmitt
inverter schmittinv_1 and the tap cell are built, with the routed block of
these cells. ``signoff run`` covers drc, lvs, pex, lef, original and abutment
on all five cells, logic, liberty and arcs on the four cells with a function, a
stated bench for the tap cell, and the routed check on the block. datumcheck
has its grid and lef checks. A finding whose covering test or run belongs to a
later part is marked as not run yet.

.. list-table:: Findings of the review of the plan
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ngspice spends 8.7 to 11.4 s of CPU loading the combined models, so
       980 delay decks cost about 20 min on 8 cores in loading alone, and
       bisected constraint tables add hours.
     - blocks sign-off
     - One ngspice process per cell, corner and kind of table, looping over
       points and bisection steps in its control block. Constraint grids of
       three by three, bisection stopped within 2%, time step scaled to the
       expected delay.
     - ``make liberty`` output in CI, with model loads, transients, CPU
       seconds and a two-core projection. The committed Liberty of inv_1,
       dlxtp_1, dfxtp_1 and schmittinv_1 at both corners was written by
       ``make views-update`` on commit 19cb624. Its ``make liberty`` step
       printed 42 model loads and 5333 transients (4021 of them in the
       bisections of the latch and the flop) in 3490.2 CPU s, projected to
       1745.5 s on two cores, and 3493 CPU s for the whole step. That is over
       the characterisation budget of 2,500 CPU s, and the excess stands in
       the pending list.
   * - R2
     - An input inverter, a clocked inverter and an output inverter make
       three inversions, so the latch gives Q = !D and a flop of two such
       latches is race-free only by timing.
     - blocks sign-off
     - Latch of a clocked inverter to X and an inverter to Q. Flop with no
       inversion between its clocked stages. The parity rule is stated in
       the library manual, section Sequential cells.
     - ``signoff`` logic on dlxtp_1 and dfxtp_1 at both corners, and the
       flop's rows overlap_dfxtp_1, overlap_dfxtp_1_mismatch,
       overlap_phases_rise and overlap_phases_fall, which all passed in the
       sign-off step of the CI run of commit 5604f55. The rows of dfrtp_1 and
       edfxtp_1 are not run yet.
   * - R3
     - A flop with a transmission-gate slave held Q at ramps of 0.25, 1.25
       and 6.25 us at tt and ss, so that planted fault cannot fail its row.
     - blocks sign-off
     - Every bench fault is simulated before its fault entry is written. A
       candidate is a slave clocked from the CLK pin.
     - The faults check of ``signoff run``, which passed with ``signoff run
       signoff/sky130_dc_sc_lv.toml --only faults`` on commit a864cce, which
       adds the fault entry, and in the CI run of commit 5604f55. The fault
       overlap_late_slave turns overlap_dfxtp_1 from 0 errors to 89 at tt
       and 48 at ss (``signoff sim signoff/sky130_dc_sc_lv.toml
       overlap_dfxtp_1`` after ``make extract`` on a copy of commit 7a4b2cc
       with the fault's patch applied, and before that on a copy with the
       patch of commit 52efb20). The candidate of this row and the first
       fault of the plan both failed to break the row, as T1 below records.
       The faults of dfrtp_1 and edfxtp_1 are not written yet.
   * - R4
     - 126 overlap transients a corner at 7 to 13 s each take about 20 min a
       corner, doubled by the fault rerun.
     - costs time
     - One deck per flop with one transient of many cycles, 11 D positions
       per ramp, and a fault reruns one row.
     - The CPU seconds of each bench in the CI log, printed by
       benches/cost.py. In the CI run of commit 5604f55 (8 cores),
       overlap_dfxtp_1 and its fault rerun took 132.8 CPU s over four runs
       (two corners each), the mismatch row 169.1 CPU s over 30 samples and
       the phase bench 21.2 CPU s, and the whole sign-off step 450 CPU s.
       The benches of dfrtp_1 and edfxtp_1 are not written yet.
   * - R5
     - ``make views`` wrote datasheets quoting vmin and hysteresis before the
       benches that make them had run.
     - blocks CI
     - Datasheets are written after sign-off from its report.json, and the
       writer fails on a missing figure.
     - A unit test of the datasheet writer with a report lacking a figure.
       Part of the datasheets, not written yet.
   * - R6
     - lvtn spans y 0.19 to 1.30 and must enclose a gate by 0.18 (lvtn.4b),
       so nfet gates lie within 0.37 to 1.11. A single 0.84 nfet finger
       leaves an enclosure of 0.135.
     - blocks sign-off
     - Fingers of at most 0.74 (nfet) and 1.12 (pfet), folded above that.
       pfet to nfet ratio between 1.5 and 2.4. datumcheck carries lvtn.4b in
       its own rule table.
     - In part now. inv_1 is drawn with a single nfet finger of 0.42 and a
       single pfet finger of 0.67 inside the gate extents, and ``signoff
       run`` checks drc on inv_1. The drc of inv_2 and buf_2 and the
       datumcheck lvtn cases at 0.175 and 0.18 belong to later parts and are
       not run yet.
   * - R7
     - The template's nsdm (y -0.19 to 1.66) and psdm (1.66 to 3.52) in the
       tap cell would put nsdm over the p-tap and psdm over the n-tap, so the
       tap ties nothing.
     - blocks sign-off
     - psdm over the p-tap (y 0.19 to 1.275) and nsdm over the n-tap (2.04 to
       3.14), with the template implants in strips at the rails.
     - Now. ``signoff run`` drc and lvs of the tap cell, and abutment of
       inv_1 with the tap cell.
   * - R8
     - Magic grows the p-tap reach in 0.84 steps to 14.915 from the
       contact's edge, so an ndiff at 14.95 passes a 15.0 check and fails
       Magic. tapcell in a checkerboard places inner-row taps every 28.
     - wrong result
     - datumcheck reads the grow steps and contact layer from the tech file,
       measures in the same metric, and checks the block's DEF and rows built
       with the platform's checkerboard.
     - Cases at the reach and one site beyond, and the fault of a tap one
       site beyond. Part of datumcheck, not run yet.
   * - R9
     - The Magic tech file has no lvtn.1a, lvtn.2, nsdm or psdm width or
       spacing, so datumcheck would exit 2 on every library or skip lvtn.
     - blocks CI
     - Widths and spacings come from the KLayout sign-off deck with their
       rule IDs, the latch-up reach from the Magic tech file, and other rules
       from datumcheck's own table citing the rule manual.
     - The case of a deck without lvtn.2, which exits 2 in the unit tests,
       and the rule sources of datumcheck. The lvtn gap cases of 0.375 and
       0.38 belong to the wells and taps check and are not run yet.
   * - R10
     - The sky130hs technology LEF has no track OFFSET, so offsets read from
       it come out as 0 and put every pin 0.24 off its track.
     - blocks CI
     - Track offsets come from the platform's make_tracks.tcl where the LEF
       has none.
     - The row template uses the make_tracks.tcl offsets (li1 columns at x
       0.24, met1 tracks at y 0.185). datumcheck's grid cases of a pin one
       grid step to each side of its column and on it, and a garbled
       make_tracks.tcl that exits 2, run in the unit tests, and the fault
       pin_off_track in ``signoff run``.
   * - R11
     - sky130hs ships LEF, GDS and Liberty only, so a cross-view pin check
       that needs CDL and Verilog would exit 2 or be skipped silently.
     - blocks CI
     - The library description lists the views it ships. A view not shipped
       is reported as not checked with that reason, and a named missing file
       exits 2.
     - ``make qa`` in CI, where the sky130hs description ships no Verilog
       and no CDL and each is reported as not checked, and the unit cases of
       an unshipped view and of a named missing file, which exits 2.
   * - R12
     - The flow's buffer removal in global placement can take buf_2 and
       inv_2 out of the structural block, so a row cell goes unused.
     - blocks sign-off
     - The block's instances are kept (dont_touch, or the flow's setting
       that skips buffer removal).
     - In part now. ``signoff`` routed, which requires every row cell in the
       routed block, passed on the results of ``make block`` on commit
       379f2df, with every instance of the netlist under dont_touch, and
       again in the CI run of commit 6909326 (routed, 8 of 8 items). The
       block holds only the central cells, because buf_2 and inv_2 are not
       drawn yet.

The cases below were found in a second review of the plan, by reading the plan
against the specification.

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 5 40 30 25

   * - ID
     - Case
     - Result
     - Action
   * - S1
     - A keeper fed from the output pin Q can lose a value just written to
       the storage node when Q is heavily loaded.
     - Held for the plan. A schematic simulation of the planned latch at ss
       (no layout) stored 0, raised D and let GATE fall 0.6 to 1.2 us later
       with 50 fF on Q. Q was still under 0.2 V, the keeper read it as 0 and
       the 1 was lost. A keeper fed from an inverter on X kept the 1 from
       0.6 us on at both 2 fF and 50 fF. With 2 fF the planned latch needed
       0.45 us, so its setup time depends on the load on Q.
     - The latch dlxtp_1 is built with its keeper fed from XB and Q driven
       by a separate inverter, and the flops' description in the library
       manual (section Sequential cells) does the same. The project's own
       row latch_loaded_write runs two latches side by side with 50 fF and
       0.5 fF on Q, GATE falling 0.6 to 2.0 us after D, and counts the
       writes that only the light one keeps. ``signoff sim`` gave 0 at tt
       and ss on the extracted dlxtp_1, and 5 at ss on a copy of the deck
       with the planned latch as a subcircuit. The change had its own
       review, in the table below.
   * - S2
     - Abutment checks of cell pairs miss a spacing fault across a narrow
       cell. A logic cell, a fill without nwell and a logic cell leave their
       nwells 0.48 - 0.38 = 0.10 apart, against 1.27 for nwell.2a.
     - Held by reasoning for the planned datumcheck method. datumcheck is not
       built yet.
     - The rule is written into the datumcheck description. Rows are checked
       with every cell narrower than a layer's spacing reach, and with runs
       of such cells, between every pair of neighbouring edge profiles, and a
       fill without nwell is one of the cases. The case is on the pending
       list.
   * - S3
     - A LEF with no antenna data lets a router pass a long met1 wire on an
       input of inv_1.
     - Held for the plan, whose LEF writer read only pins and metal.
     - The LEF writer now writes ANTENNAGATEAREA for inputs and
       ANTENNADIFFAREA for outputs from the GDS, covered by its unit tests.
       ``make antenna`` runs check_antennas on the routed block in ``make
       test`` and fails on a violation or on an input pin that the check
       leaves out. It found no violation on the run of commit 67cb415.
       datumcheck's lef check reports an input pin without ANTENNAGATEAREA,
       or with an area not above zero, as a finding (rule
       lef.antenna_gate_area), with unit cases at and past zero, and commit
       7e5dead removed its pending row. ``make qa`` on commit cfb893e found
       nothing on the five cells of the library, and 29 such findings on
       sky130hs.

The keeper feed that answers S1 changes the architecture, so it was reviewed
before any latch or flop is drawn. A reviewer with no part in it was given the
requirements and the change and hunted faults in schematic simulations at 25 C
with nfet 0.42 and pfet 1.00 devices. No layout was simulated, and the
overlap bench was run only at ss, 0.5 V and 5 us ramps.

.. list-table:: Review of the keeper feed
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - A reset flop that forces X1 down with one 0.42 nfet and X2 up with one
       1.00 pfet. At ss and 0.4 V with CLK high, the X1 keeper, fed from X1B,
       holds X1 at 0.38 V against the forcing nfet, and Q returns to 1 on
       release of RESET_B with no clock edge.
     - blocks sign-off
     - Reset without ratioed fights. The input inverter becomes NAND2(D,
       RESET_B), X1B NAND2(X1, RESET_B) and X2B NOR2(X2, reset). In the same
       simulation it reset with CLK high, low and running, and drew 25 pA.
     - The dfrtp_1 description in the library manual. The reset flop is not
       built yet.
   * - K2
     - Constraints at 50 fF come out smaller than at 0.5 fF (flop setup 0.16
       to 0.18 us against 0.18 to 0.20 us at ss), because the 10% push-out
       hides a fixed internal delay behind a long clock-to-Q.
     - wrong result
     - Characterise constraints at the smallest load only, and keep one
       check at 50 fF that fails if setup grows with load. That check fired
       on the drawn latch: its setup grew from 486.9 to 550.4 ns at ss with D
       rising (schematic netlist, 44.72 ns slews). Setup and hold are now
       bisected at both 0.5 fF and 50 fF and the greater is written.
     - The constraint tables of dlxtp_1 in the committed Liberty, from
       ``make liberty``, and the sign-off arcs check of its setup, hold and
       pulse width at both corners.
   * - K3
     - An enable flop whose hold input is X1 keeps a DE pulse given while
       CLK is low (tt, 0.5 V), so Q takes a value it should not.
     - wrong result
     - The hold input is X2B.
     - The edfxtp_1 description in the library manual. Not built yet.
   * - K4
     - The latch's setup at light load grows by about 0.1 us at ss (fails at
       0.5 us, holds from 0.6 us), because XB loads the storage node.
     - costs time
     - Accepted. The setup no longer depends on the load on Q.
     - Sequential characterisation of dlxtp_1. Not built yet.
   * - K5
     - Two more transistors in the latch and four in each flop (about two
       sites), and 22% more flop leakage at tt (32.5 to 39.7 pA).
     - costs area
     - Accepted. X1B cannot be dropped (K6).
     - Cell areas and leakage when drawn.
   * - K6
     - Checked and found sound. The plan's X1 keeper fed from X2 races the
       slave when CLK rises and never captured a 1 at tt. Parity holds with
       the inverters outside the data path. At ss, 0.5 V and 5 us ramps with
       D moved across each ramp in 11 steps, the changed flop settled in all
       33 cases. At ss and 0.4 V the latch held its value for 40 us with D
       toggling every 1 us.
     - none
     - none
     - The overlap rows and latch_hold, when the cells are built.

The changes to the plan for the flop, the Schmitt inverter, the routed block
and the core of datumcheck were reviewed by one reviewer with no part in them,
who ran schematic simulations of a planned flop and Schmitt inverter. The
table records its findings and the runs of the drawn dfxtp_1 that now cover
them. The overlap figures below come from ``signoff sim
signoff/sky130_dc_sc_lv.toml overlap_phases_dfxtp_1`` (and
``overlap_dfxtp_1``) on commit 7d7b7d0, the merge that joins the flop's layout
to its benches, except where a row names the schematic. The same commands on
commit 7a4b2cc gave the same figures.

.. list-table:: Review of the flop, Schmitt inverter, block and datumcheck core
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The planned overlap fault, a slave clocked from the CLK pin, gave 0
       errors in the review, because CLK leads the phase and the slave only
       opens earlier inside the ramp. The reviewer's late slave, the whole
       slave latch clocked from a phase pair delayed by a second inverter
       pair, gave 10 errors at tt and 11 at ss on its schematic.
     - blocks sign-off
     - The late slave became the fault overlap_late_slave. On dfxtp_1 as
       drawn, a delay pair of minimum length (the patch of commit e54ee84)
       still gave 0 errors at tt and ss, on the schematic and on the
       extraction, because the slave's phase lagged ckp by only 146 ns (tt)
       and 572 ns (ss) on a falling 1.25 us ramp, too little for the master
       to move X1 far. The fault therefore draws the delay pair with a gate
       length of 0.25, which makes the lag 1.13 us (tt) and 2.27 us (ss), in
       schematic and layout alike, and lvs still passes on the faulted cell.
       The CLK-pin slave was run once on the extraction of commit 7d7b7d0,
       edited so that the gates of the slave's two ckp devices take CLK, by
       ``ngspice -b`` on benches/overlap_dfxtp_1.sp of that commit at tt and
       ss. It gave 0 errors at tt and 1 at ss: in one cycle of the 200 ns
       ramps, with D moved at 3/10 of the rising ramp, Q stood at 0.41 V
       when the falling ramp began and then fell. It is kept as this record,
       not as a fault.
     - The faults check of ``signoff run``, with the runs named in R3:
       overlap_late_slave turns overlap_dfxtp_1 from 0 errors to 89 at tt
       and 48 at ss.
   * - T2
     - At a 2 ns step the planned overlap bench, its mismatch row and the
       fault rerun cost about 15,000 CPU s, over two hours on a two-core
       machine.
     - costs time
     - The overlap times come from a short deck of six edges at a 1 ns
       step. The error sweep and its mismatch variant run at a 20 ns step,
       the mismatch variant on the 1 us ramps with six D positions. Each CI
       step prints its CPU seconds, and CI fails above 6,000 CPU s in all.
     - The CPU seconds of each bench in the CI log, as listed in the library
       manual, section Flip-flop benches. The whole CI run of commit 5604f55
       took 3454 CPU s.
   * - T3
     - A Schmitt inverter at inv_1's widths falls no faster than inv_1 at
       ss, because its two series nfets pull half as hard.
     - blocks sign-off
     - The edge row is judged for each edge at each corner, and the ss fall
       sets the size.
     - The edge and mismatch rows of schmittinv_1 in ``signoff run``. In the
       CI run of commit 6909326 the rows on the rise and on the tt fall pass
       (0.361 and 0.482 rising, 0.440 falling at tt), the mismatch row
       passes with a least sample of 122.2 mV, and the ss fall misses at
       0.929, so the row stands in the pending list. The Schmitt sizing
       study of commit 358854a, with the drawn cell's junctions and wiring,
       gives the same 0.929 for the drawn fingers and finds fingers 3 5 6 5
       5 6 at 0.570 in an estimated 19 sites, not drawn yet. The review's
       hysteresis figures came from fast ramps: 2 ms ramps add 25.0 mV (tt)
       and 55.7 mV (ss) to the static value (``signoff sim`` on commit
       7a4b2cc), which the benches now measure with 20 s ramps.
   * - T4
     - The two-inverter phase generator overlaps its phases both low on
       every rising CLK edge and both high on every falling edge, and never
       the other way, so a row that asked for both directions on every edge
       would fail a correct flop.
     - blocks sign-off
     - The rows overlap_phases_rise and overlap_phases_fall require a
       both-low overlap on every rising edge and a both-high overlap on
       every falling edge of at least 1 ns, the step of the bench. On the
       extraction the both-low overlap was 88, 117 and 327 ns at tt and
       393, 386 and 469 ns at ss (ramps of 200 ns, 1 us and 5 us), the
       both-high overlap 104, 175 and 586 ns at tt and 388, 386 and 848 ns
       at ss, and the other direction 0 on every edge. With the phase
       generator's nets swapped on the schematic (``ngspice -b`` on
       benches/overlap_phases_dfxtp_1.sp of commit d8c01f0, on the CDL of
       commit c4313e0 with ckp made from CLK and ckn from ckp) the bench
       finds no crossing in the right direction on any edge and prints -1,
       so both rows fail.
     - The rows overlap_phases_rise and overlap_phases_fall of ``signoff
       run``.
   * - T5
     - By reasoning: input pin energy measured as supply charge less load
       and leakage repeats the energy of the arc that the same toggle
       drives, and OpenSTA adds both.
     - wrong result
     - Input pin energy is written only under a ``when`` that holds every
       output: D of the latch with GATE low, GATE of the latch and CLK of
       the flop with D equal to Q, and D of the flop with CLK low and with
       CLK high. inv_1 has none. The Liberty writer refuses a ``when`` that
       lets an edge of the pin move an output.
     - The arcs check of ``signoff run`` on the input pin energies, and the
       second simulations of the flop's CLK energy and the latch's D energy
       (``pytest -m built``).

datumcheck reads the technology LEF and the cell LEF with a reader of its own,
where the architecture (section datumcheck) loads every cell with klayout.db.
The reader was built before this change was reviewed, so the review came after
it and its fixes were built afterwards. A reviewer with no part in the reader
was given the requirements (LEF read with klayout.db, every finding naming the
file and line of its limit, an unreadable file stopping the run with exit
status 2, a check that cannot run never reported clean) and the change, and
hunted faults with small LEF files run through the reader and through
``datumcheck --check grid --check lef`` on commit 7f5911b, comparing each with
klayout.db 0.30 where that applied. With ``LoadLayoutOptions.lefdef_config``
set to produce pins, obstructions and outlines, KLayout kept the geometry, the
pin names and an outline from SIZE and ORIGIN, and none of DIRECTION, USE,
CLASS, SYMMETRY, SITE, FOREIGN or the antenna statements, so the reader stays.
The pins and obstructions of every macro of the sky130_fd_sc_hd, sky130hs and
project cell LEF read by both gave 4568, 4435 and 46 regions (one for each pin
or obstruction and layer) with no difference. The cases that follow were
silent misreads (exit 0) or refusals of legal LEF.

.. list-table:: Review of the LEF reader
   :header-rows: 1
   :widths: 5 40 12 23 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A cell with ORIGIN 0.48 0: KLayout and OpenROAD put the outline at
       minus ORIGIN and leave the shapes where they are written, while the
       reader shifted every shape as well. A wrong LEF gave exit 0 and a
       right one gave 9 false findings.
     - wrong result
     - LEF shapes are compared with the GDS where they are written, and the
       GDS outline corner must lie at minus ORIGIN. grid.pin counts columns
       from the outline's left edge.
     - ``test_origin_against_an_outline_moved_left`` and the ORIGIN cases
       of ``test_lef_statement_case`` (``pytest`` in ``make test``).
   * - L2
     - ``VIA`` or ``WIDTH`` with ``PATH`` in a PORT, on the metal of
       another net, and a lower-case ``rect``, were dropped, giving exit 0
       where the same shape as a RECT gives lef.pin_net. A ``LAYER`` without
       its semicolon swallowed the RECT after it.
     - wrong result
     - PORT and OBS take only LAYER (with EXCEPTPGNET, SPACING or
       DESIGNRULEWIDTH), WIDTH, RECT and POLYGON (with MASK) and a port's
       CLASS. VIA, PATH, ITERATE, lower-case keywords, a LAYER without its
       semicolon and any other statement stop the run with exit 2 and the
       line.
     - ``test_lef_statement_case`` and ``test_lef_reader_refuses``.
   * - L3
     - ``LAYER met1 TYPE ROUTING ;`` on one line lost its TYPE, so met1 was
       not checked and a VGND port off its metal gave exit 0; ``PIN A
       DIRECTION OUTPUT ;`` on one line lost its DIRECTION.
     - wrong result
     - Blocks are told by keyword, not by line breaks; only DEFAULT and
       GENERATE are taken as qualifiers after a block's name.
     - ``test_pin_statements_on_the_pin_line`` and
       ``test_via_name_and_layer_on_one_line``.
   * - L4
     - A port on a layer that the technology LEF does not define gave exit
       0, where the manual promised exit 2.
     - wrong result
     - Such a shape stops the run. The project's own description then stopped,
       because sky130hs's technology LEF has no nwell or pwell for the VPB
       and VNB pins, so it names the technology LEF that ``make platform``
       writes.
     - ``test_lef_statement_case``; ``make qa``.
   * - L5
     - ``FOREIGN`` with a point, an orientation or another cell's name gave
       exit 0, while the GDS cell is looked up by the MACRO's name.
     - wrong result
     - A point other than 0 0 or an orientation stops the run; another name
       is the finding lef.foreign.
     - ``test_foreign_name_finding`` and ``test_lef_statement_case``.
   * - L6
     - Legal LEF refused: a missing END LIBRARY (optional since LEF 5.6),
       and DENSITY and BEGINEXT blocks refused with messages that named the
       wrong statement.
     - cannot check a library
     - END LIBRARY is optional; DENSITY, BEGINEXT, ARRAY and current
       density tables stop the run with a message that says they are not
       read.
     - ``test_lef_reader_without_end_library`` and
       ``test_lef_reader_refuses``.

After the fixes, on commit 2d0d74b, the same comparison with klayout.db gave no
difference in the same regions, and ``make qa`` gave the same counts for every
rule on sky130_fd_sc_hd and sky130hs as before them. A unit test
(``test_lef_reader_agrees_with_klayout``) reads twelve sky130_fd_sc_hd cells
with both readers on every run of ``make test``. Reading VIA, PATH and ITERATE
in place of refusing them was not built; the cell LEF of sky130_fd_sc_hd,
sky130hs and the project hold none of them (searched on commit 1182403).

.. list-table:: Faults found in the built views
   :header-rows: 1
   :widths: 5 40 12 23 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Transitions under a 2 us clock were twice the converged 39 ns, and a
       hold at ss 12 ns off.
     - wrong result
     - Step, floor and window follow the cell's own stage time.
     - ``test_clock_to_q_transition_with_a_slow_clock`` and
       ``test_hold_of_d_rising_at_ss``.
   * - C2
     - dfxtp_1's poly licon in row A_LOW lay 0.08 inside npc, against 0.1
       (licon.15), in the cell, in its rows and in the routed block; the
       sign-off's drc passes it.
     - rule break
     - npc reaches 0.09 from the gates, the least that npc.4 allows, and so
       0.1 below that licon.
     - ``test_library_cells_keep_the_npc_rules``, with the cases of
       ``layout/npc_rules.py`` in ``tests/test_npc_rules.py``.
