* full-scale step of tiq_adc, settling of d0 to d4 and switching of t1 to t31
.param vlow = 0.3 vhigh = 1.5
xdut vin d0 d1 d2 d3 d4 vddq vdd 0 tiq_adc
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvin vin 0 dc {vlow} pulse({vlow} {vhigh} 1n 20p 20p 6n 1u)
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f

.control
* t1 and t31 at this corner
dc vvin 0.3 1.5 1m
let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
let points = length(code)
let index = vector(points)
let last_zero = vecmax((code eq 0) * (index + 1)) - 1
let last_below = vecmax((code ne 31) * (index + 1)) - 1

* with no t1 or t31 the step is not run, and the post script then finds no waveform
if (last_zero lt 0) or (last_below ge points - 1) or (last_below le last_zero)
  echo step: the dc sweep gives no T1 or no T31 and no step was run
else
  let t1 = v(vin)[last_zero + 1]
  let t31 = v(vin)[last_below + 1]
  let lsb = (t31 - t1) / 30
  let lsb_mv = lsb * 1000
  let low = t1 - lsb
  let high = t31 + lsb
  echo t1_v = $&t1
  echo t31_v = $&t31
  echo lsb_mv = $&lsb_mv

  * step levels
  set step_low = "$&low"
  set step_high = "$&high"
  alterparam vlow = $step_low
  alterparam vhigh = $step_high
  reset
  tran 1p 13.04n 0 2p

  * a source that kept the levels of the deck would step from 0.3 V to 1.5 V unnoticed
  let applied_low = vecmin(v(vin))
  let applied_high = vecmax(v(vin))
  if (abs(applied_low - $step_low) gt 1u) or (abs(applied_high - $step_high) gt 1u)
    echo step: vin steps between $&applied_low V and $&applied_high V in place of $step_low V and $step_high V
  else
    set wr_singlescale
    set wr_vecnames
    set numdgt=9
    wrdata step_wave.txt v(vin) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.t16) v(xdut.t17) v(xdut.t18) v(xdut.t19) v(xdut.t20) v(xdut.t21) v(xdut.t22) v(xdut.t23) v(xdut.t24) v(xdut.t25) v(xdut.t26) v(xdut.t27) v(xdut.t28) v(xdut.t29) v(xdut.t30) v(xdut.t31)
  end
end
.endc
.end
