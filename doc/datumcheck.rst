datumcheck
==========

datumcheck is the project's QA kit for standard-cell libraries. It reads a
library description, loads every cell's GDS and LEF, takes each limit from the
kit's own files, and reports what breaks it. The grid and lef checks are
built. The abutment, wells and taps and pin access checks are not built yet
and stand in the pending list.

::

    datumcheck LIBRARY.toml [--check NAME ...] [--report DIR]

Without ``--check`` every built check runs. The report goes to ``--report``
(default ./datumcheck_report).


Library description
-------------------

A description is a TOML file. Paths are relative to the file and may hold
``$PDK_ROOT``, ``$PDK`` and ``$FLOW_HOME``; a glob may name several files. An
unknown key, a missing file or an unset variable stops the run with exit 2.

.. list-table:: Keys of a library description
   :header-rows: 1

   * - Key
     - Meaning
   * - name
     - the library's name in the report
   * - kit
     - the kit folder under ``$PDK_ROOT``, whose deck, layer map and Magic
       tech file are read (a ``[rules]`` table may name others)
   * - site
     - the row site of the cells
   * - tap_policy
     - ``separate`` (taps only in the tap cell) or ``integrated``
   * - technology_lef
     - the technology LEF
   * - tracks
     - the platform's make_tracks.tcl, where the technology LEF gives no
       track offsets
   * - outline
     - GDS layer and datatype of the cell outline
   * - standardc
     - GDS layer and datatype of areaid.standardc, where the cells carry it
   * - views
     - the files of each view that the library ships: lef, gds, liberty,
       verilog, cdl; a view left out is not shipped

The committed descriptions are in qa/: sky130_dc_sc_lv (the project's built
GDS and committed views, outline 235/4), sky130_fd_sc_hd (in ``$PDK_ROOT``,
outline 236/0 with areaid.standardc 81/4) and sky130hs (the platform cells in
``$FLOW_HOME``, which ship LEF, GDS and Liberty, no Verilog and no CDL). None
of them copies a file of the kit.


Rule sources
------------

Every finding names the file and line that its limit came from. A rule that
datumcheck needs and that its source does not hold stops the run with exit 2.

.. list-table:: Where each limit is read
   :header-rows: 1

   * - Source
     - What is read
   * - the kit's KLayout sign-off deck
     - widths and spacings with their rule IDs, from one-line width and space
       statements with their output (nwell.1, nwell.2a, lvtn.1a, lvtn.2,
       difftap.3, npc.1, npc.2, nsdm.1, nsdm.2, psdm.1, psdm.2, li.1, li.3,
       m1.1, m1.2); a rule stated twice with different values stops the run
   * - the technology LEF
     - manufacturing grid, sites, layer directions, pitches and offsets, and
       antenna ratios
   * - the platform's make_tracks.tcl
     - track offsets and pitches where the technology LEF gives no OFFSET
       (sky130hs)
   * - the kit's layer map
     - GDS layer and datatype of each LEF layer and purpose
   * - datumcheck/kit_rules.toml
     - rules that no file states as a number (lvtn.4b, 0.18), each citing the
       kit's design rule manual by rule ID

Cell LEF is read by a strict reader of datumcheck's own, because KLayout's LEF
reader keeps no USE, CLASS, SYMMETRY or antenna statement. GDS is read with
klayout.db, Liberty with the liberty-parser package.


Checks
------

grid
~~~~

Every vertex of every layer of the GDS, and every point of the LEF, lies on the
manufacturing grid. The outline is a whole number of sites wide and one site
high. The pin shape (li1, 67/16) under each signal pin's li1 label is centred
on an li1 column of the track grid. The centre is measured on the labelled GDS
pin shape, not on the LEF port, because a LEF port may rightly hold more of its
own net's li1 (the lef check judges the port). A cell without an outline is a
finding, and a pin without an li1 label is reported as not checked.

lef
~~~

