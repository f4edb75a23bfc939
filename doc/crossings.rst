Crossings and long mismatch run
===============================

The four corners of the sign-off (tt, ss_cold, ss_hot and ff_cold) pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges also allow the crossings below, where a block can run out of headroom or range that the corners never show. You run the shortest bench of each block there with::

   make crossings

which calls ``signoff sim crossings/crossings.toml cmp copy sp cal mode --corner ss_cold_hv_low,ff_hot_lv_high,tt_hot_lv,fs_hot_lv_high,sf_hot_lv_high --samples 0``. The configuration crossings/crossings.toml adds these five corners to signoff/rumba_front.toml, so every bench runs as in the sign-off and without mismatch. The first record below was made when only lna_core and bias_dac were drawn and only the first three corners and four benches existed, and the section Drawn macro gives the run on the drawn macro. The record below is run C, on this revision, and its whole output is kept in runs/crossings/make-crossings.txt.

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

Every row of the specification that these benches measure holds at the three crossings. The least margin is at ff_hot_lv_high, where fast transistors at 85 C and 1.62 V with high resistors leave the cascode the least room, and S21 and the tone gain are lowest. K is lowest there too, because the bypassed source degeneration of M1 has its largest Rdeg^2 Cdeg with high resistors and capacitors at 85 C, and the fast transistors have the largest fT. Its 1.22 meets the specification's 1 but not the 1.5 of the architecture's budget.

.. list-table:: Run C, ``make crossings``
   :header-rows: 1

   * - Figure
     - Specification
     - ss_cold_hv_low
     - ff_hot_lv_high
     - tt_hot_lv
   * - Calibrated code
     -
     - 32
     - 48
     - 44
   * - code_margin_lsb (R12)
     - at least 2 LSB
     - 31
     - 15
     - 19
   * - Core current error before and after calibration
     - stated
     - -0.10 %, -0.10 %
     - -12.49 %, -0.57 %
     - -10.42 %, -0.42 %
   * - M2 and M2r Vds - Vdsat (R6)
     - 0.15 V or more
     - 0.634 V, 0.663 V
     - 0.316 V, 0.383 V
     - 0.408 V, 0.466 V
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
     - 17.86
     - 13.26
     - 15.08
   * - tone_error_db
     - at most 0.5 dB
     - 0.0007
     - 0.0003
     - 0.0004
   * - power_mw
     -
     - 13.34
     - 10.87
     - 10.87
   * - s21_min_db
     - at least 11 dB
     - 17.71
     - 13.09
     - 14.92
   * - s11_max_db
     - at most -7 dB
     - -17.99
     - -15.37
     - -17.09
   * - nf_db
     - at most 4.0 dB
     - 0.852
     - 1.559
     - 1.481
   * - k_min, delta_max
     - above 1, below 1
     - 3.00, 0.9954
     - 1.22, 0.9958
     - 4.39, 0.9958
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
     - 1.20 uA, 2.48 uA
     - 1.20 uA, 2.48 uA

The smallest DAC step is the half unit, as it must be without mismatch. No block stopped working and no row was missed, so no crossing is kept as a row of the sign-off configuration.

Skewed process corners
----------------------

The kit's skewed corners pair fast NMOS with slow PMOS (fs) and the reverse (sf). crossings/crossings.toml adds each at 85 C, 1.62 V and high passives, where NMOS leakage is largest (fs) and the core has the least gm (sf), and ``make crossings`` runs them with the other crossings. cal, sp and mode were run there once on revision dfddf3e, with every leaf extracted (``signoff sim crossings/crossings.toml cal sp mode --corner fs_hot_lv_high,sf_hot_lv_high --samples 0``, whole output in runs/crossings/skewed-corners.txt). Every measured row holds at both.

