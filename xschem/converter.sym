v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 80 -60 100 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_p dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=int dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=conv dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=conv_n dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {in_p} -75 -65 0 0 0.15 0.15 {}
T {in_n} -75 -45 0 0 0.15 0.15 {}
T {int} 75 -65 0 1 0.15 0.15 {}
T {vref} -75 -25 0 0 0.15 0.15 {}
T {conv} -75 -5 0 0 0.15 0.15 {}
T {conv_n} -75 15 0 0 0.15 0.15 {}
T {ibias} -75 35 0 0 0.15 0.15 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -30 50 0 0 0.2 0.2 {}
T {@name} 85 65 0 0 0.2 0.2 {}
