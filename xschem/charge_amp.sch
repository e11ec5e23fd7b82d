v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------- charge_amp.sch
Charge amplifier with autozero and SC CMFB} -600 -640 0 0 0.3 0.3 {}

T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/iopin.sym} -560 -440 0 0 {name=p1 lab=sense_p}
C {devices/iopin.sym} -560 -410 0 0 {name=p2 lab=sense_n}
C {devices/opin.sym} -480 -380 0 0 {name=p3 lab=com}
C {devices/opin.sym} -480 -350 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -480 -320 0 0 {name=p5 lab=out_n}
C {devices/ipin.sym} -560 -290 0 0 {name=p6 lab=vref}
C {devices/iopin.sym} -560 -260 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -560 -230 0 0 {name=p8 lab=phi1}
C {devices/ipin.sym} -560 -200 0 0 {name=p9 lab=phi1_n}
C {devices/ipin.sym} -560 -170 0 0 {name=p10 lab=phi2}
C {devices/ipin.sym} -560 -140 0 0 {name=p11 lab=phi2_n}
C {devices/ipin.sym} -560 -110 0 0 {name=p12 lab=phi1d}
C {devices/ipin.sym} -560 -80 0 0 {name=p13 lab=phi1d_n}
C {devices/ipin.sym} -560 -50 0 0 {name=p14 lab=phi2d}
C {devices/ipin.sym} -560 -20 0 0 {name=p15 lab=phi2d_n}
C {devices/ipin.sym} -560 10 0 0 {name=p16 lab=reset}
C {devices/iopin.sym} -560 40 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -560 70 0 0 {name=p18 lab=vss}

T {bias and cascode references} -100 -940 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -740 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA unit, long L for matching} -60 -870 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -740 0 0 {name=M13 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 0.5 uA leg} 160 -850 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 220 -620 0 0 {name=R1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.25 V sink headroom at 0.5 uA} 250 -590 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M14 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit, CMFB nominal} 160 -440 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -740 0 0 {name=M15 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source density at 0.5 uA} 420 -870 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 460 -620 0 0 {name=R2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
T {0.25 V source headroom} 490 -590 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 440 -500 0 0 {name=M16 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one sink unit, 0.5 uA} 420 -440 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 720 -740 0 0 {name=R3 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}

C {sky130_fd_pr/res_high_po_0p35.sym} 720 -620 0 0 {name=R4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
T {4:5 divider, 0.5 V at 0.5 uA} 660 -520 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 920 -740 0 0 {name=R5 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}

C {sky130_fd_pr/nfet_01v8.sym} 900 -620 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -680 0 0 {name=R6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}

C {sky130_fd_pr/nfet_01v8.sym} 1100 -560 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {The outputs are pinned to cm_ref during reset, so a divider ten
times stiffer is switched in to carry the OTA's residual current.
Wide switches keep their resistance under 2% of R5 and R6.} 1160 -600 0 0 0.15 0.15 {}


T {folded-cascode OTA} -100 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -220 0 0 {name=M2 L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {3 uA tail, three units} 620 -270 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -220 0 0 {name=M11 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA branch} 50 -280 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -220 0 1 {name=M12 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1 uA branch} 1060 -280 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=M9 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source density, long L for gain} -50 -90 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -80 0 1 {name=M10 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {source density, long L for gain} 1050 -90 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=M3 L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion for gm, L=2 for gain} 420 10 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -80 0 1 {name=M4 L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak inversion for gm, L=2 for gain} 640 30 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=M7 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink density, long L for gain} -20 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 1 {name=M8 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sink density, long L for gain} 1050 50 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M5 L=8 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.5 uA, strong inversion for low noise} -50 170 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 1 {name=M6 L=8 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2.5 uA, strong inversion for low noise} 1050 170 0 0 0.15 0.15 {}


T {common-mode feedback} 1300 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -20 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {400 fF sense, outweighs sink gates} 2070 40 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -20 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {400 fF sense} 2230 70 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -60 1 0 {name=C3 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
T {800 fF refresh, CM error to a third a cycle} 1540 -30 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 1 0 {name=C4 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
T {800 fF refresh} 1540 270 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 -160 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1680 -160 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1340 -160 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1840 -160 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1500 140 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1680 140 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1340 140 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 1840 140 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum switches, levels near 0.5 V} 1800 260 0 0 0.15 0.15 {}


T {reset precharge} -100 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 420 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum switches} 460 440 0 0 0.15 0.15 {}


