* ------------------------------------------------------------------------------
* lewstim_levelup.spice    Level shifter from vddd to vdd
* ------------------------------------------------------------------------------

.subckt lewstim_levelup vdd vddd vss a y

* ---------------------------------------------------------------- input inverter
xmin    ab    a     vss   vss  sg13_lv_nmos w=0.5u l=0.13u  $ minimum lv logic
xmip    ab    a     vddd  vddd sg13_lv_pmos w=1u   l=0.13u  $ minimum lv logic, 2x for balance

* ---------------------------------------------------------------- cross-coupled stage
* xmk ties xb low while x is high and neither pull-down is driven, so the
* stage powers up with x high whatever the order of the supplies.
xmna    x     a     vss   vss  sg13_hv_nmos w=2u   l=0.45u  $ 3x xmpa or more at 1.08 V gate drive
xmnb    xb    ab    vss   vss  sg13_hv_nmos w=2u   l=0.45u  $ matched to xmna
xmpa    x     xb    vdd   vdd  sg13_hv_pmos w=0.3u l=2u     $ weak, long for the pull-down ratio
xmpb    xb    x     vdd   vdd  sg13_hv_pmos w=0.3u l=2u     $ matched to xmpa
xmk     xb    x     vss   vss  sg13_hv_nmos w=0.3u l=0.45u  $ power-up keeper, minimum
xmcx    vdd   x     vdd   vdd  sg13_hv_pmos w=1u   l=1u     $ capacitor to vdd, x follows a ramp into a light load

* xmna lets go of x before xmpa takes it, and the input edge kicks x below
* vss. xmkx holds x low until xb has fallen. xb gets the same kick from xmnb
* and carries more capacitance instead, since a load on x would slow the
* falling output and widen the bridge's high-side overlap.
xmkx    x     xb    vss   vss  sg13_hv_nmos w=0.3u l=0.45u  $ matched to xmk
xmclb   vss   xb    vss   vss  sg13_hv_nmos w=2u   l=2u     $ 18 fF to vss, xb stays low at power-up

* ---------------------------------------------------------------- output buffer
* y is taken from x through one inverter. x follows vdd through xmpa during a
* ramp, so the output pmos gets almost no gate drive while vdd is still low.
xmon    y     x     vss   vss  sg13_hv_nmos w=1u   l=0.45u  $ 0.3 pF in under 10 ns
xmop    y     x     vdd   vdd  sg13_hv_pmos w=2.5u l=0.4u   $ 0.3 pF in under 10 ns
.ends lewstim_levelup
