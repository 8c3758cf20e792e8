datumcheck
==========

datumcheck is the project's QA kit for cell libraries. It is not built yet, and
each of its checks stands in the pending list. The architecture describes its
checks in its section datumcheck. This page holds the rules that were added to
that description after the second review of the plan, so that the kit is built
with them.

Abutment across narrow cells
----------------------------

A check of cell pairs alone misses a spacing fault that reaches across a narrow
cell. Logic cells whose nwell extends 0.19 beyond each side edge, with a fill
cell of one site between them whose nwell is missing, pass every pair check,
since only one side of each junction has nwell. In a placed row the two nwells
are 0.48 - 0.38 = 0.10 apart, far under the nwell spacing of 1.27 (nwell.2a).

For every layer, the abutment check therefore finds the cells narrower than
that layer's spacing reach. It places each such cell, and each run of such
cells up to the reach, between every pair of neighbouring edge profiles, in
every flip, and checks spacing, width and notch across the whole run. A fill
cell without nwell is one of its limit cases.

Antenna data in the LEF
-----------------------

A LEF without antenna data lets a router pass a long met1 wire into an input,
because it has no gate area to compare. The lef check reports an input pin with
no ANTENNAGATEAREA, and an output pin with no ANTENNADIFFAREA, as findings.
