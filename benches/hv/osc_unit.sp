* lewstim osc_unit: pump oscillator frequency, phases and start-up
* ------------------------------------------------------------------------------
* osc_unit.sp    Pump oscillator frequency, phase skew and start-up
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- enable
ven     en    0     PWL(0 0 0.1u 0 0.102u {vdd} 1.2u {vdd} 1.202u 0)

xosc    vdd 0 en ph1 ph2 lewstim_osc

* ---------------------------------------------------------------- pump input stand-in
* Split stages of the pump's bottom-plate drivers, one pair a phase
xl1a    g1p   ph1   0     0     sg13_hv_nmos w=4u  l=0.45u ng=1
xl1b    g1p   ph1   vdd   vdd   sg13_hv_pmos w=40u l=0.4u  ng=4
xl1c    g1n   ph1   0     0     sg13_hv_nmos w=16u l=0.45u ng=2
xl1d    g1n   ph1   vdd   vdd   sg13_hv_pmos w=8u  l=0.4u  ng=1
xl2a    g2p   ph2   0     0     sg13_hv_nmos w=4u  l=0.45u ng=1
xl2b    g2p   ph2   vdd   vdd   sg13_hv_pmos w=40u l=0.4u  ng=4
xl2c    g2n   ph2   0     0     sg13_hv_nmos w=16u l=0.45u ng=2
xl2d    g2n   ph2   vdd   vdd   sg13_hv_pmos w=8u  l=0.4u  ng=1

.control
set num_threads=1
option method=gear reltol=1e-4
save ph1 ph2 en vdd xosc.r0 xosc.r1 xosc.r2 i(vdd)
tran 20n 1.4u

* ---------------------------------------------------------------- frequency
let lo = 0.1*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran t_a when v(ph1)=half rise=2
meas tran t_b when v(ph1)=half rise=8
let freq_mhz = 6/(t_b - t_a)/1e6
echo "freq_mhz = $&freq_mhz"

* ---------------------------------------------------------------- phase skew
* ph2 follows ph1 through one inverter: the lag of its crossing on both
* edges, and the share of a period that ph1 is high
meas tran h1a when v(ph1)=half rise=6
meas tran h2a when v(ph2)=half fall=6
meas tran h1b when v(ph1)=half fall=6
meas tran h2b when v(ph2)=half rise=6
meas tran h1c when v(ph1)=half rise=7
meas tran h1d when v(ph1)=half fall=7
let skew_rise_ns = (h2a - h1a)*1e9
let skew_fall_ns = (h2b - h1b)*1e9
let duty_pct = 100*(h1d - h1a)/(h1c - h1a)
echo "phase_skew_rise_ns = $&skew_rise_ns"
echo "phase_skew_fall_ns = $&skew_fall_ns"
echo "ph1_duty_pct = $&duty_pct"

* ---------------------------------------------------------------- start-up
meas tran t_first when v(ph2)=half rise=1
let startup_ns = (t_first - 0.101u)*1e9
echo "startup_ns = $&startup_ns"

* ---------------------------------------------------------------- rest state
meas tran ph1_rest min v(ph1) from=1.25u to=1.4u
meas tran ph2_rest max v(ph2) from=1.25u to=1.4u
meas tran idd_on avg i(vdd) from=0.4u to=1.1u
meas tran idd_off avg i(vdd) from=1.3u to=1.4u
let supply_on_ua = -idd_on*1e6
let supply_off_na = -idd_off*1e9
echo "ph1_rest_v = $&ph1_rest"
echo "ph2_rest_v = $&ph2_rest"
echo "supply_on_ua = $&supply_on_ua"
echo "supply_off_na = $&supply_off_na"
rusage traniter tranpoints trantime
.endc
.end
