v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 7 -120 -100 -100 -100 {}
L 7 -120 -80 -100 -80 {}
L 7 -120 -60 -100 -60 {}
L 7 100 -100 120 -100 {}
L 7 -120 -40 -100 -40 {}
L 7 -120 -20 -100 -20 {}
L 7 -120 0 -100 0 {}
L 7 -120 20 -100 20 {}
L 7 -120 40 -100 40 {}
L 7 -120 60 -100 60 {}
L 7 -120 80 -100 80 {}
L 7 100 -60 120 -60 {}
L 7 100 -40 120 -40 {}
L 7 0 -140 0 -120 {}
L 7 0 120 0 140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=in_p dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=in_n dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vref dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=int dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=bit dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=conv dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=conv_n dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=rz dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=rz_n dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=reset_int dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=reset_int_n dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=ib_ca dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=ib_gs dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {in_p} -95 -105 0 0 0.15 0.15 {}
T {in_n} -95 -85 0 0 0.15 0.15 {}
T {vref} -95 -65 0 0 0.15 0.15 {}
T {int} 95 -105 0 1 0.15 0.15 {}
T {bit} -95 -45 0 0 0.15 0.15 {}
T {conv} -95 -25 0 0 0.15 0.15 {}
T {conv_n} -95 -5 0 0 0.15 0.15 {}
T {rz} -95 15 0 0 0.15 0.15 {}
T {rz_n} -95 35 0 0 0.15 0.15 {}
T {reset_int} -95 55 0 0 0.15 0.15 {}
T {reset_int_n} -95 75 0 0 0.15 0.15 {}
T {ib_ca} 95 -65 0 1 0.15 0.15 {}
T {ib_gs} 95 -45 0 1 0.15 0.15 {}
T {vdd} 5 -115 0 0 0.15 0.15 {}
T {vss} 5 105 0 0 0.15 0.15 {}
T {@symname} -20 90 0 0 0.2 0.2 {}
T {@name} 105 105 0 0 0.2 0.2 {}
