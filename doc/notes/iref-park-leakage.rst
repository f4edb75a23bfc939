iref park against switch leakage
================================

With en low, enable_sw opened the reference path with one transmission gate and parked the iref pin at vdd through a 1 um PMOS. At fast NMOS, 85 C and 1.62 V the open NMOS of the gate leaked a few microamperes from the pin into the bias_dac input diode. The park PMOS is slow at that corner, so the pin sagged 2.3 mV under vdd and the bench reference, whose output follows its headroom over the last 50 mV, delivered 2.29 uA into the IP against the 0.1 uA that iref_low_current allows. tt and the sf corner showed no such leak.

The reference path is now two transmission gates in series. The node between them (iref_mid) is parked at vdd by a 4 um PMOS while en is low, so the pin-side gate has both ends at vdd and no voltage to leak across. The leakage of the DAC-side gate is fed from vdd through that PMOS and appears in the supply current with en low, which is stated, not in the reference.

A DC run of enable_sw with the bias_dac schematic and the bench reference at fs, 85 C, 1.62 V gave 0.020 uA into iref after the change (2.29 uA before) and 2.93 uA from the supply. With en high the two gates in series drop 82 mV at tt and 219 mV at ss_cold at 50 uA (enable bench of signoff/enable_sw.toml), which leaves the iref pin near 1.06 V at ss_cold, well inside the reference's headroom.
