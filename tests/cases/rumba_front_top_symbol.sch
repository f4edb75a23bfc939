v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {../../xschem/rumba_front_top.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -120 -80 0 0 {name=p1 lab=rf_in}
C {iopin.sym} 120 -70 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -60 -120 0 0 {name=p3 lab=vdd_rf}
C {iopin.sym} -20 -120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -40 120 0 0 {name=p5 lab=vss}
C {iopin.sym} -120 -40 0 0 {name=p6 lab=iref}
C {iopin.sym} -120 0 0 0 {name=p7 lab=en}
C {iopin.sym} -120 40 0 0 {name=p8 lab=clk}
C {iopin.sym} 120 -50 0 0 {name=p9 lab=done}
C {iopin.sym} 120 -30 0 0 {name=p10 lab=code0}
C {iopin.sym} 120 -10 0 0 {name=p11 lab=code1}
C {iopin.sym} 120 10 0 0 {name=p12 lab=code2}
C {iopin.sym} 120 30 0 0 {name=p13 lab=code3}
C {iopin.sym} 120 50 0 0 {name=p14 lab=code4}
C {iopin.sym} 120 70 0 0 {name=p15 lab=code5}
C {iopin.sym} -120 80 0 0 {name=p16 lab=low_gain}
C {iopin.sym} 0 120 0 0 {name=p17 lab=s1}
C {iopin.sym} 40 120 0 0 {name=p18 lab=sdeg}
C {iopin.sym} 20 -120 0 0 {name=p19 lab=d2}
C {iopin.sym} 60 -120 0 0 {name=p20 lab=core_feed}
