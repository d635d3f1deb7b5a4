* lewstim levelup_power: level shifter outputs through the supply ramps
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

* ---------------------------------------------------------------- shifters and their loads
* Each case has a shifter into the heaviest load of the channel, the 32 code5
* switch gates and their wire (0.3 pF), and one into the lightest, a bridge
* command input (a 1/2 um inverter) behind 20 fF of wire. A light load
* follows any pull-up of the output fastest.
Xh1     vdd1 vddd1 0 a1 yh1 lewstim_levelup
Xh2     vdd2 vddd2 0 a2 yh2 lewstim_levelup
Xh3     vdd3 vddd3 0 a3 yh3 lewstim_levelup
Xh4     vdd4 vddd4 0 a4 yh4 lewstim_levelup
XCh1    yh1   0     cparasitic c=0.3p
XCh2    yh2   0     cparasitic c=0.3p
XCh3    yh3   0     cparasitic c=0.3p
XCh4    yh4   0     cparasitic c=0.3p

Xl1     vdd1 vddd1 0 a1 yl1 lewstim_levelup
Xl2     vdd2 vddd2 0 a2 yl2 lewstim_levelup
Xl3     vdd3 vddd3 0 a3 yl3 lewstim_levelup
Xl4     vdd4 vddd4 0 a4 yl4 lewstim_levelup
XCl1    yl1   0     cparasitic c=20f
XCl2    yl2   0     cparasitic c=20f
XCl3    yl3   0     cparasitic c=20f
XCl4    yl4   0     cparasitic c=20f
XNl1    zl1   yl1   0     0     sg13_hv_nmos w=1u l=0.45u
XPl1    zl1   yl1   vdd1  vdd1  sg13_hv_pmos w=2u l=0.4u
XNl2    zl2   yl2   0     0     sg13_hv_nmos w=1u l=0.45u
XPl2    zl2   yl2   vdd2  vdd2  sg13_hv_pmos w=2u l=0.4u
XNl3    zl3   yl3   0     0     sg13_hv_nmos w=1u l=0.45u
XPl3    zl3   yl3   vdd3  vdd3  sg13_hv_pmos w=2u l=0.4u
XNl4    zl4   yl4   0     0     sg13_hv_nmos w=1u l=0.45u
XPl4    zl4   yl4   vdd4  vdd4  sg13_hv_pmos w=2u l=0.4u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save as vdd1 vdd2 vdd3 vdd4 vddd1 vddd2 vddd3 vddd4 yh1 yh2 yh3 yh4 yl1 yl2 yl3 yl4
tran 10n 56u 0 20n
let a = as
wrdata levelup.txt a vdd1 vdd2 vdd3 vdd4 vddd1 vddd2 vddd3 vddd4 yh1 yh2 yh3 yh4 yl1 yl2 yl3 yl4
rusage totiter traniter
.endc
.end
