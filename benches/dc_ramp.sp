* dc ramp of tiq_adc, codes decoded at vdd/2
xdut vin d0 d1 d2 d3 d4 vddq vdd 0 tiq_adc
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvin vin 0 0.3

.control
set wr_singlescale
set wr_vecnames
set numdgt=9

* coarse sweep of the whole span
dc vvin 0.3 1.5 2m
let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
let idd = -(i(vvdd) + i(vvddq))
wrdata dc_coarse.txt code idd

* the fine sweep runs from 10 mV below the last coarse code 0 before the first change to 10 mV above the
* first coarse code 31 after the last change, within the span; a block that stays at code 0 or at code 31
* over the coarse sweep gets the whole span
let first = vecmin(v(vin) + 10 * (code eq 0))
let last = vecmax(v(vin) - 10 * (code eq 31))
let low = first - 12m
let high = last + 12m
if first > 1.5
  let low = 0.3
  let high = 1.5
end
if last < 0.3
  let low = 0.3
  let high = 1.5
end
if low < 0.3
  let low = 0.3
end
if high > 1.5
  let high = 1.5
end

* fine sweep over the codes
dc vvin $&low $&high 0.25m
let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
let idd = -(i(vvdd) + i(vvddq))
wrdata dc_fine.txt code idd
.endc
.end
