Via pads beside the north pin lines
===================================

The second LVS of rumba_front found en shorted to rep. rep rose on a metal4 line 0.75 um beside en's pin line, and the 1.6 um via4 pads at the ends of both lines overlapped the other line. rep now leaves its vertical line in the band below mode_sw and rises east of mode_sw instead, clear of the pin lines.

The same run found enable_sw's gate track open. Its via4 pad had been moved off the via3 and no longer touched the via3's small metal4 pad, and a short metal4 piece now joins them.
