v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include \"$ROOT/spice/rumba_front_top.spice\""}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -70 120 -70 {}
L 4 -60 -120 -60 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 -40 100 -40 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
L 4 -120 80 -100 80 {}
L 4 0 100 0 120 {}
L 4 40 100 40 120 {}
L 4 20 -120 20 -100 {}
L 4 60 -120 60 -100 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rf_in dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=rf_out dir=out}
B 5 -62.5 -122.5 -57.5 -117.5 {name=vdd_rf dir=inout}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -42.5 117.5 -37.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=iref dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=en dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
B 5 117.5 -52.5 122.5 -47.5 {name=done dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=code0 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=code1 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=code2 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=code3 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=code4 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=code5 dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=low_gain dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=s1 dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=sdeg dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=d2 dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=core_feed dir=inout}
T {rf_in} -95 -86 0 0 0.2 0.2 {}
T {rf_out} 95 -76 0 1 0.2 0.2 {}
T {vdd_rf} -66 -95 1 0 0.2 0.2 {}
T {vdd} -26 -95 1 0 0.2 0.2 {}
T {vss} -46 95 3 0 0.2 0.2 {}
T {iref} -95 -46 0 0 0.2 0.2 {}
T {en} -95 -6 0 0 0.2 0.2 {}
T {clk} -95 34 0 0 0.2 0.2 {}
T {done} 95 -56 0 1 0.2 0.2 {}
T {code0} 95 -36 0 1 0.2 0.2 {}
T {code1} 95 -16 0 1 0.2 0.2 {}
T {code2} 95 4 0 1 0.2 0.2 {}
T {code3} 95 24 0 1 0.2 0.2 {}
T {code4} 95 44 0 1 0.2 0.2 {}
T {code5} 95 64 0 1 0.2 0.2 {}
T {low_gain} -95 74 0 0 0.2 0.2 {}
T {s1} -6 95 3 0 0.2 0.2 {}
T {sdeg} 34 95 3 0 0.2 0.2 {}
T {d2} 14 -95 1 0 0.2 0.2 {}
T {core_feed} 54 -95 1 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.25 0.25 {}
T {@name} 105 -115 0 0 0.2 0.2 {}
