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

T {plate drivers, antiphase (a) and in phase (b) with com} -620 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 250 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.3 pF worst load in 0.1 us} -530 285 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} -560 430 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {full gate drive} -530 465 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -560 570 0 0 {name=M3 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1.3 pF worst load in 0.1 us} -530 605 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} -560 750 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {full gate drive} -530 785 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -80 600 0 0 {name=C1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}
T {64 fixed pairs, -640 fF at code 0} -60 530 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} -200 420 2 0 {name=C2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}

C {devices/capa.sym} -340 420 0 0 {name=C17 m=1 value=20f}
T {wire load estimate} -320 465 0 0 0.15 0.15 {}

C {devices/capa.sym} -340 720 0 0 {name=C18 m=1 value=20f}
T {wire load estimate} -320 765 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -440 370 0 0 {name=R1 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
T {120 kOhm, 0.16 us edges on 1.3 pF} -420 380 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -440 400 0 1 {name=l100 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} -460 370 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 340 0 0 {name=l104 sig_type=std_logic lab=drive_a_source}

C {sky130_fd_pr/res_high_po_0p35.sym} -440 690 0 0 {name=R2 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
T {same as drive_a} -420 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} -440 720 0 1 {name=l102 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} -460 690 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} -490 660 0 0 {name=l105 sig_type=std_logic lab=drive_b_source}


