Crossings and long mismatch run
===============================

The four corners of the sign-off (tt, ss_cold, ss_hot and ff_cold) pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges also allow the crossings below, where a block can run out of headroom or range that the corners never show. You run the shortest bench of each block there with::

   make crossings

which calls ``signoff sim crossings/crossings.toml cmp copy sp cal --corner ss_cold_hv_low,ff_hot_lv_high,tt_hot_lv --samples 0``. The configuration crossings/crossings.toml adds the three corners to signoff/rumba_front.toml, so every bench runs as in the sign-off, with lna_core and bias_dac extracted, and without mismatch. The record below is run C, on this revision, and its whole output is kept in runs/crossings/make-crossings.txt.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_hv_low
     - ss
     - 1.98 V
     - -40 C
     - low
   * - ff_hot_lv_high
     - ff
     - 1.62 V
     - 85 C
     - high
   * - tt_hot_lv
     - tt
     - 1.62 V
     - 85 C
     - typical

Results
-------

Every row of the specification that these benches measure holds at the three crossings. The least margin is at ff_hot_lv_high, where fast transistors at 85 C and 1.62 V with high resistors leave the cascode the least room, and S21 and the tone gain are lowest.

.. list-table:: Run C, ``make crossings``
   :header-rows: 1

   * - Figure
     - Specification
     - ss_cold_hv_low
     - ff_hot_lv_high
     - tt_hot_lv
   * - Calibrated code
     -
     - 34
     - 48
     - 49
   * - code_margin_lsb (R12)
     - at least 2 LSB
     - 29
     - 15
     - 14
   * - Core current error before and after calibration
     - stated
     - -1.91 %, -0.15 %
     - -11.84 %, -1.11 %
     - -13.39 %, -0.64 %
   * - M2 and M2r Vds - Vdsat (R6)
     - 0.15 V or more
     - 0.634 V, 0.663 V
     - 0.318 V, 0.383 V
     - 0.409 V, 0.466 V
   * - Lowest vb from en to done (V1)
     -
     - -0.025 V
     - -0.019 V
     - -0.022 V
   * - done_us
     - at most 3 us
     - 2.053
     - 2.053
     - 2.053
   * - tone_gain_db
     - at least 11 dB
     - 19.27
     - 14.55
     - 16.35
   * - tone_error_db
     - at most 0.5 dB
     - 0.00004
     - 0.0004
     - 0.00002
   * - power_mw
     -
     - 13.33
     - 10.82
     - 10.85
   * - s21_min_db
     - at least 11 dB
     - 19.09
     - 14.35
     - 16.16
   * - s11_max_db
     - at most -7 dB
     - -14.30
     - -11.15
     - -12.41
   * - nf_db
     - at most 4.0 dB
     - 0.785
     - 1.437
     - 1.378
   * - k_min, delta_max
     - above 1, below 1
     - 2.85, 0.9950
     - 3.43, 0.9951
     - 4.11, 0.9953
   * - Comparator offset, plain and swapped (cmp)
     -
     - -0.50 mV, -0.51 mV
     - -0.55 mV, -0.56 mV
     - -0.61 mV, -1.11 mV
   * - Comparator delay (cmp)
     -
     - 1.43 ns
     - 1.81 ns
     - 2.28 ns
   * - Reference copy error (copy)
     - at most 6 %
     - 0.037 %
     - 0.030 %
     - 0.026 %
   * - Smallest DAC step, LSB (copy)
     -
     - 1.19 uA, 2.51 uA
     - 1.20 uA, 2.49 uA
     - 1.20 uA, 2.48 uA

The smallest DAC step is the half unit, as it must be without mismatch. No block stopped working and no row was missed, so no crossing is kept as a row of the sign-off configuration.

Long mismatch run
-----------------

The core_current_mismatch row of the sign-off runs cal_mc at ss_cold on 40 fixed-seed samples. A longer run of the same bench shows where those 40 samples sit in the distribution::

   make mismatch

which calls ``signoff sim signoff/rumba_front.toml cal_mc --corner ss_cold --samples 200`` and then prints the worst, the mean and the standard deviation of core_error_pct from the run's values.csv. Its whole output is kept in runs/mismatch/make-mismatch.txt.

Run D on this revision, with lna_core and bias_dac extracted, gave:

.. list-table:: Run D, ``make mismatch``, core_error_pct at ss_cold
   :header-rows: 1

   * - Samples
     - Worst
     - Mean
     - Standard deviation
     - Samples over 6 %
   * - 200
     - 8.81 % (sample 166)
     - 1.81 %
     - 1.42 %
     - 4 (samples 95, 122, 151 and 166)
   * - 1 to 40, as the sign-off row
     - 3.98 % (sample 28)
     -
     -
     - 0

The row of the specification holds on its 40 fixed samples, but the long run does not: 4 of 200 samples, 2 %, exceed 6 %. The figures are magnitudes, whose mean and standard deviation fit a signed error with a standard deviation of about 2.3 %, against the 1.5 % that the calibration budget of the architecture assumes. The replica against the core is most of it, because the ratio bench of lna_core alone reads a standard deviation of 2.26 % over its 40 samples. The budget took 1.4 % for that term. The kit's threshold mismatch grows by about 1.4 times at L = 0.15 um, and M1r runs at gm/Id near 10 rather than 7, and the budget counted neither. At a fixed 1.25 mA in the replica, a lower gm/Id needs a narrower replica, whose larger threshold spread undoes the gain, so neither the layout nor the sizes of this revision can close it. The miss is listed in signoff/pending and in the design review under R3.
