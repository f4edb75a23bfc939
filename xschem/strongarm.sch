v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -940 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -910 0 0 {name=p4 lab=inn}
C {ipin.sym} -900 -880 0 0 {name=p5 lab=clk}
C {ipin.sym} -900 -850 0 0 {name=p6 lab=swap}
C {opin.sym} -900 -820 0 0 {name=p7 lab=out}
T {strongarm} -920 -1080 0 0 0.4 0.4 {}
T {Evaluates while clk is high, precharges while clk is low. out = 1 when v(inp) > v(inn).
swap high crosses the inputs ahead of the latch and selects qb behind it, so out keeps its meaning
while the offset changes sign.} -920 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -600 0 0 {name=MSWP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 -570 0 1 {name=l8 lab=swap_b}
C {lab_pin.sym} -820 -600 0 0 {name=l9 lab=swap}
C {lab_pin.sym} -780 -630 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} -780 -600 0 1 {name=l11 lab=vdd}
T {swap inverter, minimum} -710 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -480 0 0 {name=MSWN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 -510 0 1 {name=l12 lab=swap_b}
C {lab_pin.sym} -820 -480 0 0 {name=l13 lab=swap}
C {lab_pin.sym} -780 -450 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -780 -480 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MTAP
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 -270 0 1 {name=l16 lab=gp}
C {lab_pin.sym} -820 -300 0 0 {name=l17 lab=swap}
C {lab_pin.sym} -780 -330 0 1 {name=l18 lab=inp}
C {lab_pin.sym} -780 -300 0 1 {name=l19 lab=vdd}
T {transmission gate, PMOS carries the input near vdd - 0.3 V.
W 16, so the gates follow the tail kick: the kick current through
mismatched switches is an offset that swap does not cancel (0.6 mV sigma at W 8).} -710 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -180 0 0 {name=MTAN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 -210 0 1 {name=l20 lab=gp}
C {lab_pin.sym} -820 -180 0 0 {name=l21 lab=swap_b}
C {lab_pin.sym} -780 -150 0 1 {name=l22 lab=inp}
C {lab_pin.sym} -780 -180 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -40 0 0 {name=MTBP
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 -10 0 1 {name=l24 lab=gn}
C {lab_pin.sym} -820 -40 0 0 {name=l25 lab=swap}
C {lab_pin.sym} -780 -70 0 1 {name=l26 lab=inn}
C {lab_pin.sym} -780 -40 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 80 0 0 {name=MTBN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 50 0 1 {name=l28 lab=gn}
C {lab_pin.sym} -820 80 0 0 {name=l29 lab=swap_b}
C {lab_pin.sym} -780 110 0 1 {name=l30 lab=inn}
C {lab_pin.sym} -780 80 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 220 0 0 {name=MTCP
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 250 0 1 {name=l32 lab=gp}
C {lab_pin.sym} -820 220 0 0 {name=l33 lab=swap_b}
C {lab_pin.sym} -780 190 0 1 {name=l34 lab=inn}
C {lab_pin.sym} -780 220 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 340 0 0 {name=MTCN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 310 0 1 {name=l36 lab=gp}
C {lab_pin.sym} -820 340 0 0 {name=l37 lab=swap}
C {lab_pin.sym} -780 370 0 1 {name=l38 lab=inn}
C {lab_pin.sym} -780 340 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 480 0 0 {name=MTDP
L=0.15
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 510 0 1 {name=l40 lab=gn}
C {lab_pin.sym} -820 480 0 0 {name=l41 lab=swap_b}
C {lab_pin.sym} -780 450 0 1 {name=l42 lab=inp}
C {lab_pin.sym} -780 480 0 1 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 600 0 0 {name=MTDN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l44 lab=gn}
C {lab_pin.sym} -820 600 0 0 {name=l45 lab=swap}
C {lab_pin.sym} -780 630 0 1 {name=l46 lab=inp}
C {lab_pin.sym} -780 600 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -600 0 0 {name=MPFN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} -180 -570 0 1 {name=l48 lab=fn}
C {lab_pin.sym} -220 -600 0 0 {name=l49 lab=clk}
C {lab_pin.sym} -180 -630 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -180 -600 0 1 {name=l51 lab=vdd}
T {precharge} -110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPON
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l52 lab=outn}
C {lab_pin.sym} -20 -600 0 0 {name=l53 lab=clk}
C {lab_pin.sym} 20 -630 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MPOP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l56 lab=outp}
C {lab_pin.sym} 380 -600 0 0 {name=l57 lab=clk}
C {lab_pin.sym} 420 -630 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 420 -600 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MPFP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l60 lab=fp}
C {lab_pin.sym} 580 -600 0 0 {name=l61 lab=clk}
C {lab_pin.sym} 620 -630 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 620 -600 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 -450 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 170 -420 0 1 {name=l64 lab=outn}
C {lab_pin.sym} 130 -450 0 0 {name=l65 lab=outp}
C {lab_pin.sym} 170 -480 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 170 -450 0 1 {name=l67 lab=vdd}
T {latch PMOS, L=0.5 for matching} 240 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -450 0 0 {name=M6
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -420 0 1 {name=l68 lab=outp}
C {lab_pin.sym} 280 -450 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 320 -480 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 170 -330 0 1 {name=l72 lab=outn}
C {lab_pin.sym} 130 -300 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 170 -270 0 1 {name=l74 lab=fn}
C {lab_pin.sym} 170 -300 0 1 {name=l75 lab=vss}
T {latch NMOS, L=0.5 for matching} 240 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M4
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l76 lab=outp}
C {lab_pin.sym} 280 -300 0 0 {name=l77 lab=outn}
C {lab_pin.sym} 320 -270 0 1 {name=l78 lab=fp}
C {lab_pin.sym} 320 -300 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 -120 0 0 {name=M1
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 170 -150 0 1 {name=l80 lab=fn}
C {lab_pin.sym} 130 -120 0 0 {name=l81 lab=gp}
C {lab_pin.sym} 170 -90 0 1 {name=l82 lab=tail}
C {lab_pin.sym} 170 -120 0 1 {name=l83 lab=vss}
T {input pair, 8 um^2 each, about 3 mV offset sigma} 240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M2
L=0.5
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 320 -150 0 1 {name=l84 lab=fp}
C {lab_pin.sym} 280 -120 0 0 {name=l85 lab=gn}
C {lab_pin.sym} 320 -90 0 1 {name=l86 lab=tail}
C {lab_pin.sym} 320 -120 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 60 0 0 {name=MTAIL
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 240 30 0 1 {name=l88 lab=tail}
C {lab_pin.sym} 200 60 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 240 90 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 240 60 0 1 {name=l91 lab=vss}
T {clocked tail, W=1 L=0.5: a small current keeps the pair at high gm/Id and slows the kick} 310 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MINSP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l92 lab=set}
C {lab_pin.sym} -20 400 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 20 370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l95 lab=vdd}
T {equal inverters on outp and outn: a latch input loads them with state-dependent charge, which gives hysteresis} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MINSN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l96 lab=set}
C {lab_pin.sym} -20 520 0 0 {name=l97 lab=outn}
C {lab_pin.sym} 20 550 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MINRP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l100 lab=reset}
C {lab_pin.sym} 180 400 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 220 370 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 220 400 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MINRN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l104 lab=reset}
C {lab_pin.sym} 180 520 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 220 550 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MSQ1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l108 lab=nq}
C {lab_pin.sym} 480 400 0 0 {name=l109 lab=reset}
C {lab_pin.sym} 520 370 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l111 lab=vdd}
T {NOR SR latch, holds the decision through precharge} 590 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 520 0 0 {name=MSQ2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l112 lab=q}
C {lab_pin.sym} 480 520 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 520 490 0 1 {name=l114 lab=nq}
C {lab_pin.sym} 520 520 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 640 0 0 {name=MSQ3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l116 lab=q}
C {lab_pin.sym} 480 640 0 0 {name=l117 lab=reset}
C {lab_pin.sym} 520 670 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 520 640 0 1 {name=l119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 640 0 0 {name=MSQ4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 670 610 0 1 {name=l120 lab=q}
C {lab_pin.sym} 630 640 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 670 670 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 670 640 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 400 0 0 {name=MSB1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 430 0 1 {name=l124 lab=nqb}
C {lab_pin.sym} 830 400 0 0 {name=l125 lab=set}
C {lab_pin.sym} 870 370 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 870 400 0 1 {name=l127 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 850 520 0 0 {name=MSB2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 550 0 1 {name=l128 lab=qb}
C {lab_pin.sym} 830 520 0 0 {name=l129 lab=q}
C {lab_pin.sym} 870 490 0 1 {name=l130 lab=nqb}
C {lab_pin.sym} 870 520 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 850 640 0 0 {name=MSB3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 870 610 0 1 {name=l132 lab=qb}
C {lab_pin.sym} 830 640 0 0 {name=l133 lab=set}
C {lab_pin.sym} 870 670 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 870 640 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 640 0 0 {name=MSB4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l136 lab=qb}
C {lab_pin.sym} 980 640 0 0 {name=l137 lab=q}
C {lab_pin.sym} 1020 670 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1020 640 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MSELQP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 -570 0 1 {name=l140 lab=sel}
C {lab_pin.sym} 1080 -600 0 0 {name=l141 lab=swap}
C {lab_pin.sym} 1120 -630 0 1 {name=l142 lab=q}
C {lab_pin.sym} 1120 -600 0 1 {name=l143 lab=vdd}
T {selects q for swap low, qb for swap high} 1190 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -480 0 0 {name=MSELQN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 -510 0 1 {name=l144 lab=sel}
C {lab_pin.sym} 1080 -480 0 0 {name=l145 lab=swap_b}
C {lab_pin.sym} 1120 -450 0 1 {name=l146 lab=q}
C {lab_pin.sym} 1120 -480 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MSELBP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 -270 0 1 {name=l148 lab=sel}
C {lab_pin.sym} 1080 -300 0 0 {name=l149 lab=swap_b}
C {lab_pin.sym} 1120 -330 0 1 {name=l150 lab=qb}
C {lab_pin.sym} 1120 -300 0 1 {name=l151 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MSELBN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l152 lab=sel}
C {lab_pin.sym} 1080 -180 0 0 {name=l153 lab=swap}
C {lab_pin.sym} 1120 -150 0 1 {name=l154 lab=qb}
C {lab_pin.sym} 1120 -180 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MBUF1P
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l156 lab=sel_b}
C {lab_pin.sym} 1080 100 0 0 {name=l157 lab=sel}
C {lab_pin.sym} 1120 70 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1120 100 0 1 {name=l159 lab=vdd}
T {output buffer} 1190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 220 0 0 {name=MBUF1N
L=0.15
W=0.65
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1120 190 0 1 {name=l160 lab=sel_b}
C {lab_pin.sym} 1080 220 0 0 {name=l161 lab=sel}
C {lab_pin.sym} 1120 250 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=MBUF2P
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l164 lab=out}
C {lab_pin.sym} 1380 100 0 0 {name=l165 lab=sel_b}
C {lab_pin.sym} 1420 70 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1420 100 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 220 0 0 {name=MBUF2N
L=0.15
W=1.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1420 190 0 1 {name=l168 lab=out}
C {lab_pin.sym} 1380 220 0 0 {name=l169 lab=sel_b}
C {lab_pin.sym} 1420 250 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1420 220 0 1 {name=l171 lab=vss}
