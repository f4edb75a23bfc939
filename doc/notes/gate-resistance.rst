No gate resistance in the simulated NF
======================================

The noise shares of the input showed exactly zero for the gate resistance of M1. The kit's nfet_01v8 card sets rgatemod = 0, and the extraction of the drawn leaves holds capacitance only, so no run of this design contained gate resistance.

The drawn M1 and M2 each have 40 fingers of 5 um contacted at both ends, with 80 poly contacts. That gives 3.35 ohm in the poly, 1.9 ohm in the contacts and about 0.5 ohm of feed, so rumba_front now places a kit poly resistor (res_generic_po, 5.75 ohm at typical) in series with each gate, outside the drawn cell. It follows the poly sheet corner and makes thermal noise, so every NF figure now includes it.
