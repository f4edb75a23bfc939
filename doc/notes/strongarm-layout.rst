strongarm layout
================

layout/strongarm.tcl draws the comparator with the kit's device generators and hand-drawn wiring. The cell is 46.2 x 43.9 um (2031.6 um2), with 229.6 fF of extracted wiring capacitance, from ``signoff run signoff/strongarm.toml -j 2`` on this revision.

.. image:: ../layout/strongarm.png

Arrangement
-----------

The cell is mirror symmetric about a vertical axis through the tail device, except for the logic, which sits at the right end.

.. list-table::
   :header-rows: 1

   * - Region
     - Contents
   * - PMOS row, top
     - M5 and M6, the output inverters' PMOS, the precharge devices, the PMOS swap switches (each 16 um drawn as two 8 um devices), then the logic PMOS
   * - Main channel
     - 17 metal3 tracks, each device terminal reached by a vertical metal2 line
   * - NMOS row
     - MTAIL on the axis, M3 and M4, the output inverters' NMOS, the NMOS swap switches, then the logic NMOS
   * - Input pair, below
     - M1 and M2 in two rows of four fingers with the pair channel between them, and a p-tap strip at the bottom

The right half is drawn from the axis outwards and the left half is its mirror image with the nets of the other input. M3 faces M4, M5 faces M6, and each swap switch of the gp side faces its partner of the gn side at the same distance from the axis, so both sides have the same devices and the same wiring.

Input pair
----------

Each pair row is one four-finger nfet_01v8 (W 4 um, L 0.5 um per finger) with a dummy finger at each end. Row 1 holds A A B B and row 2 above it B B A A, where A is M1 (gate gp, drain fn) and B is M2 (gate gn, drain fp). The two devices thus share one centroid, and the arrangement is also symmetric about the axis with A and B exchanged. The tail strips lie at both ends and in the middle of each row, so every drain strip is shared by two fingers of one device.

Both rows face the pair channel with their gate contacts and drain vias. Row 1 lands on the lower four tracks and row 2 on the upper four, so no metal2 line of one row crosses a track of the other. fn, fp, gp and gn rise to the main channel on metal4 at mirrored places (fn at -1.2 um, fp at +1.2 um, gp and gn at -2.4 and +2.4 um), and the tail on the axis. The dummies and every tail strip join a metal1 bar on the far side of their row, so LVS drops the dummies as shorted.

Matching of the latch nodes
---------------------------

Each of outp and outn lies between the two swap lines, which are static during a search, and the clock track lies at the top, away from both. MTAIL's gate takes a via on each side of the axis, so clk rises past fn and fp alike. The gp and gn line lies between the inp and inn lines. Extracted totals, from build/extracted/strongarm.spice of ``signoff extract signoff/strongarm.toml strongarm`` on this revision:

.. list-table::
   :header-rows: 1

   * - Net pair
     - Total capacitance (fF)
     - Coupling to clk (fF)
   * - fn, fp
     - 11.60, 11.84
     - 0.78, 0.78
   * - outn, outp
     - 13.07, 13.16
     - 0.80, 0.79
   * - gp, gn
     - 25.85, 26.43
     - 0.01, 0.01

The note *Clock coupling into the latch* tells why this matters.

Residue row
-----------

The row swap_residue is the magnitude of half the sum of the offsets with swap low and with swap high, as the calibration's mean of its two codes takes it. The bench benches/residue.sp holds strongarm alone. It feeds inp and inn from the cal_loads impedances, built from the same kit poly units and MIMs as cal_loads and fed with the bench currents, and clocks the comparator at 10 MHz through a kit inverter pair. The replica current steps the input difference by 0.375 mV per clock cycle from +15 to -15 mV with swap low and back with swap high. Each offset is the mean of the differences before the last two decisions around the flip. A run takes 16.5 us with a 10 ns step limit, integrated with gear and trtol=1, since the default trapezoidal rule decides the latch at random at ff_cold (note *Swap residue at ff_cold*).

The architecture budgets the comparator residue at 0.2 % of the current at one sigma, which is 0.6 mV of the 0.3 V load drop. The row holds every one of 40 samples to 3 sigma of that, 1.8 mV, at ss_cold and ff_cold. tt lies between the two and is left out of the row to save about 7.6 CPU-minutes of each CI run, after it gave 1.105 mV in the run below. On the schematic the residue sigma was 0.57 mV at ss_cold, which is what the switch width was raised for (note *Swap switch width*).

Results on the extraction, 40 samples at each corner, from ``signoff run signoff/strongarm.toml -j 2`` on this revision:

.. list-table::
   :header-rows: 1

   * - Corner
     - residue_mv, worst of 40 (at most 1.8 mV)
     - residue_mv, mean and sigma
     - offset_mv, swap low alone (stated), mean and sigma
   * - tt
     - 1.105 mV
     - 0.87 mV, 0.10 mV
     - -2.34 mV, 2.70 mV
   * - ss_cold
     - 1.221 mV
     - 0.70 mV, 0.26 mV
     - -1.68 mV, 2.27 mV
   * - ff_cold
     - 0.898 mV
     - 0.72 mV, 0.09 mV
     - -2.52 mV, 3.07 mV

The residue of 0.7 to 0.9 mV is not mismatch. It follows from the different source impedances of the two inputs (240 ohm on the replica side, 6 kohm on the reference side, each with 2 pF): the tail's kick at the start of each decision recovers on the replica side within half a nanosecond and stays on the reference side, and the swap does not move it.

The run took 12 minutes 28 seconds and 24.7 CPU-minutes on 2 cores (DRC, LVS and extraction 6 s, 120 residue runs 748 s).

Whole IP
--------

signoff/rumba_front.toml simulates the extraction of strongarm. The cmp bench drives it through cal_loads at their real currents, 40 samples at tt. The extraction column is from ``signoff sim signoff/rumba_front.toml cmp --corner tt -j 2`` on this revision (7.5 CPU-minutes), the schematic column from the same command with ``--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extraction
     - Schematic, 16 um switches
     - Schematic, 8 um switches (run G)
   * - offset_mv, sigma of 40
     - 2.33 mV
     - 2.58 mV
     - 2.59 mV
   * - Half the sum of offset_mv and offset_swap_mv, mean and sigma
     - -0.88 mV, 0.11 mV
     - -0.59 mV, 0.11 mV
     -
   * - delay_ns
     - 2.67 to 3.37 ns
     - 1.48 to 2.03 ns
     -
   * - supply_ua
     - 3.50 to 3.55 uA
     - 2.19 to 2.22 uA
     -

The wiring of the drawn cell about doubles the delay from the clock edge, which stays far inside the 50 ns half period, and the charge of its capacitance raises the supply current by 1.3 uA.
