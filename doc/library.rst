sky130_dc_sc_lv
===============

sky130_dc_sc_lv is a standard-cell library for the SKY130 process that works
from a 0.5 V supply. Every row cell is one row high (3.33 um) and a whole
number of sites wide, on the site ``unitlv`` (0.48 by 3.33, CLASS CORE,
SYMMETRY Y), which the site LEF of the library declares. Wells are tied only by
the tap cell, so logic cells hold no tap (a separate-tap policy). Cells are
named as in the kit, ``sky130_dc_sc_lv__<function>_<drive>``, and use the kit's
pin names (A, Y, VPWR, VGND, VPB, VNB and so on).

At this stage inv_1, the latch dlxtp_1, the flip-flop dfxtp_1, the Schmitt
inverter schmittinv_1 and the tap cell are drawn.

All dimensions in this manual are in micrometres.


Row template
------------

Every row cell is drawn on one template. The table holds every number of the
template, with the name of the constant that carries it in the layout
generator.

.. list-table:: Row template
   :header-rows: 1
   :widths: 50 30 20

   * - Item
     - Constant
     - Value (um)
   * - Site width
     - ``SITE_WIDTH``
     - 0.48
   * - Row height (one site high)
     - ``ROW_HEIGHT``
     - 3.33
   * - Manufacturing grid
     - ``MANUFACTURING_GRID``
     - 0.005
   * - met1 track offset (y of T0)
     - ``MET1_TRACK_OFFSET``
     - 0.185
   * - met1 track pitch
     - ``MET1_TRACK_PITCH``
     - 0.37
   * - met1 track count (a count, no unit)
     - ``MET1_TRACK_COUNT``
     - 9
   * - li1 and met2 column offset (x of C0)
     - ``COLUMN_OFFSET``
     - 0.24
   * - li1 and met2 column pitch
     - ``COLUMN_PITCH``
     - 0.48
   * - met1 rail width
     - ``RAIL_WIDTH``
     - 0.48
   * - li1 rail width
     - ``LI1_RAIL_WIDTH``
     - 0.17
   * - mcon pitch along the rails
     - ``RAIL_MCON_PITCH``
     - 0.48
   * - nwell bottom
     - ``NWELL_BOTTOM``
     - 1.66
   * - nwell top
     - ``NWELL_TOP``
     - 3.52
   * - nwell overhang beyond each side edge
     - ``NWELL_OVERHANG``
     - 0.19
   * - nsdm bottom
     - ``NSDM_BOTTOM``
     - -0.19
   * - nsdm top
     - ``NSDM_TOP``
     - 1.66
   * - psdm bottom
     - ``PSDM_BOTTOM``
     - 1.66
   * - psdm top
     - ``PSDM_TOP``
     - 3.52
   * - lvtn bottom
     - ``LVTN_BOTTOM``
     - 0.19
   * - lvtn top
     - ``LVTN_TOP``
     - 1.30
   * - lvtn inset from each side edge
     - ``LVTN_INSET``
     - 0.19
   * - lvtn enclosure of an nfet gate (lvtn.4b)
     - ``LVTN_GATE_ENCLOSURE``
     - 0.18
   * - nfet gate extent, bottom
     - ``NFET_GATE_BOTTOM``
     - 0.37
   * - nfet gate extent, top
     - ``NFET_GATE_TOP``
     - 1.11
   * - pfet gate extent, bottom
     - ``PFET_GATE_BOTTOM``
     - 1.84
   * - pfet gate extent, top
     - ``PFET_GATE_TOP``
     - 2.96
   * - Widest nfet finger
     - ``NFET_FINGER_MAX``
     - 0.74
   * - Widest pfet finger
     - ``PFET_FINGER_MAX``
     - 1.12
   * - Tap cell psdm bottom
     - ``TAP_PSDM_BOTTOM``
     - 0.19
   * - Tap cell psdm top
     - ``TAP_PSDM_TOP``
     - 1.275
   * - Tap cell nsdm bottom
     - ``TAP_NSDM_BOTTOM``
     - 2.04
   * - Tap cell nsdm top
     - ``TAP_NSDM_TOP``
     - 3.14
   * - npc band bottom
     - ``NPC_BOTTOM``
     - 1.295
   * - npc band top
     - ``NPC_TOP``
     - 1.665
   * - Gate length
     - ``GATE_LENGTH``
     - 0.15
   * - Least device width
     - ``MIN_WIDTH``
     - 0.42
   * - pfet to nfet width ratio (a ratio, no unit)
     - ``PFET_TO_NFET_RATIO``
     - 1.6
   * - Tap distance of the platform's tapcell
     - ``TAP_DISTANCE``
     - 14.0
   * - Latch-up reach from the tap contact's edge (LU.2, LU.3)
     - ``LATCHUP_REACH``
     - 14.915

The cell origin is the lower left corner. The boundary is drawn on 235/4 and
areaid.standardc (81/4) over the whole cell. The met1 rails are centred on
y = 0 (VGND) and y = 3.33 (VPWR) and run over the full cell width. An li1 rail
runs under each met1 rail and is joined to it by an mcon on every li1 column.
VPB is the nwell (label on 64/5, pin on 64/16) and VNB the substrate (label on
64/59, pin on 122/16). nwell, nsdm and psdm run edge to edge, and the nwell
extends past each side edge, so that the wells and implants of abutting cells
merge.

Every cell with a poly contact carries the npc band from edge to edge, and all
of its poly licons lie at least 0.1 inside it (licon.15). The band keeps 0.09
from every gate (npc.4). The npc of abutting cells then merges instead of
leaving a gap under the npc spacing of 0.27 (npc.2). The sign-off's drc finds
a break of neither licon.15 nor npc.4 in these cells (``signoff run
signoff/sky130_dc_sc_lv.toml --only drc`` on commit 8259a4b passed dfxtp_1
with a poly licon 0.08 inside npc, and a copy of its GDS with npc 0.06 from
the nfet gates). The kit's KLayout deck, with its front-end checks on, finds
both, so ``layout/npc_rules.py`` checks the two rules on every cell, and the
unit tests run it. Other shapes that do not run edge to edge keep half their
layer's spacing from a side edge, so that two abutting cells meet the rule in
every flip.

.. list-table:: Keep-out from a side edge
   :header-rows: 1

   * - Layer
     - Keep-out
     - Rule
   * - poly
     - 0.105
     - poly.2, spacing 0.21
   * - diff and tap
     - 0.135
     - difftap.3, spacing 0.27
   * - li1
     - 0.085
     - li.3, spacing 0.17
   * - lvtn
     - 0.19
     - lvtn.2, spacing 0.38


Tracks and pin columns
----------------------

The met1 tracks T0 to T8 are horizontal, at y = 0.185 + 0.37 j. T0 and T8 lie
under the rails, so T1 to T7 are the signal tracks. The li1 and met2 columns
C0, C1 and so on are vertical, at x = 0.24 + 0.48 i, and coincide with the
track offsets of the platform. Every signal pin is li1, is centred on a
column, and covers at least two signal tracks, so a router has two places to
drop an mcon.

