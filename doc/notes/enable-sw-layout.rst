enable_sw layout
================

layout/enable_sw.tcl draws every device of enable_sw with the kit's generators in two rows, PMOS above a channel of metal3 tracks and NMOS below it, in the style of the bias_dac periphery. Each terminal that is not on a rail reaches its net's track through a vertical metal2 line. The PMOS row sits in one n-well with an n-tap on its vdd rail, and the NMOS row in a p-tap ring on vss.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, left to right
   * - Inverters
     - XIENP and XIENN (en_n), XIFAP and XIFAN (fast_n)
   * - Gate clamp and Rb bypass
     - MNCG, MNT as two single fingers of 2 um, MPT (four fingers of 4 um at L = 0.35)
   * - iref switch
     - MIRK, MIRN, MIRP, MIRKM, MIRPB, MIRNB

The generator contacts only every other gate at L = 0.15 when asked for contacts on one side, so MNT is drawn as two single-finger devices, which LVS merges into one. Strips at a 0.44 um pitch cannot take via pads side by side, so the drain strip of a single finger takes its via at the far end of the diffusion and runs to the channel on a 0.2 um metal2 line.

The gate and vb tracks carry the RF gate node and its bias. Only MNCG, MNT and MPT touch them, so their tracks are short. The cell is 542 um2 (``signoff run signoff/enable_sw.toml`` on this revision) and passes DRC, LVS and capacitance extraction there. Its rows are the current into iref with en low (iref_park, at most 0.1 uA, also at fs, 85 C and 1.62 V), the Rb bypass on-resistance (rb_bypass, at most 2 kohm, so 10 pF settles in five time constants within the 100 ns start-up phase) and the drop across the closed iref switch, which is stated.

Gate wiring
-----------

The extraction puts 9.4 fF of wiring on gate, 5.7 fF of it to vb across the interleaved strips of MPT and MNT, and the rest to vss and the control lines (``signoff extract signoff/enable_sw.toml enable_sw`` on this revision). gate is the core gate, where capacitance detunes the input match. With enable_sw, cal_loads and strongarm extracted and mode_sw still schematic, S11 at tt rose from -15.84 dB (run G) to -13.99 dB and its pad sweep at 120 fF to -11.15 dB (``signoff sim signoff/rumba_front.toml sp --corner tt`` on this revision), inside the specification's -7 dB and the -10 dB of the budget. The macro's own gate wiring comes on top of this, so the input design of the macro has to count these 9.4 fF.