.. list-table:: Skewed corners, revision dfddf3e
   :header-rows: 1

   * - Figure
     - Limit
     - fs_hot_lv_high
     - sf_hot_lv_high
   * - Calibrated code, code_margin_lsb
     - at least 2 LSB
     - 50.5, 13
     - 46, 17
   * - Core current error before and after calibration
     - stated
     - -15.01 %, -0.35 %
     - -11.94 %, -0.63 %
   * - M2a and M2r Vds - Vdsat
     - 0.15 V or more
     - 0.398 V, 0.461 V
     - 0.325 V, 0.388 V
   * - done_us, tone_gain_db, tone_error_db
     - at most 3 us, at least 11 dB, at most 0.5 dB
     - 2.053, 13.93, 0.0013
     - 2.053, 14.11, 0.0004
   * - Current into iref with en low
     - -0.1 to 0.1 uA
     - 0.027 uA
     - 0.000004 uA
   * - Supply current with en low and clk running, reference and sar_cal apart
     - stated
     - 3.86 uA
     - 0.17 uA
   * - s21_min_db, s11_max_db, nf_db
     - at least 11 dB, at most -7 dB, at most 4.0 dB
     - 13.78, -12.34, 1.72
     - 13.98, -12.17, 1.67
   * - k_min, delta_max
     - above 1, below 1
     - 2.62, 0.9960
     - 2.44, 0.9960
   * - Low gain: S11 band maximum, gain step, settling
     - at most -7 dB, 15 to 21 dB, at most 100 ns
     - -12.17 dB, 16.65 dB, 28.0 ns
     - -11.97 dB, 16.74 dB, 30.0 ns
   * - mode: code hold, recalibration shift
     - 0 LSB
     - 0, 0
     - 0, 0

At fs_hot_lv_high the current from the supplies with en low, the reference and sar_cal apart, is 3.86 uA, because the open DAC-side gate of the iref switch leaks from its parked middle node into the bias_dac input diode (note *iref park against switch leakage*). The reference itself delivers 0.027 uA there.

Drawn macro
-----------

``make crossings`` was run again on revision bdd91fd, in which every bench simulates the drawn analog cell rumba_front from its extraction, at all five crossings (``signoff sim crossings/crossings.toml cmp copy sp cal mode --corner ss_cold_hv_low,ff_hot_lv_high,tt_hot_lv,fs_hot_lv_high,sf_hot_lv_high --samples 0``, whole output in runs/crossings/macro-crossings.txt). Every row of the specification and every mode row holds at every crossing. The command exits with an error because of one project row, power_after_done_tt, which states the power after done at tt and 1.8 V. At ss_cold_hv_low, with 1.98 V on both supplies, that power is 10.84 mW against the row's 10.5 mW, a supply that the row does not cover. The specification's power limit of 20 mW holds there with 9 mW to spare (power_tt reads the same 10.84 mW).

.. list-table:: Crossings on the drawn macro, revision bdd91fd
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_hv_low
     - ff_hot_lv_high
     - tt_hot_lv
     - fs_hot_lv_high
     - sf_hot_lv_high
   * - s21_min_db
     - at least 11 dB
     - 17.41
     - 12.52
     - 14.49
     - 13.43
     - 13.67
   * - s11_max_db
     - at most -7 dB
     - -12.31
     - -10.80
     - -11.39
     - -11.53
     - -11.48
   * - nf_db
     - at most 4.0 dB
     - 0.91
     - 1.71
     - 1.61
     - 1.71
     - 1.65
   * - k_min
     - above 1
     - 3.57
     - 1.88
     - 5.13
     - 2.66
     - 2.45
   * - tone_gain_db
     - at least 11 dB
     - 17.42
     - 12.67
     - 14.60
     - 13.57
     - 13.79
   * - code_margin_lsb
     - at least 2 LSB
     - 29
     - 10
     - 15
     - 12
     - 15
   * - Core current error after calibration
     - stated
     - -0.30 %
     - -0.92 %
     - -0.43 %
     - -1.09 %
     - -0.58 %
   * - M2a and M2r Vds - Vdsat
     - 0.15 V or more
     - 0.637, 0.663 V
     - 0.323, 0.383 V
     - 0.413, 0.465 V
     - 0.401, 0.462 V
     - 0.325, 0.387 V
   * - Low gain: gain step, S11 band maximum
     - 15 to 21 dB, at most -7 dB
     - 18.21, -11.27 dB
     - 16.59, -12.67 dB
     - 17.19, -12.57 dB
     - 16.81, -13.54 dB
     - 16.90, -13.31 dB
   * - mode_settle
     - at most 100 ns
     - 19.8 ns
     - 27.2 ns
     - 24.7 ns
     - 28.4 ns
     - 30.5 ns
   * - Current into iref with en low
     - -0.1 to 0.1 uA
     - 0.000002 uA
     - 0.0056 uA
     - 0.0002 uA
     - 0.027 uA
     - 0.000004 uA
   * - Power after done
     - 20 mW (specification), 10.5 mW at tt and 1.8 V (project)
     - 10.84 mW
     - 8.82 mW
     - 8.85 mW
     - 8.80 mW
     - 8.84 mW

