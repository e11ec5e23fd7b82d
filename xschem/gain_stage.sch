v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------- gain_stage.sch
Correlated double sampling gain stage} -600 -640 0 0 0.3 0.3 {}
T {ports} -600 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} -560 -440 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -560 -410 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -480 -380 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -480 -350 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -560 -320 0 0 {name=p5 lab=gain0}
C {devices/ipin.sym} -560 -290 0 0 {name=p6 lab=gain1}
C {devices/ipin.sym} -560 -260 0 0 {name=p7 lab=gain2}
C {devices/ipin.sym} -560 -230 0 0 {name=p8 lab=vref}
C {devices/iopin.sym} -560 -200 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} -560 -170 0 0 {name=p10 lab=phi1}
C {devices/ipin.sym} -560 -140 0 0 {name=p11 lab=phi1_n}
C {devices/ipin.sym} -560 -110 0 0 {name=p12 lab=phi2}
C {devices/ipin.sym} -560 -80 0 0 {name=p13 lab=phi2_n}
C {devices/ipin.sym} -560 -50 0 0 {name=p14 lab=phi1d}
C {devices/ipin.sym} -560 -20 0 0 {name=p15 lab=phi1d_n}
C {devices/ipin.sym} -560 10 0 0 {name=p16 lab=phi2d}
C {devices/ipin.sym} -560 40 0 0 {name=p17 lab=phi2d_n}
C {devices/ipin.sym} -560 70 0 0 {name=p18 lab=reset}
C {devices/iopin.sym} -560 100 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -560 130 0 0 {name=p20 lab=vss}

T {bias and references} 0 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {1 uA unit, long L for matching} -20 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M13 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 lab=bias_nc}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 lab=vdd}
T {quarter unit, 0.25 uA leg} 180 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -400 0 0 {name=R1 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l9 lab=bias_nc}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l10 lab=bias_n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l11 lab=vss}
T {0.25 V sink headroom at 0.25 uA} 380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M14 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l12 lab=bias_n}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 lab=bias_n}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l15 lab=vss}
T {sink density, CMFB nominal} 580 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M15 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 lab=bias_pt}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l18 lab=bias_pt}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l19 lab=vdd}
T {source density at 0.25 uA} 780 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -400 0 0 {name=R2 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l20 lab=bias_pt}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l21 lab=bias_pc}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l22 lab=vss}
T {0.25 V source headroom} 980 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M16 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l23 lab=bias_pc}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l24 lab=bias_n}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l26 lab=vss}
T {mirror of M14, 0.25 uA} 1180 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -400 0 0 {name=R3 L=600 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l27 lab=vref}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l28 lab=cm_out}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -400 0 0 {name=R4 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -430 0 1 {name=l30 lab=cm_out}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l31 lab=cm_in}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 -400 0 0 {name=R5 L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -430 0 1 {name=l33 lab=cm_in}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l35 lab=vss}
T {3:1:5 divider, 0.6 V and 0.5 V at 0.5 uA} 1380 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 -400 0 0 {name=R6 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -430 0 1 {name=l236 lab=vref}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l237 lab=stiff_top}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -400 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l246 lab=stiff_top}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l247 lab=reset}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l248 lab=cm_out}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 -400 0 0 {name=R7 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -430 0 1 {name=l239 lab=cm_out}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l240 lab=stiff_tap}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=M48 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l242 lab=stiff_tap}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l243 lab=reset}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l245 lab=vss}
T {The outputs are pinned to cm_out during reset, so a divider ten
times stiffer is switched in to carry the OTA's residual current.
Wide switches keep their resistance under 2% of R6 and R7.} 1980 -350 0 0 0.15 0.15 {}

