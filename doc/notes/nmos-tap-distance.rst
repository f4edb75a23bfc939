NMOS tap distance
=================

The first bias_dac layout had p-taps only in the ring round the block, whose bottom side runs under the tallest NMOS devices. The small NMOS devices sit at the top of the NMOS row next to the routing channel, and Magic's latch-up rule (LU.2) found their n-diffusion more than 15 um from a p-tap.

A p-tap strip now runs the width of the block just above the NMOS gate contacts and meets the ring at both ends, so every NMOS lies within a few micrometres of a tap.
