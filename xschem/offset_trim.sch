v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------- offset_trim.sch
Binary MIM offset trim array} -600 -740 0 0 0.3 0.3 {}
T {ports} -600 -580 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -540 0 0 {name=p1 lab=sense_p}
C {devices/iopin.sym} -560 -510 0 0 {name=p2 lab=sense_n}
C {devices/ipin.sym} -560 -480 0 0 {name=p3 lab=code0}
C {devices/ipin.sym} -560 -450 0 0 {name=p4 lab=code1}
C {devices/ipin.sym} -560 -420 0 0 {name=p5 lab=code2}
C {devices/ipin.sym} -560 -390 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -560 -360 0 0 {name=p7 lab=code4}
C {devices/ipin.sym} -560 -330 0 0 {name=p8 lab=code5}
C {devices/ipin.sym} -560 -300 0 0 {name=p9 lab=code6}
C {devices/ipin.sym} -560 -270 0 0 {name=p10 lab=vref}
C {devices/ipin.sym} -560 -240 0 0 {name=p11 lab=phi1}
C {devices/ipin.sym} -560 -210 0 0 {name=p12 lab=phi1_n}
C {devices/ipin.sym} -560 -180 0 0 {name=p13 lab=phi2}
C {devices/ipin.sym} -560 -150 0 0 {name=p14 lab=phi2_n}
C {devices/ipin.sym} -560 -120 0 0 {name=p15 lab=phi1d}
C {devices/ipin.sym} -560 -90 0 0 {name=p16 lab=phi1d_n}
C {devices/ipin.sym} -560 -60 0 0 {name=p17 lab=phi2d}
C {devices/ipin.sym} -560 -30 0 0 {name=p18 lab=phi2d_n}
C {devices/iopin.sym} -560 0 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -560 30 0 0 {name=p20 lab=vss}

T {plate drivers, antiphase (a) and in phase (b) with com} 0 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=phi1d_n}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=drive_a}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vref}
T {1.3 pF worst load in 0.1 us} -20 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l5 lab=drive_a}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 lab=phi2d}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l8 lab=vss}
T {full gate drive} 180 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l10 lab=phi2d_n}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=drive_b}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=vref}
T {1.3 pF worst load in 0.1 us} 380 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l13 lab=drive_b}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l14 lab=phi1d}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l16 lab=vss}
T {full gate drive} 580 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l17 lab=sense_p}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l18 lab=drive_b}
T {64 fixed pairs, -640 fF at code 0} 780 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -300 0 0 {name=C2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l19 lab=sense_n}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l20 lab=drive_a}
C {devices/capa.sym} 1200 -300 0 0 {name=C17 m=1 value=20f}
C {devices/lab_pin.sym} 1200 -330 0 1 {name=l21 lab=drive_a}
C {devices/lab_pin.sym} 1200 -270 0 1 {name=l22 lab=vss}
T {wire load estimate} 1180 -250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 -300 0 0 {name=C18 m=1 value=20f}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l23 lab=drive_b}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l24 lab=vss}
T {wire load estimate} 1380 -250 0 0 0.15 0.15 {}