T {autozero and charge transfer} -100 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {small, injection lands on 10 pF} 40 830 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 1060 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 280 730 2 0 {name=C5 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
T {Cf 2 pF} 310 770 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 280 1070 2 0 {name=C6 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
T {Cf 2 pF} 310 1110 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 480 730 2 0 {name=C7 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {4.0 pF, cancels the sensor step} 510 770 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 480 1070 2 0 {name=C8 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
T {4.0 pF} 510 1110 0 0 0.15 0.15 {}


T {com and compensation drivers} 840 530 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 680 0 0 {name=M30 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 pF sensor settles in 0.1 us} 930 715 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 860 0 0 {name=M31 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 pF sensor settles in 0.1 us} 930 895 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 680 0 0 {name=M32 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {same drive as com} 1230 715 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 860 0 0 {name=M33 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same drive as com} 1230 895 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 1060 800 0 0 {name=R7 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {21 kOhm sets both edges to 0.17 us on 8 pF,
so com falls and comp rises together} 1080 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l120 sig_type=std_logic lab=com_drive}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l121 sig_type=std_logic lab=com}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l122 sig_type=std_logic lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} 1360 800 0 0 {name=R8 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
T {same as com} 1380 820 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1360 770 0 1 {name=l123 sig_type=std_logic lab=comp_drive}
C {devices/lab_pin.sym} 1360 830 0 1 {name=l124 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1340 800 0 0 {name=l125 sig_type=std_logic lab=vss}


T {wire load estimates} 1500 -760 0 0 0.25 0.25 {}
C {devices/capa.sym} 1560 -640 0 0 {name=C9 m=1 value=20f}
T {wire load estimate} 1520 -570 0 0 0.15 0.15 {}

C {devices/capa.sym} 1720 -640 0 0 {name=C10 m=1 value=20f}
T {wire load estimate} 1700 -550 0 0 0.15 0.15 {}

C {devices/capa.sym} 1880 -640 0 0 {name=C11 m=1 value=50f}
T {wire load estimate} 1870 -570 0 0 0.15 0.15 {}

N 170 -540 170 -500 {lab=bias_n}
N 170 -540 220 -540 {lab=bias_n}
N 170 -500 180 -500 {lab=bias_n}
N 220 -540 220 -590 {lab=bias_n}
N 220 -540 220 -530 {lab=bias_n}
N 410 -540 220 -540 {lab=bias_n}
N 410 -540 410 -500 {lab=bias_n}
N 410 -500 420 -500 {lab=bias_n}
N 1870 -190 1860 -190 {lab=bias_n}
N 1870 -190 1870 110 {lab=bias_n}
N 1870 110 1860 110 {lab=bias_n}
N 220 -650 220 -710 {lab=bias_nc}
N 460 -530 460 -590 {lab=bias_pc}
N 410 -740 410 -700 {lab=bias_pt}
N 410 -740 420 -740 {lab=bias_pt}
N 460 -710 460 -700 {lab=bias_pt}
N 460 -700 410 -700 {lab=bias_pt}
N 460 -700 460 -650 {lab=bias_pt}
N 220 450 220 460 {lab=cm_ref}
N 220 460 420 460 {lab=cm_ref}
N 420 450 420 460 {lab=cm_ref}
N 720 -660 720 -710 {lab=cm_ref}
N 720 -660 720 -650 {lab=cm_ref}
N 720 -660 870 -660 {lab=cm_ref}
N 870 -660 870 -580 {lab=cm_ref}
N 920 -590 920 -580 {lab=cm_ref}
N 920 -580 870 -580 {lab=cm_ref}
N 1070 -720 1070 -580 {lab=cm_ref}
N 1070 -720 1120 -720 {lab=cm_ref}
N 1070 -580 920 -580 {lab=cm_ref}
N 1120 -720 1120 -710 {lab=cm_ref}
N 1310 100 1310 -200 {lab=cm_ref}
N 1310 100 1360 100 {lab=cm_ref}
N 1360 -200 1310 -200 {lab=cm_ref}
N 1360 -200 1360 -190 {lab=cm_ref}
N 1360 100 1360 110 {lab=cm_ref}
N 1700 -210 1700 -190 {lab=cmfb}
N 1700 100 1700 110 {lab=cmfb}
N 1700 100 2060 100 {lab=cmfb}
N 2040 -210 1700 -210 {lab=cmfb}
N 2040 -210 2040 -60 {lab=cmfb}
N 2040 -60 2040 -50 {lab=cmfb}
N 2040 -60 2060 -60 {lab=cmfb}
N 2060 -60 2200 -60 {lab=cmfb}
N 2060 100 2060 -60 {lab=cmfb}
N 2200 -60 2200 -50 {lab=cmfb}
N 920 710 920 830 {lab=com_drive}
N 1220 830 1220 710 {lab=comp_drive}
N 220 100 220 90 {lab=fold_n}
N 220 100 220 170 {lab=fold_n}
N 520 100 220 100 {lab=fold_n}
N 520 100 520 -50 {lab=fold_n}
N 680 -50 680 0 {lab=fold_p}
N 680 0 970 0 {lab=fold_p}
N 970 0 970 90 {lab=fold_p}
N 980 90 970 90 {lab=fold_p}
N 980 90 980 170 {lab=fold_p}
N -30 -740 -20 -740 {lab=ibias}
N -30 -700 -30 -740 {lab=ibias}
N 20 -700 -30 -700 {lab=ibias}
N 20 -700 20 -710 {lab=ibias}
N 20 -700 170 -700 {lab=ibias}
N 170 -740 170 -700 {lab=ibias}
N 170 -740 180 -740 {lab=ibias}
N 120 680 120 690 {lab=out_n}
N 120 680 280 680 {lab=out_n}
N 220 30 220 -50 {lab=out_n}
N 280 700 280 680 {lab=out_n}
N 1520 30 2200 30 {lab=out_n}
N 1520 110 1520 30 {lab=out_n}
N 2200 10 2200 30 {lab=out_n}
N 120 1020 120 1030 {lab=out_p}
N 120 1020 280 1020 {lab=out_p}
N 280 1040 280 1020 {lab=out_p}
N 980 30 980 -50 {lab=out_p}
N 1520 -200 1520 -190 {lab=out_p}
N 1520 -200 1960 -200 {lab=out_p}
N 1960 -200 1960 20 {lab=out_p}
N 1960 20 2040 20 {lab=out_p}
N 2040 20 2040 10 {lab=out_p}
N 1630 240 1640 240 {lab=refresh_ctl_n}
N 1640 180 1640 240 {lab=refresh_ctl_n}
N 1700 180 1640 180 {lab=refresh_ctl_n}
N 1700 180 1700 170 {lab=refresh_ctl_n}
N 1700 180 1860 180 {lab=refresh_ctl_n}
N 1860 180 1860 170 {lab=refresh_ctl_n}
N 1630 -60 1640 -60 {lab=refresh_ctl_p}
N 1640 -120 1640 -60 {lab=refresh_ctl_p}
N 1700 -120 1640 -120 {lab=refresh_ctl_p}
N 1700 -120 1700 -130 {lab=refresh_ctl_p}
N 1860 -120 1700 -120 {lab=refresh_ctl_p}
N 1860 -120 1860 -130 {lab=refresh_ctl_p}
N 1360 170 1360 180 {lab=refresh_out_n}
N 1520 170 1520 180 {lab=refresh_out_n}
N 1520 180 1360 180 {lab=refresh_out_n}
N 1520 180 1520 240 {lab=refresh_out_n}
N 1570 240 1520 240 {lab=refresh_out_n}
N 1360 -130 1360 -120 {lab=refresh_out_p}
N 1360 -120 1520 -120 {lab=refresh_out_p}
N 1520 -130 1520 -120 {lab=refresh_out_p}
N 1520 -120 1520 -60 {lab=refresh_out_p}
N 1570 -60 1520 -60 {lab=refresh_out_p}
N 120 1160 120 1090 {lab=sense_n}
N 120 1160 280 1160 {lab=sense_n}
N 280 1160 280 1100 {lab=sense_n}
N 280 1160 480 1160 {lab=sense_n}
N 480 1100 480 1160 {lab=sense_n}
N 480 1160 640 1160 {lab=sense_n}
N 120 820 120 750 {lab=sense_p}
N 120 820 280 820 {lab=sense_p}
N 280 760 280 820 {lab=sense_p}
N 480 820 280 820 {lab=sense_p}
N 480 820 480 760 {lab=sense_p}
N 480 820 640 820 {lab=sense_p}
N 220 -110 220 -190 {lab=source_n}
N 980 -110 980 -190 {lab=source_p}
N 1120 -650 1120 -590 {lab=stiff_tap}
N 920 -710 920 -650 {lab=stiff_top}
N 520 -120 520 -110 {lab=tail}
N 520 -110 520 -80 {lab=tail}
N 600 -120 520 -120 {lab=tail}
N 600 -120 600 -190 {lab=tail}
N 600 -120 680 -120 {lab=tail}
N 680 -120 680 -110 {lab=tail}
N 680 -110 680 -80 {lab=tail}
N 20 -820 20 -770 {lab=vdd}
N 20 -820 220 -820 {lab=vdd}
N 20 -770 20 -740 {lab=vdd}
N 220 -820 220 -770 {lab=vdd}
N 220 -740 220 -770 {lab=vdd}
N 220 -300 600 -300 {lab=vdd}
N 220 -250 220 -300 {lab=vdd}
N 220 -250 220 -220 {lab=vdd}
N 460 -820 220 -820 {lab=vdd}
N 460 -820 460 -770 {lab=vdd}
N 460 -820 1240 -820 {lab=vdd}
N 460 -770 460 -740 {lab=vdd}
N 600 -300 980 -300 {lab=vdd}
N 600 -250 600 -300 {lab=vdd}
N 600 -250 600 -220 {lab=vdd}
N 980 -250 980 -300 {lab=vdd}
N 980 -250 980 -220 {lab=vdd}
N 1100 -300 980 -300 {lab=vdd}
N 920 680 920 650 {lab=vref}
N 1220 650 1220 680 {lab=vref}
N 220 -470 220 -500 {lab=vss}
N 220 -420 220 -470 {lab=vss}
N 220 -420 460 -420 {lab=vss}
N 220 200 220 230 {lab=vss}
N 220 280 220 230 {lab=vss}
N 220 280 980 280 {lab=vss}
N 460 -470 460 -500 {lab=vss}
N 460 -470 460 -420 {lab=vss}
N 720 -420 460 -420 {lab=vss}
N 720 -420 720 -590 {lab=vss}
N 920 890 920 860 {lab=vss}
N 920 940 920 890 {lab=vss}
N 980 230 980 200 {lab=vss}
N 980 280 980 230 {lab=vss}
N 980 280 1100 280 {lab=vss}
N 1120 -530 1120 -560 {lab=vss}
N 1120 -420 720 -420 {lab=vss}
N 1120 -420 1120 -530 {lab=vss}
N 1120 -420 1240 -420 {lab=vss}
N 1220 860 1220 890 {lab=vss}
N 1220 940 920 940 {lab=vss}
N 1220 940 1220 890 {lab=vss}
N 1220 940 1360 940 {lab=vss}
N 1560 -610 1560 -420 {lab=vss}
N 1560 -420 1240 -420 {lab=vss}
N 1560 -420 1720 -420 {lab=vss}
N 1720 -600 1720 -610 {lab=vss}
N 1720 -600 1720 -420 {lab=vss}
N 1720 -600 1880 -600 {lab=vss}
N 1880 -600 1880 -610 {lab=vss}

C {devices/lab_pin.sym} 1240 -820 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 280 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 820 0 1 {name=l5 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 640 1160 0 1 {name=l6 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1360 940 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -220 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -80 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 60 0 0 {name=l13 sig_type=std_logic lab=bias_nc}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l14 sig_type=std_logic lab=bias_nc}
C {devices/lab_pin.sym} 1560 -670 0 0 {name=l15 sig_type=std_logic lab=bias_nc}
C {devices/lab_pin.sym} 200 -620 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -620 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -740 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -740 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -620 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -680 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 60 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 60 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 -160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 140 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 140 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 140 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 420 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 420 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 420 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 720 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l38 sig_type=std_logic lab=bias_pc}
C {devices/lab_pin.sym} 1020 -80 0 1 {name=l39 sig_type=std_logic lab=bias_pc}
C {devices/lab_pin.sym} 1720 -670 0 0 {name=l40 sig_type=std_logic lab=bias_pc}
C {devices/lab_pin.sym} 720 -770 0 0 {name=l41 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l42 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 920 650 0 1 {name=l43 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 650 0 1 {name=l44 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 -620 0 0 {name=l45 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l46 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} -20 420 0 0 {name=l47 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 180 420 0 0 {name=l48 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 380 420 0 0 {name=l49 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 180 200 0 0 {name=l50 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l51 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1480 -160 0 0 {name=l52 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1660 -160 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1480 140 0 0 {name=l54 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l55 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 80 720 0 0 {name=l56 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l57 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l58 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1820 -160 0 0 {name=l59 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1320 140 0 0 {name=l60 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l61 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 880 680 0 0 {name=l62 sig_type=std_logic lab=phi2d_n}
C {devices/lab_pin.sym} 880 860 0 0 {name=l63 sig_type=std_logic lab=phi1d}
C {devices/lab_pin.sym} 1180 680 0 0 {name=l64 sig_type=std_logic lab=phi1d_n}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l65 sig_type=std_logic lab=phi2d}
C {devices/lab_pin.sym} 20 450 0 1 {name=l66 sig_type=std_logic lab=bias_n}
C {devices/lab_pin.sym} 420 390 0 1 {name=l67 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 220 390 0 1 {name=l68 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l69 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l70 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 20 390 0 1 {name=l71 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 480 700 0 0 {name=l72 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l73 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1880 -670 0 0 {name=l74 sig_type=std_logic lab=comp}
C {devices/lab_wire.sym} 640 -120 0 0 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 220 -680 0 1 {name=l76 sig_type=std_logic lab=bias_nc}
C {devices/lab_wire.sym} 460 -560 0 1 {name=l77 sig_type=std_logic lab=bias_pc}
C {devices/lab_wire.sym} 920 -680 0 1 {name=l78 sig_type=std_logic lab=stiff_top}
C {devices/lab_wire.sym} 1120 -620 0 1 {name=l79 sig_type=std_logic lab=stiff_tap}
C {devices/lab_wire.sym} 220 -150 0 1 {name=l80 sig_type=std_logic lab=source_n}
C {devices/lab_wire.sym} 980 -150 0 1 {name=l81 sig_type=std_logic lab=source_p}
C {devices/lab_wire.sym} 200 680 0 0 {name=l82 sig_type=std_logic lab=out_n}
C {devices/lab_wire.sym} 1860 30 0 0 {name=l83 sig_type=std_logic lab=out_n}
C {devices/lab_wire.sym} 220 -10 0 1 {name=l84 sig_type=std_logic lab=out_n}
C {devices/lab_wire.sym} 980 -10 0 1 {name=l85 sig_type=std_logic lab=out_p}
C {devices/lab_wire.sym} 1740 -200 0 0 {name=l86 sig_type=std_logic lab=out_p}
C {devices/lab_wire.sym} 200 1020 0 0 {name=l87 sig_type=std_logic lab=out_p}
C {devices/lab_wire.sym} 1220 770 0 1 {name=l88 sig_type=std_logic lab=comp_drive}
C {devices/lab_wire.sym} 920 770 0 1 {name=l89 sig_type=std_logic lab=com_drive}
C {devices/lab_wire.sym} 430 -700 0 0 {name=l90 sig_type=std_logic lab=bias_pt}
C {devices/lab_wire.sym} 780 -660 0 0 {name=l91 sig_type=std_logic lab=cm_ref}
C {devices/lab_wire.sym} 1340 100 0 0 {name=l92 sig_type=std_logic lab=cm_ref}
C {devices/lab_wire.sym} 320 460 0 0 {name=l93 sig_type=std_logic lab=cm_ref}
C {devices/lab_wire.sym} 80 -700 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {devices/lab_wire.sym} 1440 -120 0 0 {name=l95 sig_type=std_logic lab=refresh_out_p}
C {devices/lab_wire.sym} 1440 180 0 0 {name=l96 sig_type=std_logic lab=refresh_out_n}
C {devices/lab_wire.sym} 310 -540 0 0 {name=l97 sig_type=std_logic lab=bias_n}
C {devices/lab_wire.sym} 1870 -40 0 1 {name=l98 sig_type=std_logic lab=bias_n}
C {devices/lab_wire.sym} 1780 -120 0 0 {name=l99 sig_type=std_logic lab=refresh_ctl_p}
C {devices/lab_wire.sym} 1780 180 0 0 {name=l100 sig_type=std_logic lab=refresh_ctl_n}
C {devices/lab_wire.sym} 370 100 0 0 {name=l101 sig_type=std_logic lab=fold_n}
C {devices/lab_wire.sym} 820 0 0 0 {name=l102 sig_type=std_logic lab=fold_p}
C {devices/lab_wire.sym} 1880 100 0 0 {name=l103 sig_type=std_logic lab=cmfb}