The LEF SIZE, origin, SITE, CLASS and SYMMETRY are compared with the GDS
outline and the site: the size and origin must equal the outline, CLASS must
match the site's, and SYMMETRY must hold X and the site's own symmetries, with
R90 a finding on an outline that is not square. Each LEF pin port must lie on
GDS metal of its own labelled net (``lef.pin_metal`` for port area without
metal, ``lef.pin_net`` for a port over metal of another or of an unlabelled
net). Nets are traced from li1 to met5 through their cuts. Every GDS shape of
a routing layer must lie under a PIN or an OBS (``lef.cover``). Each input pin
needs ANTENNAGATEAREA and each output pin ANTENNADIFFAREA above zero. The pins
of every shipped view (Liberty, Verilog module ports, CDL subcircuit ports)
must agree with the LEF's, and a view that the library does not ship is
reported as not checked, with that reason.


Outputs and exit status
-----------------------

The terminal shows a table of findings and a last line with their count. The
report folder holds report.json (every finding with its cell, rule ID, place in
the cell's own micrometres, measured value, limit, and the file and line of the
limit, and every item not checked with its reason) and markers.lyrdb, a KLayout
marker database that opens over the first GDS file.

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every check ran and found nothing
   * - 1
     - every check ran, and there are findings
   * - 2
     - a check could not run: a missing or unreadable file, a garbled input,
       an unknown layer, a rule not found in its source, or a crash

A check that cannot run is never reported as clean.


Libraries in CI
---------------

``make qa`` runs datumcheck on the three descriptions in qa/ and writes a short
summary of each to reports/ (counts by rule and the first findings of each).
sky130_dc_sc_lv must exit 0, and an exit of 2 on any library fails the step.
The kit's libraries may exit 1. Their findings are the kit's and are reported,
never required to be zero.

.. list-table:: Findings of the make qa run on commit cfb893e
   :header-rows: 1

   * - Library
     - Rule
     - Findings
   * - sky130_dc_sc_lv (5 cells)
     - any
     - 0
   * - sky130_fd_sc_hd (437 cells)
     - grid.pin
     - 1109
   * - sky130_fd_sc_hd
     - lef.symmetry
     - 427
   * - sky130_fd_sc_hd
     - grid.outline, lef.outline
     - 10 and 10
   * - sky130_fd_sc_hd
     - lef.size
     - 7
   * - sky130_fd_sc_hd
     - lef.verilog_pins
     - 6
   * - sky130_fd_sc_hd
     - lef.antenna_diff_area
     - 5
   * - sky130_fd_sc_hd
     - grid.height, grid.vertex, lef.site, lef.cover
     - 4 each
   * - sky130_fd_sc_hd
     - lef.pin_net
     - 1
   * - sky130hs (390 cells)
     - lef.pin_metal
     - 790
   * - sky130hs
     - lef.pin_net
     - 770
   * - sky130hs
     - lef.cover
     - 199
   * - sky130hs
     - lef.antenna_gate_area
     - 29
   * - sky130hs
     - lef.symmetry
     - 12
   * - sky130hs
     - grid.pin
     - 3
   * - sky130hs
     - lef.antenna_diff_area
     - 2
   * - sky130hs
     - lef.liberty_pins
     - 1

hd's grid.pin findings are pins whose centre lies off its li1 column (the
first ones in the report by 0.01 to 0.02). hd does not centre its pins on the
columns, so these measure the distance from the project's policy; whether a
via still fits on the column is the pin access check's, which is not built.
Almost every hd cell declares SYMMETRY X Y R90 on an outline that is not
square. The fill and tap cells of hd have no outline on 236/0, and four
isowell tap cells name the double-height site with a single-height outline.
Most of the hs pin findings are the VNB and VPB ports of the merged LEF, drawn
on met1 over the VGND and VPWR rails. reports/ holds the first findings of each
rule.

On one core, the grid check ran over the whole hd library at about 520 cells
per second, and grid and lef together at about 16 cells per second, of which
about 10 s is liberty-parser reading hd's 12.8 MB Liberty. ``make qa`` took
111 s and 114 CPU s for the three libraries in that run, against its budget of 120 CPU s,
most of it reading the two hs Liberty files.


Rules for the checks not built yet
----------------------------------

Abutment across narrow cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
