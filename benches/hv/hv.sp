* lewstim hv: high-compliance mode, full scale into 100 Ohm and 3.5 kOhm with the pump running
* ------------------------------------------------------------------------------
* hv.sp    High-compliance mode compliance and pump start-up
* ------------------------------------------------------------------------------

.param edge=1n

.include hv_fixture.inc

* ---------------------------------------------------------------- sequence
* Cycles of 1 us as the controller runs them, the park1 before phase A cut
* to one cycle. Phase A stands first, for the trim search. Then off from 1 us,
* the bypass opens at 2 us, vsw and the pump start at 3 us, park1 at 11 us,
* A from 12 to 16 us, park2, and B from 17 to 21 us. The load is 100 Ohm for
* the first half of each phase and 3.5 kOhm for the second.
Vp1    p1_r   0  pwl(0 {vddd} 1u {vddd} {1u+edge} 0 11u 0 {11u+edge} {vddd} 16u {vddd} {16u+edge} 0 21u 0 {21u+edge} {vddd})
Vp2    p2_r   0  pwl(0 0 16u 0 {16u+edge} {vddd} 21u {vddd} {21u+edge} 0)
Vn1    n1_r   0  pwl(0 0 1u 0 {1u+edge} {vddd} 12u {vddd} {12u+edge} 0 17u 0 {17u+edge} {vddd})
Vn2    n2_r   0  pwl(0 {vddd} 11u {vddd} {11u+edge} 0 12u 0 {12u+edge} {vddd} 17u {vddd} {17u+edge} 0)
Vds    ds_r   0  pwl(0 0 1u 0 {1u+edge} {vddd} 11u {vddd} {11u+edge} 0)
Vse    se_r   0  pwl(0 {vddd} 1u {vddd} {1u+edge} 0 11u 0 {11u+edge} {vddd})
Vby    by_r   0  pwl(0 {vddd} 2u {vddd} {2u+edge} 0)
Vhe    he_r   0  pwl(0 0 3u 0 {3u+edge} {vddd})
Vpe    pe_r   0  pwl(0 0 3u 0 {3u+edge} {vddd})
Vrl    rl     0  pwl(0 100 14u 100 14.1u 3500 16.5u 3500 16.6u 100 19u 100 19.1u 3500)

* ---------------------------------------------------------------- electrode
* A bench resistor whose value follows v(rl), in Ohm.
Vmeter e1     em  0
Bload  em     e2  i = v(em, e2)/v(rl)

.save i(vmeter) v(vhv) v(vsw) v(ph1) v(rl) v(pep) v(p1p) v(p2p) v(n1p) v(n2p) v(trim)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim nearest 1.008 mA, phase A into 100 Ohm, in sixteenths of a code
dc vtrim 0 31 0.0625
let sweep_current = i(vmeter)
let chosen = 0
let index = 1
while index < 32
  if abs(sweep_current[16*index] - 1.008e-3) < abs(sweep_current[16*chosen] - 1.008e-3)
    let chosen = index
  end
  let index = index + 1
end
echo "hv_trim = $&chosen"
alter vtrim dc = $&chosen
destroy

tran 2n 21.2u 0 20n
let iload = i(vmeter)
let vhv = v(vhv)
let vsw = v(vsw)
let ph1 = v(ph1)
let rload = v(rl)
let sig_pump_en = v(pep)
let sig_p1 = v(p1p)
let sig_p2 = v(p2p)
let sig_n1 = v(n1p)
let sig_n2 = v(n2p)
wrdata hv.txt iload vhv vsw ph1 rload sig_pump_en sig_p1 sig_p2 sig_n1 sig_n2
rusage all
.endc
.end