T {trim bits, an off bit grounds its plates} 0 -120 0 0 0.25 0.25 {}
T {inverters at minimum size, lvt switches pass vref at 1.62 V, cells of 5 fF in 2^k pairs} 0 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l102 lab=code0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l103 lab=code0_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l105 lab=code0_n}
C {devices/lab_pin.sym} -20 100 0 0 {name=l106 lab=code0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l109 lab=drive_a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l110 lab=code0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l111 lab=plate_p0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l113 lab=plate_p0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l114 lab=code0_n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l117 lab=drive_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l118 lab=code0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l119 lab=plate_n0}
C {devices/lab_pin.sym} 20 400 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l121 lab=plate_n0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l122 lab=code0_n}
C {devices/lab_pin.sym} 20 530 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l125 lab=sense_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l126 lab=plate_p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 1 {name=l127 lab=sense_n}
C {devices/lab_pin.sym} 0 730 0 1 {name=l128 lab=plate_n0}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l202 lab=code1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l203 lab=code1_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l205 lab=code1_n}
C {devices/lab_pin.sym} 280 100 0 0 {name=l206 lab=code1}
C {devices/lab_pin.sym} 320 130 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l209 lab=drive_a}
C {devices/lab_pin.sym} 280 200 0 0 {name=l210 lab=code1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l211 lab=plate_p1}
C {devices/lab_pin.sym} 320 200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l213 lab=plate_p1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l214 lab=code1_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l217 lab=drive_b}
C {devices/lab_pin.sym} 280 400 0 0 {name=l218 lab=code1}
C {devices/lab_pin.sym} 320 430 0 1 {name=l219 lab=plate_n1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l221 lab=plate_n1}
C {devices/lab_pin.sym} 280 500 0 0 {name=l222 lab=code1_n}
C {devices/lab_pin.sym} 320 530 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 320 500 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 1 {name=l225 lab=sense_p}
C {devices/lab_pin.sym} 300 630 0 1 {name=l226 lab=plate_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 670 0 1 {name=l227 lab=sense_n}
C {devices/lab_pin.sym} 300 730 0 1 {name=l228 lab=plate_n1}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l302 lab=code2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l303 lab=code2_n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l305 lab=code2_n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l306 lab=code2}
C {devices/lab_pin.sym} 620 130 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l309 lab=drive_a}
C {devices/lab_pin.sym} 580 200 0 0 {name=l310 lab=code2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l311 lab=plate_p2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l313 lab=plate_p2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l314 lab=code2_n}
C {devices/lab_pin.sym} 620 330 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l317 lab=drive_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l318 lab=code2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l319 lab=plate_n2}
C {devices/lab_pin.sym} 620 400 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l321 lab=plate_n2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l322 lab=code2_n}
C {devices/lab_pin.sym} 620 530 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l324 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l325 lab=sense_p}
C {devices/lab_pin.sym} 600 630 0 1 {name=l326 lab=plate_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C8 model=cap_mim_m3_1 W=1.43 L=1.43 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 670 0 1 {name=l327 lab=sense_n}
C {devices/lab_pin.sym} 600 730 0 1 {name=l328 lab=plate_n2}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l402 lab=code3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l403 lab=code3_n}
C {devices/lab_pin.sym} 920 0 0 1 {name=l404 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l405 lab=code3_n}
C {devices/lab_pin.sym} 880 100 0 0 {name=l406 lab=code3}
C {devices/lab_pin.sym} 920 130 0 1 {name=l407 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l409 lab=drive_a}
C {devices/lab_pin.sym} 880 200 0 0 {name=l410 lab=code3}
C {devices/lab_pin.sym} 920 230 0 1 {name=l411 lab=plate_p3}
C {devices/lab_pin.sym} 920 200 0 1 {name=l412 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l413 lab=plate_p3}
C {devices/lab_pin.sym} 880 300 0 0 {name=l414 lab=code3_n}
C {devices/lab_pin.sym} 920 330 0 1 {name=l415 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l416 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l417 lab=drive_b}
C {devices/lab_pin.sym} 880 400 0 0 {name=l418 lab=code3}
C {devices/lab_pin.sym} 920 430 0 1 {name=l419 lab=plate_n3}
C {devices/lab_pin.sym} 920 400 0 1 {name=l420 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l421 lab=plate_n3}
C {devices/lab_pin.sym} 880 500 0 0 {name=l422 lab=code3_n}
C {devices/lab_pin.sym} 920 530 0 1 {name=l423 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l424 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C9 model=cap_mim_m3_1 W=1.43 L=1.43 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l425 lab=sense_p}
C {devices/lab_pin.sym} 900 630 0 1 {name=l426 lab=plate_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l427 lab=sense_n}
C {devices/lab_pin.sym} 900 730 0 1 {name=l428 lab=plate_n3}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l502 lab=code4}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l503 lab=code4_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l505 lab=code4_n}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l506 lab=code4}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l507 lab=vss}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l508 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l509 lab=drive_a}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l510 lab=code4}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l511 lab=plate_p4}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l512 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l513 lab=plate_p4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l514 lab=code4_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l515 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l516 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l517 lab=drive_b}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l518 lab=code4}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l519 lab=plate_n4}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l520 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l521 lab=plate_n4}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l522 lab=code4_n}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l523 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l524 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C11 model=cap_mim_m3_1 W=1.43 L=1.43 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l525 lab=sense_p}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l526 lab=plate_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C12 model=cap_mim_m3_1 W=1.43 L=1.43 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l527 lab=sense_n}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l528 lab=plate_n4}

C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l602 lab=code5}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l603 lab=code5_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l604 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l605 lab=code5_n}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l606 lab=code5}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l607 lab=vss}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l608 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l609 lab=drive_a}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l610 lab=code5}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l611 lab=plate_p5}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l612 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l613 lab=plate_p5}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l614 lab=code5_n}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l615 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l616 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l617 lab=drive_b}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l618 lab=code5}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l619 lab=plate_n5}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l620 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l621 lab=plate_n5}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l622 lab=code5_n}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l623 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l624 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C13 model=cap_mim_m3_1 W=1.43 L=1.43 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 1 {name=l625 lab=sense_p}
C {devices/lab_pin.sym} 1500 630 0 1 {name=l626 lab=plate_p5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 700 0 0 {name=C14 model=cap_mim_m3_1 W=1.43 L=1.43 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 1500 670 0 1 {name=l627 lab=sense_n}
C {devices/lab_pin.sym} 1500 730 0 1 {name=l628 lab=plate_n5}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l701 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l702 lab=code6}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l703 lab=code6_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l704 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l705 lab=code6_n}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l706 lab=code6}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l707 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l708 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 200 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l709 lab=drive_a}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l710 lab=code6}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l711 lab=plate_p6}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l712 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l713 lab=plate_p6}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l714 lab=code6_n}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l715 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l716 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 400 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l717 lab=drive_b}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l718 lab=code6}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l719 lab=plate_n6}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l720 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l721 lab=plate_n6}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l722 lab=code6_n}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l723 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l724 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C15 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 1 {name=l725 lab=sense_p}
C {devices/lab_pin.sym} 1800 630 0 1 {name=l726 lab=plate_p6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 700 0 0 {name=C16 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1800 670 0 1 {name=l727 lab=sense_n}
C {devices/lab_pin.sym} 1800 730 0 1 {name=l728 lab=plate_n6}
