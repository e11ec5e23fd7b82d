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

T {bias and cascode references} 0 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {1 uA unit, long L for matching} -20 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M13 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=bias_nc}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
T {half unit, 0.5 uA leg} 180 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -400 0 0 {name=R1 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l9 lab=bias_nc}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 lab=vss}
T {0.25 V sink headroom at 0.5 uA} 380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M14 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l12 lab=bias_n}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=bias_n}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l15 lab=vss}
T {one sink unit, CMFB nominal} 580 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M15 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=bias_pt}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l18 lab=bias_pt}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l19 lab=vdd}
T {source density at 0.5 uA} 780 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -400 0 0 {name=R2 L=500 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l20 lab=bias_pt}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l21 lab=bias_pc}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 lab=vss}
T {0.25 V source headroom} 980 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M16 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l23 lab=bias_pc}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l24 lab=bias_n}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l26 lab=vss}
T {one sink unit, 0.5 uA} 1180 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -400 0 0 {name=R3 L=800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l28 lab=cm_ref}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -400 0 0 {name=R4 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l30 lab=cm_ref}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l32 lab=vss}
T {4:5 divider, 0.5 V at 0.5 uA} 1380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -400 0 0 {name=R5 L=80 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l167 lab=vref}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l168 lab=stiff_top}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l177 lab=stiff_top}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l178 lab=reset}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l179 lab=cm_ref}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l180 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -400 0 0 {name=R6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l170 lab=cm_ref}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l171 lab=stiff_tap}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l173 lab=stiff_tap}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l174 lab=reset}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l176 lab=vss}
T {The outputs are pinned to cm_ref during reset, so a divider ten
times stiffer is switched in to carry the OTA's residual current.
Wide switches keep their resistance under 2% of R5 and R6.} 1780 -350 0 0 0.15 0.15 {}

T {folded-cascode OTA} 0 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=4 W=8 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l36 lab=vdd}
T {3 uA tail, three units} -20 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M11 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l38 lab=ibias}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l39 lab=source_n}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l40 lab=vdd}
T {1 uA branch} 180 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M12 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l42 lab=ibias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l43 lab=source_p}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l44 lab=vdd}
T {1 uA branch} 380 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M9 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l45 lab=source_n}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l46 lab=bias_pc}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l47 lab=out_n}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l48 lab=vdd}
T {source density, long L for gain} 580 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M10 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l49 lab=source_p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l50 lab=bias_pc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l51 lab=out_p}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l52 lab=vdd}
T {source density, long L for gain} 780 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l54 lab=sense_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l55 lab=fold_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l56 lab=tail}
T {weak inversion for gm, L=2 for gain} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4 L=2 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l58 lab=sense_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l59 lab=fold_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l60 lab=tail}
T {weak inversion for gm, L=2 for gain} 180 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l61 lab=out_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l62 lab=bias_nc}
C {devices/lab_pin.sym} 420 30 0 1 {name=l63 lab=fold_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=l64 lab=vss}
T {sink density, long L for gain} 380 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=8 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l65 lab=out_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l66 lab=bias_nc}
C {devices/lab_pin.sym} 620 30 0 1 {name=l67 lab=fold_p}
C {devices/lab_pin.sym} 620 0 0 1 {name=l68 lab=vss}
T {sink density, long L for gain} 580 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=8 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l69 lab=fold_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l70 lab=cmfb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l72 lab=vss}
T {2.5 uA, strong inversion for low noise} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=8 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l73 lab=fold_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l74 lab=cmfb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l76 lab=vss}
T {2.5 uA, strong inversion for low noise} 980 70 0 0 0.15 0.15 {}

T {common-mode feedback} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l77 lab=cmfb}
C {devices/lab_pin.sym} 0 230 0 1 {name=l78 lab=out_p}
T {400 fF sense, outweighs sink gates} -20 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l79 lab=cmfb}
C {devices/lab_pin.sym} 200 230 0 1 {name=l80 lab=out_n}
T {400 fF sense} 180 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C3 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l81 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 400 230 0 1 {name=l82 lab=refresh_out_p}
T {800 fF refresh, CM error to a third a cycle} 380 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C4 model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l83 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 600 230 0 1 {name=l84 lab=refresh_out_n}
T {800 fF refresh} 580 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l85 lab=out_p}
C {devices/lab_pin.sym} 780 200 0 0 {name=l86 lab=phi1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l87 lab=refresh_out_p}
C {devices/lab_pin.sym} 820 200 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l89 lab=cmfb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l90 lab=phi1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l91 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l93 lab=cm_ref}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l94 lab=phi2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l95 lab=refresh_out_p}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l97 lab=bias_n}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l98 lab=phi2}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l99 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l101 lab=out_n}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l102 lab=phi1}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l103 lab=refresh_out_n}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l105 lab=cmfb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l106 lab=phi1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l107 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l109 lab=cm_ref}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l110 lab=phi2}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l111 lab=refresh_out_n}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l113 lab=bias_n}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l114 lab=phi2}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l115 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l116 lab=vss}
T {minimum switches, levels near 0.5 V} 800 250 0 0 0.15 0.15 {}

