v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 20 -60 20 {}
L 7 60 -40 80 -40 {}
L 7 0 -80 0 -60 {}
L 7 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=int dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vref dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=strobe dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=bit dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {int} -55 -45 0 0 0.15 0.15 {}
T {vref} -55 -25 0 0 0.15 0.15 {}
T {strobe} -55 15 0 0 0.15 0.15 {}
T {bit} 55 -45 0 1 0.15 0.15 {}
T {vdd} 5 -55 0 0 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} 65 45 0 0 0.2 0.2 {}
