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

T {---------------------------------------------------------------- precharge and latch} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=side_int}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {minimum, only resets a node} -40 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum, only resets a node} 160 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l10 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {regeneration, short L for speed} 360 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l14 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matches M6} 560 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l18 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {minimum, only resets a node} 760 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l23 sig_type=std_logic lab=side_ref}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum, only resets a node} 960 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l25 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l26 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l27 sig_type=std_logic lab=side_int}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l28 sig_type=std_logic lab=vss}
T {regeneration, short L for speed} 360 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l29 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l30 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l31 sig_type=std_logic lab=side_ref}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {matches M4} 560 -230 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- input pair and tail} 360 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l33 sig_type=std_logic lab=side_int}
C {devices/lab_pin.sym} 380 100 0 0 {name=l34 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 420 130 0 1 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lvt conducts at int = 0.5 V, ss cold} 300 160 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l37 sig_type=std_logic lab=side_ref}
C {devices/lab_pin.sym} 580 100 0 0 {name=l38 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 620 130 0 1 {name=l39 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum, kickback into the 1 kOhm vref path} 560 190 0 0 0.15 0.15 {}
T {The pair is minimum size on purpose. A wider pair kicked vref by 10 mV
through its source impedance and flipped 1 mV decisions. Its larger offset
only moves the integrator level, which the loop absorbs.} 300 230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 350 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 320 0 1 {name=l41 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 350 0 0 {name=l42 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 520 380 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 350 0 1 {name=l44 sig_type=std_logic lab=vss}
T {tail switch, sized against the pair} 460 410 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- isolation inverters} 1120 -560 0 0 0.3 0.3 {}
T {The latch nodes see identical inverter inputs, not the NOR gates, because
a gate load that depends on the stored bit shifts the threshold by
several mV and makes the decision follow the previous one.} 1000 -680 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l86 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l87 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum, light latch load} 1160 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l89 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l90 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum, light latch load} 1160 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l94 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l95 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {matches M22} 1160 20 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l97 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l98 sig_type=std_logic lab=down_n}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l100 sig_type=std_logic lab=vss}
T {matches M23} 1160 270 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- output latch} 1360 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l46 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l47 sig_type=std_logic lab=stack_up}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum logic} 1360 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l49 sig_type=std_logic lab=stack_up}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l50 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l51 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum logic} 1360 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l53 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l54 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {minimum logic} 1360 160 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l57 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l58 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum logic} 1560 160 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l62 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l63 sig_type=std_logic lab=stack_down}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {minimum logic} 1760 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l65 sig_type=std_logic lab=stack_down}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l66 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l67 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {minimum logic} 1760 -230 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l69 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l70 sig_type=std_logic lab=down}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {minimum logic} 1760 160 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l73 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l74 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum logic} 1960 160 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- output driver} 2160 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M20 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l78 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l79 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives the DAC steering logic, L = 0.25 against ff leakage} 2160 -480 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 1 {name=l81 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l82 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 2220 -120 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -150 0 1 {name=l84 sig_type=std_logic lab=vss}
T {half of M20, balanced edges} 2160 -230 0 0 0.15 0.15 {}