T {folded-cascode OTA} 0 -280 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=4 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l39 lab=vdd}
T {2 uA tail, two units} -20 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M11 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l41 lab=ibias}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l42 lab=source_n}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l43 lab=vdd}
T {0.5 uA branch} 180 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M12 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l45 lab=ibias}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l46 lab=source_p}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l47 lab=vdd}
T {0.5 uA branch} 380 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M9 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l48 lab=source_n}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l49 lab=bias_pc}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l50 lab=out_n}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l51 lab=vdd}
T {source density, long L for gain} 580 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 0 {name=M10 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l52 lab=source_p}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l53 lab=bias_pc}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l54 lab=out_p}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l55 lab=vdd}
T {source density, long L for gain} 780 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l56 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l57 lab=virtual_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l58 lab=fold_n}
C {devices/lab_pin.sym} 20 0 0 1 {name=l59 lab=tail}
T {weak inversion at 1 uA, L=2 for gain} -20 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M4 L=2 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l61 lab=virtual_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l62 lab=fold_p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l63 lab=tail}
T {weak inversion at 1 uA, L=2 for gain} 180 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M7 L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l64 lab=out_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=l65 lab=bias_nc}
C {devices/lab_pin.sym} 420 30 0 1 {name=l66 lab=fold_n}
C {devices/lab_pin.sym} 420 0 0 1 {name=l67 lab=vss}
T {sink density, long L for gain} 380 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M8 L=8 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l68 lab=out_p}
C {devices/lab_pin.sym} 580 0 0 0 {name=l69 lab=bias_nc}
C {devices/lab_pin.sym} 620 30 0 1 {name=l70 lab=fold_p}
C {devices/lab_pin.sym} 620 0 0 1 {name=l71 lab=vss}
T {sink density, long L for gain} 580 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=8 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l72 lab=fold_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l75 lab=vss}
T {1.5 uA, strong inversion for low noise} 780 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=8 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l76 lab=fold_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l77 lab=cmfb}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l79 lab=vss}
T {1.5 uA, strong inversion for low noise} 980 70 0 0 0.15 0.15 {}

T {common-mode feedback} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l80 lab=cmfb}
C {devices/lab_pin.sym} 0 230 0 1 {name=l81 lab=out_p}
T {300 fF sense, outweighs sink gates} -20 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l82 lab=cmfb}
C {devices/lab_pin.sym} 200 230 0 1 {name=l83 lab=out_n}
T {300 fF sense} 180 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C3 model=cap_mim_m3_1 W=17.17 L=17.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l84 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 400 230 0 1 {name=l85 lab=refresh_out_p}
T {600 fF refresh, CM error to a third a cycle} 380 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C4 model=cap_mim_m3_1 W=17.17 L=17.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 1 {name=l86 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 600 230 0 1 {name=l87 lab=refresh_out_n}
T {600 fF refresh} 580 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l88 lab=out_p}
C {devices/lab_pin.sym} 780 200 0 0 {name=l89 lab=phi2}
C {devices/lab_pin.sym} 820 230 0 1 {name=l90 lab=refresh_out_p}
C {devices/lab_pin.sym} 820 200 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l92 lab=cmfb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l93 lab=phi2}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l94 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l96 lab=cm_out}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l97 lab=phi1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l98 lab=refresh_out_p}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l100 lab=bias_n}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l101 lab=phi1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l102 lab=refresh_ctl_p}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l104 lab=out_n}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l105 lab=phi2}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l106 lab=refresh_out_n}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l108 lab=cmfb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l109 lab=phi2}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l110 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l112 lab=cm_out}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l113 lab=phi1}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l114 lab=refresh_out_n}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l116 lab=bias_n}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l117 lab=phi1}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l118 lab=refresh_ctl_n}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l119 lab=vss}
T {minimum switches, levels near 0.6 V} 800 250 0 0 0.15 0.15 {}

T {reset precharge} 0 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l120 lab=cmfb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l121 lab=reset}
C {devices/lab_pin.sym} 20 430 0 1 {name=l122 lab=bias_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l124 lab=out_p}
C {devices/lab_pin.sym} 180 400 0 0 {name=l125 lab=reset}
C {devices/lab_pin.sym} 220 430 0 1 {name=l126 lab=cm_out}
C {devices/lab_pin.sym} 220 400 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l128 lab=out_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l129 lab=reset}
C {devices/lab_pin.sym} 420 430 0 1 {name=l130 lab=cm_out}
C {devices/lab_pin.sym} 420 400 0 1 {name=l131 lab=vss}
T {minimum switches} -20 450 0 0 0.15 0.15 {}

T {autozero, sampling and feedback capacitors} 600 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l132 lab=out_n}
C {devices/lab_pin.sym} 580 400 0 0 {name=l133 lab=phi2}
C {devices/lab_pin.sym} 620 430 0 1 {name=l134 lab=virtual_p}
C {devices/lab_pin.sym} 620 400 0 1 {name=l135 lab=vss}
T {small, injection lands on 1.5 pF} 580 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l136 lab=out_p}
C {devices/lab_pin.sym} 780 400 0 0 {name=l137 lab=phi2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l138 lab=virtual_n}
C {devices/lab_pin.sym} 820 400 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C5 model=cap_mim_m3_1 W=19.63 L=19.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l140 lab=virtual_p}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l141 lab=in_n}
T {Cs 0.78 pF, gain at code 0, small to settle early in conv} 980 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C6 model=cap_mim_m3_1 W=19.63 L=19.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 1 {name=l142 lab=virtual_n}
C {devices/lab_pin.sym} 1200 430 0 1 {name=l143 lab=in_p}
T {Cs 0.78 pF} 1180 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=C7 model=cap_mim_m3_1 W=15.06 L=15.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 370 0 1 {name=l144 lab=virtual_p}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l145 lab=out_n}
T {Cf2 0.46 pF, nominal gain 1.92} 1380 450 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C8 model=cap_mim_m3_1 W=15.06 L=15.06 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l146 lab=virtual_n}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l147 lab=out_p}
T {Cf2 0.46 pF} 1580 470 0 0 0.15 0.15 {}

