IIP3 attempt 1: drain load
==========================

The iip3_tt stretch row read -10.197 dBm at tt on the schematic against the specification's -10 dBm. Held-code two-tone runs (runs/iip3/held-code-runs.txt) showed that the cascode drain, not the input, limits linearity at the bench's tone level. Ld (5.7 nH) and Cout (0.62 pF) loaded the drain with about 200 ohm, so each -25 dBm tone put 0.36 V on d2, while M2 has 0.47 V between its Vds and Vdsat. A lower input Q did little: Ls raised from 0.88 to 1.0 nH gave 0.85 dB of IIP3 for 0.45 dB of S21, against about 4 dB for 0.9 dB from the drain load.

Ld is now 5.0 nH and Cout is 0.80 pF (20 x 20 um MIM), which keep the output resonance in the band and lower the drain load to about 140 ohm. Lg, Ls, Rb, Cdc and the core current target are unchanged. The iip3 bench at tt now reads iip3_dbm = -6.09 dBm with two_tone_gain_db = 18.25 dB, so the row is met and the change is kept. The cal bench at tt reads 12.06 mW before and after, and a tone gain of 18.41 dB against 19.26 dB before.

.. list-table:: sp bench, before / after (runs/iip3/baseline.txt, runs/iip3/attempt-1.txt)
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21 band minimum (dB)
     - 15 at tt, 12.5 worst
     - 19.23 / 18.37
     - 19.76 / 18.77
     - 18.10 / 17.23
     - 20.65 / 20.00
   * - S11 band maximum (dB)
     - -10 at tt, -8 worst
     - -13.63 / -14.26
     - -16.37 / -16.50
     - -14.34 / -14.28
     - -12.40 / -14.69
   * - NF at 2.44 GHz (dB)
     - 2.3 at tt, 3.3 at ss_hot
     - 0.841 / 0.846
     - 0.651 / 0.654
     - 1.113 / 1.121
     - 0.541 / 0.542
   * - K minimum
     - above 1.5
     - 2.070 / 2.161
     - 2.396 / 2.518
     - 3.162 / 3.360
     - 1.416 / 1.451
   * - abs(Delta) maximum
     - below 0.8
     - 0.9957 / 0.9952
     - 0.9958 / 0.9952
     - 0.9959 / 0.9953
     - 0.9953 / 0.9949

Every budget that the design met before is met after the change. The K budget was not reached at ff_cold before (1.416) and is not reached after (1.451), and abs(Delta) stays near 0.995 at 0.1 GHz at every corner, as before.

Note that the bench's -25 dBm tones are close to compression. In the held-code runs the two-tone gain at -25 dBm is below its value at -35 dBm by 0.41 dB before the change and 0.22 dB after it, and the intercept read at -35 dBm is -5.34 dBm before the change and -4.36 dBm after it, so the row's figure depends on the tone level.
