v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {---------------------------------------------------------------- core.sch
Converter and current DAC, drawn together} -700 -500 0 0 0.4 0.4 {}

T {ports} -700 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -680 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -680 -260 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -680 -220 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -680 -180 0 0 {name=p4 lab=int}
C {devices/ipin.sym} -680 -140 0 0 {name=p5 lab=bit}
C {devices/ipin.sym} -680 -100 0 0 {name=p6 lab=conv}
C {devices/ipin.sym} -680 -60 0 0 {name=p7 lab=conv_n}
C {devices/ipin.sym} -680 -20 0 0 {name=p8 lab=rz}
C {devices/ipin.sym} -680 20 0 0 {name=p9 lab=rz_n}
C {devices/ipin.sym} -680 60 0 0 {name=p10 lab=reset_int}
C {devices/ipin.sym} -680 100 0 0 {name=p11 lab=reset_int_n}
C {devices/iopin.sym} -560 -300 0 0 {name=p12 lab=ib_ca}
C {devices/iopin.sym} -560 -260 0 0 {name=p13 lab=ib_gs}
C {devices/iopin.sym} -560 -220 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -560 -180 0 0 {name=p15 lab=vss}

T {---------------------------------------------------------------- converter} -160 -200 0 0 0.3 0.3 {}
C {converter.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l3 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l4 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -100 0 0 0 {name=l5 sig_type=std_logic lab=conv}
C {devices/lab_pin.sym} -100 20 0 0 {name=l6 sig_type=std_logic lab=conv_n}
C {devices/lab_pin.sym} -100 40 0 0 {name=l7 sig_type=std_logic lab=ib_cv}
C {devices/lab_pin.sym} 0 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 100 0 1 {name=l9 sig_type=std_logic lab=vss}

T {---------------------------------------------------------------- current DAC and bias} 440 -200 0 0 0.3 0.3 {}
C {current_dac.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l11 sig_type=std_logic lab=int}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l12 sig_type=std_logic lab=bit}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l13 sig_type=std_logic lab=rz}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l14 sig_type=std_logic lab=rz_n}
C {devices/lab_pin.sym} 500 0 0 0 {name=l15 sig_type=std_logic lab=reset_int}
C {devices/lab_pin.sym} 500 20 0 0 {name=l16 sig_type=std_logic lab=reset_int_n}
C {devices/lab_pin.sym} 700 -20 0 1 {name=l17 sig_type=std_logic lab=ib_ca}
C {devices/lab_pin.sym} 700 0 0 1 {name=l18 sig_type=std_logic lab=ib_gs}
C {devices/lab_pin.sym} 700 20 0 1 {name=l19 sig_type=std_logic lab=ib_cv}
C {devices/lab_pin.sym} 600 -120 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 120 0 1 {name=l21 sig_type=std_logic lab=vss}

