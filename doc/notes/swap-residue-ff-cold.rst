Swap residue at ff_cold
=======================

The swap_residue row runs at ss_cold only. The same bench on the extraction at the other two corners, 40 samples each (``signoff sim signoff/strongarm.toml residue --corner tt`` and ``--corner ff_cold`` on this revision), gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples measured
     - Worst residue
     - Mean, sigma
   * - ss_cold (the row)
     - 40 of 40
     - 1.485 mV
     - -0.83 mV, 0.27 mV
   * - tt
     - 39 of 40
     - 1.263 mV
     - -1.08 mV, 0.14 mV
   * - ff_cold
     - 35 of 40
     - 2.145 mV
     - -1.31 mV, 0.63 mV

At ff_cold the residue exceeds 1.8 mV, and its sigma is back at the level that the 8 um switches gave at ss_cold. The schematic is worse there: ``signoff sim signoff/strongarm.toml residue --corner ff_cold --schematic`` gave a worst residue of 4.23 mV with a sigma of 1.81 mV, 12 of 40 samples beyond 1.8 mV, so the drawing does not cause it. The samples without a figure have an offset with swap high beyond the bench's ramp of 9 mV. The schematic also behaves differently there: with no mismatch it flips at +5.4 mV with swap low and at -6.9 mV with swap high, so at ff_cold it leans against its previous decision, whereas the extraction flips at -2.7 and -0.4 mV. With both inputs fed through 240 ohm the schematic still flips at +7.0 and -7.1 mV at ff_cold and within 0.03 mV of zero at tt, so the lean comes from the comparator itself and not from the source impedances.

This is not mended. If the residue at ff_cold is to be held to the same limit, the bench needs a wider ramp there, and the kick current through the swap switches at ff_cold is the first suspect, as it was at ss_cold (note *Swap switch width*).
