v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -280 0 0 {name=p3 lab=low_gain}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=done}
C {iopin.sym} -600 -200 0 0 {name=p5 lab=gate}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vcb}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vc3}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=rsw}
C {iopin.sym} -600 -40 0 0 {name=p9 lab=csw}
T {mode select} -300 -560 0 0 0.3 0.3 {}
T {low gain only while done is high, so a change during a calibration waits for its end} -300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MNAP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l2 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} -180 -370 2 0 {name=l3 sig_type=std_logic lab=lgn}
C {lab_pin.sym} -180 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MNAP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 -370 2 0 {name=l7 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 20 -400 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -260 0 0 {name=MNAN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -290 2 0 {name=l9 sig_type=std_logic lab=lgn}
C {lab_pin.sym} -220 -260 0 0 {name=l10 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} -180 -230 2 0 {name=l11 sig_type=std_logic lab=na}
C {lab_pin.sym} -180 -260 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -140 0 0 {name=MNAN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -170 2 0 {name=l13 sig_type=std_logic lab=na}
C {lab_pin.sym} -220 -140 0 0 {name=l14 sig_type=std_logic lab=done}
C {lab_pin.sym} -180 -110 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -140 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NAND and inverter of minimum devices: they drive only switch gates} -300 -60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MILP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 220 -370 2 0 {name=l19 sig_type=std_logic lab=lg}
C {lab_pin.sym} 220 -400 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MILN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -290 2 0 {name=l21 sig_type=std_logic lab=lg}
C {lab_pin.sym} 180 -260 0 0 {name=l22 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 220 -230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -260 2 0 {name=l24 sig_type=std_logic lab=vss}
T {gate shunt, on in low gain} 500 -560 0 0 0.3 0.3 {}
T {MIM in series because the gate carries the bias from Rb; about 590 ohm in all takes about 3 dB ahead of M1} 500 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CSH
model=cap_mim_m3_1
W=15.5
L=15.5
MF=1
spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -370 0 0 {name=l26 sig_type=std_logic lab=nsh}
T {15.5 um square, 0.5 pF: its bottom plate's 7 fF to substrate sits on the gate in high gain, so it is kept small; the 130 ohm it adds at 2.44 GHz costs little match in low gain} 640 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_po.sym} 600 -260 0 0 {name=RSH
W=1
L=7
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -290 2 0 {name=l27 sig_type=std_logic lab=nsh}
C {lab_pin.sym} 600 -230 2 0 {name=l28 sig_type=std_logic lab=nsw}
T {L = 7 um, about 360 ohm of poly, the corner-stable part of the shunt: longer holds low-gain S11 better at ff_cold but takes less ahead of M1, and less low-gain compression point with it} 640 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -120 0 0 {name=MSH W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -150 2 0 {name=l29 sig_type=std_logic lab=nsw}
C {lab_pin.sym} 580 -120 0 0 {name=l30 sig_type=std_logic lab=sh}
C {lab_pin.sym} 620 -90 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -120 2 0 {name=l32 sig_type=std_logic lab=vss}
T {W = 5 um: about 130 ohm on, and only a few fF off behind the MIM in high gain} 640 -80 0 0 0.15 0.15 {}
T {switched cascode gates} 1300 -560 0 0 0.3 0.3 {}
T {each charged from vdd through its own resistor and MIM, so vcas never shares charge with them} 1300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l34 sig_type=std_logic lab=lg}
C {lab_pin.sym} 1320 -370 2 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 -400 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 -260 0 0 {name=RVB
L=1.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -290 2 0 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 -230 2 0 {name=l38 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1280 -260 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -140 0 0 {name=CVB
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {lab_pin.sym} 1300 -170 0 0 {name=l40 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1300 -110 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -260 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -290 2 0 {name=l42 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 1480 -260 0 0 {name=l43 sig_type=std_logic lab=lg}
C {lab_pin.sym} 1520 -230 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -260 2 0 {name=l45 sig_type=std_logic lab=vss}
T {M2b gate: 1 kohm and 1.8 pF as on vcas, 2 ns to settle; the NMOS empties it in low gain} 1340 -40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MP3 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -430 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1880 -400 0 0 {name=l47 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 1920 -370 2 0 {name=l48 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1920 -400 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 -260 0 0 {name=RV3
L=1.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -290 2 0 {name=l50 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1900 -230 2 0 {name=l51 sig_type=std_logic lab=vc3}
C {lab_pin.sym} 1880 -260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -140 0 0 {name=CV3
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {lab_pin.sym} 1900 -170 0 0 {name=l53 sig_type=std_logic lab=vc3}
C {lab_pin.sym} 1900 -110 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -260 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -290 2 0 {name=l55 sig_type=std_logic lab=vc3}
C {lab_pin.sym} 2080 -260 0 0 {name=l56 sig_type=std_logic lab=lgn}
C {lab_pin.sym} 2120 -230 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -260 2 0 {name=l58 sig_type=std_logic lab=vss}
T {M3 gate: the opposite phase, the same network} 1940 -40 0 0 0.15 0.15 {}
T {replica sleep} -300 140 0 0 0.3 0.3 {}
T {the replica degeneration opens while done is high; the core one is matched and always on} -300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MIDP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l60 sig_type=std_logic lab=done}
C {lab_pin.sym} -180 330 2 0 {name=l61 sig_type=std_logic lab=donen}
C {lab_pin.sym} -180 300 2 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 440 0 0 {name=MIDN W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 410 2 0 {name=l63 sig_type=std_logic lab=donen}
C {lab_pin.sym} -220 440 0 0 {name=l64 sig_type=std_logic lab=done}
C {lab_pin.sym} -180 470 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 440 2 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MSR W=200 L=0.15 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 2 0 {name=l67 sig_type=std_logic lab=rsw}
C {lab_pin.sym} 180 300 0 0 {name=l68 sig_type=std_logic lab=donen}
C {lab_pin.sym} 220 330 2 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 2 0 {name=l70 sig_type=std_logic lab=vss}
T {W = 200 um: about 4 ohm against the replica's 64 ohm, so its mismatch stays under 0.01 %} 240 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MSC W=800 L=0.15 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 2 0 {name=l71 sig_type=std_logic lab=csw}
C {lab_pin.sym} 680 300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 330 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 2 0 {name=l74 sig_type=std_logic lab=vss}
T {four times MSR at the same Vgs, so the core and replica source networks stay at 1:4} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -260 0 0 {name=RBL
L=108
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -290 2 0 {name=l300 sig_type=std_logic lab=nsh}
C {lab_pin.sym} 800 -230 2 0 {name=l301 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -260 0 0 {name=l302 sig_type=std_logic lab=vss}
T {100 kohm bleed: holds the shunt node at vss in high gain, so closing the switch leaves the gate bias alone} 840 -330 0 0 0.15 0.15 {}
T {shunt select} -300 560 0 0 0.3 0.3 {}
T {the shunt switch is also closed while done is low, so the shunt node stays at vss through every gate transient before done} -300 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 700 0 0 {name=MLIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 670 2 0 {name=l400 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 700 0 0 {name=l401 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} -180 730 2 0 {name=l402 sig_type=std_logic lab=lgi}
C {lab_pin.sym} -180 700 2 0 {name=l403 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 840 0 0 {name=MLIN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 810 2 0 {name=l404 sig_type=std_logic lab=lgi}
C {lab_pin.sym} -220 840 0 0 {name=l405 sig_type=std_logic lab=low_gain}
C {lab_pin.sym} -180 870 2 0 {name=l406 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 840 2 0 {name=l407 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=MSAP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 2 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 700 0 0 {name=l409 sig_type=std_logic lab=done}
C {lab_pin.sym} 120 730 2 0 {name=l410 sig_type=std_logic lab=sh}
C {lab_pin.sym} 120 700 2 0 {name=l411 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MSAP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 2 0 {name=l412 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l413 sig_type=std_logic lab=lgi}
C {lab_pin.sym} 320 730 2 0 {name=l414 sig_type=std_logic lab=sh}
C {lab_pin.sym} 320 700 2 0 {name=l415 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=MSAN1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 2 0 {name=l416 sig_type=std_logic lab=sh}
C {lab_pin.sym} 80 840 0 0 {name=l417 sig_type=std_logic lab=done}
C {lab_pin.sym} 120 870 2 0 {name=l418 sig_type=std_logic lab=sa}
C {lab_pin.sym} 120 840 2 0 {name=l419 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 960 0 0 {name=MSAN2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 930 2 0 {name=l420 sig_type=std_logic lab=sa}
C {lab_pin.sym} 80 960 0 0 {name=l421 sig_type=std_logic lab=lgi}
C {lab_pin.sym} 120 990 2 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 960 2 0 {name=l423 sig_type=std_logic lab=vss}
T {sh = NAND(done, not low_gain): minimum devices, they drive only MSH} -300 1040 0 0 0.15 0.15 {}
