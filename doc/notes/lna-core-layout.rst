lna_core layout
===============

layout/lna_core.tcl draws two rows of 5 um x 0.15 um fingers in the same columns: M1 with the replica M1r in row 1, the cascodes M2 and M2r above them in row 2. Each row holds, mirror symmetric, D A2 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A4 B A2 D (A a core finger, B a replica finger, D a dummy on vss): 40 core and 10 replica fingers on a common centroid. The two A2 groups of the suggested pattern meet in the middle and are drawn as one A4, which saves a diffusion break and leaves the pattern symmetric. Each group is one generated nfet_01v8. The whole array sits in a p+ tap ring on vss, and the cell is 41.49 x 18.46 um (765.9 um2).

The d1 and d1r straps are vertical m1 links, one per column, from a row 1 drain strip to the row 2 source strip above it. LVS needs one d1 and one d1r net, so an m2 bus between the two gate lines joins the links of each net.

Gate contacts
-------------

At L = 0.15 um the kit's generator draws every second finger's poly contact at the top and the others at the bottom (min_allc 0.26 um). The script runs the generator with min_allc 0 and joins the pads of each group with a poly bar, so every M1, M2 and M2r finger is contacted at both ends: 80 poly contacts on M1, 80 on M2, 20 on M2r. M1r is contacted at its bottom end only (10 contacts). It sets a DC bias only, and this lets its fingers run under the g1 line to their own line. Estimated gate resistance of M1: 3.35 ohm in the fingers, 1.9 ohm in the 80 contacts at 152 ohm each, and under 1 ohm in the li, m1 and m2 feed, so about 6 ohm. With contacts at one end it would be about 18 ohm. The extraction holds capacitance only, so none of this is simulated (see gate-resistance.rst).

The top contacts cost gate capacitance. The same layout with M1 contacted at the bottom only extracts 22.9 fF of g1 wiring, against 39.6 fF with both ends.

Extracted capacitance
---------------------

From build/extracted/lna_core.spice, in fF:

- g1: 13.15 to vss, 9.95 to s1, 7.52 to d1, 3.60 to d1r, 2.61 to g1r, 2.04 to s1r, 0.66 to vcas, 0.07 to d2r; 39.6 in all. The removed estimate was 15.
- d2: 4.35 to vss, 35.26 to d1, 13.35 to d2r, 9.70 to vcas, 8.05 to d1r; 70.7 in all. The removed estimate was 15.
- s1: 4.05 to vss, 35.26 to d1, 13.35 to s1r, 9.95 to g1, 8.05 to d1r; 71.1 in all. The removed estimate was 10.

Most of the d2 and s1 capacitance is coupling between the interdigitated source and drain strips. About 9 fF of each replica coupling (d2 to d2r, s1 to s1r) comes from the replica strips next to the core strips across the diffusion breaks, and about 1 fF from the adjacent m3 straps.

Current density
---------------

The s1 and d2 straps are 3.2 um of met3 and the s1r and d2r straps 1.1 um (6.8 mA/um at 90 C: 21.8 mA and 7.5 mA). A strip carries at most 250 uA on 0.26 um of m1 (0.96 mA/um against 2.8), and a d1 link 250 uA on 0.23 um.

Replica ratio
-------------

The ratio bench (benches/ratio.sp) finds the gate voltage at which the replica carries 1.25 mA and compares the core current with 5 mA. On the extraction the error is under 0.001 % at tt, ss_cold and ff_cold with no mismatch (0.2 % on the schematic, whose nf and diffusion areas differ between core and replica). Over 40 mismatch samples at ss_cold the worst is 5.757 % (sample 8), sigma 2.26 %; on the schematic it is 5.03 %, sigma 2.34 %. The margin to the 6 % limit is set by the device areas, which the layout does not change.
