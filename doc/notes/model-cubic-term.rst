Cubic term of lna_model
=======================

The cubic term g3 was first set from the gate swing of the small-signal model at the transistors' intercept, g3 = -(4/3) gm / v_gs^2. At tt the compiled model then gave an IIP3 of -2.97 dBm against -4.68 dBm on the transistors, because the degeneration feeds the third-order current back to the gate and the output network does not pass it as it passes the fundamental.

The bench now corrects g3 by the model's own intercept error, g3 times 10^((IIP3_model - IIP3_transistor) / 10), and repeats the two-tone run until the two agree within 0.05 dB, at most four times. Three runs, the first guess and two corrections, sufficed at every corner (runs/model/corners.txt).

A polynomial has a second hazard. Far above compression its gain turns and rises again, and with the source inductor entered a decade large the model's gain rose before it had fallen by 1 dB. The compression sweep refuses such a record instead of reporting a point from it.
