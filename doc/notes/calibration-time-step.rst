Time step of the calibration transients
=======================================

The calibration benches (cal, cal_mc, cal_drop, mode and the short calibration of the held-code benches) ran with a maximum time step of 0.5 ns, the default that ngspice takes from a 0.5 ns print step. Most of those steps fall between the clock edges, where no node moves and nothing is decided, and cal_mc spent about 206 s on each sample.

The transients now allow steps of up to 10 ns. The clock edges, the co-simulation events and the tone envelope corners still force small steps where the comparator decides and where a tone runs. On two mismatch samples of cal_mc at ss_cold (schematic leaves) the run took 42 s a sample instead of 75 s, and core_error_pct, core_error_2us_pct and the done time were equal to the printed digit. core_error_0p3us_pct moved by 0.0001 % (0.47906 % against 0.47898 %). A maximum step of 2 ns and of 5 ns gave the same figures.

cal_mc also stops its clock 0.25 us after done, because the clock has nothing left to do and its edges still held the step short up to the last read. On the extracted leaves at ss_cold this took the run from 4274 to 3749 time points a sample, and the two samples read 0.36156 % and 0.22098 % against 0.36158 % and 0.2209 % with the clock running. The cal bench still reads the calibrated current with the clock running.
