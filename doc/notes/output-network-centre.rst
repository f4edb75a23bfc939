Output network below the band
=============================

With Ld at 5.0 nH and Cout at 0.80 pF, S21 peaked near 2.25 GHz and S22 was lowest between 2.1 and 2.3 GHz at every corner, so the upper band edge lost about 0.5 dB. After the split of the cascode and the redrawn lna_core the extracted d2 moved the peak further down, to 2.225 GHz at tt with S22 lowest at 2.200 GHz. The drawn d2 carries about 70 fF of wiring, and the 0.8 pF Cout adds about 0.58 pF in parallel at the drain, which together with Ld set the resonance.

Ld is now 4.6 nH and Cout 0.65 pF. At tt on the extracted lna_core and bias_dac (``signoff sim`` of held-code sweeps, code 42) S22 is lowest at 2.450 GHz and S21 peaks at 2.350 GHz, 16.17 dB, with the band minimum up from 15.58 dB to 15.87 dB. S21 still peaks below the band centre because the gate's voltage gain peaks below the S11 minimum. Ld alone at 4.2 nH also centred S22 but lowered the drain resistance and the band minimum to 15.39 dB. A smaller Cout raises the drain resistance, which costs some IIP3 (see the electrical table).
