rumba_front_top layout
======================

rumba_front_top is the cell that a chip places. layout/rumba_front_top.tcl reads the analog cell rumba_front (build/layout/rumba_front/rumba_front.gds) and sar_cal's routed block (build/layout/sar_cal/sar_cal.gds, from the stock flow), places them side by side and draws their connections, the five pin bridges, a vss ring and the ports by hand. The cell is 328.8 x 624.1 um (205217 um2, from ``signoff run signoff/rumba_front_top.toml -j 2`` on this revision). Its coordinates are the analog cell's, from x = -7.0 to 321.8 um and from y = -43.0 to 581.1 um.

.. image:: ../layout/rumba_front_top.png

The picture shows the drawing layers up to metal5, so the vss ring, the vdd trunk and the bridges appear.

Building it
-----------

``make top`` builds the cell. It needs rumba_front's GDS and sar_cal's, and sar_cal's GDS needs a run of the stock flow, which takes about two minutes on two cores. The flow reruns only when rtl/sar_cal.sv or a file of the flow's configuration changes, and ``make layout`` builds the leaves and rumba_front without it. The steps after the flow are these.

.. list-table::
   :header-rows: 1

   * - Target
     - Step
   * - build/netlist/sar_cal.spice
     - flow/spice.tcl writes the routed netlist from 6_final.odb with OpenROAD's write_cdl, with the kit's cell ports, fill and tap cells included and power on VDD and VSS
   * - build/layout/sar_cal/sar_cal.gds
     - flow/ports.tcl makes the flow's pin labels ports, and flow/implants.py fills the implant notches between rows (see *sar_cal's routed GDS against the kit's rules*)
   * - build/layout/rumba_front_top/rumba_front_top.gds and .lef
     - layout/rumba_front_top.tcl, which writes the LEF with ``lef write -hide``

The flow now places all fourteen signal pins of sar_cal on its south edge (flow/io_pins.tcl), on metal2. Its supplies are the grid's metal5 straps.

Floorplan
---------

sar_cal (a die of 76.0 x 76.0 um, 5770 um2) sits north of the analog cell, centred over the analog cell's logic pins, with a channel of sixteen metal3 tracks between them at a pitch of 0.9 um, from y = 482.15 um up. sar_cal's pins come down to their tracks on metal2, and the analog cell's logic pins and iref, which end at its north edge on metal4, go up to theirs on metal4, so only the tracks cross other wires. The inputs iref, low_gain, en and clk run on along their tracks to the west edge, and done and code5 to code0 to the east edge.

A 3 um vss ring on metal4 surrounds both blocks 4 um outside them, measured from sar_cal's die. It joins the analog cell's east vss trunk through three 4 um metal4 straps and sar_cal's two VSS metal5 straps through via4 on its west side. vdd leaves the analog cell's north-east vdd metal5 stub as a 3 um metal5 line to the east edge, and a 1.6 um metal5 trunk rises from it east of sar_cal to meet sar_cal's two VDD straps.

Bridges
-------

Each of the five pin pairs that the analog cell leaves apart is joined by one metal5 patch over its 2 um gap, as wide as the pads on either side.

.. list-table::
   :header-rows: 1

   * - Pins
     - Net in the top cell
     - Patch width
   * - gate, g1
     - gate
     - 4.0 um
   * - vcas, g2
     - vcas
     - 4.0 um
   * - vcb, g2b
     - vcb
     - 4.0 um
   * - vc3, g3
     - vc3
     - 4.0 um
   * - d3, d3_feed
     - d3
     - 3.2 um

Pins
----

The ports are labelled in the top cell in the order of spice/rumba_front_top.spice. Positions are in the cell's coordinates. The LEF's vss pin is the ring's west side, and the rest of the ring is an obstruction.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side
     - Metal
     - Position
   * - rf_in
     - west
     - metal5, 3 um
     - y = 226.4 um
   * - rf_out
     - east
     - metal3, 4 um
     - y = 244.0 um
   * - vdd_rf
     - west
     - metal5, 4 um
     - y = 108.5 um
   * - vdd
     - east
     - metal5, 3 um
     - y = 469.0 um
   * - vss
     - west (ring)
     - metal4, 3 um
     - whole height
   * - iref, low_gain, en, clk
     - west
     - metal3, 0.3 um
     - y = 482.15, 483.05, 483.95, 484.85 um
   * - done
     - east
     - metal3, 0.3 um
     - y = 486.65 um
   * - code5 to code0
     - east
     - metal3, 0.3 um
     - y = 491.15 to 495.65 um, 0.9 um apart
   * - s1, d2
     - inside, on top metal
     - metal5
     - x = 78.0 um, y = 229.25 and 239.25 um
   * - sdeg
     - inside, on top metal
     - metal5
     - x = 175.5 um, y = 315.5 um
   * - core_feed
     - inside, on top metal
     - metal5
     - x = 215.7 um, y = 18.0 um

The four inductor pins stay on the analog cell's metal5 pads, so no route lies in series with Ls or Ld.

Extracted capacitance
---------------------

From ``signoff extract signoff/rumba_front_top.toml rumba_front_top rumba_front`` on this revision, the top cell adds 0.64 fF of wiring to rf_in (445.9 fF against 445.3 fF in the analog cell alone), the 8 um of metal5 from the analog cell's edge to the cell's edge. gate carries 474.0 fF, the analog cell's gate and g1 joined. The clocks clk and clk_cmp have no extracted capacitance to rf_in, gate, rf_out, d2, s1 or sdeg. All logic nets together have 2.0 fF to them, 1.6 fF of it from fast to gate inside enable_sw.

Checks
------

``signoff run signoff/rumba_front_top.toml -j 2`` on this revision gives SIGNOFF PASS in 84 s of wall time and 170 s of CPU time. KLayout and Magic DRC find no violation in any of the nine cells, LVS matches each of them with its schematic, the LEF is true of the layout, and the coupling bench (benches/top_coupling.py, which reads the top cell's extraction) gives 0 fF for clock_rf_coupling against its limit of 0.1 fF.

The ring's west side and the rf_in line to the west edge occupy the strip west of Cdc that the analog cell keeps clear for the on-chip spiral of the inductor variant. A top cell for that variant has to place the spiral inside the ring or open the ring there.
