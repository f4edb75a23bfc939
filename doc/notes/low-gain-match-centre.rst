Low-gain input match below the band
===================================

In run G the low-gain input match was centred 150 to 300 MHz below the band. S11 in low gain was lowest at 2.13 to 2.28 GHz, and its band maximum was -8.98 dB at ff_cold, within the -7 dB limit but short of the -10 dB aimed at.

Cause
-----

The gate shunt was a 2 pF MIM, 290 ohm of poly and the 5 um switch MSH, about 430 ohm and -j33 ohm at 2.44 GHz in all. In high gain the gate node is about 86 - j218 ohm (de-embedded from the high-gain S11 of the tt run below through Lg, the pad, the bottom plate of Cdc and Cdc). Its susceptance is larger than its conductance, so any conductance placed across it lowers the capacitive reactance of the node. With the shunt the node becomes about 131 - j147 ohm. Lg then resonates the input at a lower frequency, and the higher resistance is carried to the port through the pad L-section as well.

An RC shunt cannot pull the resonance back up, because its admittance never has negative susceptance. Its capacitor only adds to the shift: the same resistance behind 1 pF instead of 2 pF gives about 0.3 dB less margin at ff_cold by hand, and 10 pF gives about 0.1 dB more. The resistance is the knob that counts. A larger one detunes the node less and lowers the Q of the low-gain input, at the cost of less loss ahead of M1.

Fix
---

RSH is now 11 um of res_generic_po instead of 6 um, about 550 ohm, so the shunt is about 680 ohm with MSH at tt. The poly share of the shunt also grows, which makes it steadier over the corners than the switch resistance. By hand, from the shunt seen in the tt and ff_cold runs, 250 ohm more was to give a band maximum of -12.6 dB at tt and -11.2 dB at ff_cold, and 0.9 to 1.2 dB less gain step. The CSH, MSH and bleed are unchanged. In high gain the switch is open and RSH sits behind the 2 pF MIM and the switch's few femtofarads, so the high-gain rows do not move.

The resonance still sits below the band at 2.30 to 2.35 GHz, but the low-gain band maximum is now -12.54 dB or lower at every corner.

The drawing of mode_sw later shrank CSH to 0.5 pF, for the reason given in the note *Gate shunt capacitance in high gain*, and set RSH back to 9 um for the low-gain compression point (note *Gate shunt resistor against low-gain compression*). The figures below are from the schematic with the 2 pF MIM and RSH at 11 um, and the note *mode_sw layout* gives them on the drawn leaf.

Figures
-------

Both columns come from ``signoff sim signoff/rumba_front.toml sp --corner CORNER`` with lna_core and bias_dac extracted and the other leaves from their schematics, on the revision before this change and on this revision. The printed lines are in runs/low-gain-match/. The frequency of the S11 minimum in low gain is read from the bench's plot_low.s2p of the same run, which has 25 MHz steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 low, band maximum (dB)
     - S11 low, lowest at (GHz)
     - Gain step (dB)
     - High-gain S21 band minimum (dB)
     - High-gain S11 band maximum (dB)
     - High-gain NF (dB)
     - High-gain K minimum
   * - tt, before
     - -10.40
     - 2.200
     - 18.31
     - 15.874
     - -15.840
     - 1.218
     - 4.066
   * - tt, after
     - -13.85
     - 2.300
     - 17.11
     - 15.871
     - -15.851
     - 1.221
     - 4.070
   * - ss_cold, before
     - -10.89
     - 2.225
     - 17.99
     - 16.078
     - -18.607
     - 0.962
     - 4.236
   * - ss_cold, after
     - -14.68
     - 2.325
     - 16.81
     - 16.074
     - -18.630
     - 0.964
     - 4.254
   * - ss_hot, before
     - -12.23
     - 2.275
     - 17.45
     - 14.322
     - -16.308
     - 1.653
     - 1.870
   * - ss_hot, after
     - -15.95
     - 2.350
     - 16.45
     - 14.317
     - -16.335
     - 1.658
     - 1.907
   * - ff_cold, before
     - -8.98
     - 2.125
     - 19.72
     - 17.597
     - -14.881
     - 0.764
     - 2.085
   * - ff_cold, after
     - -12.54
     - 2.300
     - 18.23
     - 17.596
     - -14.885
     - 0.766
     - 2.085

The high-gain figures move by at most 0.03 dB. The gain step stays within 15 to 21 dB, with its lowest value 16.45 dB at ss_hot. The low-gain NF falls by 1.0 to 1.3 dB with the lighter shunt (nf_2g44_low, stated), and K and abs(Delta) in low gain stay at 81.8 or more and 0.959 or less.
