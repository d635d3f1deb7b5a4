* ------------------------------------------------------------------------------
* levelup_unit.sp    Level shifter up, delay, edges and static current
* ------------------------------------------------------------------------------

Vdd     vdd   0     {vdd}
Vdl     vddd  0     {vddd}
Va      as    0     PULSE(0 {vddd} 1u 5n 5n 2u 4u)
Ra      as    a     1k
X1      vdd vddd 0 a y lewstim_levelup
XCl     y     0     cparasitic c=0.3p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(a) v(y) i(Vdd) i(Vdl) v(vdd) v(vddd)
tran 0.1n 5u 0 1n
meas tran vhi  find v(vdd)  at=0
meas tran vlo  find v(vddd) at=0
let ya = 0.5*vhi
let aa = 0.5*vlo
let y10 = 0.1*vhi
let y90 = 0.9*vhi
meas tran ta_r when v(a)=aa rise=1
meas tran ty_r when v(y)=ya rise=1
meas tran ta_f when v(a)=aa fall=1
meas tran ty_f when v(y)=ya fall=1
meas tran t10r when v(y)=y10 rise=1
meas tran t90r when v(y)=y90 rise=1
meas tran t90f when v(y)=y90 fall=1
meas tran t10f when v(y)=y10 fall=1
let delay_rise_ns = (ty_r - ta_r)*1e9
let delay_fall_ns = (ty_f - ta_f)*1e9
let edge_rise_ns = (t90r - t10r)*1e9
let edge_fall_ns = (t10f - t90f)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "edge_rise_ns = $&edge_rise_ns"
echo "edge_fall_ns = $&edge_fall_ns"

* ---------------------------------------------------------------- static current
* Read 0.5 us after each edge, once the transient has died away.
meas tran ih_hi  avg i(Vdd) from=2.5u to=3u
meas tran il_hi  avg i(Vdl) from=2.5u to=3u
meas tran ih_lo  avg i(Vdd) from=4.5u to=5u
meas tran il_lo  avg i(Vdl) from=4.5u to=5u
let static_high_na = -(ih_hi + il_hi)*1e9
let static_low_na = -(ih_lo + il_lo)*1e9
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
.endc
.end
