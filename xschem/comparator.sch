v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------- comparator.sch
StrongARM comparator with NOR output latch} -400 -700 0 0 0.4 0.4 {}

T {ports} -420 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -500 0 0 {name=p1 lab=int}
C {devices/ipin.sym} -400 -460 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -300 -500 0 0 {name=p4 lab=bit}
C {devices/iopin.sym} -300 -460 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -420 0 0 {name=p6 lab=vss}

T {---------------------------------------------------------------- precharge and latch} -40 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, only resets a node} -60 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 240 -400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, only resets a node} 180 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 480 -400 0 1 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {regeneration, short L for speed} 380 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 720 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M6} 660 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 960 -400 0 1 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, only resets a node} 860 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 1 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, only resets a node} 1100 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 480 -220 0 1 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {regeneration, short L for speed} 230 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 720 -220 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M4} 850 -230 0 0 0.15 0.15 {}


T {---------------------------------------------------------------- input pair and tail} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt conducts at int = 0.5 V, ss cold} 190 0 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -40 0 1 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {minimum, kickback into the 1 kOhm vref path} 820 10 0 0 0.15 0.15 {}
T {The pair is minimum size on purpose. A wider pair kicked vref by 10 mV
through its source impedance and flipped 1 mV decisions. Its larger offset
only moves the integrator level, which the loop absorbs.} 300 290 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 580 140 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, sized against the pair} 640 185 0 0 0.15 0.15 {}


T {---------------------------------------------------------------- isolation inverters} 1340 -660 0 0 0.3 0.3 {}
T {The latch nodes see identical inverter inputs, not the NOR gates, because
a gate load that depends on the stored bit shifts the threshold by
several mV and makes the decision follow the previous one.} 1340 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, light latch load} 1380 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1440 -180 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, light latch load} 1380 -90 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1680 -400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matches M22} 1620 -510 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1680 -180 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matches M23} 1620 -70 0 0 0.15 0.15 {}


T {---------------------------------------------------------------- output latch} 1900 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum logic} 1900 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1960 -300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum logic} 2020 -310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1960 -180 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic} 1900 -90 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2140 -180 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic} 2100 -70 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2360 -400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum logic} 2300 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 2360 -300 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum logic} 2420 -310 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2360 -180 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic} 2300 -90 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2540 -180 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum logic} 2500 -70 0 0 0.15 0.15 {}


T {---------------------------------------------------------------- output driver} 2740 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -400 0 0 {name=M20 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the DAC steering logic, L = 0.25 against ff leakage} 2740 -530 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 -180 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half of M20, balanced edges} 2740 -90 0 0 0.15 0.15 {}