ff_hot_lv_high is again the least comfortable crossing: S21 12.52 dB, K 1.88 and the M2a headroom 0.323 V. The mode rows (code hold and recalibration shift) are 0 LSB at all five.

Long mismatch run
-----------------

The core_current_mismatch row of the sign-off runs cal_mc at ss_cold on 40 fixed-seed samples. A longer run of the same bench shows where those 40 samples sit in the distribution::

   make mismatch

which calls ``signoff sim signoff/rumba_front.toml cal_mc --corner ss_cold --samples 200`` and then prints the worst, the mean and the standard deviation of core_error_pct from the run's values.csv. Its whole output is kept in runs/mismatch/make-mismatch.txt.

Run D on this revision, with lna_core and bias_dac extracted, gave:

.. list-table:: Run D, ``make mismatch JOBS=3``, core_error_pct at ss_cold
   :header-rows: 1

   * - Samples
     - Worst
     - Mean
     - Standard deviation
     - Samples over 6 %
   * - 200
     - 3.60 % (sample 194)
     - 1.02 %
     - 0.77 %
     - 0
   * - 1 to 40, as the sign-off row
     - 2.25 % (sample 25)
     -
     -
     - 0

Every one of the 200 samples holds the 6 % limit, and none exceeds 4 %. Before the DC source degeneration of M1 and M1r, the same run found 4 samples over 6 % (worst 8.81 %, mean 1.81 %, standard deviation 1.42 %), because the replica against the core spread by about 2.3 % against the 1.4 % that the calibration budget took for that term. The degeneration divides that term by 1 + gm Rdeg, about 1.8. The note on the calibration error beyond 40 samples and the two attempt records under runs/r3/ give the figures of each step.

Milestone 4 revision
^^^^^^^^^^^^^^^^^^^^

The modes and the replica sleep switches (revision f4d1767) changed the mismatch draws of the 40 samples of the row, whose worst moved from 2.25 % (run F) to 3.01 % (run G) and 3.09 % (the CI run of f4d1767). ``make mismatch`` was run on f4d1767 during the design review of that revision, and the spread did not grow:

.. list-table:: ``make mismatch`` on revision f4d1767, core_error_pct at ss_cold
   :header-rows: 1

   * - Samples
     - Worst
     - Mean
     - Standard deviation
     - Samples over 6 %
   * - 200
     - 3.14 %
     - 0.96 %
     - 0.72 %
     - 0

Only the summary line of that run is kept here, not its values.

Drawn macro
^^^^^^^^^^^

``make mismatch`` was run on revision e5017ea, in which cal_mc simulates the drawn analog cell rumba_front from its extraction (runs/mismatch/macro-200.txt). The later changes of the gate shunt resistor and the d3 feed's lumped strips sit behind MIMs or carry no current in high gain, so they do not enter the calibrated DC current. The first 40 samples of this run and the 40 samples of run I can be compared for that.

.. list-table:: ``make mismatch`` on revision e5017ea, core_error_pct at ss_cold
   :header-rows: 1

   * - Samples
     - Worst
     - Mean
     - Standard deviation
     - Samples over 6 %
   * - 200
     - 3.15 %
     - 1.01 %
     - 0.75 %
     - 0

The worst of the 200 is sample 1, which is also the worst of the 40 that the row runs, so the row's figure is the worst seen here too. The mean and the spread are within 0.05 % of the milestone 4 run.