.. list-table:: Signal pins
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Column
     - Tracks
   * - inv_1
     - A
     - input
     - C0
     - T3 to T5
   * - inv_1
     - Y
     - output
     - C1
     - T1 to T7

The tap cell has no signal pin.


Devices and sizing
------------------

Only two devices are used: sky130_fd_pr__nfet_01v8_lvt and
sky130_fd_pr__pfet_01v8. The low-threshold nfet is needed because at 0.5 V
both devices work near or below threshold. No gate is shorter than 0.15 and no
device is narrower than 0.42. The rules allow an nfet of 0.36 under
areaid.standardc, but the models of both devices start at a width of 0.42.

The drive currents below were measured with ngspice on the combined models at
25 C for a width of 1 and a length of 0.15, as the architecture gives them in
its section Devices and sizing.

.. list-table:: Drive and leakage at 0.5 V, W 1, L 0.15, 25 C
   :header-rows: 1

   * - Corner
     - nfet_01v8_lvt Ion
     - nfet_01v8_lvt Ioff
     - pfet_01v8 Ion
     - pfet_01v8 Ioff
   * - tt
     - 0.139 uA
     - 1.04 pA
     - 0.047 uA
     - 8.9 pA
   * - ss
     - 0.033 uA
     - 0.61 pA
     - 0.017 uA
     - 1.64 pA

The pfet weakens less than the nfet from tt to ss, so a pfet sized to balance
the inverter at tt leaves it far slower to fall than to rise at ss. Every cell
must keep its rise and fall delays within a factor of 2 of each other at tt and
at ss, which a pfet to nfet width ratio between 1.5 and 2.4 allows. The rule
is applied at the fastest input slew of the tables, over every load, because
at slow input ramps the delay is dominated by where the input crosses the
switching threshold. ``make liberty`` fails when a cell breaks it.

The chosen ratio is 1.6, so inv_1 has an nfet of 0.42 and a pfet of 0.67.
A first inv_1 with a ratio of 2.38 (pfet 1.00, as drawn in commit 3bfbb22)
fell 2.24 times slower than it rose at ss in its first characterisation, so the
ratio was lowered. With 1.6 the committed Liberty (``make liberty`` on commit
19cb624) gives a fall 1.73 times slower than the rise at ss and a rise 1.29 to
1.33 times slower than the fall at tt, at an input slew of 1 ns.

One nfet finger is at most 0.74 wide. lvtn spans y 0.19 to 1.30 and must
enclose an nfet gate by 0.18 (lvtn.4b), which confines nfet gates to y 0.37 to
1.11. One pfet finger is at most 1.12 wide, because pfet gates lie within
y 1.84 to 2.96. A wider device is folded into fingers that share diffusion.

The contacted gate pitch is 0.43, made of a licon of 0.17, 0.055 from licon to
gate on each side, and a gate of 0.15.


Cells
-----

.. list-table:: Cells drawn
   :header-rows: 1

   * - Cell
     - Sites
     - Size
     - nfet
     - pfet
     - LEF class
   * - sky130_dc_sc_lv__inv_1
     - 3
     - 1.44 by 3.33
     - 0.42
     - 0.67
     - CORE
   * - sky130_dc_sc_lv__dlxtp_1
     - 12
     - 5.76 by 3.33
     - 0.42
     - 0.67
     - CORE
   * - sky130_dc_sc_lv__dfxtp_1
     - 18
     - 8.64 by 3.33
     - 0.42
     - 0.67
     - CORE
   * - sky130_dc_sc_lv__schmittinv_1
     - 11
     - 5.28 by 3.33
     - 0.74
     - 1.12
     - CORE
   * - sky130_dc_sc_lv__tapvpwrvgnd_1
     - 1
     - 0.48 by 3.33
     - none
     - none
     - CORE WELLTAP

The tap cell ties the substrate to VGND and the nwell to VPWR. Its p-tap spans
y 0.33 to 1.13 and its n-tap y 2.19 to 2.99, each 0.20 wide and centred on
column C0, and each is joined by li1 to its rail. psdm covers the substrate tap
from y 0.19 to 1.275 and nsdm covers the nwell tap from y 2.04 to 3.14. The
template implants are kept only as strips at the rails, nsdm from y -0.19 to
0.19 at VGND and psdm from y 3.14 to 3.52 at VPWR, so that the implants of
abutting cells still merge. The tap cell has no lvtn.

The latch dlxtp_1 takes 12 sites, against 16 for the latch of sky130hs. Its 14
devices lie in two diffusion strips per row: the input clocked inverter, the
keeper clocked inverter and the keeper feed inverter in one, the output and
gate inverters in the other. Both clocked inverters have their clock devices
at the rail and their data devices at X, which frees the columns beside X for
its li1. When D moves while GATE is low, the data device shares the charge of
the floating inner node with X, and the keeper restores X (bench latch_hold).
GATE, its complement and X are carried by internal met1 lines on tracks T3,
T4 and T5, so the router reaches each pin on tracks T1, T2, T6 and T7. Its
poly contacts lie in three rows, at y 1.085, 1.525 to 1.54 and 1.97, inside
one npc band from 0.90 to 2.20 that runs edge to edge. The upper row keeps
0.235 from the pfet diffusion, which Magic derives from licon.9 and psdm.5a.

.. list-table:: Pins of dlxtp_1
   :header-rows: 1

   * - Pin
     - Direction
     - Column
     - Tracks
   * - D
     - input
     - C2
     - T1 to T7
   * - GATE
     - input
     - C4
     - T1 to T7
   * - Q
     - output
     - C8
     - T1 to T7

The flip-flop dfxtp_1 takes 18 sites, against 17 for the flop of sky130hs. Its
28 devices lie in three diffusion strips per row. The left strip holds the X1B
inverter and the ckp inverter. The main strip holds the input inverter, the
master's clocked inverter and keeper, the slave's clocked inverter and keeper,
and the X2B inverter. The right strip holds the output inverter and the ckn
inverter. Every clocked inverter has its clock device at the rail and its data
device at the storage node. The master's keeper and the slave's clocked
inverter share the rail between them, and their clock gates are joined by poly
in pairs, the nfets on ckp and the pfets on ckn.

Some gates are split between the strips, and each half reaches its net by a
poly bar that passes under the li1 columns beside it. The halves of the input
gate and of the ckn inverter gate reach the D and CLK pins this way. The
halves of the X2B inverter gate join the output inverter gate under the X2B and
Q columns, and that gate carries the one contact of x2 on poly. db and X2B
reach the master's data gate and the slave keeper's data gate along a poly
channel at y 1.52. The master's keeper data gate and the slave's data gate are
contacted 0.125 from the gate, away from the storage column beside them.

