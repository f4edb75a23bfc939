v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref input and reference copy} -300 -560 0 0 0.3 0.3 {}
T {wide-swing cascode mirror: MNI and MNC see the same drain voltage whatever vc is, so the copy error stays below 0.05 %} -300 -530 0 0 0.2 0.2 {}
T {W = 32, L = 6: 192 um2 and gm/Id near 7 hold the copy mismatch near 0.25 % at 1 sigma} -300 -505 0 0 0.2 0.2 {}
T {input cascode, same as MNCC} -260 -355 0 0 0.15 0.15 {}
T {input, 50 uA} -260 -215 0 0 0.15 0.15 {}
T {copy cascode} 40 -355 0 0 0.15 0.15 {}
T {copy, 50 uA to icopy} 40 -215 0 0 0.15 0.15 {}
T {4 unit instances, 10 uA} 340 -355 0 0 0.15 0.15 {}
T {vc diode, long and narrow: mirror drains near 0.35 V, 0.1 V over Vdsat at every corner} 340 -215 0 0 0.15 0.15 {}
T {DAC feed, 50 uA into MPD} 640 -215 0 0 0.15 0.15 {}
T {PMOS diode, 20 unit instances} 640 -355 0 0 0.15 0.15 {}
T {enable: en low pulls iref and pg to the rails, so the DAC, vc and the copy carry no current} -300 -100 0 0 0.2 0.2 {}
T {sinks iref while off} 140 45 0 0 0.15 0.15 {}
T {parks pg at vdd} 340 45 0 0 0.15 0.15 {}
T {PMOS unit: W = 5, L = 2, 2.5 uA, Vdsat near 0.15 V so it stays saturated with vb at 0.95 V and vdd at 1.62 V} -300 200 0 0 0.2 0.2 {}
T {every unit is its own instance (vector name), so each draws its own mismatch} -300 175 0 0 0.2 0.2 {}
T {switch pairs are low-Vt PMOS, L = 0.35: a regular PMOS needs Vsg near 1.1 V at ss cold and would push the unit drains to 1.2 V} -300 225 0 0 0.2 0.2 {}
T {switch W grows with the weight from 8 units on, so the drop at 80 uA stays near 0.13 V} -300 250 0 0 0.2 0.2 {}
T {fixed base, 68 unit instances, 170 uA} -260 385 0 0 0.15 0.15 {}
T {weight 1, 1 units} -60 385 0 0 0.15 0.15 {}
T {to vb} -60 605 0 0 0.15 0.15 {}
T {to dump} 70 605 0 0 0.15 0.15 {}
T {weight 2, 2 units} 240 385 0 0 0.15 0.15 {}
T {to vb} 240 605 0 0 0.15 0.15 {}
T {to dump} 370 605 0 0 0.15 0.15 {}
T {weight 4, 4 units} 540 385 0 0 0.15 0.15 {}
T {to vb} 540 605 0 0 0.15 0.15 {}
T {to dump} 670 605 0 0 0.15 0.15 {}
T {weight 8, 8 units} 840 385 0 0 0.15 0.15 {}
T {to vb} 840 605 0 0 0.15 0.15 {}
T {to dump} 970 605 0 0 0.15 0.15 {}
T {weight 16, 16 units} 1140 385 0 0 0.15 0.15 {}
T {to vb} 1140 605 0 0 0.15 0.15 {}
T {to dump} 1270 605 0 0 0.15 0.15 {}
T {weight 32, 32 units} 1440 385 0 0 0.15 0.15 {}
T {to vb} 1440 605 0 0 0.15 0.15 {}
T {to dump} 1570 605 0 0 0.15 0.15 {}
T {two units in series, half a unit} 1740 485 0 0 0.15 0.15 {}
T {to vb} 1740 605 0 0 0.15 0.15 {}
T {to dump} 1870 605 0 0 0.15 0.15 {}
T {MB at the core current density, 25 uA/um} 2300 200 0 0 0.2 0.2 {}
T {no capacitor on vb: the DAC drives a diode with no loop, so there is nothing to stabilise} 2300 225 0 0 0.2 0.2 {}
T {250 uA at code 32} 2340 385 0 0 0.15 0.15 {}
T {MB source resistor, 20 times the core degeneration, so that vb tracks the replica} 2300 470 0 0 0.2 0.2 {}
T {vb start-up hold} 2300 -560 0 0 0.3 0.3 {}
T {vb stays clamped until the array carries current, because pg falling past the array's gate-drain capacitance would pull a floating vb below vss} 2300 -530 0 0 0.2 0.2 {}
T {detector, one more unit on pg, 2.5 uA once the mirror is on} 2340 -355 0 0 0.15 0.15 {}
T {sink, gate on iref, W/L a hundredth of MNI: 0.33 to 0.47 uA over the corners, so det rises only once the units carry current} 2340 -215 0 0 0.15 0.15 {}
T {clears det while en is low, when iref and the sink are off} 2640 -215 0 0 0.15 0.15 {}
T {hold = not det} 2940 -355 0 0 0.15 0.15 {}
T {vb clamp, W = 1 as in enable_sw before: vb stays above -30 mV while pg falls at every corner} 3240 -215 0 0 0.15 0.15 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=iref}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=code0}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=code1}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=code2}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=code3}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=code4}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=code5}
C {ipin.sym} -600 0 0 0 {name=p11 lab=half}
C {iopin.sym} -600 40 0 0 {name=p12 lab=vb}
C {iopin.sym} -600 80 0 0 {name=p13 lab=icopy}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MNIC W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 2 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} -220 -400 0 0 {name=l2 sig_type=std_logic lab=vc}
C {lab_pin.sym} -180 -370 2 0 {name=l3 sig_type=std_logic lab=ni}
C {lab_pin.sym} -180 -400 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -260 0 0 {name=MNI W=32 L=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -290 2 0 {name=l5 sig_type=std_logic lab=ni}
C {lab_pin.sym} -220 -260 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -180 -230 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -260 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MNCC W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 2 0 {name=l9 sig_type=std_logic lab=icopy}
C {lab_pin.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=vc}
C {lab_pin.sym} 120 -370 2 0 {name=l11 sig_type=std_logic lab=nc}
C {lab_pin.sym} 120 -400 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MNC W=32 L=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -290 2 0 {name=l13 sig_type=std_logic lab=nc}
C {lab_pin.sym} 80 -260 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 -230 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -260 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MPVC[3:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -370 2 0 {name=l19 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 -400 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -260 0 0 {name=MNVC W=1 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -290 2 0 {name=l21 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 -260 0 0 {name=l22 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 -230 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -260 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MNP W=32 L=6 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -290 2 0 {name=l25 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 -260 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 -230 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -260 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPD[19:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -370 2 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -400 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=XIENP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 30 2 0 {name=l35 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -180 0 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=XIENN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 50 2 0 {name=l37 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -220 80 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 110 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 80 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=XIEBP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 30 2 0 {name=l43 sig_type=std_logic lab=en_p}
C {lab_pin.sym} 20 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=XIEBN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 2 0 {name=l45 sig_type=std_logic lab=en_p}
C {lab_pin.sym} -20 80 0 0 {name=l46 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 110 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNEN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l49 sig_type=std_logic lab=iref}
C {lab_pin.sym} 180 0 0 0 {name=l50 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 220 30 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPEN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l54 sig_type=std_logic lab=en_p}
C {lab_pin.sym} 420 30 2 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 0 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 340 0 0 {name=MPB[67:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 310 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 340 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 370 2 0 {name=l59 sig_type=std_logic lab=vb}
C {lab_pin.sym} -180 340 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MPU0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 370 2 0 {name=l63 sig_type=std_logic lab=x0}
C {lab_pin.sym} 20 340 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MSV0 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 2 0 {name=l65 sig_type=std_logic lab=x0}
C {lab_pin.sym} -20 560 0 0 {name=l66 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 20 590 2 0 {name=l67 sig_type=std_logic lab=vb}
C {lab_pin.sym} 20 560 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 130 560 0 0 {name=MSD0 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 150 530 2 0 {name=l69 sig_type=std_logic lab=x0}
C {lab_pin.sym} 110 560 0 0 {name=l70 sig_type=std_logic lab=code0_p}
C {lab_pin.sym} 150 590 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 560 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=XI0AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 2 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l74 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 730 2 0 {name=l75 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 20 700 2 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=XI0AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l77 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} -20 780 0 0 {name=l78 sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 810 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 130 700 0 0 {name=XI0BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 670 2 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 110 700 0 0 {name=l82 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 150 730 2 0 {name=l83 sig_type=std_logic lab=code0_p}
C {lab_pin.sym} 150 700 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 130 780 0 0 {name=XI0BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 750 2 0 {name=l85 sig_type=std_logic lab=code0_p}
C {lab_pin.sym} 110 780 0 0 {name=l86 sig_type=std_logic lab=code0_n}
C {lab_pin.sym} 150 810 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 780 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 340 0 0 {name=MPU1[1:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 310 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 340 0 0 {name=l90 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 370 2 0 {name=l91 sig_type=std_logic lab=x1}
C {lab_pin.sym} 320 340 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 560 0 0 {name=MSV1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 530 2 0 {name=l93 sig_type=std_logic lab=x1}
C {lab_pin.sym} 280 560 0 0 {name=l94 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 320 590 2 0 {name=l95 sig_type=std_logic lab=vb}
C {lab_pin.sym} 320 560 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 430 560 0 0 {name=MSD1 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 450 530 2 0 {name=l97 sig_type=std_logic lab=x1}
C {lab_pin.sym} 410 560 0 0 {name=l98 sig_type=std_logic lab=code1_p}
C {lab_pin.sym} 450 590 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 560 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=XI1AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l102 sig_type=std_logic lab=code1}
C {lab_pin.sym} 320 730 2 0 {name=l103 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 320 700 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=XI1AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 750 2 0 {name=l105 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 280 780 0 0 {name=l106 sig_type=std_logic lab=code1}
C {lab_pin.sym} 320 810 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 780 2 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 430 700 0 0 {name=XI1BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 670 2 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 410 700 0 0 {name=l110 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 450 730 2 0 {name=l111 sig_type=std_logic lab=code1_p}
C {lab_pin.sym} 450 700 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 430 780 0 0 {name=XI1BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 450 750 2 0 {name=l113 sig_type=std_logic lab=code1_p}
C {lab_pin.sym} 410 780 0 0 {name=l114 sig_type=std_logic lab=code1_n}
C {lab_pin.sym} 450 810 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 780 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MPU2[3:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 310 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l118 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 370 2 0 {name=l119 sig_type=std_logic lab=x2}
C {lab_pin.sym} 620 340 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 560 0 0 {name=MSV2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 530 2 0 {name=l121 sig_type=std_logic lab=x2}
C {lab_pin.sym} 580 560 0 0 {name=l122 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 620 590 2 0 {name=l123 sig_type=std_logic lab=vb}
C {lab_pin.sym} 620 560 2 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 730 560 0 0 {name=MSD2 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 750 530 2 0 {name=l125 sig_type=std_logic lab=x2}
C {lab_pin.sym} 710 560 0 0 {name=l126 sig_type=std_logic lab=code2_p}
C {lab_pin.sym} 750 590 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 560 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=XI2AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 2 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 700 0 0 {name=l130 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 730 2 0 {name=l131 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 620 700 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=XI2AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 750 2 0 {name=l133 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 580 780 0 0 {name=l134 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 810 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 730 700 0 0 {name=XI2BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 670 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 700 0 0 {name=l138 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 750 730 2 0 {name=l139 sig_type=std_logic lab=code2_p}
C {lab_pin.sym} 750 700 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 730 780 0 0 {name=XI2BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 750 750 2 0 {name=l141 sig_type=std_logic lab=code2_p}
C {lab_pin.sym} 710 780 0 0 {name=l142 sig_type=std_logic lab=code2_n}
C {lab_pin.sym} 750 810 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 780 2 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 340 0 0 {name=MPU3[7:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 310 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 340 0 0 {name=l146 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 370 2 0 {name=l147 sig_type=std_logic lab=x3}
C {lab_pin.sym} 920 340 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 560 0 0 {name=MSV3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 530 2 0 {name=l149 sig_type=std_logic lab=x3}
C {lab_pin.sym} 880 560 0 0 {name=l150 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 920 590 2 0 {name=l151 sig_type=std_logic lab=vb}
C {lab_pin.sym} 920 560 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 560 0 0 {name=MSD3 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1050 530 2 0 {name=l153 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1010 560 0 0 {name=l154 sig_type=std_logic lab=code3_p}
C {lab_pin.sym} 1050 590 2 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 560 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=XI3AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 670 2 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 700 0 0 {name=l158 sig_type=std_logic lab=code3}
C {lab_pin.sym} 920 730 2 0 {name=l159 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 920 700 2 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=XI3AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 2 0 {name=l161 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 880 780 0 0 {name=l162 sig_type=std_logic lab=code3}
C {lab_pin.sym} 920 810 2 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 780 2 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1030 700 0 0 {name=XI3BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 670 2 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 700 0 0 {name=l166 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1050 730 2 0 {name=l167 sig_type=std_logic lab=code3_p}
C {lab_pin.sym} 1050 700 2 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1030 780 0 0 {name=XI3BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1050 750 2 0 {name=l169 sig_type=std_logic lab=code3_p}
C {lab_pin.sym} 1010 780 0 0 {name=l170 sig_type=std_logic lab=code3_n}
C {lab_pin.sym} 1050 810 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 780 2 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 340 0 0 {name=MPU4[15:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 340 0 0 {name=l174 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 370 2 0 {name=l175 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1220 340 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 560 0 0 {name=MSV4 W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 530 2 0 {name=l177 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1180 560 0 0 {name=l178 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1220 590 2 0 {name=l179 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1220 560 2 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1330 560 0 0 {name=MSD4 W=4 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1350 530 2 0 {name=l181 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1310 560 0 0 {name=l182 sig_type=std_logic lab=code4_p}
C {lab_pin.sym} 1350 590 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 560 2 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=XI4AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 700 0 0 {name=l186 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1220 730 2 0 {name=l187 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1220 700 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=XI4AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 750 2 0 {name=l189 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1180 780 0 0 {name=l190 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1220 810 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 2 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1330 700 0 0 {name=XI4BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 670 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1310 700 0 0 {name=l194 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1350 730 2 0 {name=l195 sig_type=std_logic lab=code4_p}
C {lab_pin.sym} 1350 700 2 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1330 780 0 0 {name=XI4BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1350 750 2 0 {name=l197 sig_type=std_logic lab=code4_p}
C {lab_pin.sym} 1310 780 0 0 {name=l198 sig_type=std_logic lab=code4_n}
C {lab_pin.sym} 1350 810 2 0 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1350 780 2 0 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 340 0 0 {name=MPU5[31:0] W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 310 2 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 340 0 0 {name=l202 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 370 2 0 {name=l203 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1520 340 2 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 560 0 0 {name=MSV5 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 530 2 0 {name=l205 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1480 560 0 0 {name=l206 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1520 590 2 0 {name=l207 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1520 560 2 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1630 560 0 0 {name=MSD5 W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1650 530 2 0 {name=l209 sig_type=std_logic lab=x5}
C {lab_pin.sym} 1610 560 0 0 {name=l210 sig_type=std_logic lab=code5_p}
C {lab_pin.sym} 1650 590 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 560 2 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=XI5AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 2 0 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 700 0 0 {name=l214 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1520 730 2 0 {name=l215 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1520 700 2 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=XI5AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 750 2 0 {name=l217 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1480 780 0 0 {name=l218 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1520 810 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 780 2 0 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1630 700 0 0 {name=XI5BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1650 670 2 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1610 700 0 0 {name=l222 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1650 730 2 0 {name=l223 sig_type=std_logic lab=code5_p}
C {lab_pin.sym} 1650 700 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1630 780 0 0 {name=XI5BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1650 750 2 0 {name=l225 sig_type=std_logic lab=code5_p}
C {lab_pin.sym} 1610 780 0 0 {name=l226 sig_type=std_logic lab=code5_n}
C {lab_pin.sym} 1650 810 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 780 2 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 340 0 0 {name=MPH1 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 310 2 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 340 0 0 {name=l230 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 370 2 0 {name=l231 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1820 340 2 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MPH0 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 2 0 {name=l233 sig_type=std_logic lab=xs}
C {lab_pin.sym} 1780 440 0 0 {name=l234 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 470 2 0 {name=l235 sig_type=std_logic lab=xh}
C {lab_pin.sym} 1820 440 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 560 0 0 {name=MSV6 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 530 2 0 {name=l237 sig_type=std_logic lab=xh}
C {lab_pin.sym} 1780 560 0 0 {name=l238 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1820 590 2 0 {name=l239 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1820 560 2 0 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1930 560 0 0 {name=MSD6 W=1 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1950 530 2 0 {name=l241 sig_type=std_logic lab=xh}
C {lab_pin.sym} 1910 560 0 0 {name=l242 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 1950 590 2 0 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 560 2 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=XI6AP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 670 2 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l246 sig_type=std_logic lab=half}
C {lab_pin.sym} 1820 730 2 0 {name=l247 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1820 700 2 0 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=XI6AN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 750 2 0 {name=l249 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1780 780 0 0 {name=l250 sig_type=std_logic lab=half}
C {lab_pin.sym} 1820 810 2 0 {name=l251 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 780 2 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1930 700 0 0 {name=XI6BP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1950 670 2 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1910 700 0 0 {name=l254 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1950 730 2 0 {name=l255 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 1950 700 2 0 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1930 780 0 0 {name=XI6BN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1950 750 2 0 {name=l257 sig_type=std_logic lab=half_p}
C {lab_pin.sym} 1910 780 0 0 {name=l258 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1950 810 2 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1950 780 2 0 {name=l260 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=MB W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 310 2 0 {name=l261 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2380 340 0 0 {name=l262 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2420 370 2 0 {name=l263 sig_type=std_logic lab=mbs}
C {lab_pin.sym} 2420 340 2 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPDT W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -430 2 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l274 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2420 -370 2 0 {name=l275 sig_type=std_logic lab=det}
C {lab_pin.sym} 2420 -400 2 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -260 0 0 {name=MNDT W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -290 2 0 {name=l277 sig_type=std_logic lab=det}
C {lab_pin.sym} 2380 -260 0 0 {name=l278 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2420 -230 2 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -260 2 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -260 0 0 {name=MNDR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -290 2 0 {name=l281 sig_type=std_logic lab=det}
C {lab_pin.sym} 2680 -260 0 0 {name=l282 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 2720 -230 2 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -260 2 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=XIHP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -430 2 0 {name=l285 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -400 0 0 {name=l286 sig_type=std_logic lab=det}
C {lab_pin.sym} 3020 -370 2 0 {name=l287 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3020 -400 2 0 {name=l288 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -320 0 0 {name=XIHN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -350 2 0 {name=l289 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2980 -320 0 0 {name=l290 sig_type=std_logic lab=det}
C {lab_pin.sym} 3020 -290 2 0 {name=l291 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -320 2 0 {name=l292 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -260 0 0 {name=MNCV W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -290 2 0 {name=l293 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3280 -260 0 0 {name=l294 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3320 -230 2 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -260 2 0 {name=l296 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 2600 340 0 0 {name=RMB
W=0.8
L=5.33
model=res_generic_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 310 2 0 {name=l297 sig_type=std_logic lab=mbs}
C {lab_pin.sym} 2600 370 2 0 {name=l298 sig_type=std_logic lab=vss}
