S21 at ss_hot on the drawn macro
================================

The budgets of the modes keep S21 at 14 dB or more at the worst corner. On the drawn leaves it was 14.08 dB at ss_hot (run H). On the drawn macro with Lg at 9.1 nH the sp bench gives 13.73 dB there, 0.27 dB short, while the specification's 11 dB holds.

Three attempts were recorded, each a rerun of the sp bench's small-signal deck at the corner's calibrated code with one value changed (runs/macro-input/lg-ld-sweep.txt).

1. Lg at 8.8 and 8.5 nH, to move the input resonance above the band: 13.79 and 13.80 dB at ss_hot, with S11 at ss_hot rising to -11.77 and -11.12 dB.
2. Ld at 4.3 nH, to centre the output network at ss_hot, where S22 is lowest at 2.325 GHz: 13.62 dB.
3. Ld at 4.0 nH: 13.37 dB.

S21 at ss_hot changes by less than 0.1 dB with Lg and falls with a smaller Ld, so the centring of neither network sets it. It is the gain that the core has at slow transistors, 85 C and 1.62 V with the drawn wiring on the gate and the drain. Lg stays at 9.1 nH and Ld at 4.6 nH, and the datasheet lists the figure as open.
