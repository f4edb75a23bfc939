Tie cell padding in the flow
============================

The first flow run stopped in detailed placement with DPL-0039. The padding script named the tie cell by its Liberty cell, through get_lib_cells, and set_placement_padding -masters matched none of the resulting names.

flow/padding.tcl now names the master sky130_fd_sc_hd__conb_1 directly. It runs before each legalisation, so every conb_1 keeps one free site on either side.
