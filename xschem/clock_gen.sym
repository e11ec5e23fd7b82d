v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -170 80 -170 {}
L 4 80 -170 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -170 {}
L 7 -100 -150 -80 -150 {}
L 7 -100 -130 -80 -130 {}
L 7 -100 -110 -80 -110 {}
L 7 80 -150 100 -150 {}
L 7 80 -130 100 -130 {}
L 7 80 -110 100 -110 {}
L 7 80 -90 100 -90 {}
L 7 80 -70 100 -70 {}
L 7 80 -50 100 -50 {}
L 7 80 -30 100 -30 {}
L 7 80 -10 100 -10 {}
L 7 80 10 100 10 {}
L 7 80 30 100 30 {}
L 7 80 50 100 50 {}
L 7 80 70 100 70 {}
L 7 80 90 100 90 {}
L 7 80 110 100 110 {}
L 7 80 130 100 130 {}
L 7 0 -190 0 -170 {}
L 7 0 170 0 190 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=clk dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=reset dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=clear dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=phi1 dir=out}
B 5 97.5 -132.5 102.5 -127.5 {name=phi1_n dir=out}
B 5 97.5 -112.5 102.5 -107.5 {name=phi2 dir=out}
B 5 97.5 -92.5 102.5 -87.5 {name=phi2_n dir=out}
B 5 97.5 -72.5 102.5 -67.5 {name=phi1d dir=out}
B 5 97.5 -52.5 102.5 -47.5 {name=phi1d_n dir=out}
B 5 97.5 -32.5 102.5 -27.5 {name=phi2d dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=phi2d_n dir=out}
B 5 97.5 7.5 102.5 12.5 {name=strobe dir=out}
B 5 97.5 27.5 102.5 32.5 {name=conv dir=out}
B 5 97.5 47.5 102.5 52.5 {name=conv_n dir=out}
B 5 97.5 67.5 102.5 72.5 {name=rz dir=out}
B 5 97.5 87.5 102.5 92.5 {name=rz_n dir=out}
B 5 97.5 107.5 102.5 112.5 {name=reset_int dir=out}
B 5 97.5 127.5 102.5 132.5 {name=reset_int_n dir=out}
B 5 -2.5 -192.5 2.5 -187.5 {name=vdd dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
T {clk} -75 -155 0 0 0.15 0.15 {}
T {reset} -75 -135 0 0 0.15 0.15 {}
T {clear} -75 -115 0 0 0.15 0.15 {}
T {phi1} 75 -155 0 1 0.15 0.15 {}
T {phi1_n} 75 -135 0 1 0.15 0.15 {}
T {phi2} 75 -115 0 1 0.15 0.15 {}
T {phi2_n} 75 -95 0 1 0.15 0.15 {}
T {phi1d} 75 -75 0 1 0.15 0.15 {}
T {phi1d_n} 75 -55 0 1 0.15 0.15 {}
T {phi2d} 75 -35 0 1 0.15 0.15 {}
T {phi2d_n} 75 -15 0 1 0.15 0.15 {}
T {strobe} 75 5 0 1 0.15 0.15 {}
T {conv} 75 25 0 1 0.15 0.15 {}
T {conv_n} 75 45 0 1 0.15 0.15 {}
T {rz} 75 65 0 1 0.15 0.15 {}
T {rz_n} 75 85 0 1 0.15 0.15 {}
T {reset_int} 75 105 0 1 0.15 0.15 {}
T {reset_int_n} 75 125 0 1 0.15 0.15 {}
T {vdd} 5 -165 0 0 0.15 0.15 {}
T {vss} 5 155 0 0 0.15 0.15 {}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} 85 150 0 0 0.2 0.2 {}
