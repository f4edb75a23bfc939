* Straight metal strip

* Series inductance of a straight bar of length len, width w and thickness t
* after Grover: L = 2e-7 len (ln(2 len / (w + t)) + 0.5 + (w + t) / (3 len)),
* lengths in metres. The resistance is the kit's metal resistor of the same
* length and width, so it follows the metal corner and temperature.
* A bar that carries only the fraction share of the current at the pin, the
* rest having left it for loads along the way, stores share^2 of its energy,
* so both its L and its R are scaled by share^2.
.subckt strip_m3 a b len=10 w=1 share=1
.param t = 0.845e-6
.param lm = {len * 1e-6}
.param wm = {w * 1e-6}
L1 a n1 {share * share * 2e-7 * lm * (ln(2 * lm / (wm + t)) + 0.5 + (wm + t) / (3 * lm))}
R1 n1 b sky130_fd_pr__res_generic_m3 w={w} l={share * share * len}
.ends

.subckt strip_m4 a b len=10 w=1 share=1
.param t = 0.845e-6
.param lm = {len * 1e-6}
.param wm = {w * 1e-6}
L1 a n1 {share * share * 2e-7 * lm * (ln(2 * lm / (wm + t)) + 0.5 + (wm + t) / (3 * lm))}
R1 n1 b sky130_fd_pr__res_generic_m4 w={w} l={share * share * len}
.ends

.subckt strip_m5 a b len=10 w=1 share=1
.param t = 1.26e-6
.param lm = {len * 1e-6}
.param wm = {w * 1e-6}
L1 a n1 {share * share * 2e-7 * lm * (ln(2 * lm / (wm + t)) + 0.5 + (wm + t) / (3 * lm))}
R1 n1 b sky130_fd_pr__res_generic_m5 w={w} l={share * share * len}
.ends
