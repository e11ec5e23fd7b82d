* Tusca converter bench: distortion at full scale, 100 Hz
* ---------------------------------------------------------------- converter.sp
* Voltage-to-current converter, 0.4 Vpp differential at 100 Hz

.param period=10m

* ---------------------------------------------------------------- sources
vdd    vdd    0 {vdd}
vrs    vref_s 0 {vref}
rrs    vref_s vref 100
vinp   in_p_s 0 sin(0.6 0.1 100)
vinn   in_n_s 0 sin(0.6 -0.1 100)
rinp   in_p_s in_p 1k
rinn   in_n_s in_n 1k

* converter steered to int, DAC idle, integrator held at vref
vconv  conv   0 {vdd}
vconvn conv_n 0 0
vrz    rz     0 0
vrzn   rz_n   0 {vdd}
vrst   reset_int   0 0
vrstn  reset_int_n 0 {vdd}
vbit   bit    0 0
vhold  int    0 {vref}

* bias loads of the amplifiers
rload_ca ib_ca vdd 600k
rload_gs ib_gs vdd 600k

xcore  in_p in_n vref int bit conv conv_n rz rz_n reset_int reset_int_n ib_ca ib_gs vdd 0 core

* ---------------------------------------------------------------- run
.control
save i(vhold) i(vdd)
tran 2u 20m 0 10u
meas tran supply_avg avg i(vdd) from=0 to=20m
let supply_ua = -supply_avg * 1e6
echo "supply_ua = $&supply_ua"
wrdata converter.txt i(vhold)
.endc
.end
