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
R_L = 5 units in parallel = 240 ohm, R_ref = 5 in series = 6 kohm, R_D = 20 in parallel = 60 ohm.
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
C {lab_pin.sym} 0 -330 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l23 lab=ref_1}
C {lab_pin.sym} -20 -300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -300 0 0 {name=RREF2
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -330 0 0 {name=l25 lab=ref_1}
C {lab_pin.sym} 120 -270 0 0 {name=l26 lab=ref_2}
C {lab_pin.sym} 100 -300 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -300 0 0 {name=RREF3
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -330 0 0 {name=l28 lab=ref_2}
C {lab_pin.sym} 240 -270 0 0 {name=l29 lab=ref_3}
C {lab_pin.sym} 220 -300 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -300 0 0 {name=RREF4
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -330 0 0 {name=l31 lab=ref_3}
C {lab_pin.sym} 360 -270 0 0 {name=l32 lab=ref_4}
C {lab_pin.sym} 340 -300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -300 0 0 {name=RREF5
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -330 0 0 {name=l34 lab=ref_4}
C {lab_pin.sym} 480 -270 0 0 {name=l35 lab=ref}
C {lab_pin.sym} 460 -300 0 0 {name=l36 lab=vss}
T {R_ref = 25 R_L: reference copy, 50 uA gives 0.3 V} -20 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 -100 0 0 {name=RD1
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l37 lab=vdd_rf}
C {lab_pin.sym} 0 -70 0 0 {name=l38 lab=core_feed}
C {lab_pin.sym} -20 -100 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 -100 0 0 {name=RD2
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 -130 0 0 {name=l40 lab=vdd_rf}
C {lab_pin.sym} 120 -70 0 0 {name=l41 lab=core_feed}
C {lab_pin.sym} 100 -100 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 -100 0 0 {name=RD3
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 -130 0 0 {name=l43 lab=vdd_rf}
C {lab_pin.sym} 240 -70 0 0 {name=l44 lab=core_feed}
C {lab_pin.sym} 220 -100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 -100 0 0 {name=RD4
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 -130 0 0 {name=l46 lab=vdd_rf}
C {lab_pin.sym} 360 -70 0 0 {name=l47 lab=core_feed}
C {lab_pin.sym} 340 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 -100 0 0 {name=RD5
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 -130 0 0 {name=l49 lab=vdd_rf}
C {lab_pin.sym} 480 -70 0 0 {name=l50 lab=core_feed}
C {lab_pin.sym} 460 -100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 -100 0 0 {name=RD6
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -130 0 0 {name=l52 lab=vdd_rf}
C {lab_pin.sym} 600 -70 0 0 {name=l53 lab=core_feed}
C {lab_pin.sym} 580 -100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 -100 0 0 {name=RD7
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 -130 0 0 {name=l55 lab=vdd_rf}
C {lab_pin.sym} 720 -70 0 0 {name=l56 lab=core_feed}
C {lab_pin.sym} 700 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 -100 0 0 {name=RD8
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 -130 0 0 {name=l58 lab=vdd_rf}
C {lab_pin.sym} 840 -70 0 0 {name=l59 lab=core_feed}
C {lab_pin.sym} 820 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 -100 0 0 {name=RD9
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -130 0 0 {name=l61 lab=vdd_rf}
C {lab_pin.sym} 960 -70 0 0 {name=l62 lab=core_feed}
C {lab_pin.sym} 940 -100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 -100 0 0 {name=RD10
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -130 0 0 {name=l64 lab=vdd_rf}
C {lab_pin.sym} 1080 -70 0 0 {name=l65 lab=core_feed}
C {lab_pin.sym} 1060 -100 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 50 0 0 {name=RD11
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 20 0 0 {name=l67 lab=vdd_rf}
C {lab_pin.sym} 0 80 0 0 {name=l68 lab=core_feed}
C {lab_pin.sym} -20 50 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 120 50 0 0 {name=RD12
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 120 20 0 0 {name=l70 lab=vdd_rf}
C {lab_pin.sym} 120 80 0 0 {name=l71 lab=core_feed}
C {lab_pin.sym} 100 50 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 240 50 0 0 {name=RD13
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 240 20 0 0 {name=l73 lab=vdd_rf}
C {lab_pin.sym} 240 80 0 0 {name=l74 lab=core_feed}
C {lab_pin.sym} 220 50 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 50 0 0 {name=RD14
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 360 20 0 0 {name=l76 lab=vdd_rf}
C {lab_pin.sym} 360 80 0 0 {name=l77 lab=core_feed}
C {lab_pin.sym} 340 50 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 480 50 0 0 {name=RD15
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 480 20 0 0 {name=l79 lab=vdd_rf}
C {lab_pin.sym} 480 80 0 0 {name=l80 lab=core_feed}
C {lab_pin.sym} 460 50 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 50 0 0 {name=RD16
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 20 0 0 {name=l82 lab=vdd_rf}
C {lab_pin.sym} 600 80 0 0 {name=l83 lab=core_feed}
C {lab_pin.sym} 580 50 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 50 0 0 {name=RD17
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 720 20 0 0 {name=l85 lab=vdd_rf}
C {lab_pin.sym} 720 80 0 0 {name=l86 lab=core_feed}
C {lab_pin.sym} 700 50 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 840 50 0 0 {name=RD18
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 20 0 0 {name=l88 lab=vdd_rf}
C {lab_pin.sym} 840 80 0 0 {name=l89 lab=core_feed}
C {lab_pin.sym} 820 50 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 960 50 0 0 {name=RD19
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 20 0 0 {name=l91 lab=vdd_rf}
C {lab_pin.sym} 960 80 0 0 {name=l92 lab=core_feed}
C {lab_pin.sym} 940 50 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 50 0 0 {name=RD20
L=9.28
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 20 0 0 {name=l94 lab=vdd_rf}
C {lab_pin.sym} 1080 80 0 0 {name=l95 lab=core_feed}
C {lab_pin.sym} 1060 50 0 0 {name=l96 lab=vss}
T {R_D = R_L / 4: core drain feed, 5 mA gives 0.3 V} -20 -180 0 0 0.25 0.25 {}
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
