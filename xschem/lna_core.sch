v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core M1 and cascode M2a, M2b} 60 -340 0 0 0.3 0.3 {}
T {W = 200 um in 40 fingers of 5 um: 5 mA at 25 uA/um, gm/Id near 10, Cgs near 150 fF} 60 -300 0 0 0.2 0.2 {}
T {M2a and M2b together as wide as M1, so Vgs2 stays low and the cascode keeps 0.15 V over its knee} 60 -270 0 0 0.2 0.2 {}
T {replica M1r and M2r at 1:4} 660 -340 0 0 0.3 0.3 {}
T {W = 50 um in 10 fingers of 5 um, same finger as the core for the common-centroid array} 660 -300 0 0 0.2 0.2 {}
T {50 um keeps the replica Vth term near 1.4 % at 3 sigma budget} 660 -270 0 0 0.2 0.2 {}
T {end dummies, all terminals vss} 1260 -340 0 0 0.3 0.3 {}
T {one 5 um finger at each end of rows 1 and 2: MD1 the left pair, MD2 the right pair} 1260 -300 0 0 0.2 0.2 {}
T {input device: 200 um for 5 mA at gm/Id near 10} 300 120 0 0 0.2 0.2 {}
T {cascode, on in both modes: 8 of the 40 fingers, so steering the rest away takes 14 dB} 300 -80 0 0 0.2 0.2 {}
T {replica input: 50 um, 1:4 of M1} 900 120 0 0 0.2 0.2 {}
T {replica cascode: 50 um, 1:4 of M2} 900 -80 0 0 0.2 0.2 {}
T {row 2 end fingers} 1400 -80 0 0 0.2 0.2 {}
T {row 1 end fingers} 1400 120 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=d2}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=s1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=d2r}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=g1r}
C {iopin.sym} -300 0 0 0 {name=p6 lab=s1r}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vcas}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vcb}
C {iopin.sym} -300 120 0 0 {name=p9 lab=vc3}
C {iopin.sym} -300 160 0 0 {name=p10 lab=d3}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M1 W=200 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 50 2 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} 180 80 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 220 110 2 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} 220 80 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M2a W=40 L=0.15 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -150 2 0 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 -120 0 0 {name=l6 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 220 -90 2 0 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -120 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=M1r W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 50 2 0 {name=l9 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 780 80 0 0 {name=l10 sig_type=std_logic lab=g1r}
C {lab_pin.sym} 820 110 2 0 {name=l11 sig_type=std_logic lab=s1r}
C {lab_pin.sym} 820 80 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -120 0 0 {name=M2r W=50 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -150 2 0 {name=l13 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 780 -120 0 0 {name=l14 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 820 -90 2 0 {name=l15 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 820 -120 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=MD1 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -150 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -90 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 -120 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 80 0 0 {name=MD2 W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 50 2 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 80 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 110 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 80 2 0 {name=l24 sig_type=std_logic lab=vss}
T {cascode, off in low gain: the other 32 fingers, gate switched outside the core} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=M2b W=160 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -450 2 0 {name=l25 sig_type=std_logic lab=d2}
C {lab_pin.sym} 180 -420 0 0 {name=l26 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 220 -390 2 0 {name=l27 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 -420 2 0 {name=l28 sig_type=std_logic lab=vss}
T {steering cascode, on in low gain only: as wide as M2b, so M1 sees the same cascode in both modes} 300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=M3 W=160 L=0.15 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 250 2 0 {name=l29 sig_type=std_logic lab=d3}
C {lab_pin.sym} 180 280 0 0 {name=l30 sig_type=std_logic lab=vc3}
C {lab_pin.sym} 220 310 2 0 {name=l31 sig_type=std_logic lab=d1}
C {lab_pin.sym} 220 280 2 0 {name=l32 sig_type=std_logic lab=vss}
T {row 3 dummies: its end fingers and the columns without M3} 1400 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 280 0 0 {name=MD3 W=100 L=0.15 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 250 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 280 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 310 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 280 2 0 {name=l36 sig_type=std_logic lab=vss}
