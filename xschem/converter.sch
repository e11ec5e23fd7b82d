v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------- converter.sch
Linearised voltage-to-current converter} -700 -1100 0 0 0.4 0.4 {}

T {ports} -700 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -680 -900 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -680 -860 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -560 -900 0 0 {name=p3 lab=int}
C {devices/iopin.sym} -560 -860 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -680 -820 0 0 {name=p5 lab=conv}
C {devices/ipin.sym} -680 -780 0 0 {name=p6 lab=conv_n}
C {devices/iopin.sym} -560 -820 0 0 {name=p7 lab=ibias}
C {devices/iopin.sym} -560 -780 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -560 -740 0 0 {name=p9 lab=vss}

T {---------------------------------------------------------------- bias} -40 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -800 0 0 {name=M1 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two 0.5 uA units for the 1 uA reference} -40 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -800 0 0 {name=M2 L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -830 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 260 -770 0 1 {name=l7 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 260 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {2.5 uA, weak inversion for 0.3 V headroom} 200 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -800 0 0 {name=M3 L=2 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -830 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -800 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 500 -770 0 1 {name=l11 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 500 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {2.5 uA, weak inversion for 0.3 V headroom} 440 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -800 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -830 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -800 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 -770 0 1 {name=l15 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {half unit, 0.25 uA} 680 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -800 0 0 {name=M6 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -830 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -800 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 980 -770 0 1 {name=l19 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {0.125 uA is enough for a gate line} 920 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -800 0 0 {name=M9 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {long diode, 0.2 V on the pmos mirror} 1160 -740 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 720 -600 0 0 {name=M5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
T {half of a follower sink} 680 -540 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 960 -600 0 0 {name=M7 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -630 0 1 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 940 -600 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 -570 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {long diode, 0.2 V on the nmos mirrors} 920 -540 0 0 0.15 0.15 {}
T {W = 0.42 at this L gives no operating point at the slow corner.} 920 -520 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M8 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l34 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l36 sig_type=std_logic lab=vss}
T {0.125 uA for the pmos cascode line} 1160 -540 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- input followers and local loops} -40 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M10 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l37 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l38 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l39 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l40 sig_type=std_logic lab=src_p}
T {weak inversion at 0.5 uA, low 1/f} -40 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -400 0 0 {name=M11 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=l41 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l42 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 260 -370 0 1 {name=l43 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 260 -400 0 1 {name=l44 sig_type=std_logic lab=src_n}
T {weak inversion at 0.5 uA, low 1/f} 200 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=M12 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l45 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {0.5 uA follower sink, long L} 440 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=M13 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l49 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {0.5 uA follower sink, long L} 680 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 960 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -430 0 1 {name=l53 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 960 -370 0 1 {name=l54 sig_type=std_logic lab=vss}
T {1.8 pF, 76 deg at 1.3 MHz} 920 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=l55 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l56 sig_type=std_logic lab=vss}
T {1.8 pF, 76 deg at 1.3 MHz} 1160 -340 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M14 L=4 W=32 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l57 sig_type=std_logic lab=loop_p}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l58 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {eight output units, weak inversion so that mismatch only scales} -40 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 -200 0 0 {name=M15 L=4 W=32 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -230 0 1 {name=l61 sig_type=std_logic lab=loop_n}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l62 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 260 -170 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l64 sig_type=std_logic lab=vss}
T {eight output units, weak inversion so that mismatch only scales} 200 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 480 -200 0 0 {name=M16 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l65 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l67 sig_type=std_logic lab=loop_p}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Cascoded to match the output mirror Vds. Without it the ratio is 1/9.4.} 440 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=M17 L=1 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -230 0 1 {name=l69 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l70 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 740 -170 0 1 {name=l71 sig_type=std_logic lab=loop_n}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {same density as the output cascode} 680 -120 0 0 0.15 0.15 {}

T {R_conv, four 50 kOhm units} 920 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 -200 0 0 {name=R1 L=105 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -230 0 1 {name=l73 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 960 -170 0 1 {name=l74 sig_type=std_logic lab=rconv1}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l75 sig_type=std_logic lab=vss}
T {unit shared with R_dac} 920 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 1080 -200 0 0 {name=R2 L=105 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -230 0 1 {name=l76 sig_type=std_logic lab=rconv1}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l77 sig_type=std_logic lab=rconv2}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {unit} 1060 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -200 0 0 {name=R3 L=105 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l79 sig_type=std_logic lab=rconv2}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l80 sig_type=std_logic lab=rconv3}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l81 sig_type=std_logic lab=vss}
T {unit} 1180 -140 0 0 0.15 0.15 {}

C {sky130_fd_pr/res_high_po_0p69.sym} 1320 -200 0 0 {name=R4 L=105 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l82 sig_type=std_logic lab=rconv3}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l83 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {unit} 1300 -140 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- output mirrors at 1/8} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M18 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l85 sig_type=std_logic lab=sink_mirror}
C {devices/lab_pin.sym} -20 0 0 0 {name=l86 sig_type=std_logic lab=drive_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l88 sig_type=std_logic lab=vss}
T {one unit of M14} -40 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l89 sig_type=std_logic lab=sink_out}
C {devices/lab_pin.sym} 220 0 0 0 {name=l90 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 260 30 0 1 {name=l91 sig_type=std_logic lab=sink_mirror}
C {devices/lab_pin.sym} 260 0 0 1 {name=l92 sig_type=std_logic lab=vss}
T {one unit of M16} 200 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=M20 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l93 sig_type=std_logic lab=turn_mirror}
C {devices/lab_pin.sym} 460 0 0 0 {name=l94 sig_type=std_logic lab=drive_n}
C {devices/lab_pin.sym} 500 30 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 0 0 1 {name=l96 sig_type=std_logic lab=vss}
T {one unit of M15} 440 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M21 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l97 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l98 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 740 30 0 1 {name=l99 sig_type=std_logic lab=turn_mirror}
C {devices/lab_pin.sym} 740 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {one unit of M17} 680 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=M22 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l101 sig_type=std_logic lab=turn_source}
C {devices/lab_pin.sym} 940 0 0 0 {name=l102 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 980 30 0 1 {name=l103 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 980 0 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {cascode, wide enough to stay saturated over the swing} 920 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M23 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l106 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l107 sig_type=std_logic lab=turn_source}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {W/L = 8, weak inversion at 0.25 uA} 1160 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=M24 L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l110 sig_type=std_logic lab=turn}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l111 sig_type=std_logic lab=source_mirror}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {same as M23} 1400 60 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M25 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l113 sig_type=std_logic lab=source_mirror}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l115 sig_type=std_logic lab=source_out}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {same as M22} 1640 60 0 0 0.15 0.15 {}