ckn and ckp are carried on tracks T3 and T5, with the storage nodes between
them on T4 (X1 to the left, X2 to the right), so the two clock phases never run
on neighbouring tracks. X1B runs on T1 and a second line of X1 to the slave's
data gate on T7. Lines are 0.14 wide between their mcon pads. The router
reaches D on tracks T2, T6 and T7, Q on T1, T2, T5, T6 and T7, and CLK on every
signal track. The poly contacts lie in rows at y 1.065 to 1.085, 1.52 and 1.95
to 1.97, inside the npc band from 0.88 to 2.20, which is as near the gates
as npc.4 lets it lie. ``signoff run signoff/sky130_dc_sc_lv.toml --only pex``
on commit 7a4b2cc gives 15.15 fF of wiring capacitance. The extracted flop has
not changed since commit 5a31d66, which adds it.

.. list-table:: Pins of dfxtp_1
   :header-rows: 1

   * - Pin
     - Direction
     - Column
     - Tracks
   * - D
     - input
     - C3
     - T1 to T7
   * - CLK
     - input
     - C17
     - T1 to T7
   * - Q
     - output
     - C14
     - T1 to T7

The Schmitt inverter schmittinv_1 takes 11 sites. Its fingers are as wide as
the template allows, 0.74 for the nfets and 1.12 for the pfets, so the poly
contacts have room only in one row at y 1.48, inside the template's npc band.
The pfet strip holds all eight pfet fingers, the four input fingers at its
left end and the four feedback fingers at its right end. The nfet input stack
lies in a strip under the pfet input fingers, and the four input gates run
through both strips and are joined by a poly bar under the contact row. The
five nfet feedback fingers lie in a second nfet strip to the right, 0.09 left
of the contact pitch, and reach past the end of the pfet strip. Their gates
rise above the nfet diffusion and meet the four pfet feedback gates in a poly
bar above the contact row, which is contacted at x 2.86.

The first pfet VGND contact is joined to the VGND rail by li1 that runs down
between the nfet strips, and the second is joined to the first by met1 on
track T6. The second and third nfet VPWR contacts rise to the VPWR rail by
li1 beyond the end of the pfet strip, and the first, which lies under the
pfet strip, is joined to the second on T2. The nfet and pfet output contacts
are joined by li1 along the contact row, and a met1 line along the row carries
Y over the VGND li1 to the contact of the feedback gates. NMID runs on T1 and
PMID on T7.

The A pin lies on column C1 over the poly contact of the input gates, and the
Y pin on column C3 over the pfet output contact, so neither pin needs a met1
line of its own. The nfet contacts under both pins keep only their lower
licon, and the pfet VPWR contact over the A pin keeps one licon at y 2.835,
which leaves room for the pins' li1 between the strips. The router reaches A
and Y on tracks T3 to T6. The sign-off pex check of the commit that redraws
the Schmitt inverter for five nfet and four pfet feedback fingers gives
7.853 fF of wiring capacitance. In the netlist that ``make extract`` writes at
that commit, the capacitors on net Y add up to 1.907 fF.

.. list-table:: Pins of schmittinv_1
   :header-rows: 1

   * - Pin
     - Direction
     - Column
     - Tracks
   * - A
     - input
     - C1
     - T3 to T6
   * - Y
     - output
     - C3
     - T3 to T6

The rest of the first release (inv_2, buf_2, conb_1, fill_1, fill_2, dfrtp_1
and edfxtp_1) is not drawn yet and stands in the pending list,
signoff/pending.


Sequential cells
----------------

The latch and every flop are static and are made race-free under clock
overlap by their structure. The latch is D, a clocked inverter to the storage
node X, and an inverter from X to Q. A flop is an input inverter, the master's
clocked inverter to X1, the slave's clocked inverter from X1 to X2, and an
output inverter from X2 to Q, with a keeper on X1 and on X2. The master is
transparent while CLK is low and the slave while CLK is high. Both clock phases
are made inside the cell from CLK by two inverters.

The parity rule governs both. The latch has an even number of inversions from D
to Q, so Q follows D. A flop has no inversion between its clocked stages.
When a slow clock edge makes the two phases overlap, both high or both low,
only pull-downs or only pull-ups are then enabled in both clocked stages. With
both phases high the master can only pull X1 down, and a fall at X1 needs a
pull-up in the slave to pass. Both phases low is the same case with the
pull-ups. Data therefore cannot race through. An odd number of inversions
between the clocked stages leaves the flop race-free only by timing.

Keeper feed
~~~~~~~~~~~

Every keeper is fed from an inverter on its own storage node, never from the
output pin. The latch has X, an inverter to XB, and a keeper clocked inverter
from XB back to X that is enabled only while GATE is low. Q is driven by a
separate inverter from X, outside the loop. A flop has the same pair on each
storage node (X1 to X1B, X2 to X2B) and drives Q from its own inverter on X2. A
keeper fed from Q lets the load on Q decide whether a write survives: at ss
with 50 fF on Q, the planned latch lost a 1 written up to 1.2 us before GATE
fell (design review record, case S1). The X1B inverter also keeps the master's
keeper from racing the slave when CLK rises, which a keeper fed from X2 lost
at tt (finding K6).

The enable flop takes its hold input (the mux input selected while DE is low)
from X2B, which has the polarity of Q and lies outside the master. X1 has the
same polarity but sits in the master, so a DE pulse while CLK is low would be
kept.

The reset flop is reset without ratioed fights. The input inverter is a NAND2
of D and RESET_B, the X1B inverter a NAND2 of X1 and RESET_B, and the X2B
inverter a NOR2 of X2 and the internal complement of RESET_B. Single forcing
transistors on X1 and X2 lost the fight with the X1 keeper at ss and 0.4 V,
and Q returned to 1 on release with no clock edge (finding K1).

Setup and hold are characterised with the smallest and with the largest load
on Q, and the greater is written. The push-out criterion makes a constraint
depend on the load in either direction. The review of the keeper feed found a
flop whose setup shrank at 50 fF, and the drawn latch's setup grew by 13% at ss
with D rising, because GATE closes while Q is still moving and the small offset
left on X slows the output inverter (design review record, review of the
keeper feed, finding K2).


Characterisation
----------------

Liberty is made by the project's characteriser (characterise/) from the
netlists that ``signoff extract`` writes, so it describes exactly what sign-off
simulates again. ngspice runs in batch mode with one thread, under a process
pool of one worker per core, and each worker has its own folder under
build/characterise. Loading the combined models costs about 10 s of CPU (9.7 s
at tt and 10.1 s at ss, ``ngspice -b`` on a deck that only loads the corner's
section and solves the operating point of one resistor), so one ngspice
process serves one cell at one corner for one kind of table and loops
over the table's points inside its control block (alterparam, reset, tran,
meas). Every figure is echoed on a tagged line, and a run that misses one, or
whose ngspice reports an error, stops the characterisation.

