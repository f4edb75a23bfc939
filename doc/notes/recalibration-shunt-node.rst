Recalibration moved by the gate shunt node
==========================================

In run G the mode bench's second calibration, after a 100 ns en drop, ended 1 LSB below the first at ss_cold (46 against 47) and 0.5 LSB below at ss_hot. The same run with low_gain held low, and with low_gain held high and never changed, gave the same 46, so the shift did not come from the mode.

The en clamp pulls the gate from 0.95 V towards vss, and the 2 pF shunt MIM pulled the open shunt node about 0.5 V below vss with it. That node then returned through its 100 kohm bleed with a 200 ns time constant, and at the first decisions of the next search it still stood 77 mV away from where it stood in the first calibration. The current it drove through the MIM moved the gate by about 1.2 mV and the replica drain by about 0.8 mV, a third of an LSB, which turned the marginal second decision of search A.

The shunt switch is now closed whenever done is low as well as in low gain (sh = NAND(done, not low_gain) in mode_sw), so the shunt node stays at vss through the en clamp, the start-up and the searches, and it is already at its rest level when the switch opens at done. The shunt is behind a MIM, so closing it during the calibration does not touch any DC level that the calibration sets.
