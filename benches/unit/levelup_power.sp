* ------------------------------------------------------------------------------
* levelup_power.sp    Level shifter up through supply ramps
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
* Case 1 ramps vdd before vddd, case 2 vddd before vdd, case 3 both together
* and case 4 vdd before vddd in 1 us ramps.
Vdd1    vdd1  0     PWL(0 0 1u 0 21u {vdd})
Vdl1    vddd1 0     PWL(0 0 25u 0 45u {vddd})
Vdd2    vdd2  0     PWL(0 0 25u 0 45u {vdd})
Vdl2    vddd2 0     PWL(0 0 1u 0 21u {vddd})
Vdd3    vdd3  0     PWL(0 0 1u 0 21u {vdd})
Vdl3    vddd3 0     PWL(0 0 1u 0 21u {vddd})
Vdd4    vdd4  0     PWL(0 0 1u 0 2u {vdd})
Vdl4    vddd4 0     PWL(0 0 25u 0 26u {vddd})

* ---------------------------------------------------------------- input, low until both are up
Va      as    0     PWL(0 0 50u 0 50.005u {vddd} 52u {vddd} 52.005u 0)
Ra1     as    a1    1k
Ra2     as    a2    1k
Ra3     as    a3    1k
Ra4     as    a4    1k

X1      vdd1 vddd1 0 a1 y1 lewstim_levelup
X2      vdd2 vddd2 0 a2 y2 lewstim_levelup
X3      vdd3 vddd3 0 a3 y3 lewstim_levelup
X4      vdd4 vddd4 0 a4 y4 lewstim_levelup
XC1     y1    0     cparasitic c=0.3p
XC2     y2    0     cparasitic c=0.3p
XC3     y3    0     cparasitic c=0.3p
XC4     y4    0     cparasitic c=0.3p

.control
set num_threads=1
option method=gear reltol=1e-4
save v(y1) v(y2) v(y3) v(y4) v(vdd1)
tran 10n 56u 0 20n
meas tran vhi find v(vdd1) at=55u
meas tran ymax1 max v(y1) from=0 to=49u
meas tran ymax2 max v(y2) from=0 to=49u
meas tran ymax3 max v(y3) from=0 to=49u
meas tran ymax4 max v(y4) from=0 to=49u
echo "y_max_vdd_first_v = $&ymax1"
echo "y_max_vddd_first_v = $&ymax2"
echo "y_max_together_v = $&ymax3"
echo "y_max_fast_ramp_v = $&ymax4"

* ---------------------------------------------------------------- function after the ramps
meas tran yon1  find v(y1) at=51.9u
meas tran yon2  find v(y2) at=51.9u
meas tran yon3  find v(y3) at=51.9u
meas tran yon4  find v(y4) at=51.9u
meas tran yoff1 find v(y1) at=55u
meas tran yoff2 find v(y2) at=55u
meas tran yoff3 find v(y3) at=55u
meas tran yoff4 find v(y4) at=55u
let ok = (yon1 gt 0.9*vhi) & (yon2 gt 0.9*vhi) & (yon3 gt 0.9*vhi) & (yon4 gt 0.9*vhi)
let ok = ok & (yoff1 lt 0.1*vhi) & (yoff2 lt 0.1*vhi) & (yoff3 lt 0.1*vhi) & (yoff4 lt 0.1*vhi)
echo "toggles_after_ramp = $&ok"
.endc
.end
