* lewstim pump_unit: oscillator and pump through HV entry, load, exit and reset
* ------------------------------------------------------------------------------
* pump_unit.sp    Oscillator and charge pump through entry, load, exit, reset
* ------------------------------------------------------------------------------

vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- controller sequence
* First entry at 0.4 us with the bypass off a cycle early, the full load from
* pump_en, exit at 1.7 us, hv_en low at 2.7 us. The second entry at 3.6 us is
* cut by a reset at 4.1 us that returns all three controls at once.
vbyp    byp   0     PWL(0 {vdd} 0.2u {vdd} 0.202u 0 1.7u 0 1.702u {vdd} 3.4u {vdd} 3.402u 0 4.1u 0 4.102u {vdd})
vhen    hv_en 0     PWL(0 0 0.4u 0 0.402u {vdd} 2.7u {vdd} 2.702u 0 3.6u 0 3.602u {vdd} 4.1u {vdd} 4.102u 0)
vpen    pen   0     PWL(0 0 0.4u 0 0.402u {vdd} 1.7u {vdd} 1.702u 0 3.6u 0 3.602u {vdd} 4.1u {vdd} 4.102u 0)

* ---------------------------------------------------------------- bridge load
* 1.03 mA from vhv in normal mode (bypass drop), then from pump_en to 1.4 us
iload   vhv   0     PWL(0 0 0.05u 0 0.06u 1.03m 0.15u 1.03m 0.16u 0 0.4u 0 0.402u 1.03m 1.4u 1.03m 1.41u 0)

xosc    vdd 0 pen ph1 ph2 lewstim_osc
xpump   vdd 0 vhv vsw ph1 ph2 hv_en byp lewstim_pump

.control
set num_threads=1
* trtol 20 against the default 7 changes no figure by more than a few mV or
* ns and takes a third fewer points. The 2 ns step limit keeps quiet
* stretches between plate edges short, where longer steps stopped the run.
option method=gear reltol=1e-4 trtol=20
tran 20n 5u 0 2n

let vdd0 = v(vdd)[0]
let half = 0.5*vdd0

* ---------------------------------------------------------------- normal mode
meas tran vhv_nm avg v(vhv) from=0.1u to=0.15u
let bypass_drop_mv = (vdd0 - vhv_nm)*1e3
echo "bypass_drop_mv = $&bypass_drop_mv"

* ---------------------------------------------------------------- loaded
* Four whole pump periods before the load goes away
meas tran t_p1 when v(ph1)=half rise=1 from=0.8u
meas tran t_p2 when v(ph1)=half rise=5 from=0.8u
meas tran vhv_avg avg v(vhv) from=t_p1 to=t_p2
meas tran vhv_bottom min v(vhv) from=t_p1 to=t_p2
meas tran vhv_peak max v(vhv) from=t_p1 to=t_p2
meas tran vsw_avg avg v(vsw) from=t_p1 to=t_p2
meas tran idd_avg avg i(vdd) from=t_p1 to=t_p2
meas tran idd_peak min i(vdd) from=t_p1 to=t_p2
let pump_mhz = 4/(t_p2 - t_p1)/1e6
let vhv_ripple_pp = vhv_peak - vhv_bottom
let supply_ma = -idd_avg*1e3
let supply_peak_ma = -idd_peak*1e3
let target = 0.98*vhv_avg
meas tran t_settle when v(vhv)=target rise=1 from=0.4u
let pump_settle_us = (t_settle - 0.401u)*1e6
echo "pump_mhz = $&pump_mhz"
echo "vhv_loaded_v = $&vhv_avg"
echo "vhv_ripple_bottom_v = $&vhv_bottom"
echo "vhv_ripple_pp_v = $&vhv_ripple_pp"
echo "vsw_loaded_v = $&vsw_avg"
echo "pump_settle_us = $&pump_settle_us"
echo "supply_pumping_ma = $&supply_ma"
echo "supply_peak_ma = $&supply_peak_ma"

* ---------------------------------------------------------------- unloaded
meas tran vhv_top max v(vhv) from=1.5u to=1.7u
meas tran vsw_top max v(vsw) from=1.5u to=1.7u
echo "vhv_unloaded_max_v = $&vhv_top"
echo "vsw_unloaded_v = $&vsw_top"

* ---------------------------------------------------------------- exit
let drained = vdd0 + 0.2
meas tran t_drain when v(vhv)=drained fall=1 from=1.7u
meas tran t_release when v(vsw)=0.2 fall=1 from=2.7u
let vhv_drain_us = (t_drain - 1.701u)*1e6
let vsw_release_us = (t_release - 2.701u)*1e6
let span = v(vhv) - v(vsw) - vdd0
meas tran span_exit max span from=2.7u to=3.4u
echo "vhv_drain_us = $&vhv_drain_us"
echo "vsw_release_us = $&vsw_release_us"
echo "span_exit_over_vdd_v = $&span_exit"

* ---------------------------------------------------------------- reset
meas tran vhv_cut max v(vhv) from=4.0u to=4.1u
meas tran t_rdrain when v(vhv)=drained fall=1 from=4.1u
meas tran t_rrelease when v(vsw)=0.2 fall=1 from=4.1u
meas tran span_reset max span from=4.1u to=5u
meas tran vsw_end max v(vsw) from=4.9u to=5u
let reset_drain_us = (t_rdrain - 4.101u)*1e6
let reset_release_us = (t_rrelease - 4.101u)*1e6
echo "vhv_at_reset_v = $&vhv_cut"
echo "reset_drain_us = $&reset_drain_us"
echo "reset_release_us = $&reset_release_us"
echo "span_reset_over_vdd_v = $&span_reset"
echo "vsw_end_v = $&vsw_end"

* ---------------------------------------------------------------- cost
* Accepted points a microsecond over the loaded periods
let in_window = (time gt t_p1) * (time le t_p2)
let points_per_us = mean(in_window)*length(in_window)/((t_p2 - t_p1)*1e6)
echo "points_per_us = $&points_per_us"
rusage traniter tranpoints trantime

* ---------------------------------------------------------------- stress data
write pump.raw
.endc
.end
