Gate resistance and feed inductance at the drawn macro
======================================================

Once the analog top is drawn as one cell, every bench simulates that cell's extraction, which holds capacitance only. Two things of the earlier analog top then had no place to go. The gate resistance of the drawn fingers (kit poly resistors in series with the gates of M1, M2a, M2b and M3, because the kit's transistor card has none) is not a drawn part, and drawing real poly resistors there would add to the fingers' own resistance instead of standing for it. The inductance of the d3 feed from M3's drain strap to its MIM (about 0.1 nH moves the gain step by 1.4 dB) is lost in a capacitance-only extraction.

The analog cell therefore keeps five nets apart as pin pairs that face each other across a 2 um gap: gate and g1, vcas and g2, vcb and g2b, vc3 and g3, d3 and d3_feed. The SPICE level above the cell (rumba_front_lumped) joins each pair with the element that the extraction cannot hold: the gate resistors as before, and the d3 feed as straight strips whose inductance follows Grover's expression and whose resistance is the kit metal resistor of the drawn length and width. Where a piece carries only part of the current, because the strap collects the drain current along its length or the bar feeds Cd3's three columns one after the other, its L and R are weighted by the square of that share, which keeps the stored energy. The feed comes to about 26 pH and 0.4 ohm, against the 60 pH that the analog top had estimated. The top cell that a chip places bridges each gap with a short metal patch, so the product has one net where the simulation has the element.

The source route between the sdeg pin and Rdeg and Cdeg is entered the same way, in series with Ls. The lengths and widths of these strips are set in one block at the top of the layout script, and a script test checks that the level above enters the same geometry.
