Model input with the drawn Ls
=============================

The first fit of lna_model, made before the DC source degeneration when Ls was 0.88 nH, held Ls at that drawn value and fitted Cgs, Cp, gm, Cd, gd and Cout to S11, S21 and S22 from 2.15 to 2.75 GHz of the sp bench's wide sweep (run B). S21 at 2.44 GHz agreed within 0.07 dB at every corner, but S11 missed by 2 to 7 dB (tt: -15.45 dB on the transistors, -10.73 dB in the model), because the unweighted residual let S21 dominate and the input branch had too little series inductance to place the resonance.

The fix weighs the S21 residual by its own magnitude and fits Ls as well. In that revision the fitted Ls was 0.89 to 1.25 nH over the corners, which holds the source lead of the drawn core and the feedback through Cgd, and S11 then agrees within 0.3 dB.
