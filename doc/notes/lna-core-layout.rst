lna_core layout
===============

layout/lna_core.tcl draws three rows of 5 um x 0.15 um fingers in the same columns. Row 1 holds the input device M1 with the replica M1r, row 2 above it the cascodes, and row 3 below it the steering cascode M3. Each row holds, mirror symmetric, D A2 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A2 D (A a core column, B a replica column, D a dummy on vss): 40 core and 10 replica fingers on a common centroid. The two A2 groups of the suggested pattern meet in the middle and are drawn as one A4, which saves a diffusion break and leaves the pattern symmetric. Each group is one generated nfet_01v8.

.. list-table::
   :header-rows: 1

   * - Row
     - Core columns (40 fingers)
     - Replica columns (10)
     - End columns
   * - 2, top
     - M2a in the two A2 groups and the centre A4 (8 fingers), M2b in the other eight A4 groups (32)
     - M2r
     - dummies
   * - 1, middle
     - M1
     - M1r
     - dummies
   * - 3, bottom
     - M3 in the M2b columns (32), dummies in the M2a columns (8)
     - dummies
     - dummies

M2a is symmetric about the array centre, so it keeps the common centroid of the whole core. Row 3 mirrors row 2 about row 1. Its dummies have the finger count of the column that they fill (20 fingers in all, MD3 in the schematic), so the three rows share one diffusion and poly pattern. LVS drops the dummies because every terminal is on vss. The array sits in a p+ tap ring on vss, and the cell is 41.49 x 25.86 um (1072.9 um2, from ``signoff run signoff/lna_core.toml -j 3`` on this revision).

Drain links
-----------

The d1 and d1r straps are vertical m1 links, one per column, from a row 1 drain strip to the row 2 source strip above it. In the M2b columns the same drain strip also carries a link down to the M3 source strip below it. Every link is 3.7 um long, so M3 sees the same d1 wiring as M2b. LVS needs one d1 and one d1r net, so an m2 bus between rows 1 and 2 joins the links of each net. The down links need no bus of their own, because each one reaches the d1 bus through its drain strip.

Gate lines
----------

.. list-table::
   :header-rows: 1

   * - Net
     - Devices
     - Lines
     - Exit
   * - g1
     - M1
     - m2 above row 1 (0.33 um) and below it (1.2 um), joined at both ends
     - west
   * - g1r
     - M1r
     - m2 below the g1 line
     - east
   * - vcas
     - M2a, M2r
     - m1 above row 2 and m2 below it, joined at both ends
     - west
   * - vcb
     - M2b
     - m1 above the vcas line and m2 below the vcas line, joined at the east end
     - west
   * - vc3
     - M3
     - m2 above row 3 and m1 below it, joined at both ends
     - west

vcas and vcb alternate along row 2, so each group has its own poly and li bars. The vcas groups are contacted on the lines next to the row. The vcb groups reach the outer lines through li stubs on their drain strips, which pass under the vcas lines. Every horizontal line between the rows is on m2, because the d1 links cross it on m1.

Gate contacts
-------------

At L = 0.15 um the kit's generator draws every second finger's poly contact at the top and the others at the bottom (min_allc 0.26 um). The script runs the generator with min_allc 0 and joins the pads of each group with a poly bar, so every M1, M2a, M2b, M2r and M3 finger is contacted at both ends: 80 poly contacts on M1, 16 on M2a, 64 on M2b, 20 on M2r and 64 on M3. M1r is contacted at its bottom end only (10 contacts). It sets a DC bias only, and this lets its fingers run under the g1 line to their own line.

Estimated gate resistance of M1: 3.35 ohm in the fingers, 1.9 ohm in the 80 contacts at 152 ohm each, and about 1.4 ohm in the two m2 lines (0.125 ohm per square, fed at the west end, with the gate current drawn evenly along both lines). The two-row drawing gave 1.3 ohm by the same estimate. The extraction holds capacitance only, so none of this is simulated (see the note No gate resistance in the simulated NF).

Extracted capacitance
---------------------

