* lewstim osc_unit: pump oscillator frequency, phases and start-up
* ------------------------------------------------------------------------------
* osc_unit.sp    Pump oscillator frequency, non-overlap and start-up
* ------------------------------------------------------------------------------

.param ibias_scale = 1.0

vdd     vdd   0     {vdd}

* ---------------------------------------------------------------- core tap
* NMOS tap as in the core, sinking 2.4 uA times ibias_scale from ib
vdb     vdb   0     {vdd}
iref    vdb   tapg  {2.4u*ibias_scale}
xtd     tapg  tapg  0     0     sg13_hv_nmos w=2u l=2u ng=1
xtap    ib    tapg  0     0     sg13_hv_nmos w=2u l=2u ng=1

* ---------------------------------------------------------------- enable
ven     ens   0     PWL(0 0 0.1u 0 0.102u {vdd} 1.2u {vdd} 1.202u 0)
ren     ens   en    1k

xosc    vdd 0 ib en ph1 ph2 lewstim_osc

* ---------------------------------------------------------------- pump input stand-in
* First pre-driver inverters of the pump, one a phase
xl1n    l1    ph1   0     0     sg13_hv_nmos w=2u l=0.45u ng=1
xl1p    l1    ph1   vdd   vdd   sg13_hv_pmos w=5u l=0.4u  ng=1
xl2n    l2    ph2   0     0     sg13_hv_nmos w=2u l=0.45u ng=1
xl2p    l2    ph2   vdd   vdd   sg13_hv_pmos w=5u l=0.4u  ng=1

.nodeset v(tapg)=0.7

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 1.4u

* ---------------------------------------------------------------- frequency
let lo = 0.1*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran t_a when v(ph1)=half rise=3
meas tran t_b when v(ph1)=half rise=13
let freq_mhz = 10/(t_b - t_a)/1e6
echo "freq_mhz = $&freq_mhz"

* ---------------------------------------------------------------- non-overlap
* Gap between one phase falling through 10 % and the other rising through
* 10 %, both orders, cycles 10 and 11. The phases have no dead time, so the
* gaps are small or negative.
meas tran f1a when v(ph1)=lo fall=10
meas tran r2a when v(ph2)=lo rise=10
meas tran f2a when v(ph2)=lo fall=10
meas tran r1a when v(ph1)=lo rise=11
meas tran h1a when v(ph1)=half rise=10
meas tran h1b when v(ph1)=half fall=10
meas tran h2a when v(ph2)=half rise=10
meas tran h2b when v(ph2)=half fall=10
let gap12 = (r2a - f1a)*1e9
let gap21 = (r1a - f2a)*1e9
let nonoverlap_ns = min(gap12, gap21)
let high1_ns = (h1b - h1a)*1e9
let high2_ns = (h2b - h2a)*1e9
echo "gap12_ns = $&gap12"
echo "gap21_ns = $&gap21"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "high1_ns = $&high1_ns"
echo "high2_ns = $&high2_ns"

* ---------------------------------------------------------------- start-up
meas tran t_first when v(ph2)=half rise=1
let startup_ns = (t_first - 0.101u)*1e9
echo "startup_ns = $&startup_ns"

* ---------------------------------------------------------------- rest state
* ph1 rests high and ph2 low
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

* ---------------------------------------------------------------- stress data
write osc.raw
.endc
.end
