v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -80 -80 -80 {}
L 7 80 -80 100 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 80 20 100 20 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vref dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=int dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bit dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rz dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rz_n dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=reset_int dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=reset_int_n dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=ib_ca dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=ib_gs dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=ib_cv dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vref} -75 -85 0 0 0.15 0.15 {}
T {int} 75 -85 0 1 0.15 0.15 {}
T {bit} -75 -65 0 0 0.15 0.15 {}
T {rz} -75 -45 0 0 0.15 0.15 {}
T {rz_n} -75 -25 0 0 0.15 0.15 {}
T {reset_int} -75 -5 0 0 0.15 0.15 {}
T {reset_int_n} -75 15 0 0 0.15 0.15 {}
T {ib_ca} 75 -25 0 1 0.15 0.15 {}
T {ib_gs} 75 -5 0 1 0.15 0.15 {}
T {ib_cv} 75 15 0 1 0.15 0.15 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 85 0 0 0.15 0.15 {}
T {@symname} -40 60 0 0 0.2 0.2 {}
T {@name} 85 85 0 0 0.2 0.2 {}
