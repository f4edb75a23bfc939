MB source strips on a track
===========================

When MB got its source resistor, its source strips were first sent to a new routing-channel track like any other signal strip. MB is drawn as single fingers of L = 0.15 um, whose source and drain strips are 0.44 um apart, so the metal1 and metal2 pads of the two vias came 0.12 um apart and DRC (met1.2, met2.2) failed.

The MB source strips now drop in metal1 onto a bar under MB, and the bar joins the top contact of the resistor, which stands in its own column of the NMOS row. Only the drain strips go to the channel.