N 2820 -370 2820 -210 {lab=bit}
N 1700 -350 1700 -370 {lab=down}
N 1700 -350 1700 -210 {lab=down}
N 2330 -400 2340 -400 {lab=down}
N 2330 -350 1700 -350 {lab=down}
N 2330 -350 2330 -400 {lab=down}
N 2330 -180 2330 -350 {lab=down}
N 2330 -180 2340 -180 {lab=down}
N 500 -400 510 -400 {lab=down_n}
N 510 -260 510 -400 {lab=down_n}
N 510 -220 500 -220 {lab=down_n}
N 510 -220 510 -260 {lab=down_n}
N 740 -370 740 -360 {lab=down_n}
N 740 -360 940 -360 {lab=down_n}
N 740 -260 510 -260 {lab=down_n}
N 740 -260 740 -360 {lab=down_n}
N 740 -260 740 -250 {lab=down_n}
N 940 -370 940 -360 {lab=down_n}
N 1580 -290 1620 -290 {lab=down_n}
N 1620 -400 1620 -290 {lab=down_n}
N 1620 -400 1660 -400 {lab=down_n}
N 1620 -290 1620 -180 {lab=down_n}
N 1660 -180 1620 -180 {lab=down_n}
N 1920 -140 1920 -300 {lab=hold}
N 1940 -300 1920 -300 {lab=hold}
N 2110 -220 2110 -180 {lab=hold}
N 2110 -220 2380 -220 {lab=hold}
N 2110 -180 2120 -180 {lab=hold}
N 2110 -140 1920 -140 {lab=hold}
N 2110 -140 2110 -180 {lab=hold}
N 2380 -220 2380 -270 {lab=hold}
N 2380 -220 2380 -210 {lab=hold}
N 2560 -220 2380 -220 {lab=hold}
N 2560 -220 2560 -210 {lab=hold}
N 1980 -230 1980 -270 {lab=hold_n}
N 1980 -230 1980 -210 {lab=hold_n}
N 2160 -230 1980 -230 {lab=hold_n}
N 2160 -230 2160 -300 {lab=hold_n}
N 2160 -230 2160 -210 {lab=hold_n}
N 2320 -300 2160 -300 {lab=hold_n}
N 2320 -300 2340 -300 {lab=hold_n}
N 2320 -140 2320 -300 {lab=hold_n}
N 2320 -140 2510 -140 {lab=hold_n}
N 2510 -180 2520 -180 {lab=hold_n}
N 2510 -140 2510 -180 {lab=hold_n}
N 2510 -140 2770 -140 {lab=hold_n}
N 2770 -400 2780 -400 {lab=hold_n}
N 2770 -180 2770 -400 {lab=hold_n}
N 2770 -180 2770 -140 {lab=hold_n}
N 2770 -180 2780 -180 {lab=hold_n}
N 20 -180 20 -370 {lab=side_int}
N 20 -180 460 -180 {lab=side_int}
N 460 -190 460 -180 {lab=side_int}
N 460 -180 460 -70 {lab=side_int}
N 740 -180 740 -190 {lab=side_ref}
N 740 -180 740 -70 {lab=side_ref}
N 740 -180 1180 -180 {lab=side_ref}
N 1180 -370 1180 -180 {lab=side_ref}
N 2380 -330 2380 -370 {lab=stack_down}
N 1980 -370 1980 -330 {lab=stack_up}
N 460 0 460 -10 {lab=tail}
N 460 0 600 0 {lab=tail}
N 600 0 600 110 {lab=tail}
N 740 -10 740 0 {lab=tail}
N 740 0 600 0 {lab=tail}
N 1460 -360 1460 -370 {lab=up}
N 1460 -360 1460 -210 {lab=up}
N 1930 -400 1930 -360 {lab=up}
N 1930 -400 1940 -400 {lab=up}
N 1930 -360 1460 -360 {lab=up}
N 1930 -360 1930 -180 {lab=up}
N 1930 -180 1940 -180 {lab=up}
N 260 -370 260 -360 {lab=up_n}
N 460 -360 260 -360 {lab=up_n}
N 460 -360 460 -370 {lab=up_n}
N 460 -360 460 -250 {lab=up_n}
N 460 -360 690 -360 {lab=up_n}
N 690 -400 700 -400 {lab=up_n}
N 690 -360 690 -400 {lab=up_n}
N 690 -360 690 -220 {lab=up_n}
N 690 -220 700 -220 {lab=up_n}
N 1380 -400 1420 -400 {lab=up_n}
N 1380 -290 1340 -290 {lab=up_n}
N 1380 -290 1380 -400 {lab=up_n}
N 1380 -290 1380 -180 {lab=up_n}
N 1420 -180 1380 -180 {lab=up_n}
N 20 -430 20 -480 {lab=vdd}
N 20 -430 20 -400 {lab=vdd}
N 260 -480 20 -480 {lab=vdd}
N 260 -480 260 -430 {lab=vdd}
N 260 -400 260 -430 {lab=vdd}
N 460 -480 260 -480 {lab=vdd}
N 460 -480 460 -430 {lab=vdd}
N 460 -480 740 -480 {lab=vdd}
N 460 -400 460 -430 {lab=vdd}
N 740 -480 940 -480 {lab=vdd}
N 740 -430 740 -480 {lab=vdd}
N 740 -430 740 -400 {lab=vdd}
N 940 -430 940 -480 {lab=vdd}
N 940 -430 940 -400 {lab=vdd}
N 1180 -480 940 -480 {lab=vdd}
N 1180 -480 1180 -430 {lab=vdd}
N 1180 -480 1460 -480 {lab=vdd}
N 1180 -430 1180 -400 {lab=vdd}
N 1460 -480 1460 -430 {lab=vdd}
N 1460 -430 1460 -400 {lab=vdd}
N 1700 -480 1460 -480 {lab=vdd}
N 1700 -480 1700 -430 {lab=vdd}
N 1700 -480 1980 -480 {lab=vdd}
N 1700 -430 1700 -400 {lab=vdd}
N 1980 -480 1980 -430 {lab=vdd}
N 1980 -430 1980 -400 {lab=vdd}
N 2380 -480 1980 -480 {lab=vdd}
N 2380 -480 2820 -480 {lab=vdd}
N 2380 -430 2380 -480 {lab=vdd}
N 2380 -430 2380 -400 {lab=vdd}
N 2820 -430 2820 -480 {lab=vdd}
N 2820 -430 2820 -400 {lab=vdd}
N 3000 -480 2820 -480 {lab=vdd}
N 600 140 600 170 {lab=vss}
N 600 240 600 170 {lab=vss}
N 600 240 700 240 {lab=vss}
N 1460 -150 1460 -180 {lab=vss}
N 1460 -150 1460 -100 {lab=vss}
N 1460 -100 1700 -100 {lab=vss}
N 1700 -150 1700 -180 {lab=vss}
N 1700 -150 1700 -100 {lab=vss}
N 1980 -150 1980 -180 {lab=vss}
N 1980 -150 1980 -100 {lab=vss}
N 1980 -100 1700 -100 {lab=vss}
N 2160 -180 2160 -150 {lab=vss}
N 2160 -100 1980 -100 {lab=vss}
N 2160 -100 2160 -150 {lab=vss}
N 2160 -100 2380 -100 {lab=vss}
N 2380 -150 2380 -180 {lab=vss}
N 2380 -150 2380 -100 {lab=vss}
N 2560 -150 2560 -180 {lab=vss}
N 2560 -100 2380 -100 {lab=vss}
N 2560 -100 2560 -150 {lab=vss}
N 2560 -100 2820 -100 {lab=vss}
N 2820 -180 2820 -150 {lab=vss}
N 2820 -100 2820 -150 {lab=vss}
N 2820 -100 3000 -100 {lab=vss}