.. list-table:: Conventions
   :header-rows: 1

   * - Item
     - Convention
   * - Corners
     - tt_025C_0v50 (tt, 0.50 V, 25 C) and ss_025C_0v50 (ss, 0.50 V, 25 C),
       combined models at the corner's section, gmin 1e-12
   * - Thresholds
     - delay at 50% of the supply on input and output, transition from 20% to
       80% with slew_derate_from_library 1.0
   * - Driver
     - a straight ramp, whose full swing takes the table's slew divided by 0.6
   * - Input slews
     - 1, 3.55, 12.6, 44.72, 158.7, 563.5 and 2000 ns
   * - Loads
     - 0.5, 1.077, 2.321, 5, 10.77, 23.21 and 50 fF
   * - Side inputs
     - every state that an arc's when allows is run, and the slowest is written
   * - Pin capacitance
     - charge drawn from the driving source over the swing, for each edge, at
       a slew of 10 ns with 0.5 fF on the output
   * - Leakage
     - operating point in every input state, power of all sources
   * - Internal energy
     - supply charge times the supply, less the leakage before and after the
       edge and, for a rising output, the load's C times the supply squared.
       Input pins of the latch and the flop carry energy of their own (section
       Input pin energy)
   * - Transient length
     - the input's ramp, then 100 of the cell's own stage times and 5 stage
       times at the point's load. A stage time is 8 ns/fF (tt) or 40 ns/fF
       (ss) times the load and 2 fF, and the cell's own stage time is the one
       at 0.5 fF (20 ns at tt, 100 ns at ss). The window follows the cell,
       because a storage node or the Schmitt inverter's feedback node settles
       long after the output's edge, and the leakage after the edge is read
       at the window's end. The output must end within 1% of its rail.
       Against transients with 400 stage times at the point's load after the
       ramp, the energies of inv_1 and of dlxtp_1's GATE to Q at tt and of
       dfxtp_1 at ss are within 3.4%, and the Schmitt inverter's
       falling-output energy at tt is up to 9.2% low, because its feedback
       node still creeps at the window's end (pending list). The committed
       Liberty of commit 207f4ff was compared with runs of those four arc jobs
       by the characteriser of commit fab32e1 with 400 stage times in place
       of its 25
   * - Time step
     - at most a fiftieth of a stage time at the point's load, whatever the
       input slew, because a slow input does not slow the output's own edge
       (the flop's stays near 40 ns at tt and 0.5 fF under a 2 us clock). A
       two-hundredth moved no delay by more than 0.7%, no transition by more
       than 0.1% and no energy by more than 3.2%, leaving aside inv_1's
       falling-output energies, which are near zero (every arc job at both
       corners, run once with the characteriser of commit fab32e1, whose
       window ended 25 stage times at the point's load after the ramp, and
       that constant changed)
   * - Verilog
     - specify delays from the typical Liberty at table point (2, 2), a slew
       of 12.6 ns and a load of 2.321 fF

``make liberty`` prints the model loads, transients and CPU seconds of every
job and their projection to a two-core machine, scheduling the longest job
first. For a cell whose setup and hold are bisected at two loads, it prints
at how many table points the larger load gives the greater value, and the
largest excess. It also fails when a cell breaks the rise and fall rule of
section Devices and sizing. The committed Liberty was made by ``make liberty``
on commit 19cb624, on 8 cores, as the first step of ``make views-update``,
which copies its output into lib/. That run gave the figures below, in CPU
seconds. Figures of the same job vary by up to a third between runs on a
loaded machine.

.. list-table:: Characterisation cost
   :header-rows: 1

   * - Cell
     - Job
     - Transients
     - CPU s at tt
     - CPU s at ss
   * - inv_1
     - pin capacitance and leakage
     - 2
     - 9.8
     - 9.4
   * - inv_1
     - A to Y tables
     - 98
     - 21.1
     - 18.3
   * - schmittinv_1
     - pin capacitance and leakage
     - 2
     - 9.7
     - 8.0
   * - schmittinv_1
     - A to Y tables
     - 98
     - 45.4
     - 37.7
   * - dlxtp_1
     - pin capacitance and leakage
     - 10
     - 14.3
     - 12.6
   * - dlxtp_1
     - D to Q tables
     - 98
     - 56.3
     - 39.3
   * - dlxtp_1
     - GATE to Q tables
     - 98
     - 71.2
     - 46.1
   * - dlxtp_1
     - setup, 0.5 fF
     - 197 (tt), 199 (ss)
     - 76.9
     - 36.6
   * - dlxtp_1
     - setup, 50 fF
     - 243 (tt), 262 (ss)
     - 127.1
     - 96.7
   * - dlxtp_1
     - hold, 0.5 fF
     - 198 (tt), 192 (ss)
     - 70.1
     - 38.5
   * - dlxtp_1
     - hold, 50 fF
     - 238 (tt), 254 (ss)
     - 106.3
     - 85.4
   * - dlxtp_1
     - pulse width
     - 62 (tt), 56 (ss)
     - 32.1
     - 21.5
   * - dlxtp_1
     - input pin energy
     - 56
     - 74.3
     - 55.3
   * - dfxtp_1
     - pin capacitance and leakage
     - 12
     - 16.7
     - 18.0
   * - dfxtp_1
     - CLK to Q tables
     - 98
     - 115.0
     - 95.8
   * - dfxtp_1
     - setup, 0.5 fF
     - 215 (tt), 220 (ss)
     - 152.1
     - 110.2
   * - dfxtp_1
     - setup, 50 fF
     - 260 (tt), 278 (ss)
     - 302.0
     - 271.5
   * - dfxtp_1
     - hold, 0.5 fF
     - 196 (tt), 198 (ss)
     - 134.0
     - 86.1
   * - dfxtp_1
     - hold, 50 fF
     - 248 (tt), 262 (ss)
     - 246.6
     - 224.1
   * - dfxtp_1
     - pulse width
     - 127 (tt), 116 (ss)
     - 87.7
     - 63.8
   * - dfxtp_1
     - input pin energy
     - 84
     - 186.7
     - 160.2

In all, 42 model loads and 5333 transients took 3490.2 CPU s, 526.1 s on 8
workers, projected to 1745.5 s on two cores, and the step's timer printed
3493 CPU s for the whole of ``make liberty``. This is over the
characterisation budget of 2,500 CPU s, and the excess stands in the pending
list with the timer's figure. The setup and hold of the latch and the flop
at 50 fF take 1460 CPU s of it, 1044 of them the flop's, because their
transients carry Q's settling into 50 fF at the step that the cell's own
nodes need. They cannot be dropped (section Flop characterisation).

The tap cell has no Liberty entry, as the kit describes its tap cells in LEF
only (CLASS CORE WELLTAP), and its Verilog model declares its supply ports and
nothing else. Sign-off judges it by a stated bench in place of
logic and arcs, tap_tie (benches/tap_tie.sp), with the reason that it has no
logic and that its extraction shows only the capacitance between its rails.
The bench measures the static current drawn from VPWR into the cell, which
must stay at or below 1 pA, so a cell whose rails are bridged fails.

The least supply of inv_1 (bench vmin_inv_1) is found by sweeping the supply
down in 10 mV steps with each input level at its rail. ``signoff sim
signoff/sky130_dc_sc_lv.toml vmin_inv_1`` on commit 7a4b2cc gave 170 mV at tt
and 200 mV at ss, against the limit of 400 mV.

Latch characterisation
~~~~~~~~~~~~~~~~~~~~~~

The latch is characterised by the same flow, with six more jobs per corner
(setup and hold at each of two loads, pulse width, and input pin energy),
each one ngspice process. A constraint is found
by a bracketed bisection in the control block. Both ends of the bracket are
simulated first, and an end that does not fail or pass as expected is moved
out by the bracket's width, at most three times. The bracket is then halved
until it is within 2% of the passing end, or within 1% of the cell's own stage
time (0.2 ns at tt, 1 ns at ss) when the value is near zero, in at most 24
halvings, and the passing end is written. A search that finds no passing
point, no failing point or no convergence stops the characterisation. Every
bench drives the ports only, so any extracted netlist serves.

.. list-table:: Latch conventions
   :header-rows: 1

   * - Item
     - Convention
   * - D to Q
     - combinational, positive_unate, D ramped with GATE high. Leakage after
       the edge is averaged over the last tenth of the transient
   * - GATE to Q
     - rising_edge, non_unate. D is set while GATE is low and Q holds the
       other level, then GATE rises with the table's slew. Energy is the
       supply charge from the start of that edge, less the leakage after it,
       averaged as for D to Q
   * - Stored value
     - GATE starts high with D at the level to store and falls at 1 ns with
       a slew of 1 ns; each later edge waits 25 stage times at 0.5 fF
   * - Leakage
     - the six states of D, GATE and Q (Q equals D while GATE is high), each
       read at the end of a 1 ms transient with Gear integration, because
       trapezoidal integration rings in the supply current once the steps
       grow long
   * - Pin capacitance
     - D ramps with GATE low and D's starting level stored; GATE ramps with
       D low and 0 stored
   * - Constraint grid
     - related (GATE) and constrained (D) slews of 1, 44.72 and 2000 ns.
       Setup and hold are bisected with 0.5 fF and with 50 fF on Q and the
       greater is written, so the table holds for every load. Pulse width is
       bisected with 0.5 fF
   * - Setup (setup_falling)
     - D's 50% point to GATE's falling 50% point. A point fails when Q ends
       more than 10% of the supply from its new rail, or when the D to Q
       delay is more than 10% above the relaxed delay
   * - Hold (hold_falling)
     - GATE's falling 50% point to D's 50% point as D leaves the stored
       level. A point fails when Q leaves the stored rail by more than 10% of
       the supply at any time
   * - Pulse width (min_pulse_width)
     - GATE high from 50% to 50% after D changed while GATE was low, the
       greater of writing a 1 and a 0. A point fails as for setup, with the
       GATE to Q delay. A pulse shorter than its ramp peaks below the supply
   * - Relaxed delay
     - the same transient with the passing end moved out by the bracket's
       width
   * - Brackets
     - setup and hold from minus to plus half the two ramps and 10 stage
       times, pulse width from half a stage time to the ramp and 10 stage
       times
   * - Transient step
     - a tenth of the cell's own stage time (2 ns at tt, 10 ns at ss),
       whatever the ramps and the load, because D and the clock race at the
       pace of the cell's internal nodes
   * - Window
     - as for a table point, 100 of the cell's own stage times and 5 stage
       times at the bench's load after the last edge, because a storage node
       caught near its boundary resolves long after the cell's own clock to
       Q. With the step and the floor halved, or the 100 stage times doubled,
       no setup or hold of the latch or the flop at 0.5 fF moved by more than
       1.8%, within the bisection's 2%. With 10 stage times at 50 fF in place
       of 5, the flop's 50 fF holds did not move and two of its setups at ss
       moved by 1.4 ns (-21.3 to -19.9 and 3.4 to 4.8 ns), where the 0.5 fF
       values are the greater. Each of these jobs was run once with the
       characteriser of commit fab32e1 and those constants changed
   * - Verilog
     - $setuphold(negedge GATE, D, setup, hold) from the typical Liberty at
       constraint point (1, 1) (44.72 ns on both pins), setup and hold each
       the greater of the rise and fall constraints, and $width from the
       pulse width at 44.72 ns. A negative hold is written as it is, so that
       it stays within its table's range. Setup and hold share one
       $setuphold, because the clause on negative timing checks of IEEE Std
       1364-2005 allows negative limits there, while a lone $hold expects a
       non-negative one

Flop characterisation
~~~~~~~~~~~~~~~~~~~~~

The flop dfxtp_1 is characterised by the latch's flow and bisection, with the
clock's rising edge in place of the enable's falling edge. A flop's storage
cannot be set by the operating point, because its slave holds whatever state
the solver finds while CLK is low. Every bench therefore starts with CLK low,
so that the master holds D, and a first rising clock edge (1 ns slew at 1 ns)
stores D's first level before anything is measured.

.. list-table:: Flop conventions
   :header-rows: 1

   * - Item
     - Convention
   * - First clock cycle
     - CLK rises at 1 ns and falls 25 stage times at 0.5 fF later, and D may
       move 25 stage times after that. A measured CLK edge comes at least
       that first cycle and 5 stage times at the bench's load after the
       first rise, so that Q has settled into its load
   * - CLK to Q
     - rising_edge, non_unate. D moves to the new level while CLK is low,
       and CLK rises with the table's slew 25 stage times at 0.5 fF later.
       Energy as for GATE to Q of the latch
   * - Leakage
     - the eight states of CLK, D and Q, each read at the end of a 1 ms
       transient with Gear integration
   * - Pin capacitance
     - D ramps with CLK low and D's starting level stored; CLK ramps with D
       low and 0 stored
   * - Setup (setup_rising)
     - D's 50% point to CLK's rising 50% point. A point fails when Q ends
       more than 10% of the supply from its new rail, or when the CLK to Q
       delay is more than 10% above the relaxed delay
   * - Hold (hold_rising)
     - CLK's rising 50% point to D's 50% point as D leaves the level that
       the first clock cycle stored. A point fails when Q leaves that rail
       by more than 10% of the supply at any time after the first cycle
   * - Pulse width (min_pulse_width on CLK)
     - CLK high (rise_constraint) and CLK low (fall_constraint) from 50% to
       50%, each the greater of writing a 1 and a 0. Before a high pulse D
       moves while CLK is low; before a low pulse CLK stays high while D
       moves, and the pulse lets the master take D. A point fails as for
       setup, with the delay from the pulse's rising edge
   * - Loads
     - setup and hold with 0.5 fF and with 50 fF on Q, the greater written,
       as for the latch; pulse widths with 0.5 fF
   * - Verilog
     - $setuphold(posedge CLK, D, setup, hold), $width(posedge CLK, high)
       and $width(negedge CLK, low), from the typical Liberty at constraint
       point (1, 1) as for the latch

The flop's master does not see the load on Q, yet its setup and hold are
still bisected at both loads, because the 50 fF value is often the greater.
``make liberty`` on commit 19cb624, which made the committed Liberty, printed
a greater 50 fF hold at 8 of the 18 points at tt (by at most 8.0 ns) and at
10 at ss (by at most 18.05 ns), and a greater 50 fF setup at 1 point at tt
(5.1 ns) and 1 at ss (4.16 ns). The committed tables hold only the greater
value, so these counts come from that run's output. Two characterisations of
a stand-in netlist made from the schematic (``python -m characterise``, as
``make liberty`` runs it, before commit f440099 added the flop's
characterisation) had shown the same, a greater 50 fF hold at 8 and at 9 of
the 18 points at tt and at 13 at ss.

The first clock cycle of every flop bench lasts 25 stage times at 0.5 fF
(500 ns at tt, 2.5 us at ss). The extracted flop's clock to Q at 0.5 fF and
a 1 ns slew is 349 ns at tt and 1.75 us at ss in the committed Liberty, longer
than 10 stage times. With a first cycle of 10, ``make liberty`` on commit
6e33b41 stopped in the first delay table on a missing crossing of Q.

Input pin energy
~~~~~~~~~~~~~~~~

OpenSTA adds an input pin's internal energy to the energy of any arc that the
same toggle drives, so input pin energy is written only under a ``when`` that
holds every output through both edges of the pin. Within such a state the
input's toggle is the only event, and its energy is counted once. inv_1 has
none, because every toggle of A moves Y, whose arc already carries that
energy. The Liberty writer fails when a ``when`` allows a state in which an
edge of the pin moves an output, or when two ``when`` of one pin hold in the
same state.

.. list-table:: Input pin energy groups
   :header-rows: 1

   * - Cell
     - Pin
     - when
     - States run
   * - dlxtp_1
     - D
     - !GATE
     - Q stored 0 and 1
   * - dlxtp_1
     - GATE
     - (D & Q) | (!D & !Q)
     - D and Q both 0, both 1
   * - dfxtp_1
     - CLK
     - (D & Q) | (!D & !Q)
     - D and Q both 0, both 1
   * - dfxtp_1
     - D
     - !CLK
     - Q stored 0 and 1
   * - dfxtp_1
     - D
     - CLK
     - Q stored 0 and 1

Each table is one-dimensional, over the pin's own slew (the seven input
slews), with rise_power for the pin rising and fall_power for it falling. The
state is stored as for leakage, the pin then ramps with 0.5 fF on Q, and the
energy is the supply charge from the start of the edge times the supply, less
the leakage after the edge averaged over the last tenth of the window, the
window being that of an arc point at 0.5 fF. Every state that the ``when``
allows is run and the greatest energy is written. Q must stay within 10% of
the supply of its rail over the whole window, or the characterisation stops.

