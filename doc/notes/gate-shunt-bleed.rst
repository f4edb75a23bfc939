Gate shunt node left floating
=============================

The first mode bench found the tone gain still creeping 140 ns after each change of low_gain: into low gain it fell to -4.4 dB and rose towards -3.6 dB, and back in high gain it came to 15.0 dB and rose towards 16.3 dB. The held-code bench with the same circuit settled within 50 ns.

The node between the 2 pF gate shunt MIM and its poly resistor had no DC path while the switch was open. When en rose and the gate charged to about 0.95 V, the MIM lifted that node with it, so the first closing of the switch pulled it to vss and took about 0.15 V off the gate through the MIM. The gate then recovered through Rb with a time constant of about 360 ns. A held-code run starts from an operating point in which the node already sits at vss, which is why it did not show the step.

A 100 kohm res_high_po bleed from that node to vss now holds it at vss in high gain. It discharges the node within the start-up and search phases (2 pF times 100 kohm is 200 ns), while Rb is bypassed, and it adds a 100 kohm shunt behind the MIM at the gate in high gain.