C {devices/lab_pin.sym} 1340 -290 0 0 {name=l1 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1580 -290 0 0 {name=l2 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 3000 -480 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3000 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l7 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l8 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l9 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 560 140 0 0 {name=l10 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -220 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l17 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l18 sig_type=std_logic lab=vref}
C {devices/lab_wire.sym} 360 -360 0 0 {name=l19 sig_type=std_logic lab=up_n}
C {devices/lab_wire.sym} 840 -360 0 0 {name=l20 sig_type=std_logic lab=down_n}
C {devices/lab_wire.sym} 1980 -360 0 1 {name=l21 sig_type=std_logic lab=stack_up}
C {devices/lab_wire.sym} 2380 -350 0 1 {name=l22 sig_type=std_logic lab=stack_down}
C {devices/lab_wire.sym} 2820 -290 0 1 {name=l23 sig_type=std_logic lab=bit}
C {devices/lab_wire.sym} 670 0 0 0 {name=l24 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 1690 -360 0 0 {name=l25 sig_type=std_logic lab=up}
C {devices/lab_wire.sym} 240 -180 0 0 {name=l26 sig_type=std_logic lab=side_int}
C {devices/lab_wire.sym} 960 -180 0 0 {name=l27 sig_type=std_logic lab=side_ref}
C {devices/lab_wire.sym} 2470 -220 0 0 {name=l28 sig_type=std_logic lab=hold}
C {devices/lab_wire.sym} 2120 -350 0 0 {name=l29 sig_type=std_logic lab=down}
C {devices/lab_wire.sym} 2070 -230 0 0 {name=l30 sig_type=std_logic lab=hold_n}