Flip-flop figures
~~~~~~~~~~~~~~~~~

The figures of dfxtp_1 below are read from the committed Liberty, made by
``make liberty`` on commit 19cb624. Setup and hold are at the middle
constraint point (44.72 ns on CLK and on D), and pulse widths at a clock slew
of 44.72 ns.

.. list-table:: Figures of dfxtp_1
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - CLK to Q rising, 1 ns slew, 2.321 fF
     - 371.4 ns
     - 1858 ns
   * - CLK to Q falling, 1 ns slew, 2.321 fF
     - 305.6 ns
     - 1209 ns
   * - Setup, D rising and falling
     - 128.7 and 223.1 ns
     - 226.7 and 1259 ns
   * - Hold, D rising and falling
     - -93.0 and -158.7 ns
     - -134.3 and -814.3 ns
   * - Least CLK high and low pulse
     - 233.2 and 303.5 ns
     - 994.5 and 1459 ns
   * - Pin capacitance of D and CLK
     - 2.19 and 1.92 fF
     - 2.13 and 1.88 fF
   * - Mean leakage over the eight states
     - 19.5 pW
     - 5.2 pW

The aim for the flop's clock to Q was under 300 ns at tt and 1.5 us at ss, and
it is not met. The stand-in netlist made from the schematic gave 194 ns and
950 ns at the same point (the first of the two characterisations in section
Flop characterisation), so most of the difference is the 15.15 fF of wiring
that the pex check reports. Capacitors on the clock phases, X1 and X2 make up
7.56 fF of it in the extraction of commit 7a4b2cc. In a transient of that
extraction at tt (``ngspice -b``, CLK rising in 1 ns, 2.321 fF on Q), 1 fF
added on X2 delays the rise of Q by 25 ns. Moving the clock inverters to the
middle of the cell would shorten the phase lines, at an estimated 20 sites.
The aim stands in the pending list.

