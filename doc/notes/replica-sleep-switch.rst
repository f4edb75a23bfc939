Replica sleep switch
====================

The replica's DC degeneration (two 32 ohm poly units in series) now returns to vss through MSR, an nfet_01v8 of 200 um that is on while done is low, and the core's (two units in parallel) through MSC, 800 um with its gate on vdd. At 1.62 V MSR is about 4 ohm and MSC about 1 ohm, and both carry the same drain voltage, so the source networks stay at 1:4. MSC lies inside the loop that Cdeg bypasses, so it is not in the RF path.

The added resistance lowers the current at a given vb by about 6 %, which the calibration takes up: the calibrated code at tt rose from 38 to 42. What the switches cost in current error was read from run G against run F. current_error_after moved from -0.74 to -0.18 % (run F) to -0.31 to +0.77 % (run G), and the worst of 40 mismatch samples of core_current_mismatch from 2.25 % to 3.01 %. Run G also holds the split cascode and the redrawn lna_core, whose new mismatch draws give the replica_ratio row 5.68 % against 5.76 %, so the shift cannot be laid on the switches alone. The switches' own mismatch (0.6 mV of threshold at 200 um) moves the calibrated current by well under 0.1 %.

After done the replica carries 0.002 to 0.004 uA (replica_sleep_ua, run G), and the power at tt falls from 12.09 mW (run F) to 9.88 mW.