T {gain code units} 0 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C9 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l148 lab=virtual_p}
C {devices/lab_pin.sym} 0 630 0 1 {name=l149 lab=unit0_p}
T {30 fF, 3.4% of gain a step} -20 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C10 model=cap_mim_m3_1 W=3.75 L=3.75 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 1 {name=l150 lab=virtual_p}
C {devices/lab_pin.sym} 200 630 0 1 {name=l151 lab=unit1_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C11 model=cap_mim_m3_1 W=3.75 L=3.75 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l152 lab=virtual_p}
C {devices/lab_pin.sym} 400 630 0 1 {name=l153 lab=unit2_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C12 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 1 {name=l154 lab=virtual_n}
C {devices/lab_pin.sym} 600 630 0 1 {name=l155 lab=unit0_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C13 model=cap_mim_m3_1 W=3.75 L=3.75 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l156 lab=virtual_n}
C {devices/lab_pin.sym} 800 630 0 1 {name=l157 lab=unit1_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=C14 model=cap_mim_m3_1 W=3.75 L=3.75 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l158 lab=virtual_n}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l159 lab=unit2_n}
T {binary copies of the 30 fF unit} 180 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l160 lab=in_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l161 lab=gain0}
C {devices/lab_pin.sym} 20 830 0 1 {name=l162 lab=unit0_p}
C {devices/lab_pin.sym} 20 800 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l164 lab=cm_in}
C {devices/lab_pin.sym} 180 800 0 0 {name=l165 lab=gain0_n}
C {devices/lab_pin.sym} 220 830 0 1 {name=l166 lab=unit0_p}
C {devices/lab_pin.sym} 220 800 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l168 lab=in_n}
C {devices/lab_pin.sym} 380 800 0 0 {name=l169 lab=gain1}
C {devices/lab_pin.sym} 420 830 0 1 {name=l170 lab=unit1_p}
C {devices/lab_pin.sym} 420 800 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l172 lab=cm_in}
C {devices/lab_pin.sym} 580 800 0 0 {name=l173 lab=gain1_n}
C {devices/lab_pin.sym} 620 830 0 1 {name=l174 lab=unit1_p}
C {devices/lab_pin.sym} 620 800 0 1 {name=l175 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l176 lab=in_n}
C {devices/lab_pin.sym} 780 800 0 0 {name=l177 lab=gain2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l178 lab=unit2_p}
C {devices/lab_pin.sym} 820 800 0 1 {name=l179 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l180 lab=cm_in}
C {devices/lab_pin.sym} 980 800 0 0 {name=l181 lab=gain2_n}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l182 lab=unit2_p}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l184 lab=in_p}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l185 lab=gain0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l186 lab=unit0_n}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l188 lab=cm_in}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l189 lab=gain0_n}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l190 lab=unit0_n}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l191 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l192 lab=in_p}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l193 lab=gain1}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l194 lab=unit1_n}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l196 lab=cm_in}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l197 lab=gain1_n}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l198 lab=unit1_n}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l199 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l200 lab=in_p}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l201 lab=gain2}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l202 lab=unit2_n}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l203 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l204 lab=cm_in}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l205 lab=gain2_n}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l206 lab=unit2_n}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l207 lab=vss}
T {minimum switches, an unused unit rests at 0.5 V} -20 1060 0 0 0.15 0.15 {}

T {gain code inverters} 1200 520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l209 lab=gain0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l210 lab=gain0_n}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l211 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l212 lab=gain0_n}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l213 lab=gain0}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l217 lab=gain1}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l218 lab=gain1_n}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l219 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M45 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l220 lab=gain1_n}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l221 lab=gain1}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l225 lab=gain2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l226 lab=gain2_n}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l228 lab=gain2_n}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l229 lab=gain2}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l231 lab=vss}
T {minimum static inverters} 1180 750 0 0 0.15 0.15 {}

T {wire load estimates} 1200 820 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 900 0 0 {name=C15 m=1 value=20f}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l232 lab=bias_nc}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l233 lab=vss}
T {wire load estimate} 1180 950 0 0 0.15 0.15 {}
C {devices/capa.sym} 1400 900 0 0 {name=C16 m=1 value=20f}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l234 lab=bias_pc}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l235 lab=vss}
T {wire load estimate} 1380 950 0 0 0.15 0.15 {}
