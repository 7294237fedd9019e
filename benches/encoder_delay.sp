* encoder delay over a thermometer walk from 0 to 31 and back, one input an event
.param period=4n edge=100p start=2n
.func up(k) {start + (k - 1) * period}
.func down(k) {start + (62 - k) * period}

xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ d0 d1 d2 d3 d4 vdd 0 tiq_encoder
vvdd vdd 0 {vdd}

* output loads
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f

* t_k rises at event k and falls at event 63 - k
vt1 t1 0 pwl(0 0 {up(1)} 0 {up(1)+edge} {vdd} {down(1)} {vdd} {down(1)+edge} 0)
vt2 t2 0 pwl(0 0 {up(2)} 0 {up(2)+edge} {vdd} {down(2)} {vdd} {down(2)+edge} 0)
vt3 t3 0 pwl(0 0 {up(3)} 0 {up(3)+edge} {vdd} {down(3)} {vdd} {down(3)+edge} 0)
vt4 t4 0 pwl(0 0 {up(4)} 0 {up(4)+edge} {vdd} {down(4)} {vdd} {down(4)+edge} 0)
vt5 t5 0 pwl(0 0 {up(5)} 0 {up(5)+edge} {vdd} {down(5)} {vdd} {down(5)+edge} 0)
vt6 t6 0 pwl(0 0 {up(6)} 0 {up(6)+edge} {vdd} {down(6)} {vdd} {down(6)+edge} 0)
vt7 t7 0 pwl(0 0 {up(7)} 0 {up(7)+edge} {vdd} {down(7)} {vdd} {down(7)+edge} 0)
vt8 t8 0 pwl(0 0 {up(8)} 0 {up(8)+edge} {vdd} {down(8)} {vdd} {down(8)+edge} 0)
vt9 t9 0 pwl(0 0 {up(9)} 0 {up(9)+edge} {vdd} {down(9)} {vdd} {down(9)+edge} 0)
vt10 t10 0 pwl(0 0 {up(10)} 0 {up(10)+edge} {vdd} {down(10)} {vdd} {down(10)+edge} 0)
vt11 t11 0 pwl(0 0 {up(11)} 0 {up(11)+edge} {vdd} {down(11)} {vdd} {down(11)+edge} 0)
vt12 t12 0 pwl(0 0 {up(12)} 0 {up(12)+edge} {vdd} {down(12)} {vdd} {down(12)+edge} 0)
vt13 t13 0 pwl(0 0 {up(13)} 0 {up(13)+edge} {vdd} {down(13)} {vdd} {down(13)+edge} 0)
vt14 t14 0 pwl(0 0 {up(14)} 0 {up(14)+edge} {vdd} {down(14)} {vdd} {down(14)+edge} 0)
vt15 t15 0 pwl(0 0 {up(15)} 0 {up(15)+edge} {vdd} {down(15)} {vdd} {down(15)+edge} 0)
vt16 t16 0 pwl(0 0 {up(16)} 0 {up(16)+edge} {vdd} {down(16)} {vdd} {down(16)+edge} 0)
vt17 t17 0 pwl(0 0 {up(17)} 0 {up(17)+edge} {vdd} {down(17)} {vdd} {down(17)+edge} 0)
vt18 t18 0 pwl(0 0 {up(18)} 0 {up(18)+edge} {vdd} {down(18)} {vdd} {down(18)+edge} 0)
vt19 t19 0 pwl(0 0 {up(19)} 0 {up(19)+edge} {vdd} {down(19)} {vdd} {down(19)+edge} 0)
vt20 t20 0 pwl(0 0 {up(20)} 0 {up(20)+edge} {vdd} {down(20)} {vdd} {down(20)+edge} 0)
vt21 t21 0 pwl(0 0 {up(21)} 0 {up(21)+edge} {vdd} {down(21)} {vdd} {down(21)+edge} 0)
vt22 t22 0 pwl(0 0 {up(22)} 0 {up(22)+edge} {vdd} {down(22)} {vdd} {down(22)+edge} 0)
vt23 t23 0 pwl(0 0 {up(23)} 0 {up(23)+edge} {vdd} {down(23)} {vdd} {down(23)+edge} 0)
vt24 t24 0 pwl(0 0 {up(24)} 0 {up(24)+edge} {vdd} {down(24)} {vdd} {down(24)+edge} 0)
vt25 t25 0 pwl(0 0 {up(25)} 0 {up(25)+edge} {vdd} {down(25)} {vdd} {down(25)+edge} 0)
vt26 t26 0 pwl(0 0 {up(26)} 0 {up(26)+edge} {vdd} {down(26)} {vdd} {down(26)+edge} 0)
vt27 t27 0 pwl(0 0 {up(27)} 0 {up(27)+edge} {vdd} {down(27)} {vdd} {down(27)+edge} 0)
vt28 t28 0 pwl(0 0 {up(28)} 0 {up(28)+edge} {vdd} {down(28)} {vdd} {down(28)+edge} 0)
vt29 t29 0 pwl(0 0 {up(29)} 0 {up(29)+edge} {vdd} {down(29)} {vdd} {down(29)+edge} 0)
vt30 t30 0 pwl(0 0 {up(30)} 0 {up(30)+edge} {vdd} {down(30)} {vdd} {down(30)+edge} 0)
vt31 t31 0 pwl(0 0 {up(31)} 0 {up(31)+edge} {vdd} {down(31)} {vdd} {down(31)+edge} 0)

* a 10 ps step keeps every delay of the first encoder within 1 ps of a 2 ps step
.tran 10p {start + 62 * period} 0 10p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata encoder_delay.txt t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 d0 d1 d2 d3 d4 vdd
.endc
.end
