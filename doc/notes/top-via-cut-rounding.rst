Via cuts lost to rounding in the top cell
=========================================

The first LVS of rumba_front_top found eleven of the analog cell's logic pins open. Each is joined to its channel track by a via3 at the pin's x position, and Magic wrote a cut for only four of the fifteen. The contacts were drawn at the minimum of 0.32 um, and at pin positions off the 10 nm grid, such as 46.87 um, Magic rounded the contact to 0.315 um, under the size at which it writes a cut.

layout/rumba_front_top.tcl now draws every contact 10 nm over its minimum, and all fifteen cuts are written.
