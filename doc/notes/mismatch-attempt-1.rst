Mismatch attempt 1: fully bypassed source degeneration
======================================================

A threshold mismatch dVth between M1r and M1 moves the calibrated core current by (gm/Id) dVth / (1 + gm Rs), so DC resistance in both sources divides the replica term of the calibration error. The first attempt placed 16 ohm of kit poly (two res_generic_po units of w = 30, l = 20 in parallel) under Ls and bypassed it with a 40 pF MIM, so that the RF source impedance stayed close to Ls. The replica source took the same two units in series, so the ratio is exactly 4, and Ls rose from 0.88 to 0.98 nH to make up for the capacitive part of the bypass in the band. MB in bias_dac got a source resistor of 20 times the core's, because MB carries a fifth of the replica current and vb must rise by the same drop. Without it the DAC would need about half as much current again and would leave its range.

The DC part worked. On the 40 samples of the core_current_mismatch row (schematic leaves), the core current spread by 0.050 mA against 0.11 mA before, and the worst sample read 2.93 %.

The RF part did not. The sp bench read k_min of -6.97 at tt, -15.0 at ss_cold, -12.0 at ss_hot and -2.86 at ff_cold, with S11 above 1 between about 0.2 and 0.56 GHz. Below the series resonance of Ls and the bypass (about 0.8 GHz) the source is capacitive, and M1 turns a source reactance X into a gate resistance of (wT / w) X, which is negative there. At low frequency the source reactance is -w (Rdeg^2 Cdeg - Ls), so a bypass with Rdeg^2 Cdeg ten times Ls gave hundreds of ohms of negative resistance at the gate. The attempt was rejected. The commands and figures are in runs/r3/attempt-1.txt.

If you degenerate the source at DC, keep Rdeg^2 Cdeg near Ls, so that the source never turns capacitive by much.
