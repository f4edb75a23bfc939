* rumba_front with its lumped inductors and routes

.subckt rumba_front_lumped rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain
Xcell rf_in rf_out vdd_rf vdd vss iref en fast swap clk_cmp half
+ code0 code1 code2 code3 code4 code5 cmp done low_gain
+ s1 sdeg d2 core_feed d3 d3_feed gate g1 vcas g2 vcb g2b vc3 g3 rumba_front

* source inductor, Q = 10
* Ls is 1.6 nH, not 0.88 nH, because the degeneration below it leaves about
* 6 ohm and -j5 ohm in the band, which lower the input resistance. Its metal
* is 1.6 um wide like the drawn replica source Rsr, which has four times its
* squares.
.param ls_l = 1.6n
Xls s1 ls_return inductor_q l={ls_l} q=10 fsr=40g w=1.6

* drawn source route from the sdeg pin to Cdeg
* The pin joins Rdeg and Cdeg between them, so the longer branch, to Cdeg,
* stands for both; its 0.064 ohm is also in the DC path, where the drawn
* branch to Rdeg has 0.022 ohm. The s1 pin sits on the strap.
Xstrip_sdeg_cdeg ls_return sdeg strip_m5 len=7.0 w=3.0

* drain inductor, Q = 8
* 4.6 nH with the 0.65 pF Cout centres S22 on the band with the drawn d2.
Xld core_feed d2 inductor_q l=4.6n q=8 fsr=14g w=6

* steering drain feed from M3 to Cd3, as drawn
* The drain current enters the 35.9 um strap evenly along its length and
* leaves at the d3 pin on its end, which stores a third of the energy of the
* whole current along the whole strap. The top cell bridges the 2 um gap to
* the d3_feed pin. From there the metal5 bar runs 3.5 um to the contact on
* Cd3's first column, 44.13 um on to the second column's and 31.64 um to the
* third's, each column taking a third of the current.
Xstrap_d3 d3 d3_strap_end strip_m3 len=35.9 w=3.2 share=0.57735
Xbridge_d3 d3_strap_end d3_bridge strip_m5 len=2.0 w=3.2
Xstrip_d3_feed d3_bridge d3_bar1 strip_m5 len=3.5 w=3.2
Xbar_d3_second d3_bar1 d3_bar2 strip_m5 len=44.13 w=3.2 share=0.66667
Xbar_d3_third d3_bar2 d3_feed strip_m5 len=31.64 w=3.2 share=0.33333

* gate resistance of the drawn M1 and cascodes
* The kit's transistor card has no gate resistance, so each gate gets it here.
* M1 is 40 fingers of 5 um contacted at both ends: 48.2 x 5 / (12 x 0.15 x 40)
* = 3.35 ohm in the poly, 1.9 ohm in 80 poly contacts and about 0.5 ohm of feed.
* The cascodes scale with their finger counts: M2a 8, M2b and M3 32.
XRg1 g1 gate sky130_fd_pr__res_generic_po w=10 l=1.2
XRg2 g2 vcas sky130_fd_pr__res_generic_po w=2 l=1.2
XRg2b g2b vcb sky130_fd_pr__res_generic_po w=8 l=1.2
XRg3 g3 vc3 sky130_fd_pr__res_generic_po w=8 l=1.2
.ends
