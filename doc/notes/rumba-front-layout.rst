rumba_front layout
==================

layout/rumba_front.tcl draws the analog cell rumba_front as one Magic cell. It reads the GDS of the six drawn leaves (lna_core, bias_dac, cal_loads, strongarm, enable_sw and mode_sw), places them as subcells, draws every passive of spice/rumba_front.spice with the kit's generators and wires each net by hand. The cell is 310.0 x 516.0 um (159960 um2, from ``signoff run signoff/rumba_front_macro.toml -j 2`` on this revision). Its own coordinates run from x = 0 to 310 um and from y = -36 to 480 um, and the pin positions below are given in them.

.. image:: ../layout/rumba_front.png

The picture shows the drawing layers up to metal5, with the MIM plates.

Floorplan
---------

The input sits on the west edge at mid-height. Cdc is one column of six cap_mim_m3_2 units (28.58 um), mirrored so that its bottom plate strip, rf_in, is the westmost metal of the cell, with the rf_in pin on it at y = 226.4 um. Nothing of the cell lies west of that strip, so the spiral of the on-chip variant can sit beside it. The gate pad joins Cdc's metal5 top plate directly, so the gate line has no length of its own, and the g1 pad faces it across 2.0 um, on a via stack at lna_core's g1 exit.

lna_core sits east of the gate pad. The s1 and d2 pads are metal5 over the east half of their straps, on via stacks down to metal3. The d3 pad covers the east end of the d3 strap, the d3_feed pad faces it 2.0 um further east, and a 3.5 um strip joins that pad to the first top plate of Cd3 (three by two units) directly east of it. Rd3 sits at Cd3's east side, and core_feed runs from it down on metal4 to cal_loads and Cfeed.

The three cascode gate pairs sit in the band between lna_core and mode_sw. g2, g2b and g3 rise on metal4 from lna_core's west exits to metal5 pads, and vcas, vcb and vc3 face them 2.0 um further east. vcas runs to Ccas and Rcas, and vcb and vc3 drop onto mode_sw's MIM top plates. Cout, Rst and Cst sit east of lna_core on the d2 strap's extension, and rf_out leaves Cout's bottom plate on metal3 to the east edge.

mode_sw is mirrored top to bottom above the band, so that its gate shunt MIM is next to Cdc's top plate, which reaches it through a 12 um metal5 bridge. enable_sw and Rb sit above mode_sw, bias_dac and strongarm along the north edge. The degeneration group (Rdeg1, Rdeg2, Rdegr1, Rdegr2 and Cdeg as three by two units) sits east of mode_sw next to its csw and rsw straps. Cdeg's bottom plates join mode_sw's vss strap at one point, which is where the switches of both degenerations return, and a 1.6 um metal4 line takes that point to the north vss strap. cal_loads, Cvdd, Cfeed, Rvdd and Rfeed fill the south part.

The logic pins and iref leave on metal4 lines to the north edge, in one row at y = 479.7 um, with a pitch of 2.08 um or more. vss runs as a 4 um metal4 trunk along the east edge and as metal5 straps along the south and north edges, vdd as a 4 um metal4 trunk beside it and a metal5 strap along the north edge, and vdd_rf as a 4 um metal5 strap to the west edge below Cdc. The west side has no vss strap, because the spiral of the variant needs it clear.

Route strips
------------

The strips that the level above enters as lumped R and L are held in variables at the top of the script. All are metal5.

