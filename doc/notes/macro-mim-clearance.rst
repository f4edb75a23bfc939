Cout clearance in the macro
===========================

The first DRC of rumba_front failed capm.11 and capm.2b_a at Cout. The d2 strap's metal3 extension ended 0.57 um from Cout's bottom plate, where the rules ask for 1.2 um from the bottom plate and 1.34 um from the MIM. The extension now ends 1.6 um west of the plate, and d2 reaches Cout's top plate on metal4.

The same run failed met5.1 at the gate pad, where a narrow notch remained between the pad and Cdc's top plate. The pad now overlaps the top plate by 4.5 um. The supply taps on the leaf rails failed metal3 area and via enclosure, and their metal2 and metal3 pads are now 0.37 and 0.5 um wide.
