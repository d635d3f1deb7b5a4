* lewstim pump_unit: oscillator and pump through HV entry, load, exit and reset
* ------------------------------------------------------------------------------
* pump_unit.sp    Oscillator and charge pump through entry, load, exit, reset
* ------------------------------------------------------------------------------

.param ibias_scale = 1.0

vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- core tap
vdb     vdb   0     {vdd}
iref    vdb   tapg  {2.4u*ibias_scale}
xtd     tapg  tapg  0     0     sg13_hv_nmos w=2u l=2u ng=1
xtap    ib    tapg  0     0     sg13_hv_nmos w=2u l=2u ng=1

* ---------------------------------------------------------------- controller sequence
* byp falls 1 us ahead of hv_en and pump_en, the exit drops pump_en and
* raises byp 4 us ahead of hv_en, and the second entry is cut by a reset at
* 8.2 us that returns all three at once.
vbyp    byp   0     PWL(0 {vdd} 0.3u {vdd} 0.302u 0 2.0u 0 2.002u {vdd} 7.0u {vdd} 7.002u 0 8.2u 0 8.202u {vdd})
vhen    hv_en 0     PWL(0 0 1.3u 0 1.302u {vdd} 6.0u {vdd} 6.002u 0 8.0u 0 8.002u {vdd} 8.2u {vdd} 8.202u 0)
vpen    pen   0     PWL(0 0 1.3u 0 1.302u {vdd} 2.0u {vdd} 2.002u 0 8.0u 0 8.002u {vdd} 8.2u {vdd} 8.202u 0)

* ---------------------------------------------------------------- bridge load
* 1.03 mA from vhv in normal mode (bypass drop) and from pump_en to 1.8 us
iload   vhv   0     PWL(0 0 0.05u 0 0.06u 1.03m 0.25u 1.03m 0.26u 0 1.3u 0 1.31u 1.03m 1.8u 1.03m 1.81u 0)

xosc    vdd 0 ib pen ph1 ph2 lewstim_osc
xpump   vdd 0 vhv vsw ph1 ph2 hv_en byp lewstim_pump

.nodeset v(tapg)=0.7

.control
set num_threads=1
option method=gear reltol=1e-4
tran 5n 18.2u

* ---------------------------------------------------------------- normal mode
meas tran vhv_nm avg v(vhv) from=0.2u to=0.25u
let bypass_drop_mv = (v(vdd)[0] - vhv_nm)*1e3
echo "bypass_drop_mv = $&bypass_drop_mv"

* ---------------------------------------------------------------- loaded
meas tran vhv_avg avg v(vhv) from=1.7u to=1.8u
meas tran vhv_bottom min v(vhv) from=1.7u to=1.8u
meas tran vsw_avg avg v(vsw) from=1.7u to=1.8u
meas tran vsw_bottom min v(vsw) from=1.7u to=1.8u
meas tran idd_avg avg i(vdd) from=1.7u to=1.8u
let half = 0.5*v(vdd)[0]
let target = 0.98*vhv_avg
meas tran t_settle when v(vhv)=target rise=1 from=1.3u
let pump_settle_us = (t_settle - 1.302u)*1e6
let supply_ma = -idd_avg*1e3
echo "vhv_loaded_v = $&vhv_avg"
echo "vhv_ripple_bottom_v = $&vhv_bottom"
echo "vsw_loaded_v = $&vsw_avg"
echo "vsw_loaded_bottom_v = $&vsw_bottom"
echo "pump_settle_us = $&pump_settle_us"
echo "supply_pumping_ma = $&supply_ma"

* ---------------------------------------------------------------- unloaded
meas tran vhv_top max v(vhv) from=1.85u to=2.0u
meas tran vsw_top max v(vsw) from=1.85u to=2.0u
echo "vhv_unloaded_max_v = $&vhv_top"
echo "vsw_unloaded_v = $&vsw_top"

* ---------------------------------------------------------------- exit
meas tran vhv_exit find v(vhv) at=5.9u
meas tran vhv_normal find v(vhv) at=6.9u
meas tran vsw_normal find v(vsw) at=6.9u
let vhv_exit_over_mv = (vhv_exit - v(vdd)[0])*1e3
echo "vhv_exit_over_vdd_mv = $&vhv_exit_over_mv"
echo "vhv_after_exit_v = $&vhv_normal"
echo "vsw_after_exit_v = $&vsw_normal"

* ---------------------------------------------------------------- reset
meas tran vhv_cut max v(vhv) from=8.1u to=8.2u
meas tran vsw_cut find v(vsw) at=8.2u
meas tran vhv_r05 find v(vhv) at=8.7u
meas tran vhv_r1 find v(vhv) at=9.2u
meas tran vsw_r1 find v(vsw) at=9.2u
meas tran vsw_r10 find v(vsw) at=18.2u
let vhv_reset_1us_mv = (vhv_r1 - v(vdd)[0])*1e3
let vhv_reset_05us_mv = (vhv_r05 - v(vdd)[0])*1e3
let vsw_kept_10us_pct = 100*vsw_r10/vsw_cut
echo "vhv_at_reset_v = $&vhv_cut"
echo "vhv_reset_0p5us_over_vdd_mv = $&vhv_reset_05us_mv"
echo "vhv_reset_1us_over_vdd_mv = $&vhv_reset_1us_mv"
echo "vsw_reset_1us_v = $&vsw_r1"
echo "vsw_reset_10us_v = $&vsw_r10"
echo "vsw_kept_10us_pct = $&vsw_kept_10us_pct"

* ---------------------------------------------------------------- cost
* Accepted points per pump period over the loaded window
meas tran t_p1 when v(ph1)=half rise=4 from=1.3u
meas tran t_p2 when v(ph1)=half rise=10 from=1.3u
let in_window = (time gt t_p1) * (time le t_p2)
let points_per_period = mean(in_window)*length(in_window)/6
let pump_mhz = 6/(t_p2 - t_p1)/1e6
echo "points_per_period = $&points_per_period"
echo "pump_mhz = $&pump_mhz"
rusage traniter tranpoints trantime

* ---------------------------------------------------------------- stress data
write pump.raw
.endc
.end
