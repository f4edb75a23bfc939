Mismatch attempt 2: source degeneration with a partial bypass
=============================================================

The second attempt keeps the DC part of the first: 16 ohm of kit poly under Ls (two res_generic_po units of w = 30, l = 20 in parallel, 16.1 ohm at tt), the same two units in series in the replica source, and 321 ohm (res_generic_po, w = 0.8, l = 5.33) under MB in bias_dac. The bypass is smaller, 9.8 pF (70 x 70 um MIM), so that Rdeg^2 Cdeg (2.5 nH at tt) stays close to Ls and the source turns only a little capacitive below the band. The bypass then leaves about 6 ohm and -j5 ohm in series with Ls at 2.44 GHz, which lowers the input resistance, so Ls rises from 0.88 to 1.6 nH. Lg, Cdc, Rb, the drain side and the core current target are unchanged. With gm of M1 at 52.3 mS at tt, gm Rdeg is 0.84.

The long run now closes. ``make mismatch`` at ss_cold, with lna_core and bias_dac extracted, finds every one of 200 samples within 6 %: worst 3.60 % (sample 194), mean 1.02 %, standard deviation 0.77 %, against 8.81 %, 1.81 % and 1.42 % before. Samples 1 to 40, the seeds of the core_current_mismatch row, reach 2.25 %. The change is kept.

.. list-table:: Before / after, lna_core and bias_dac extracted (runs/r3/attempt-2.txt)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - S21 band minimum (dB)
     - 17.02 / 15.73
     - 17.17 / 15.75
     - 15.54 / 14.19
     - 19.02 / 17.64
   * - S11 band maximum (dB)
     - -13.19 / -18.52
     - -15.16 / -17.82
     - -13.51 / -16.71
     - -13.21 / -20.65
   * - NF at 2.44 GHz (dB)
     - 1.08 / 1.16
     - 0.85 / 0.91
     - 1.46 / 1.57
     - 0.67 / 0.73
   * - K minimum
     - 3.50 / 3.72
     - 4.57 / 4.54
     - 6.30 / 1.69
     - 1.88 / 1.93
   * - Calibrated code
     - 39 / 38
     - 55 / 43
     - 52 / 42
     - 11 / 24

The before figures are the sp bench at the four corners on the revision before the change (``signoff sim signoff/rumba_front.toml sp -j 3 --corner tt,ss_cold,ss_hot,ff_cold``), the after figures the same command on this revision. The cal bench at the four corners holds every row after the change: tone gain at least 14.34 dB (ss_hot), done at 2.053 us, tone error at most 0.0002 dB, code margin at least 20 LSB (ss_cold), 12.09 mW at tt, and M2 and M2r at least 0.389 V and 0.458 V above Vdsat (ss_hot). The DAC codes moved towards the middle of the range, because MB now carries the same relative drop as the replica.

At the crossings (``make crossings``) every measured row holds. K falls to 1.22 at ff_hot_lv_high, where high resistors and capacitors at 85 C give the largest Rdeg^2 Cdeg and fast transistors the largest wT. That is above the specification's 1 but below the 1.5 that the architecture budgets, so this is the corner to watch if you enlarge the bypass.
