* Tusca offset bench: trim search on the front end and DAC with mismatch
* ---------------------------------------------------------------- offset.sp
* Front end and DAC with mismatch, trim search

.include spice/channel.spice
.include benches/phases.spice
.param cimb=400f
.param period=19.53125u

* ---------------------------------------------------------------- sources
vdd    vdd    0 {vdd}
vrs    vref_s 0 {vref}
rrs    vref_s vref 100
vreset reset_s 0 pwl(0 {vdd} {1.75*period} {vdd} {1.75*period+5n} 0)
rreset reset_s reset 1k

* bit alternates: 1 in odd windows, 0 in even ones
vbit   bit_s 0 pulse(0 {vdd} {1.25*period} 5n 5n {period-5n} {2*period})
rbit   bit_s bit 1k

* code bits as static levels, changed with alter
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0
vcode4 code4_s 0 0
vcode5 code5_s 0 0
vcode6 code6_s 0 {vdd}
rcode0 code0_s code0 10k
rcode1 code1_s code1 10k
rcode2 code2_s code2 10k
rcode3 code3_s code3 10k
rcode4 code4_s code4 10k
rcode5 code5_s code5 10k
rcode6 code6_s code6 10k
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2_s 0 {vdd}
rgain2 gain2_s gain2 10k

* sensor at rest
c1     com sense_p {4p + cimb/2}
c2     com sense_n {4p - cimb/2}
cstep  com sense_p 1e-18

* ---------------------------------------------------------------- circuit
* Bench phases stand in for clock_gen: same windows, three times faster.
xphase phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n strobe conv conv_n rz rz_n
+      reset_int reset_int_n vdd 0 bench_phases high={vdd} release={2*period}
xfront sense_p sense_n com in_p in_n vref ib_ca ib_gs
+      code0 code1 code2 code3 code4 code5 code6 gain0 gain1 gain2
+      phi1 phi1_n phi2 phi2_n phi1d phi1d_n phi2d phi2d_n reset vdd 0 front_end
xcore  in_p in_n vref int bit conv conv_n rz rz_n reset_int reset_int_n ib_ca ib_gs vdd 0 core
vhold  int 0 {vref}

* ---------------------------------------------------------------- search
* Each trial is one transient with the codes changed by alter and no reset, so
* every trial sees the same mismatch draw. Windows 3 (bit 1) and 4 (bit 0) give
* the charges that balance the integrator.
.control
save i(vhold) v(vdd)
op
let vh = v(vdd)
set high = "$&vh"

* density at the current code
define bal(q0, q1) q0 / (q0 - q1)

* untrimmed density at code 64
tran 20n 106.5u 0 500n
meas tran q1 integ i(vhold) from=66.40625u to=85.9375u
meas tran q0 integ i(vhold) from=85.9375u to=105.46875u
let d = bal(q0, q1)
set untrimmed = "$&d"

* successive approximation, keeping a bit at 126 of 256 or more
alter vcode6 dc = 0
set code = 0
foreach bit 6 5 4 3 2 1 0
  alter vcode$bit dc = $high
  tran 20n 106.5u 0 500n
  meas tran q1 integ i(vhold) from=66.40625u to=85.9375u
  meas tran q0 integ i(vhold) from=85.9375u to=105.46875u
  let trial = bal(q0, q1)
  if trial < 126/256
    alter vcode$bit dc = 0
  else
    let c = $code + 2^$bit
    set code = "$&c"
  end
end

* residual at the final code, referred by the slope of 100 fF more on sense_p
tran 20n 106.5u 0 500n
meas tran q1 integ i(vhold) from=66.40625u to=85.9375u
meas tran q0 integ i(vhold) from=85.9375u to=105.46875u
let d = bal(q0, q1)
set final = "$&d"
alter cstep = 100f
tran 20n 106.5u 0 500n
meas tran q1 integ i(vhold) from=66.40625u to=85.9375u
meas tran q0 integ i(vhold) from=85.9375u to=105.46875u
let s = (bal(q0, q1) - $final) / 100f
set slope = "$&s"
alter cstep = 1e-18
let signed_ff = ($final - 0.5) / $slope * 1e15
let residual_ff = abs(signed_ff)
let gain_relative = $slope * 500f
set residual = "$&residual_ff"
set gain = "$&gain_relative"

* The untrimmed offset is the trim that the search applied, in nominal 10 fF
* steps, plus the residual: at code 64 the front end is past full scale.
let untrimmed_ff = ($code - 64) * 10 + signed_ff
set untrimmed_offset = "$&untrimmed_ff"

* untrimmed again: the draw must not have moved
foreach bit 5 4 3 2 1 0
  alter vcode$bit dc = 0
end
alter vcode6 dc = $high
tran 20n 106.5u 0 500n
meas tran q1 integ i(vhold) from=66.40625u to=85.9375u
meas tran q0 integ i(vhold) from=85.9375u to=105.46875u
let repeat = abs(bal(q0, q1) - $untrimmed) / $slope * 1e15

echo "code = $code"
echo "front_end_gain = $gain"
echo "untrimmed_ff = $untrimmed_offset"
echo "residual_ff = $residual"
echo "repeat_ff = $&repeat"
if repeat > 0.5
  echo "offset bench failed: the untrimmed offset moved by more than 0.5 fF during the search"
  quit 1
end
.endc
.end
