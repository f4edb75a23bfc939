v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vdd_rf}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=rep}
C {iopin.sym} -600 -710 0 0 {name=p4 lab=ref}
C {iopin.sym} -600 -680 0 0 {name=p5 lab=core_feed}
C {iopin.sym} -600 -650 0 0 {name=p6 lab=vss}
T {cal_loads} -620 -860 0 0 0.4 0.4 {}
T {Every resistor is the same res_high_po unit (W 2.85, L 9.28, about 1.2 kohm), so the R_ref / R_L
and R_L / R_D ratios hold at every resistor corner. Interleave the three groups in layout.
R_L = 5 units in parallel = 240 ohm, R_ref = 10 series stages of 2 in parallel = 6 kohm,
R_D = 20 in parallel = 60 ohm.
R_D units carry 0.25 mA each at 5 mA, about 0.09 mA per um of width.} -620 -600 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -500 0 0 {name=RL1
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -530 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 0 -470 0 0 {name=l8 lab=rep}
C {lab_pin.sym} -20 -500 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -500 0 0 {name=RL2
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -530 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 120 -470 0 0 {name=l11 lab=rep}
C {lab_pin.sym} 100 -500 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -500 0 0 {name=RL3
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -530 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 240 -470 0 0 {name=l14 lab=rep}
C {lab_pin.sym} 220 -500 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -500 0 0 {name=RL4
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -530 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 360 -470 0 0 {name=l17 lab=rep}
C {lab_pin.sym} 340 -500 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -500 0 0 {name=RL5
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -530 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 480 -470 0 0 {name=l20 lab=rep}
C {lab_pin.sym} 460 -500 0 0 {name=l21 lab=vss}
T {R_L: replica load, 1.25 mA gives 0.3 V} -20 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -300 0 0 {name=RREF1
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -330 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l201 lab=ref_1}
C {lab_pin.sym} -20 -300 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -300 0 0 {name=RREF2
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -330 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 120 -270 0 0 {name=l204 lab=ref_1}
C {lab_pin.sym} 100 -300 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -300 0 0 {name=RREF3
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -330 0 0 {name=l206 lab=ref_1}
C {lab_pin.sym} 240 -270 0 0 {name=l207 lab=ref_2}
C {lab_pin.sym} 220 -300 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -300 0 0 {name=RREF4
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -330 0 0 {name=l209 lab=ref_1}
C {lab_pin.sym} 360 -270 0 0 {name=l210 lab=ref_2}
C {lab_pin.sym} 340 -300 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -300 0 0 {name=RREF5
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -330 0 0 {name=l212 lab=ref_2}
C {lab_pin.sym} 480 -270 0 0 {name=l213 lab=ref_3}
C {lab_pin.sym} 460 -300 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -300 0 0 {name=RREF6
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -330 0 0 {name=l215 lab=ref_2}
C {lab_pin.sym} 600 -270 0 0 {name=l216 lab=ref_3}
C {lab_pin.sym} 580 -300 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -300 0 0 {name=RREF7
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -330 0 0 {name=l218 lab=ref_3}
C {lab_pin.sym} 720 -270 0 0 {name=l219 lab=ref_4}
C {lab_pin.sym} 700 -300 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -300 0 0 {name=RREF8
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -330 0 0 {name=l221 lab=ref_3}
C {lab_pin.sym} 840 -270 0 0 {name=l222 lab=ref_4}
C {lab_pin.sym} 820 -300 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -300 0 0 {name=RREF9
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -330 0 0 {name=l224 lab=ref_4}
C {lab_pin.sym} 960 -270 0 0 {name=l225 lab=ref_5}
C {lab_pin.sym} 940 -300 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -300 0 0 {name=RREF10
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -330 0 0 {name=l227 lab=ref_4}
C {lab_pin.sym} 1080 -270 0 0 {name=l228 lab=ref_5}
C {lab_pin.sym} 1060 -300 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -150 0 0 {name=RREF11
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -180 0 0 {name=l230 lab=ref_5}
C {lab_pin.sym} 0 -120 0 0 {name=l231 lab=ref_6}
C {lab_pin.sym} -20 -150 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -150 0 0 {name=RREF12
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -180 0 0 {name=l233 lab=ref_5}
C {lab_pin.sym} 120 -120 0 0 {name=l234 lab=ref_6}
C {lab_pin.sym} 100 -150 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -150 0 0 {name=RREF13
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -180 0 0 {name=l236 lab=ref_6}
C {lab_pin.sym} 240 -120 0 0 {name=l237 lab=ref_7}
C {lab_pin.sym} 220 -150 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -150 0 0 {name=RREF14
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -180 0 0 {name=l239 lab=ref_6}
C {lab_pin.sym} 360 -120 0 0 {name=l240 lab=ref_7}
C {lab_pin.sym} 340 -150 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -150 0 0 {name=RREF15
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -180 0 0 {name=l242 lab=ref_7}
C {lab_pin.sym} 480 -120 0 0 {name=l243 lab=ref_8}
C {lab_pin.sym} 460 -150 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -150 0 0 {name=RREF16
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -180 0 0 {name=l245 lab=ref_7}
C {lab_pin.sym} 600 -120 0 0 {name=l246 lab=ref_8}
C {lab_pin.sym} 580 -150 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -150 0 0 {name=RREF17
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -180 0 0 {name=l248 lab=ref_8}
C {lab_pin.sym} 720 -120 0 0 {name=l249 lab=ref_9}
C {lab_pin.sym} 700 -150 0 0 {name=l250 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -150 0 0 {name=RREF18
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -180 0 0 {name=l251 lab=ref_8}
C {lab_pin.sym} 840 -120 0 0 {name=l252 lab=ref_9}
C {lab_pin.sym} 820 -150 0 0 {name=l253 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -150 0 0 {name=RREF19
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -180 0 0 {name=l254 lab=ref_9}
C {lab_pin.sym} 960 -120 0 0 {name=l255 lab=ref}
C {lab_pin.sym} 940 -150 0 0 {name=l256 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -150 0 0 {name=RREF20
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -180 0 0 {name=l257 lab=ref_9}
C {lab_pin.sym} 1080 -120 0 0 {name=l258 lab=ref}
C {lab_pin.sym} 1060 -150 0 0 {name=l259 lab=vss}
T {R_ref = 25 R_L: reference copy, 50 uA gives 0.3 V. Ten stages in series, each two units in
parallel, so that R_ref averages 20 units and the ratio spread stays within its budget.} -20 -390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 50 0 0 {name=RD1
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 20 0 0 {name=l37 lab=vdd_rf}
C {lab_pin.sym} 0 80 0 0 {name=l38 lab=core_feed}
C {lab_pin.sym} -20 50 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 50 0 0 {name=RD2
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 20 0 0 {name=l40 lab=vdd_rf}
C {lab_pin.sym} 120 80 0 0 {name=l41 lab=core_feed}
C {lab_pin.sym} 100 50 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 50 0 0 {name=RD3
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 20 0 0 {name=l43 lab=vdd_rf}
C {lab_pin.sym} 240 80 0 0 {name=l44 lab=core_feed}
C {lab_pin.sym} 220 50 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 50 0 0 {name=RD4
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 20 0 0 {name=l46 lab=vdd_rf}
C {lab_pin.sym} 360 80 0 0 {name=l47 lab=core_feed}
C {lab_pin.sym} 340 50 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 50 0 0 {name=RD5
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 20 0 0 {name=l49 lab=vdd_rf}
C {lab_pin.sym} 480 80 0 0 {name=l50 lab=core_feed}
C {lab_pin.sym} 460 50 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 50 0 0 {name=RD6
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 20 0 0 {name=l52 lab=vdd_rf}
C {lab_pin.sym} 600 80 0 0 {name=l53 lab=core_feed}
C {lab_pin.sym} 580 50 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 50 0 0 {name=RD7
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 20 0 0 {name=l55 lab=vdd_rf}
C {lab_pin.sym} 720 80 0 0 {name=l56 lab=core_feed}
C {lab_pin.sym} 700 50 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 50 0 0 {name=RD8
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 20 0 0 {name=l58 lab=vdd_rf}
C {lab_pin.sym} 840 80 0 0 {name=l59 lab=core_feed}
C {lab_pin.sym} 820 50 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 50 0 0 {name=RD9
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 20 0 0 {name=l61 lab=vdd_rf}
C {lab_pin.sym} 960 80 0 0 {name=l62 lab=core_feed}
C {lab_pin.sym} 940 50 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 50 0 0 {name=RD10
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 20 0 0 {name=l64 lab=vdd_rf}
C {lab_pin.sym} 1080 80 0 0 {name=l65 lab=core_feed}
C {lab_pin.sym} 1060 50 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 200 0 0 {name=RD11
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l67 lab=vdd_rf}
C {lab_pin.sym} 0 230 0 0 {name=l68 lab=core_feed}
C {lab_pin.sym} -20 200 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 200 0 0 {name=RD12
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 170 0 0 {name=l70 lab=vdd_rf}
C {lab_pin.sym} 120 230 0 0 {name=l71 lab=core_feed}
C {lab_pin.sym} 100 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 200 0 0 {name=RD13
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 170 0 0 {name=l73 lab=vdd_rf}
C {lab_pin.sym} 240 230 0 0 {name=l74 lab=core_feed}
C {lab_pin.sym} 220 200 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 200 0 0 {name=RD14
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 170 0 0 {name=l76 lab=vdd_rf}
C {lab_pin.sym} 360 230 0 0 {name=l77 lab=core_feed}
C {lab_pin.sym} 340 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 200 0 0 {name=RD15
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 170 0 0 {name=l79 lab=vdd_rf}
C {lab_pin.sym} 480 230 0 0 {name=l80 lab=core_feed}
C {lab_pin.sym} 460 200 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 200 0 0 {name=RD16
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l82 lab=vdd_rf}
C {lab_pin.sym} 600 230 0 0 {name=l83 lab=core_feed}
C {lab_pin.sym} 580 200 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 200 0 0 {name=RD17
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 170 0 0 {name=l85 lab=vdd_rf}
C {lab_pin.sym} 720 230 0 0 {name=l86 lab=core_feed}
C {lab_pin.sym} 700 200 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 200 0 0 {name=RD18
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 170 0 0 {name=l88 lab=vdd_rf}
C {lab_pin.sym} 840 230 0 0 {name=l89 lab=core_feed}
C {lab_pin.sym} 820 200 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 200 0 0 {name=RD19
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 170 0 0 {name=l91 lab=vdd_rf}
C {lab_pin.sym} 960 230 0 0 {name=l92 lab=core_feed}
C {lab_pin.sym} 940 200 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 200 0 0 {name=RD20
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 170 0 0 {name=l94 lab=vdd_rf}
C {lab_pin.sym} 1080 230 0 0 {name=l95 lab=core_feed}
C {lab_pin.sym} 1060 200 0 0 {name=l96 lab=vss}
T {R_D = R_L / 4: core drain feed, 5 mA gives 0.3 V} -20 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=CREP
model=cap_mim_m3_1
W=22.2
L=22.2
MF=2
spiceprefix=X}
C {lab_pin.sym} 800 -530 0 0 {name=l97 lab=rep}
C {lab_pin.sym} 800 -470 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=CREF
model=cap_mim_m3_1
W=22.2
L=22.2
MF=2
spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l99 lab=ref}
C {lab_pin.sym} 1000 -470 0 0 {name=l100 lab=vdd}
T {Kickback filter, 2.0 pF each, equal on both inputs.
Top plate (c0) on the comparator input, bottom plate on vdd.} 780 -580 0 0 0.25 0.25 {}