T {trim bits, an off bit grounds its plates} -20 -120 0 0 0.25 0.25 {}
T {inverters at minimum size, lvt switches pass vref at 1.62 V, cells of 5 fF in 2^k pairs} -20 -80 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 440 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 180 560 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 760 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 180 880 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 320 500 0 0 {name=C3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 320 820 0 0 {name=C4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 680 560 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 760 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 680 880 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 820 500 0 0 {name=C5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=2 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 820 820 0 0 {name=C6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=2 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 440 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1180 560 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 760 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1180 880 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 500 0 0 {name=C7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=4 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 820 0 0 {name=C8 model=cap_mim_m3_1 W=1.43 L=1.43 MF=4 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 440 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1680 560 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 760 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 500 0 0 {name=C9 model=cap_mim_m3_1 W=1.43 L=1.43 MF=8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 820 0 0 {name=C10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=8 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2000 240 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 440 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2180 560 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 760 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2180 880 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 500 0 0 {name=C11 model=cap_mim_m3_1 W=1.43 L=1.43 MF=16 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 820 0 0 {name=C12 model=cap_mim_m3_1 W=1.43 L=1.43 MF=16 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 2500 100 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2500 240 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 440 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2680 560 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 760 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 2680 880 0 0 {name=M40 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 500 0 0 {name=C13 model=cap_mim_m3_1 W=1.43 L=1.43 MF=32 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 820 0 0 {name=C14 model=cap_mim_m3_1 W=1.43 L=1.43 MF=32 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 3000 240 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 440 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 3180 560 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3180 760 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 3180 880 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 500 0 0 {name=C15 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 3320 820 0 0 {name=C16 model=cap_mim_m3_1 W=1.43 L=1.43 MF=64 spiceprefix=X}

N -30 100 -30 240 {lab=code0}
N -30 100 -20 100 {lab=code0}
N -30 240 -30 440 {lab=code0}
N -30 240 -20 240 {lab=code0}
N -30 440 70 440 {lab=code0}
N 70 440 70 760 {lab=code0}
N 70 440 160 440 {lab=code0}
N 160 760 70 760 {lab=code0}
N 20 130 20 200 {lab=code0_n}
N 20 200 20 210 {lab=code0_n}
N 20 200 150 200 {lab=code0_n}
N 150 560 150 200 {lab=code0_n}
N 150 560 150 880 {lab=code0_n}
N 150 560 160 560 {lab=code0_n}
N 150 880 160 880 {lab=code0_n}
N 470 100 470 240 {lab=code1}
N 470 100 480 100 {lab=code1}
N 470 240 480 240 {lab=code1}
N 470 440 470 240 {lab=code1}
N 650 440 470 440 {lab=code1}
N 650 440 650 760 {lab=code1}
N 650 440 660 440 {lab=code1}
N 650 760 660 760 {lab=code1}
N 520 200 520 130 {lab=code1_n}
N 520 200 520 210 {lab=code1_n}
N 520 200 640 200 {lab=code1_n}
N 640 560 640 200 {lab=code1_n}
N 640 880 640 560 {lab=code1_n}
N 640 880 660 880 {lab=code1_n}
N 660 560 640 560 {lab=code1_n}
N 970 100 980 100 {lab=code2}
N 970 240 970 100 {lab=code2}
N 970 240 970 440 {lab=code2}
N 970 240 980 240 {lab=code2}
N 1150 440 970 440 {lab=code2}
N 1150 440 1160 440 {lab=code2}
N 1150 760 1150 440 {lab=code2}
N 1150 760 1160 760 {lab=code2}
N 1020 200 1020 130 {lab=code2_n}
N 1020 200 1020 210 {lab=code2_n}
N 1140 200 1020 200 {lab=code2_n}
N 1140 200 1140 560 {lab=code2_n}
N 1140 560 1160 560 {lab=code2_n}
N 1140 880 1140 560 {lab=code2_n}
N 1140 880 1160 880 {lab=code2_n}
N 1470 100 1470 240 {lab=code3}
N 1470 100 1480 100 {lab=code3}
N 1470 240 1470 440 {lab=code3}
N 1470 240 1480 240 {lab=code3}
N 1650 440 1470 440 {lab=code3}
N 1650 440 1650 760 {lab=code3}
N 1650 440 1660 440 {lab=code3}
N 1650 760 1660 760 {lab=code3}
N 1520 200 1520 130 {lab=code3_n}
N 1520 200 1520 210 {lab=code3_n}
N 1520 200 1640 200 {lab=code3_n}
N 1640 560 1640 200 {lab=code3_n}
N 1640 880 1640 560 {lab=code3_n}
N 1640 880 1660 880 {lab=code3_n}
N 1660 560 1640 560 {lab=code3_n}
N 1970 100 1980 100 {lab=code4}
N 1970 240 1970 100 {lab=code4}
N 1970 240 1970 440 {lab=code4}
N 1970 240 1980 240 {lab=code4}
N 1970 440 2150 440 {lab=code4}
N 2150 440 2160 440 {lab=code4}
N 2150 760 2150 440 {lab=code4}
N 2150 760 2160 760 {lab=code4}
N 2020 200 2020 130 {lab=code4_n}
N 2020 200 2020 210 {lab=code4_n}
N 2020 200 2140 200 {lab=code4_n}
N 2140 560 2140 200 {lab=code4_n}
N 2140 560 2140 880 {lab=code4_n}
N 2140 560 2160 560 {lab=code4_n}
N 2140 880 2160 880 {lab=code4_n}
N 2470 100 2470 240 {lab=code5}
N 2470 100 2480 100 {lab=code5}
N 2470 240 2480 240 {lab=code5}
N 2470 440 2470 240 {lab=code5}
N 2470 440 2650 440 {lab=code5}
N 2650 440 2660 440 {lab=code5}
N 2650 760 2650 440 {lab=code5}
N 2650 760 2660 760 {lab=code5}
N 2520 200 2520 130 {lab=code5_n}
N 2520 200 2520 210 {lab=code5_n}
N 2640 200 2520 200 {lab=code5_n}
N 2640 200 2640 560 {lab=code5_n}
N 2640 560 2640 880 {lab=code5_n}
N 2640 560 2660 560 {lab=code5_n}
N 2640 880 2660 880 {lab=code5_n}
N 2970 100 2980 100 {lab=code6}
N 2970 240 2970 100 {lab=code6}
N 2970 240 2970 440 {lab=code6}
N 2970 240 2980 240 {lab=code6}
N 2970 440 3150 440 {lab=code6}
N 3150 440 3160 440 {lab=code6}
N 3150 760 3150 440 {lab=code6}
N 3150 760 3160 760 {lab=code6}
N 3020 200 3020 130 {lab=code6_n}
N 3020 200 3020 210 {lab=code6_n}
N 3020 200 3140 200 {lab=code6_n}
N 3140 560 3140 200 {lab=code6_n}
N 3140 880 3140 560 {lab=code6_n}
N 3140 880 3160 880 {lab=code6_n}
N 3160 560 3140 560 {lab=code6_n}
N -540 280 -540 340 {lab=drive_a_source}
N -540 340 -540 400 {lab=drive_a_source}
N -540 340 -440 340 {lab=drive_a_source}
N -340 390 -340 340 {lab=drive_a}
N -200 340 -340 340 {lab=drive_a}
N -200 340 200 340 {lab=drive_a}
N -200 390 -200 340 {lab=drive_a}
N 200 340 200 410 {lab=drive_a}
N 200 340 700 340 {lab=drive_a}
N 700 340 700 410 {lab=drive_a}
N 1200 340 700 340 {lab=drive_a}
N 1200 340 1200 410 {lab=drive_a}
N 1200 340 1700 340 {lab=drive_a}
N 1700 340 1700 410 {lab=drive_a}
N 1700 340 2200 340 {lab=drive_a}
N 2200 410 2200 340 {lab=drive_a}
N 2700 340 2200 340 {lab=drive_a}
N 2700 340 2700 410 {lab=drive_a}
N 3200 340 2700 340 {lab=drive_a}
N 3200 340 3200 410 {lab=drive_a}
N 3200 340 3500 340 {lab=drive_a}
N -540 660 -540 600 {lab=drive_b_source}
N -540 660 -540 720 {lab=drive_b_source}
N -540 660 -440 660 {lab=drive_b_source}
N -340 660 -340 690 {lab=drive_b}
N -340 660 -80 660 {lab=drive_b}
N -80 660 -80 630 {lab=drive_b}
N 200 660 -80 660 {lab=drive_b}
N 200 660 200 730 {lab=drive_b}
N 200 660 700 660 {lab=drive_b}
N 700 730 700 660 {lab=drive_b}
N 1200 660 700 660 {lab=drive_b}
N 1200 660 1700 660 {lab=drive_b}
N 1200 730 1200 660 {lab=drive_b}
N 1700 660 1700 730 {lab=drive_b}
N 2200 660 1700 660 {lab=drive_b}
N 2200 660 2200 730 {lab=drive_b}
N 2700 660 2200 660 {lab=drive_b}
N 2700 730 2700 660 {lab=drive_b}
N 3200 660 2700 660 {lab=drive_b}
N 3200 660 3200 730 {lab=drive_b}
N 3500 660 3200 660 {lab=drive_b}
N 200 840 200 790 {lab=plate_n0}
N 200 840 200 850 {lab=plate_n0}
N 200 840 300 840 {lab=plate_n0}
N 300 860 300 840 {lab=plate_n0}
N 300 860 320 860 {lab=plate_n0}
N 320 860 320 850 {lab=plate_n0}
N 700 840 700 790 {lab=plate_n1}
N 700 840 700 850 {lab=plate_n1}
N 700 840 800 840 {lab=plate_n1}
N 800 860 800 840 {lab=plate_n1}
N 800 860 820 860 {lab=plate_n1}
N 820 860 820 850 {lab=plate_n1}
N 1200 840 1200 790 {lab=plate_n2}
N 1200 840 1200 850 {lab=plate_n2}
N 1200 840 1300 840 {lab=plate_n2}
N 1300 840 1300 860 {lab=plate_n2}
N 1320 850 1320 860 {lab=plate_n2}
N 1320 860 1300 860 {lab=plate_n2}
N 1700 840 1700 790 {lab=plate_n3}
N 1700 840 1700 850 {lab=plate_n3}
N 1700 840 1800 840 {lab=plate_n3}
N 1800 840 1800 860 {lab=plate_n3}
N 1800 860 1820 860 {lab=plate_n3}
N 1820 860 1820 850 {lab=plate_n3}
N 2200 840 2200 790 {lab=plate_n4}
N 2200 840 2200 850 {lab=plate_n4}
N 2300 840 2200 840 {lab=plate_n4}
N 2300 840 2300 860 {lab=plate_n4}
N 2320 850 2320 860 {lab=plate_n4}
N 2320 860 2300 860 {lab=plate_n4}
N 2700 840 2700 790 {lab=plate_n5}
N 2700 840 2700 850 {lab=plate_n5}
N 2800 840 2700 840 {lab=plate_n5}
N 2800 840 2800 860 {lab=plate_n5}
N 2820 850 2820 860 {lab=plate_n5}
N 2820 860 2800 860 {lab=plate_n5}
N 3200 840 3200 790 {lab=plate_n6}
N 3200 840 3200 850 {lab=plate_n6}
N 3200 840 3300 840 {lab=plate_n6}
N 3300 860 3300 840 {lab=plate_n6}
N 3300 860 3320 860 {lab=plate_n6}
N 3320 860 3320 850 {lab=plate_n6}
N 200 470 200 520 {lab=plate_p0}
N 200 520 200 530 {lab=plate_p0}
N 200 520 300 520 {lab=plate_p0}
N 300 540 300 520 {lab=plate_p0}
N 300 540 320 540 {lab=plate_p0}
N 320 530 320 540 {lab=plate_p0}
N 700 520 700 470 {lab=plate_p1}
N 700 520 700 530 {lab=plate_p1}
N 800 520 700 520 {lab=plate_p1}
N 800 520 800 540 {lab=plate_p1}
N 800 540 820 540 {lab=plate_p1}
N 820 540 820 530 {lab=plate_p1}
N 1200 470 1200 520 {lab=plate_p2}
N 1200 520 1200 530 {lab=plate_p2}
N 1300 520 1200 520 {lab=plate_p2}
N 1300 540 1300 520 {lab=plate_p2}
N 1320 540 1300 540 {lab=plate_p2}
N 1320 540 1320 530 {lab=plate_p2}
N 1700 470 1700 520 {lab=plate_p3}
N 1700 520 1700 530 {lab=plate_p3}
N 1700 520 1800 520 {lab=plate_p3}
N 1800 520 1800 540 {lab=plate_p3}
N 1820 540 1800 540 {lab=plate_p3}
N 1820 540 1820 530 {lab=plate_p3}
N 2200 520 2200 470 {lab=plate_p4}
N 2200 520 2200 530 {lab=plate_p4}
N 2200 520 2300 520 {lab=plate_p4}
N 2300 520 2300 540 {lab=plate_p4}
N 2300 540 2320 540 {lab=plate_p4}
N 2320 540 2320 530 {lab=plate_p4}
N 2700 520 2700 470 {lab=plate_p5}
N 2700 520 2700 530 {lab=plate_p5}
N 2700 520 2800 520 {lab=plate_p5}
N 2800 540 2800 520 {lab=plate_p5}
N 2820 530 2820 540 {lab=plate_p5}
N 2820 540 2800 540 {lab=plate_p5}
N 3200 520 3200 470 {lab=plate_p6}
N 3200 520 3200 530 {lab=plate_p6}
N 3200 520 3300 520 {lab=plate_p6}
N 3300 540 3300 520 {lab=plate_p6}
N 3300 540 3320 540 {lab=plate_p6}
N 3320 530 3320 540 {lab=plate_p6}
N -200 450 -200 700 {lab=sense_n}
N -200 700 320 700 {lab=sense_n}
N 320 790 320 700 {lab=sense_n}
N 820 700 320 700 {lab=sense_n}
N 820 790 820 700 {lab=sense_n}
N 1320 700 820 700 {lab=sense_n}
N 1320 700 1320 790 {lab=sense_n}
N 1320 700 1820 700 {lab=sense_n}
N 1820 700 1820 790 {lab=sense_n}
N 1820 700 2320 700 {lab=sense_n}
N 2320 790 2320 700 {lab=sense_n}
N 2820 700 2320 700 {lab=sense_n}
N 2820 700 2820 790 {lab=sense_n}
N 3320 700 2820 700 {lab=sense_n}
N 3320 700 3320 790 {lab=sense_n}
N 3320 700 3500 700 {lab=sense_n}
N -80 380 -80 570 {lab=sense_p}
N 320 380 -80 380 {lab=sense_p}
N 320 470 320 380 {lab=sense_p}
N 820 380 320 380 {lab=sense_p}
N 820 380 820 470 {lab=sense_p}
N 1320 380 820 380 {lab=sense_p}
N 1320 380 1320 470 {lab=sense_p}
N 1820 380 1320 380 {lab=sense_p}
N 1820 380 1820 470 {lab=sense_p}
N 1820 380 2320 380 {lab=sense_p}
N 2320 470 2320 380 {lab=sense_p}
N 2820 380 2320 380 {lab=sense_p}
N 2820 380 2820 470 {lab=sense_p}
N 3320 380 2820 380 {lab=sense_p}
N 3320 380 3320 470 {lab=sense_p}
N 3500 380 3320 380 {lab=sense_p}
N 20 20 20 70 {lab=vdd}
N 20 100 20 70 {lab=vdd}
N 520 20 20 20 {lab=vdd}
N 520 20 520 70 {lab=vdd}
N 520 20 1020 20 {lab=vdd}
N 520 70 520 100 {lab=vdd}
N 1020 20 1520 20 {lab=vdd}
N 1020 70 1020 20 {lab=vdd}
N 1020 70 1020 100 {lab=vdd}
N 1520 20 2020 20 {lab=vdd}
N 1520 70 1520 20 {lab=vdd}
N 1520 70 1520 100 {lab=vdd}
N 2020 70 2020 20 {lab=vdd}
N 2020 100 2020 70 {lab=vdd}
N 2520 20 2020 20 {lab=vdd}
N 2520 20 3020 20 {lab=vdd}
N 2520 70 2520 20 {lab=vdd}
N 2520 70 2520 100 {lab=vdd}
N 3020 20 3020 70 {lab=vdd}
N 3020 70 3020 100 {lab=vdd}
N 3500 20 3020 20 {lab=vdd}
N -540 250 -540 220 {lab=vref}
N -540 540 -540 570 {lab=vref}
N -620 500 -540 500 {lab=vss}
N -540 430 -540 460 {lab=vss}
N -540 500 -540 460 {lab=vss}
N -540 750 -540 780 {lab=vss}
N -540 820 -620 820 {lab=vss}
N -540 820 -540 780 {lab=vss}
N -540 820 -340 820 {lab=vss}
N -340 500 -540 500 {lab=vss}
N -340 500 -340 450 {lab=vss}
N -340 750 -340 820 {lab=vss}
N 20 270 20 240 {lab=vss}
N 20 270 20 300 {lab=vss}
N 20 300 520 300 {lab=vss}
N 200 590 200 560 {lab=vss}
N 200 620 200 590 {lab=vss}
N 200 910 200 880 {lab=vss}
N 200 910 200 940 {lab=vss}
N 520 270 520 240 {lab=vss}
N 520 270 520 300 {lab=vss}
N 700 590 700 560 {lab=vss}
N 700 590 700 620 {lab=vss}
N 700 620 200 620 {lab=vss}
N 700 620 1200 620 {lab=vss}
N 700 910 700 880 {lab=vss}
N 700 940 200 940 {lab=vss}
N 700 940 700 910 {lab=vss}
N 700 940 1200 940 {lab=vss}
N 1020 270 1020 240 {lab=vss}
N 1020 300 520 300 {lab=vss}
N 1020 300 1020 270 {lab=vss}
N 1020 300 1520 300 {lab=vss}
N 1200 590 1200 560 {lab=vss}
N 1200 590 1200 620 {lab=vss}
N 1200 620 1700 620 {lab=vss}
N 1200 910 1200 880 {lab=vss}
N 1200 910 1200 940 {lab=vss}
N 1200 940 1700 940 {lab=vss}
N 1520 270 1520 240 {lab=vss}
N 1520 270 1520 300 {lab=vss}
N 1700 560 1700 590 {lab=vss}
N 1700 590 1700 620 {lab=vss}
N 1700 910 1700 880 {lab=vss}
N 1700 910 1700 940 {lab=vss}
N 2020 270 2020 240 {lab=vss}
N 2020 270 2020 300 {lab=vss}
N 2020 300 1520 300 {lab=vss}
N 2020 300 2520 300 {lab=vss}
N 2200 560 2200 590 {lab=vss}
N 2200 620 1700 620 {lab=vss}
N 2200 620 2200 590 {lab=vss}
N 2200 620 2700 620 {lab=vss}
N 2200 910 2200 880 {lab=vss}
N 2200 940 1700 940 {lab=vss}
N 2200 940 2200 910 {lab=vss}
N 2200 940 2700 940 {lab=vss}
N 2520 270 2520 240 {lab=vss}
N 2520 300 2520 270 {lab=vss}
N 2520 300 3020 300 {lab=vss}
N 2700 590 2700 560 {lab=vss}
N 2700 590 2700 620 {lab=vss}
N 2700 880 2700 910 {lab=vss}
N 2700 940 2700 910 {lab=vss}
N 3020 270 3020 240 {lab=vss}
N 3020 270 3020 300 {lab=vss}
N 3020 300 3500 300 {lab=vss}
N 3200 590 3200 560 {lab=vss}
N 3200 590 3200 620 {lab=vss}
N 3200 620 2700 620 {lab=vss}
N 3200 620 3500 620 {lab=vss}
N 3200 880 3200 910 {lab=vss}
N 3200 940 2700 940 {lab=vss}
N 3200 940 3200 910 {lab=vss}
N 3200 940 3500 940 {lab=vss}

C {devices/lab_pin.sym} -620 500 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -620 820 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 20 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3500 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 620 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 940 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 340 0 1 {name=l7 sig_type=std_logic lab=drive_a}
C {devices/lab_pin.sym} 3500 380 0 1 {name=l8 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 3500 660 0 1 {name=l9 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 3500 700 0 1 {name=l10 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} -540 220 0 1 {name=l11 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -540 540 0 1 {name=l12 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 440 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 760 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 440 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 760 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 440 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 760 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 760 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 440 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 760 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 440 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2700 760 0 1 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 440 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3200 760 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 250 0 0 {name=l27 sig_type=std_logic lab=phi1d_n}
C {devices/lab_pin.sym} -580 430 0 0 {name=l28 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} -580 570 0 0 {name=l29 sig_type=std_logic lab=phi2d_n}
C {devices/lab_pin.sym} -580 750 0 0 {name=l30 sig_type=std_logic lab=phi1d}
C {devices/lab_wire.sym} 250 520 0 0 {name=l31 sig_type=std_logic lab=plate_p0}
C {devices/lab_wire.sym} 250 840 0 0 {name=l32 sig_type=std_logic lab=plate_n0}
C {devices/lab_wire.sym} 750 520 0 0 {name=l33 sig_type=std_logic lab=plate_p1}
C {devices/lab_wire.sym} 750 840 0 0 {name=l34 sig_type=std_logic lab=plate_n1}
C {devices/lab_wire.sym} 1250 520 0 0 {name=l35 sig_type=std_logic lab=plate_p2}
C {devices/lab_wire.sym} 1250 840 0 0 {name=l36 sig_type=std_logic lab=plate_n2}
C {devices/lab_wire.sym} 1750 520 0 0 {name=l37 sig_type=std_logic lab=plate_p3}
C {devices/lab_wire.sym} 1750 840 0 0 {name=l38 sig_type=std_logic lab=plate_n3}
C {devices/lab_wire.sym} 2250 520 0 0 {name=l39 sig_type=std_logic lab=plate_p4}
C {devices/lab_wire.sym} 2250 840 0 0 {name=l40 sig_type=std_logic lab=plate_n4}
C {devices/lab_wire.sym} 2750 520 0 0 {name=l41 sig_type=std_logic lab=plate_p5}
C {devices/lab_wire.sym} 2750 840 0 0 {name=l42 sig_type=std_logic lab=plate_n5}
C {devices/lab_wire.sym} 3250 520 0 0 {name=l43 sig_type=std_logic lab=plate_p6}
C {devices/lab_wire.sym} 3250 840 0 0 {name=l44 sig_type=std_logic lab=plate_n6}
C {devices/lab_wire.sym} 20 440 0 0 {name=l45 sig_type=std_logic lab=code0}
C {devices/lab_wire.sym} 560 440 0 0 {name=l46 sig_type=std_logic lab=code1}
C {devices/lab_wire.sym} 1060 440 0 0 {name=l47 sig_type=std_logic lab=code2}
C {devices/lab_wire.sym} 1560 440 0 0 {name=l48 sig_type=std_logic lab=code3}
C {devices/lab_wire.sym} 2060 440 0 0 {name=l49 sig_type=std_logic lab=code4}
C {devices/lab_wire.sym} 2560 440 0 0 {name=l50 sig_type=std_logic lab=code5}
C {devices/lab_wire.sym} 3060 440 0 0 {name=l51 sig_type=std_logic lab=code6}
C {devices/lab_wire.sym} 80 200 0 0 {name=l52 sig_type=std_logic lab=code0_n}
C {devices/lab_wire.sym} 580 200 0 0 {name=l53 sig_type=std_logic lab=code1_n}
C {devices/lab_wire.sym} 1080 200 0 0 {name=l54 sig_type=std_logic lab=code2_n}
C {devices/lab_wire.sym} 1580 200 0 0 {name=l55 sig_type=std_logic lab=code3_n}
C {devices/lab_wire.sym} 2080 200 0 0 {name=l56 sig_type=std_logic lab=code4_n}
C {devices/lab_wire.sym} 2580 200 0 0 {name=l57 sig_type=std_logic lab=code5_n}
C {devices/lab_wire.sym} 3080 200 0 0 {name=l58 sig_type=std_logic lab=code6_n}
