Dummy gate pads in row 3
========================

The first drawing of row 3 in lna_core failed the poly spacing rule (poly.2, 0.21 um) in KLayout and Magic, at the gate pads of the multi-finger dummies. The generator runs with min_allc 0, so a group contacted at one end only gets a pad on every finger at that end, and neighbouring pads are 0.15 um apart.

Each dummy group in row 3 now has a poly bar across its pads, as the groups contacted at both ends have, which merges the pads into one shape.
