Calibration error beyond 40 samples
===================================

The core_current_mismatch row holds on its 40 fixed samples (worst 3.98 % at ss_cold), but ``make mismatch`` on 200 samples of the same bench found 4 samples over the 6 % limit, the worst at 8.81 %. The replica against the core spreads about 2.3 % (standard deviation, from the ratio bench of lna_core alone and from the magnitudes of the long run), while the calibration budget took 1.4 % for that term. The kit's threshold mismatch of nfet_01v8 grows by about 1.4 times at L = 0.15 um, and the replica runs at gm/Id near 10, and the budget counted neither.

No size was changed in this revision. At the fixed 1.25 mA replica target a lower gm/Id needs a narrower replica, whose larger threshold spread undoes the gain, and a longer channel costs the core its fT. The miss is listed in signoff/pending, so that a change of the replica current or of the channel length can be weighed against the RF rows in a later revision.
