sar_cal's routed GDS against the kit's rules
============================================

The first GDS of sar_cal from the stock flow passed LVS only after its pin labels became ports (see *sar_cal's pins in the routed GDS*), and it failed DRC in two ways.

Cells that the rules refuse
---------------------------

Magic's full rules found licon.8a (poly overlap of a poly contact) inside every sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow used as input, output and hold buffers, and in a later run inside a2111oi_0. The kit's KLayout deck found npc.2 (nitride cut spacing) inside o2bb2ai_1 and fa_1. These are errors of the kit cells themselves, wherever they are placed, so flow/config.mk now lists the clkdlybuf4s15, a2111oi, o2bb2ai and fa cells in DONT_USE_CELLS and sets ADDER_MAP_FILE empty, so that synthesis maps no full adders. The flow then uses clkdlybuf4s25_1 and dlygate4sd3_1 for its hold buffers.

Implant notches between rows
----------------------------

Each run then left one to four errors of psdm.1, psdm.2 or hvtp.2 at a junction of four cells on a shared row edge, such as a tap cell, a flipped dfstp_1 and their neighbours in the row below. The cells end their implants at different heights, and the union has a notch or a corner gap under 0.38 um. A different placement moves the junction, so a list of cells does not cure it.

flow/implants.py mends the block after the flow. For nsdm, psdm, hvtp and npc it finds every space and notch under the rule in the merged layer, fills a box grown by the rule round each, keeps the fill off diffusion and off the opposite implant, and repeats until nothing is left. On this revision it fills four boxes of psdm, and the block passes the kit's KLayout deck and Magic's rules. The top cell reads the mended GDS with ``gds readonly true``, because Magic regenerates implants from its own layers and would drop the fill.

The flow bench still passes on the changed configuration. ``signoff sim signoff/rumba_front.toml flow`` gives a setup slack of 26.42 ns, a hold slack of 0.123 ns, a gating slack of 0.272 ns and no violations.
