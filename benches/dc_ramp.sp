* dc ramp of tiq_adc, codes decoded at vdd/2
xdut vin d0 d1 d2 d3 d4 vddq vdd 0 tiq_adc
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvin vin 0 0.3

.control
dc vvin 0.3 1.5 0.25m

let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)
let idd = -(i(vvdd) + i(vvddq))

set wr_singlescale
set wr_vecnames
set numdgt=9
wrdata dc_sweep.txt code idd
.endc
.end
