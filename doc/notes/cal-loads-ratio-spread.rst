cal_loads ratio spread
======================

Cause
-----

The first drawing of cal_loads built R_ref from five res_high_po units in series against R_L of five units in parallel. The kit gives each unit an independent mismatch of about 0.51 %, so the ratio R_ref / R_L spread by 0.32 %, over the 0.3 % that the architecture budgets for the resistor ratio. The row load_ratio passed with 0.849 % against its limit of 0.9 %, and one of 300 samples at ss_cold exceeded 0.9 %. No placement can lower this spread, because the model holds no gradient.

Fix
---

R_ref is now ten stages in series, each of two units in parallel. It keeps the value 25 R_L but averages 20 units, so the spread falls to 0.26 %. The row grew from 33 to 47 units. With it the worst of 40 samples is 0.668 % and the sigma over 300 samples at ss_cold is 0.27 %, with none over 0.9 %. The cal_loads layout note gives the runs.
