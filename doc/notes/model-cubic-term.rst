Cubic term of lna_model
=======================

The cubic term g3 was first set from the gate swing of the small-signal model at the transistors' intercept, g3 = -(4/3) gm / v_gs^2. At tt the compiled model then gave an IIP3 of -2.97 dBm against -4.68 dBm on the transistors, because the degeneration feeds the third-order current back to the gate and the output network does not pass it as it passes the fundamental.

The bench now corrects g3 by the model's own intercept error, g3 times 10^((IIP3_model - IIP3_transistor) / 10), and repeats the two-tone run until the two agree within 0.05 dB, at most four times. Three runs, the first guess and two corrections, sufficed at every corner (runs/model/corners.txt).

A bare polynomial has a second hazard. Ls feeds the third-order current back to the gate, and above some level the loop has no continuous solution, so the gain of the model jumps up instead of compressing. In the first whole sign-off run after the source degeneration the model's gain fell by only 0.8 dB at ss_cold before it jumped at -14 dBm, so the compression sweep refused the record and model_s21 had no value at ss_cold and ff_cold. The channel current is now gm Vlim tanh(vgs / Vlim) with Vlim set from g3, whose series has the same cubic term and which saturates without folding over. The sweep still refuses a gain that rises on the way.
