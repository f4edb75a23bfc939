pg rail end
===========

The first extraction of the bias_dac layout did not match its schematic. One MPD unit stood on a drain net of its own, and pg held one group of PMOS gates more than the schematic. The pg rail of each row ended at the gate contact of the last active unit, and where that unit is an MPD its drain strip lies beyond the gate contact, so the short metal1 drop from the strip missed the rail.

The rail now runs to the outer edge of the last unit's drain strip.
