vb start-up hold
================

The vb clamp in enable_sw followed en alone, so it let go of vb as soon as en rose. The mirror then pulled pg down from vdd, and pg coupled through the gate-drain capacitance of the PMOS array into vb while MB was still off and nothing else held the node. The cal bench read a lowest vb of -0.37 V at tt and -0.44 V at ss_cold, enough to forward bias the n+ diffusions on vb beside the RF core.

The clamp (MNCV) is now in bias_dac, and its gate follows the mirror instead of en. One more PMOS unit on pg drives a sink mirrored from iref at a hundredth of MNI, 0.33 to 0.47 uA over the corners, and an inverter releases the clamp once that unit carries more than the sink. While en is low a reset device holds the detector low, so the clamp is on. With this change the cal bench (`signoff sim signoff/rumba_front.toml cal` at each corner) reads vb_min_v of -0.020 V at tt, -0.028 V at ss_cold, -0.021 V at ss_hot and -0.020 V at ff_cold, and -0.018 V after the 80 ns en drop at tt. With a layout entry for bias_dac added to signoff/rumba_front.toml, so that the bench runs on the extracted bias_dac, it reads -0.021 V at tt and -0.031 V at ss_cold.
