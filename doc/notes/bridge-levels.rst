Logic bridges at a fixed supply
===============================

The dac_bridge drove the kit buffers between sar_cal and the analog blocks to 1.8 V at every corner, 0.18 V above their 1.62 V rail at the slow corners, and the adc_bridge switched at a fixed 0.9 V.

Both bridges now take their levels from the corner's vdd: the dac_bridge drives to vdd, and the adc_bridge switches at vdd / 2.
