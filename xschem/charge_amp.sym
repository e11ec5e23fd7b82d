v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
L 7 -100 -180 -80 -180 {}
L 7 -100 -160 -80 -160 {}
L 7 80 -180 100 -180 {}
L 7 80 -140 100 -140 {}
L 7 80 -120 100 -120 {}
L 7 -100 -120 -80 -120 {}
L 7 -100 -100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
L 7 -100 60 -80 60 {}
L 7 -100 80 -80 80 {}
L 7 -100 120 -80 120 {}
L 7 80 160 100 160 {}
L 7 80 180 100 180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=sense_p dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=sense_n dir=inout}
B 5 97.5 -182.5 102.5 -177.5 {name=com dir=out}
B 5 97.5 -142.5 102.5 -137.5 {name=out_p dir=out}
B 5 97.5 -122.5 102.5 -117.5 {name=out_n dir=out}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vref dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=ibias dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=phi1 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=phi1_n dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=phi2 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=phi2_n dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=phi1d dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=phi1d_n dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=phi2d dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=phi2d_n dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=reset dir=in}
B 5 97.5 157.5 102.5 162.5 {name=vdd dir=inout}
B 5 97.5 177.5 102.5 182.5 {name=vss dir=inout}
T {sense_p} -75 -185 0 0 0.15 0.15 {}
T {sense_n} -75 -165 0 0 0.15 0.15 {}
T {com} 75 -185 0 1 0.15 0.15 {}
T {out_p} 75 -145 0 1 0.15 0.15 {}
T {out_n} 75 -125 0 1 0.15 0.15 {}
T {vref} -75 -125 0 0 0.15 0.15 {}
T {ibias} -75 -105 0 0 0.15 0.15 {}
T {phi1} -75 -65 0 0 0.15 0.15 {}
T {phi1_n} -75 -45 0 0 0.15 0.15 {}
T {phi2} -75 -25 0 0 0.15 0.15 {}
T {phi2_n} -75 -5 0 0 0.15 0.15 {}
T {phi1d} -75 15 0 0 0.15 0.15 {}
T {phi1d_n} -75 35 0 0 0.15 0.15 {}
T {phi2d} -75 55 0 0 0.15 0.15 {}
T {phi2d_n} -75 75 0 0 0.15 0.15 {}
T {reset} -75 115 0 0 0.15 0.15 {}
T {vdd} 75 155 0 1 0.15 0.15 {}
T {vss} 75 175 0 1 0.15 0.15 {}
T {@symname} -30 140 0 0 0.2 0.2 {}
T {@name} -30 -220 0 0 0.2 0.2 {}