T {---------------------------------------------------------------- steering to int or dump} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l117 sig_type=std_logic lab=sink_out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l118 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 20 230 0 1 {name=l119 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 20 200 0 1 {name=l120 sig_type=std_logic lab=vss}
T {small switch, low injection} -40 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 200 0 0 {name=M27 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l121 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 220 200 0 0 {name=l122 sig_type=std_logic lab=conv_n}
C {devices/lab_pin.sym} 260 230 0 1 {name=l123 sig_type=std_logic lab=sink_out}
C {devices/lab_pin.sym} 260 200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {carries the switch with int above 1 V} 200 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l125 sig_type=std_logic lab=sink_out}
C {devices/lab_pin.sym} 460 200 0 0 {name=l126 sig_type=std_logic lab=conv_n}
C {devices/lab_pin.sym} 500 230 0 1 {name=l127 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 500 200 0 1 {name=l128 sig_type=std_logic lab=vss}
T {same as M26} 440 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=M29 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l129 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 200 0 0 {name=l130 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 740 230 0 1 {name=l131 sig_type=std_logic lab=sink_out}
C {devices/lab_pin.sym} 740 200 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {same as M27} 680 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l133 sig_type=std_logic lab=source_out}
C {devices/lab_pin.sym} 940 200 0 0 {name=l134 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 980 230 0 1 {name=l135 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 980 200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {same as M26} 920 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M31 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l137 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l138 sig_type=std_logic lab=conv_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l139 sig_type=std_logic lab=source_out}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {same as M27} 1160 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l141 sig_type=std_logic lab=source_out}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l142 sig_type=std_logic lab=conv_n}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l143 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {same as M26} 1400 260 0 0 0.15 0.15 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=M33 L=0.35 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l145 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l146 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l147 sig_type=std_logic lab=source_out}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {same as M27} 1640 260 0 0 0.15 0.15 {}