T {reset precharge} 0 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l117 lab=cmfb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l118 lab=reset}
C {devices/lab_pin.sym} 20 430 0 1 {name=l119 lab=bias_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l121 lab=out_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l122 lab=reset}
C {devices/lab_pin.sym} 220 430 0 1 {name=l123 lab=cm_ref}
C {devices/lab_pin.sym} 220 400 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l125 lab=out_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l126 lab=reset}
C {devices/lab_pin.sym} 420 430 0 1 {name=l127 lab=cm_ref}
C {devices/lab_pin.sym} 420 400 0 1 {name=l128 lab=vss}
T {minimum switches} -20 450 0 0 0.15 0.15 {}

T {autozero and charge transfer} 600 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l129 lab=out_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l130 lab=phi1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l131 lab=sense_p}
C {devices/lab_pin.sym} 620 400 0 1 {name=l132 lab=vss}
T {small, injection lands on 10 pF} 580 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l133 lab=out_p}
C {devices/lab_pin.sym} 780 400 0 0 {name=l134 lab=phi1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l135 lab=sense_n}
C {devices/lab_pin.sym} 820 400 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C5 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l137 lab=sense_p}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l138 lab=out_n}
T {Cf 2 pF} 980 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C6 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l139 lab=sense_n}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l140 lab=out_p}
T {Cf 2 pF} 1180 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C7 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l141 lab=sense_p}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l142 lab=comp}
T {4.0 pF, cancels the sensor step} 1380 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C8 model=cap_mim_m3_1 W=44.57 L=44.57 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l143 lab=sense_n}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l144 lab=comp}
T {4.0 pF} 1580 470 0 0 0.15 0.15 {}

T {com and compensation drivers} 0 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M30 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l145 lab=vref}
C {devices/lab_pin.sym} -20 600 0 0 {name=l146 lab=phi2d_n}
C {devices/lab_pin.sym} 20 630 0 1 {name=l147 lab=com}
C {devices/lab_pin.sym} 20 600 0 1 {name=l148 lab=vref}
T {8 pF sensor settles in 0.1 us} -20 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M31 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l149 lab=com}
C {devices/lab_pin.sym} 180 600 0 0 {name=l150 lab=phi1d}
C {devices/lab_pin.sym} 220 630 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 220 600 0 1 {name=l152 lab=vss}
T {8 pF sensor settles in 0.1 us} 180 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M32 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l153 lab=vref}
C {devices/lab_pin.sym} 380 600 0 0 {name=l154 lab=phi1d_n}
C {devices/lab_pin.sym} 420 630 0 1 {name=l155 lab=comp}
C {devices/lab_pin.sym} 420 600 0 1 {name=l156 lab=vref}
T {same drive as com} 380 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M33 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l157 lab=comp}
C {devices/lab_pin.sym} 580 600 0 0 {name=l158 lab=phi2d}
C {devices/lab_pin.sym} 620 630 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=l160 lab=vss}
T {same drive as com} 580 670 0 0 0.15 0.15 {}

T {wire load estimates} 800 520 0 0 0.25 0.25 {}
C {devices/capa.sym} 800 600 0 0 {name=C9 m=1 value=20f}
C {devices/lab_pin.sym} 800 570 0 1 {name=l161 lab=bias_nc}
C {devices/lab_pin.sym} 800 630 0 1 {name=l162 lab=vss}
T {wire load estimate} 780 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 600 0 0 {name=C10 m=1 value=20f}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l163 lab=bias_pc}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l164 lab=vss}
T {wire load estimate} 980 650 0 0 0.15 0.15 {}
C {devices/capa.sym} 1200 600 0 0 {name=C11 m=1 value=50f}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l165 lab=comp}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l166 lab=vss}
T {wire load estimate} 1180 650 0 0 0.15 0.15 {}
