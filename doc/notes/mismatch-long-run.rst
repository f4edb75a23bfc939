Calibration error beyond 40 samples
===================================

The core_current_mismatch row held on its 40 fixed samples (worst 3.98 % at ss_cold), but ``make mismatch`` on 200 samples of the same bench found 4 samples over the 6 % limit, the worst at 8.81 % (mean 1.81 %, standard deviation 1.42 %). The replica against the core spread by about 2.3 % (standard deviation, from the ratio bench of lna_core alone and from the magnitudes of the long run), while the calibration budget took 1.4 % for that term. The kit's threshold mismatch of nfet_01v8 grows by about 1.4 times at L = 0.15 um, and the replica runs at gm/Id near 10, and the budget counted neither. That record is kept in runs/r3/baseline-make-mismatch.txt.

A lower gm/Id at the fixed 1.25 mA replica target needs a narrower replica, whose larger threshold spread undoes the gain, and a longer channel costs the core its fT. The design therefore divides the threshold term instead. M1 and M1r now have 16 ohm and 64 ohm of kit poly in their sources, built from the same unit, which divides the current error of a threshold mismatch by 1 + gm Rdeg, about 1.8. The core's resistor is bypassed at RF by a MIM sized so that the source never turns capacitive by much, Ls rose to 1.6 nH to hold the match, and MB got a source resistor that keeps vb tracking the degenerated replica. Two recorded attempts led there (runs/r3/attempt-1.txt and runs/r3/attempt-2.txt). The first, with a full 40 pF bypass, made K negative below 0.6 GHz and was rejected.

With the change, ``make mismatch`` finds every one of 200 samples within 6 %: worst 3.60 %, mean 1.02 %, standard deviation 0.77 % (runs/mismatch/make-mismatch.txt). Samples 1 to 40, the row's own, reach 2.25 %.
