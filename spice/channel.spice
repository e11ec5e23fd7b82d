* ---------------------------------------------------------------- channel.spice
* Tusca channel top level

* Wire loads are estimates for a macro of about 400 um by 300 um: 20 fF on a
* local net, 50 fF on a net that crosses the macro, 0.2 fF/um of metal 2.

* ---------------------------------------------------------------- front end
.subckt front_end sense_p sense_n com in_p in_n vref ib_ca ib_gs
+ code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2
+ phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd vss

xamp   sense_p sense_n com amp_p amp_n vref ib_ca
+      phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd vss charge_amp
xtrim  sense_p sense_n code0 code1 code2 code3 code4 code5 code6 vref
+      phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n vdd vss offset_trim
xgain  amp_p amp_n in_p in_n gain0 gain1 gain2 vref ib_gs
+      phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd vss gain_stage

* wire loads
cw_sense_p  sense_p vss 20f
cw_sense_n  sense_n vss 20f
cw_amp_p    amp_p   vss 20f
cw_amp_n    amp_n   vss 20f
.ends front_end

* ---------------------------------------------------------------- channel
.subckt channel vdd vss vref clk reset clear sense_p sense_n com
+ code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2 bit

xclock clk reset clear phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n
+      strobe conv conv_n rz rz_n reset_int reset_int_n vdd vss clock_gen
xfront sense_p sense_n com in_p in_n vref ib_ca ib_gs
+      code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2
+      phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd vss front_end
xcore  in_p in_n vref int bit conv conv_n rz rz_n reset_int reset_int_n ib_ca ib_gs vdd vss core
xcomp  int vref strobe bit vdd vss comparator

* wire loads: phases cross the macro
cw_phi1     phi1      vss 50f
cw_phi1_n   phi1_n    vss 50f
cw_phi2     phi2      vss 50f
cw_phi2_n   phi2_n    vss 50f
cw_phi1d    phi1d     vss 50f
cw_phi1d_n  phi1d_n   vss 50f
cw_phi2d    phi2d     vss 50f
cw_phi2d_n  phi2d_n   vss 50f
cw_conv     conv      vss 20f
cw_conv_n   conv_n    vss 20f
cw_rz       rz        vss 20f
cw_rz_n     rz_n      vss 20f
cw_strobe   strobe    vss 20f
cw_reset_i  reset_int vss 20f
cw_reset_in reset_int_n vss 20f

* wire loads: signal and bias nets
cw_in_p     in_p      vss 20f
cw_in_n     in_n      vss 20f
cw_int      int       vss 20f
cw_bit      bit       vss 20f
cw_ib_ca    ib_ca     vss 50f
cw_ib_gs    ib_gs     vss 50f
cw_vref     vref      vss 100f
.ends channel
