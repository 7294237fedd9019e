* dc ramp of tiq_adc over 0.78 V to 1.08 V, codes decoded at vdd/2
xdut vin d0 d1 d2 d3 d4 vddq vdd 0 tiq_adc
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvin vin 0 0.78

.control
dc vvin 0.78 1.08 0.25m

let half = v(vdd) / 2
let code = (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) + 8 * (v(d3) gt half) + 16 * (v(d4) gt half)

* in the committed design cells 13 to 21 have one finger a device and cells 22 to 27 two to four pfet fingers
meas dc t13 when code=12.5 cross=1
meas dc t14 when code=13.5 cross=1
meas dc t15 when code=14.5 cross=1
meas dc t16 when code=15.5 cross=1
meas dc t17 when code=16.5 cross=1
meas dc t18 when code=17.5 cross=1
meas dc t19 when code=18.5 cross=1
meas dc t20 when code=19.5 cross=1
meas dc t21 when code=20.5 cross=1
meas dc t22 when code=21.5 cross=1
meas dc t23 when code=22.5 cross=1
meas dc t24 when code=23.5 cross=1
meas dc t25 when code=24.5 cross=1
meas dc t26 when code=25.5 cross=1
meas dc t27 when code=26.5 cross=1
.endc
.end