Flip-flop benches
~~~~~~~~~~~~~~~~~

The flop's benches run on its extracted netlist at both corners in ``signoff
run``, and their error sweep is shared by benches/overlap_sweep.inc. The
figures of overlap_dfxtp_1, overlap_phases_dfxtp_1 and vmin_dfxtp_1 below come
from ``signoff sim signoff/sky130_dc_sc_lv.toml BENCH`` on commit 7d7b7d0, the
merge that joins the flop's layout to its benches, and the same commands on
commit 7a4b2cc gave the same figures. The mismatch result comes from the
sign-off step of the CI run of commit 5604f55, and the CPU seconds from
benches/cost.py, which watches that step.

overlap_dfxtp_1 (the specification's row of the same name) is one transient
of 135 clock cycles at a 20 ns step. For each clock ramp (10 to 90%) of
200 ns, 1 us and 5 us, D is moved across the rising ramp in 11 positions,
rising and falling, then across the falling ramp in the same way, and a last
cycle with D still lets the next rising edge take every value moved in a
falling ramp. CLK is high for 8 us and low for 2 us between the ramps. A
cycle is an error when Q is not within 10% of a rail as the falling ramp
starts, leaves that rail before the next rising ramp, or differs from a D that
was still from 1 us before the rising ramp to 1 us after it. The bench gave 0
errors at tt and ss. It also prints the latest time after the end of a rising
ramp at which Q crossed half the supply: 529 ns at tt and 6434 ns at ss. Where
D lands near the point of capture Q resolves slowly, and the 8 us high phase
leaves 1.6 us beyond the slowest case at ss.

overlap_phases_dfxtp_1 steps six clock edges at 1 ns and prints, for each
edge, how long ckn and ckp were both below and both above half the supply. The
project's rows overlap_phases_rise and overlap_phases_fall require at least
1 ns, the bench's step, of the both-low overlap on every rising edge and of
the both-high overlap on every falling edge. The other direction was 0 on
every edge.

.. list-table:: Overlap of the clock phases of dfxtp_1, in ns
   :header-rows: 1

   * - Edge and overlap
     - Ramp
     - tt
     - ss
   * - rising, both low
     - 200 ns
     - 87.7
     - 392.5
   * - rising, both low
     - 1 us
     - 117.0
     - 386.2
   * - rising, both low
     - 5 us
     - 326.8
     - 469.4
   * - falling, both high
     - 200 ns
     - 103.7
     - 387.8
   * - falling, both high
     - 1 us
     - 174.8
     - 385.8
   * - falling, both high
     - 5 us
     - 586.4
     - 848.4

overlap_dfxtp_1_mismatch runs the same sweep with the 1 us ramps only and
every second D position (six per ramp, the ends included), over 30 mismatch
samples at tt, and the project's row of that name requires 0 errors in every
sample. All 30 samples gave 0.

vmin_dfxtp_1 writes a 1, a 0 and a 1 at the rising edges of a 100 us clock,
moves D to the opposite value a quarter period after each edge, and lowers
the supply from 0.5 V in 10 mV steps until Q ends a phase more than 10% from
its rail. The least working supply is 260 mV at tt and 350 mV at ss, against
the limit of 400 mV.

.. list-table:: CPU seconds of the flop's benches in the CI run of commit 5604f55
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
   * - overlap_dfxtp_1, with the rerun of its fault
     - 4
     - 132.8
   * - overlap_dfxtp_1_mismatch
     - 30
     - 169.1
   * - overlap_phases_dfxtp_1
     - 2
     - 21.2
   * - vmin_dfxtp_1
     - 2
     - 15.7

The fault overlap_late_slave clocks the whole slave latch from a phase pair
delayed by a second inverter pair with a gate length of 0.25, drawn in
schematic and layout, and turns overlap_dfxtp_1 from 0 errors to 89 at tt and
48 at ss (``signoff sim signoff/sky130_dc_sc_lv.toml overlap_dfxtp_1`` after
``make extract`` on a copy of commit 7a4b2cc with the fault's patch applied).
With the pair at the minimum length (the patch of commit e54ee84, extracted)
the slave's phase lags ckp by 146 ns (tt) and 572 ns (ss) on a falling
1.25 us ramp, and the faulted flop still gives 0 errors, so the flop tolerates
at least that much lag of its slave (design review record, finding T1).

Schmitt inverter
~~~~~~~~~~~~~~~~

schmittinv_1 is the six-transistor Schmitt inverter. Each stack is two series
devices, and a feedback device from Y to each middle node moves the trip point
in the direction of the last output: MN3 lifts NMID towards VPWR while Y is
high and MP3 pulls PMID towards VGND while Y is low.

.. list-table:: Devices of schmittinv_1, L 0.15
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Fingers
     - Width
   * - MN1
     - NMID, A, VGND
     - 1
     - 0.74
   * - MN2
     - Y, A, NMID
     - 3
     - 2.22
   * - MN3
     - VPWR, Y, NMID
     - 5
     - 3.70
   * - MP1
     - PMID, A, VPWR
     - 2
     - 2.24
   * - MP2
     - Y, A, PMID
     - 2
     - 2.24
   * - MP3
     - VGND, Y, PMID
     - 4
     - 4.48

The sizes come from a sizing study (``python studies/schmitt_sizing.py``,
whose output of commit 358854a is committed beside it). It steps the finger
counts at the widest fingers of the template and measures the static trip
points, the output edges against inv_1 under a 2 us input ramp, the delays
from a 1 ns step into 0.5 fF, and the spread of 30 mismatch samples at tt,
with a mismatch draw for every finger. Each candidate is simulated with its
devices alone and again with a parasitic estimate. The estimate gives every
finger the drain and source junctions that the template draws, a whole end
contact at each end of a strip and half of a contact shared by two fingers,
and adds the wiring capacitance of the drawn cell's extraction, scaled by the
candidate's estimated width. For the drawn cell it holds the junctions of the
netlist that ``make extract`` writes and every capacitor of it but those
between two supply nets, and it gives the extracted ss fall ratio of 0.929,
where the devices alone give 0.712. The study runs at 25 C like the corners.
At the 27 C that ngspice assumes otherwise, the study's deck gave 0.867 on the
extracted netlist of commit 7a4b2cc, so the ss fall ratio moves with small
changes. Three things set the sizes.

* The hysteresis grows with the ratio of each feedback device to the stack
  device at its rail, MN3 to MN1 and MP3 to MP1. With ratios of 5 and 2 the
  study gives 127.7 mV at tt with a sigma of 3.32 mV over 30 samples, well
  above 100 mV plus four sigma (113.3 mV). Ratios of 3 and 1.5 give 118.3 mV
  with a sigma of 3.04 mV. The drawn ratios were chosen from an earlier
  output of the study that drew the mismatch once for all fingers of a
  device, which overstates the spread by the square root of the finger
  count. Drawn that way the cell shows a sigma of 7.66 mV.
* MP3 fights MP1 on every rising output edge, and the low-threshold nfet is
  far stronger than the pfet at tt. A single MP1 (1 2 3 1 1 2) leaves the
  rise 3.1 times slower than the fall at tt with the estimate, against the
  library's factor of 2, so MP1 and MP2 have two fingers each and MN2 three.
* The ss fall was meant to set the size (its edge row is below), but every
  feedback finger adds gate capacitance to Y. The feedback pair of 8.18 of
  gate width, with the drains of MN2 and MP2 and 1.9 fF of wiring, loads Y
  more than the 2.321 fF of the edge row.

.. list-table:: Candidates of the sizing study with the parasitic estimate (fingers of MN1 MN2 MN3 MP1 MP2 MP3)
   :header-rows: 1

   * - Fingers
     - ss fall ratio
     - tt fall ratio
     - Hysteresis at tt
     - Sigma
     - Rise over fall delay at tt
     - Sites
   * - 1 3 5 2 2 4 (drawn)
     - 0.929
     - 0.440
     - 127.7 mV
     - 3.32 mV
     - 1.67
     - 11
   * - 2 6 10 4 4 8
     - 0.805
     - 0.428
     - 127.6 mV
     - 2.59 mV
     - 1.66
     - 20
   * - 2 4 5 3 3 4
     - 0.598
     - 0.409
     - 118.1 mV
     - 3.16 mV
     - 1.89
     - 14
   * - 3 5 6 5 5 6
     - 0.570
     - 0.404
     - 115.3 mV
     - 3.00 mV
     - 1.62
     - 19

Doubling the whole cell (2 6 10 4 4 8) keeps the ratios, and so the
hysteresis, and lowers the sigma from 3.32 to 2.59 mV, but it doubles the
cell's own load on Y as well, so the ss fall improves only to 0.805. The fall
needs a stronger input stack beside the feedback pair. Fingers of 2 4 5 3 3 4
meet the edge row at ss and keep 118.1 mV at tt against 112.6 mV for 100 mV
plus four sigma, and the rise is 1.89 times the fall at tt from a 1 ns step
into 0.5 fF, within the library's factor of 2. Their margin on the fall is
0.002 of an estimate. 3 5 6 5 5 6 meets both with 0.570 and 115.3 mV against
112.0 mV, in 19 sites. Stronger input stacks against fewer pfet fingers
(2 4 5 2 2 3, 3 5 7 4 4 6 and 3 5 6 4 4 5) fall faster still, at 0.529 to
0.558, but leave the rise 2.03 to 2.90 times slower than the fall at tt.
Neither sizing is drawn yet, so schmittinv_1 keeps its 11 sites and the ss
fall row stands in the pending list.

On the extracted netlist, ramps of 2 ms each way overstated the hysteresis
by 25.0 mV at tt and 55.7 mV at ss against the bench's 20 s ramps (a copy of
the schmitt bench, run by ``signoff sim`` at commit 7a4b2cc), because near a
trip point the output moves slowly and the input goes on rising meanwhile.
The benches therefore ramp the input over 20 s.

Schmitt figures
~~~~~~~~~~~~~~~

The figures below are from the sign-off run of the commit that adds the
Schmitt inverter's views, on its extracted netlist.

.. list-table:: Figures of schmittinv_1
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Rising input trip point
     - 345.7 mV
     - 349.0 mV
   * - Falling input trip point
     - 218.0 mV
     - 219.6 mV
   * - Hysteresis (limit at least 100 mV)
     - 127.7 mV
     - 129.4 mV
   * - Least supply, in 10 mV steps (limit at most 400 mV)
     - 210 mV
     - 240 mV
   * - Hysteresis at that supply
     - 18.4 mV
     - 24.0 mV
   * - Output fall, Schmitt and inv_1, 2 us input ramp, 2.321 fF
     - 168.8 and 383.8 ns
     - 365.4 and 393.4 ns
   * - Output rise, Schmitt and inv_1, same ramp and load
     - 211.6 and 586.6 ns
     - 295.5 and 613.7 ns
   * - Edge ratio, fall and rise (limit at most 0.6)
     - 0.440 and 0.361
     - 0.929 and 0.482
   * - Pin capacitance of A, from the committed Liberty
     - 8.44 fF
     - 8.09 fF

At -40 C, a corner of the next release, the hysteresis fails the 100 mV row at
tt and at ss.

Over 30 mismatch samples at tt the hysteresis ranged from 122.2 to 135.8 mV
with a sigma of 2.88 mV, and the trip points themselves moved with sigmas of
7.8 mV (rising) and 8.4 mV (falling), mostly together. The project's row
schmitt_hysteresis_mismatch requires 100 mV in every sample. The sizing
study's own 30 samples of the drawn cell give a sigma of 3.32 mV, and the
sizing uses that figure.

The edge rows (schmitt_edge_fall and schmitt_edge_rise) compare the 20 to 80%
output transition of the Schmitt inverter with that of inv_1 in one bench.
Their limit of 0.6 lies below every ratio of the same stacks without the
feedback pair (0.64 to 0.78 in the study with the devices alone, 0.73 to 0.82
with the parasitic estimate), whose edge follows the input only through their
gain. The ss fall is 0.929 and misses it. The devices alone give 0.712 in the
study, so the junctions and wiring on Y cost most of the difference. The
study's 3 5 6 5 5 6 (0.570) and 2 4 5 3 3 4 (0.598) meet the row with the
hysteresis above four sigma, but neither is drawn yet, so the row stands in
the pending list.

The input's 8.4 fF is about five times that of inv_1, because A drives 7.44
of gate width.

Schmitt characterisation
~~~~~~~~~~~~~~~~~~~~~~~~

schmittinv_1 is characterised like inv_1, with the library's thresholds. Its
delays are measured from A at half the supply, which the input passes before
it reaches either trip point (69% of the supply rising, 44% falling at tt), so
every delay is positive and grows with the input slew by the time the input
takes from 50% to its trip point. In the committed Liberty (``make liberty``
at commit 19cb624), at 2.321 fF the fall delay is 118.6 ns at a 1 ns slew and
1488 ns at 2 us at tt. The output transition is set by the cell's own drive
once it trips, so it barely moves with the input slew: 81.6 to 82.2 ns (fall)
and 125.8 to 127.0 ns (rise) from 1 ns to 563.5 ns at tt, where inv_1's delay
and transition follow its input. At the fastest slew the rise is 1.67 (0.5 fF)
to 1.54 (50 fF) times slower than the fall at tt, and the fall 1.16 (0.5 fF)
to 1.26 (50 fF) times slower than the rise at ss.

Schmitt benches
~~~~~~~~~~~~~~~

schmitt ramps A from 0 to the supply in 20 s and back, with 2.321 fF on Y, and
prints the input at which Y crosses half the supply on each ramp (rise_mv and
fall_mv) and their difference (hysteresis_mv, the specification's row
schmitt_hysteresis). Against the static trip points of a DC curve
(benches/schmitt_curve.inc at 0.1 mV steps of Y), the 20 s ramps moved each
trip point by at most 0.06 mV on the schematic and 0.05 mV on the extracted
netlist, at tt and at ss (``signoff sim`` at commit 7a4b2cc, with and without
``--schematic``). The same bench with 30 mismatch samples at tt is the
project's row schmitt_hysteresis_mismatch.

The second simulation (a test marked built) traces the DC curve of A against
Y on the extracted netlist at tt. It holds Y with a voltage source and drives
A from the current in that source through a 1e15 ohm servo, so A settles
where Y draws no current. A against Y has two turning points, the falling and
rising trip points, which must agree with the transient bench within 5 mV. A
DC sweep of A itself is not used, because ngspice leaves the upper branch for
the lower one as soon as the lower one appears. Where the servo leaves A
outside the rails at a point of the sweep, the sweep is run again on a grid
shifted by half a step (benches/schmitt_curve.inc).

schmitt_edge drives inv_1 and schmittinv_1 from one input ramp of 2 us from
20 to 80%, rising and falling, each with 2.321 fF, and prints both output
transitions and their ratio for each edge.

vmin_schmittinv_1 lowers the supply from 0.5 V in 10 mV steps. A supply
passes when A at each rail gives Y within 10% of the opposite rail and the DC
curve shows at least 1 mV of hysteresis; a curve that does not settle counts
as a failing supply.

The fault schmitt_feedback_open leaves the feedback pair out of the schematic
and the layout alike. lvs passes on the faulted cell, and in the sign-off
run its hysteresis fell to 0.0006 mV at tt, which fails schmitt_hysteresis.

.. list-table:: CPU seconds of the Schmitt inverter's benches in a local sign-off run, entered with commit 48e1682
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s
   * - schmitt, with 30 mismatch samples
     - 32
     - 60.9
   * - schmitt under the fault schmitt_feedback_open
     - 2
     - 2.3
   * - schmitt_edge
     - 2
     - 4.4
   * - vmin_schmittinv_1
     - 2
     - 75.0

Views
-----

.. list-table:: Views of a cell
   :header-rows: 1

   * - View
     - Source
     - Made by
   * - Schematic
     - cells/FAMILY/CELL.cdl, written apart from the layout and never
       derived from it
     - not generated
   * - Layout
     - cells/FAMILY/layout.py, a laygo2 design on the template's grids
     - laygo2 for placement and routing, leaf devices drawn by gdstk, GDS
       written by the project's own gdstk exporter into build/ only
   * - LEF
     - the built GDS
     - layout/lef.py, with pins, obstructions, and the antenna gate and
       diffusion areas

laygo2 0.6.9 serves only as the layout database and grid engine. Its GDS
writer ignores the unit scale, drops instance transforms, leaves referenced
cells out and puts labels on layer 0, so gdstk is used there instead, both for
the leaf devices and for writing the GDS. GDS is never committed.

The Verilog model of each logic cell is written by characterise/verilog.py from
the typical Liberty, which it reads with the liberty-parser package (version
0.0.29). The same package parses the output functions and the when conditions
into sympy expressions, so the terms of an and, or or xor are written in
sympy's sorted order, which need not be the order of the Liberty text. For
example ``(A&B)|(!A&C)`` is written as ``(A & B) | (C & ~A)``. A Liberty file
that cannot be read stops the writer with a message that names the file and,
for a syntax error, the line.
