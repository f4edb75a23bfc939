DAC unit instances
==================

The DAC units were drawn as a few instances with m = 68, 32, 16, 8, 4 and 2. Copies made with m share one mismatch draw, so a mismatch run saw about ten random values for more than 150 units, and the DAC's steps never varied between samples.

Every PMOS unit on pg (base, weights, half unit, MPD, MPVC and the detector) is now its own instance, written as an xschem vector name such as MPB[67:0], and bias_dac holds no m or mult above 1. The copy bench holds vb at its code 32 level and prints the smallest step over all 128 settings of code and half. Over 40 samples at ss_cold it ranged from 0.58 to 1.18 uA on the schematic (`signoff sim signoff/bias_dac.toml copy --corner ss_cold --schematic`) and from 0.18 to 1.18 uA on the extracted layout (`signoff run signoff/bias_dac.toml`), against a half step of about 1.2 uA, so the DAC stayed monotonic in every sample.