.. list-table::
   :header-rows: 1

   * - Strip
     - Width (um)
     - Length (um)
   * - s1 strap to s1 pad
     - 3.2
     - 0 (pad on the strap's via stack)
   * - d2 strap to d2 pad
     - 3.2
     - 0 (pad on the strap's via stack)
   * - d3 strap to d3 pad
     - 3.2
     - 0 (pad on the strap's via stack)
   * - d3_feed pad to Cd3's first top plate contact
     - 3.2
     - 3.5
   * - sdeg pad to the Rdeg top contact
     - 3.0
     - 2.4
   * - sdeg pad to the first Cdeg top contact
     - 3.0
     - 7.0

Rsr is drawn as four straight rm5 pieces (209.0, 176.0, 107.5 and 70.72 um, 563.22 um in all, 1.6 um wide) joined by two plain metal5 U-turns and one corner. Each U-turn counts 2.12 squares and the corner 0.56, so the 4.8 squares of the jogs and the 352.0 squares of rm5 make the 356.8 squares of the original 570.9 um. The schematic's Rsr now holds the drawn rm5 length, l = 563.22.

Schematic changes
-----------------

Cdc is now six sky130_fd_pr__cap_mim_m3_2 units of the same size, so that its rf_in plate is metal4, one level higher above the substrate. The kit gives both MIM kinds the same capacitance per area and per perimeter, so the total is unchanged. Rsr's length is the drawn rm5 length, as above. Every other MIM array and resistor keeps its units and values.

Extracted capacitance
---------------------

From ``signoff extract signoff/rumba_front_macro.toml rumba_front`` on this revision, build/extracted/rumba_front.spice gives 71.5 fF from rf_in to vss and 21.7 fF from gate to vss. Most of rf_in's is Cdc's metal4 bottom plate. The extraction also holds 373 fF between gate and rf_in beside the Cdc devices, from the overlap of the two plates outside the MIM's own area.

The gate branches to enable_sw (40 um of 3 um metal5 up beside Cdc and 16 um across) and to mode_sw's shunt MIM are part of the gate net. The branch to enable_sw crosses about 9 um of enable_sw's own wiring before it reaches the gate track, which adds about 3 fF to fast and enable_sw's inner nodes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Centre (um)
   * - rf_in
     - metal5
     - 1.20, 226.40
   * - rf_out
     - metal3
     - 309.50, 244.00
   * - vdd_rf
     - metal5
     - 0.50, 108.50
   * - vdd
     - metal4
     - 302.00, 300.00
   * - vss
     - metal4
     - 308.00, 300.00
   * - iref
     - metal4
     - 57.20, 479.70
   * - en
     - metal4
     - 63.00, 479.70
   * - fast
     - metal4
     - 42.00, 479.70
   * - swap
     - metal4
     - 195.00, 479.70
   * - clk_cmp
     - metal4
     - 168.00, 479.70
   * - half
     - metal4
     - 55.12, 479.70
   * - code0 to code5
     - metal4
     - 10.68, 17.66, 24.64, 31.62, 38.60, 46.87 at y = 479.70
   * - cmp
     - metal4
     - 204.50, 479.70
   * - done
     - metal4
     - 52.50, 479.70
   * - low_gain
     - metal4
     - 50.00, 479.70
   * - s1
     - metal5
     - 78.00, 229.25
   * - sdeg
     - metal5
     - 175.50, 315.50
   * - d2
     - metal5
     - 78.00, 239.25
   * - core_feed
     - metal5
     - 215.70, 18.00
   * - d3
     - metal5
     - 87.20, 220.75
   * - d3_feed
     - metal5
     - 95.20, 220.75
   * - gate
     - metal5
     - 35.70, 226.40
   * - g1
     - metal5
     - 44.50, 226.40
   * - vcas
     - metal5
     - 52.60, 250.40
   * - g2
     - metal5
     - 45.60, 250.40
   * - vcb
     - metal5
     - 48.30, 258.20
   * - g2b
     - metal5
     - 41.30, 258.20
   * - vc3
     - metal5
     - 57.55, 266.00
   * - g3
     - metal5
     - 50.55, 266.00

Checks run
----------

``make netlist layout`` builds the leaves and the cell; build/layout/rumba_front/rumba_front.gds depends on the six leaf GDS files. ``signoff run signoff/rumba_front_macro.toml --only drc,lvs -j 2`` passes DRC (KLayout and Magic) and LVS for the six leaves and rumba_front, in 31 s of wall time and 58 s of CPU time. The whole ``signoff run signoff/rumba_front_macro.toml -j 2`` also passes lock and pex. Those runs came before the configuration had its row, cell_gain_tt, and its fault; the datasheet gives the whole IP's figures on this extraction.
