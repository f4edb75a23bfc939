v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate clamp for en low} -300 -560 0 0 0.3 0.3 {}
T {gate clamp, minimum width for a small junction on the RF node, tau near 30 ns into 10 pF} 340 -355 0 0 0.15 0.15 {}
T {Rb bypass for fast high} -300 -160 0 0 0.3 0.3 {}
T {low-Vt PMOS: with vb at 0.95 V and vdd at 1.62 V a regular NMOS or PMOS would be off} -300 -130 0 0 0.2 0.2 {}
T {on-resistance 650 ohm at tt and 1.2 kohm at ss cold, so 10 pF settles in under 100 ns} -300 -80 0 0 0.2 0.2 {}
T {even finger counts put the fewer drain stripes on the gate node, about 7 fF there with both switches off} -300 -105 0 0 0.2 0.2 {}
T {regular NMOS: the low-Vt NMOS model of this bin fails its parameter check at ff} 40 45 0 0 0.15 0.15 {}
T {W = 16, L = 0.35, carries most of the current at low vdd} 340 45 0 0 0.15 0.15 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=en}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=fast}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=vb}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=XIENP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -400 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -370 2 0 {name=l3 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -180 -400 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -320 0 0 {name=XIENN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -350 2 0 {name=l5 sig_type=std_logic lab=en_n}
C {lab_pin.sym} -220 -320 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 -290 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -320 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MNCG W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 2 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 -400 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 420 -370 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -400 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=XIFAP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 0 0 0 {name=l18 sig_type=std_logic lab=fast}
C {lab_pin.sym} -180 30 2 0 {name=l19 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -180 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=XIFAN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 50 2 0 {name=l21 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} -220 80 0 0 {name=l22 sig_type=std_logic lab=fast}
C {lab_pin.sym} -180 110 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 80 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNT W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 2 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 80 0 0 0 {name=l26 sig_type=std_logic lab=fast}
C {lab_pin.sym} 120 30 2 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 120 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MPT W=16 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l29 sig_type=std_logic lab=vb}
C {lab_pin.sym} 380 0 0 0 {name=l30 sig_type=std_logic lab=fast_n}
C {lab_pin.sym} 420 30 2 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=iref}
C {iopin.sym} -600 -80 0 0 {name=p8 lab=iref_dac}
T {iref switch} 700 -560 0 0 0.3 0.3 {}
T {en low opens the reference path and holds the iref pin at vdd, so a current source feeding it carries no current} 700 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=MIRN W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 2 0 {name=l200 sig_type=std_logic lab=iref}
C {lab_pin.sym} 780 -400 0 0 {name=l201 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -370 2 0 {name=l202 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 820 -400 2 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=MIRP W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 2 0 {name=l204 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 -400 0 0 {name=l205 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1020 -370 2 0 {name=l206 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 1020 -400 2 0 {name=l207 sig_type=std_logic lab=vdd}
T {transmission gate: the low-Vt PMOS conducts where the NMOS body effect leaves little drive at 1.62 V} 700 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MIRK W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 2 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l209 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -370 2 0 {name=l210 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 -400 2 0 {name=l211 sig_type=std_logic lab=vdd}
T {park at vdd while en is low} 1160 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MIRNB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l220 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 780 -100 0 0 {name=l221 sig_type=std_logic lab=en}
C {lab_pin.sym} 820 -70 2 0 {name=l222 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 820 -100 2 0 {name=l223 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=MIRPB W=8 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -130 2 0 {name=l224 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 980 -100 0 0 {name=l225 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1020 -70 2 0 {name=l226 sig_type=std_logic lab=iref_dac}
C {lab_pin.sym} 1020 -100 2 0 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MIRKM W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l229 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 -70 2 0 {name=l230 sig_type=std_logic lab=iref_mid}
C {lab_pin.sym} 1220 -100 2 0 {name=l231 sig_type=std_logic lab=vdd}
T {second gate toward the DAC: its off leakage is fed from vdd through MIRKM, so the pin-side gate sees no drain-source voltage} 700 -30 0 0 0.15 0.15 {}
T {W = 4: holds the middle node within about 1 mV of vdd against the leakage of MIRNB at fast NMOS and 85 C} 1160 -30 0 0 0.15 0.15 {}
