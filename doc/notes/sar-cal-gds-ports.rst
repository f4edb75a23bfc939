sar_cal's pins in the routed GDS
================================

LVS of the flow's 6_final.gds found every one of sar_cal's 16 ports without its devices, and the layout had 14 more nets than the schematic. The stock flow writes each pin as text on the metal's label purpose (69/5 for metal2, 72/5 for metal5), which Magic reads as a plain label, so the extraction had no ports at all.

flow/ports.tcl reads the flow's GDS into Magic and makes every label of the top cell a port before the GDS is written again, and ``make build/layout/sar_cal/sar_cal.gds`` runs it. LVS of sar_cal against build/netlist/sar_cal.spice then matches.
