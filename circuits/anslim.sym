v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path anslim.sp])"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inn dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=outn dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=iref dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=en_bias dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=en_sensor dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=en_opamp dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=squelch dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {inp} -95 -107 0 0 0.2 0.2 {}
T {inn} -95 -87 0 0 0.2 0.2 {}
T {outp} 95 -107 0 1 0.2 0.2 {}
T {outn} 95 -87 0 1 0.2 0.2 {}
T {iref} -95 -27 0 0 0.2 0.2 {}
T {en_bias} -95 -7 0 0 0.2 0.2 {}
T {en_sensor} -95 13 0 0 0.2 0.2 {}
T {en_opamp} -95 33 0 0 0.2 0.2 {}
T {squelch} -95 53 0 0 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 105 100 0 0 0.2 0.2 {}