Wiring capacitance from build/extracted/lna_core.spice, written by ``signoff extract signoff/lna_core.toml lna_core`` on this revision, in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Largest parts
     - Two-row drawing
   * - d1
     - 140.5
     - s1 35.4, d2 35.3, d3 28.3, g1 10.8, vcb 9.6, d1r 6.5, vc3 6.0, vcas 3.0, vss 3.0
     - 97.6
   * - d2
     - 70.2
     - d1 35.3, d2r 13.2, d1r 8.1, vcb 4.8, vcas 4.6, vss 4.3
     - 70.7
   * - d3
     - 53.2
     - d1 28.3, vss 17.2, vc3 7.0, s1 0.5
     -
   * - g1
     - 43.0
     - vss 11.8, d1 10.8, s1 9.4, d1r 4.1, g1r 3.6, s1r 1.7, vc3 0.7, vcb 0.7
     - 39.6
   * - s1
     - 70.0
     - d1 35.4, s1r 13.2, g1 9.4, d1r 8.1, vss 3.0
     - 71.1

The two-row column comes from the same command on the revision before this drawing. Most of the d1, d2, d3 and s1 capacitance is coupling between the interdigitated source and drain strips. M3 adds 43 fF of wiring to d1 (its strips, links and gate line), and the model adds the junctions and overlap capacitance of its 32 fingers on top of that. About 9 fF of each replica coupling (d2 to d2r, s1 to s1r) comes from the replica strips next to the core strips across the diffusion breaks, and about 1 fF from the adjacent m3 straps.

Straps and current density
--------------------------

.. list-table::
   :header-rows: 1

   * - Strap
     - Layer
     - Width
     - Current
     - Capacity at 6.8 mA/um, 90 C
   * - s1, d2
     - m3
     - 3.2 um
     - 5 mA
     - 21.8 mA
   * - s1r, d2r
     - m3
     - 1.1 um
     - 1.25 mA
     - 7.5 mA
   * - d3
     - m3
     - 3.2 um
     - 4 mA in low gain
     - 21.8 mA

A strip carries at most 250 uA on 0.26 um of m1 (0.96 mA/um against 2.8), and a d1 link 250 uA on 0.23 um.

The d3 strap runs over row 3 from x = 3.37 um to the east edge at x = 39.29 um, so it is 35.9 um long and 3.2 um wide. Its 24 via stubs lie between x = 3.67 and 33.42 um. A few-um wide line over the substrate has about 1 nH per mm, so the whole strap is about 36 pH (0.55 ohm at 2.44 GHz). The current is collected evenly along the stubs, which makes the effective inductance from the east edge about 16 pH (5.9 um carrying all of it plus a third of the 29.8 um stub span). Magic extracts no inductance, so the netlist above lna_core must carry this figure wherever the feed wiring is modelled.

Replica ratio
-------------

The ratio bench (benches/ratio.sp) finds the gate voltage at which the replica carries 1.25 mA and compares the core current with 5 mA, with M2a, M2b and M2r on one cascode bias and M3 off.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Samples at ss_cold
     - Worst
     - Sigma of the signed error
   * - ``signoff run signoff/lna_core.toml -j 3``, this revision
     - extracted
     - 40
     - 5.684 % (sample 17)
     - 2.62 %
   * - ``signoff sim signoff/lna_core.toml ratio --corner ss_cold --samples 120``, this revision
     - extracted
     - 120
     - 6.110 % (sample 81)
     - 2.52 %
   * - ``signoff sim ... --schematic --samples 40``, this revision
     - schematic
     - 40
     - 5.063 % (sample 40)
     - 2.34 %
   * - ``signoff sim ... --samples 40``, revision before this drawing
     - extracted
     - 40
     - 5.757 % (sample 8)
     - 2.26 %
   * - ``signoff sim ... --samples 120``, revision before this drawing
     - extracted
     - 120
     - 5.757 % (sample 8)
     - 2.28 %

With no mismatch (``signoff sim signoff/lna_core.toml ratio --corner tt,ss_cold,ff_cold --samples 0``, this revision) the error on the extraction is under 0.001 % at tt, ss_cold and ff_cold. On the schematic it is 0.20 % at ss_cold and 0.24 % at ff_cold, because its nf and diffusion areas differ between core and replica.

The specification's row takes the worst of 40 samples, which is met. Note that the margin is thin. One of 120 samples on this drawing exceeds 6 %. M1 and M1r have the same fingers, neighbours and wiring in both drawings. The kit draws mismatch per device in netlist order, and the new rows add devices to the netlist, so every sample now draws new values for M1 and M1r. The two 120-sample sigmas differ by about one standard error of their difference, which is within what new draws of the same statistics give. The margin to the 6 % limit is set by the device areas, which the layout does not change.
