* lewstim hv: high-compliance mode, full scale into 100 Ohm and 3.5 kOhm with the pump running
* ------------------------------------------------------------------------------
* hv.sp    High-compliance compliance, pump start-up and cost
* ------------------------------------------------------------------------------

.include hv_fixture.inc

* ---------------------------------------------------------------- timing
* The controller's order with its cycles cut to what each step needs, from
* the off state after power-up. The pump starts straight into park1, so the
* sink draws its full scale from vhv from pump_en on, the worst case for
* pump_settle_us. Each phase holds 100 Ohm for t_seg and then 3.5 kOhm for
* t_seg. The pump runs from t_pump to t_exit, 3 us in all.
*
* park1 lasts 1 us. With phase A 0.4 us after pump_en, its current into
* 100 Ohm began 11 % high and settled with a time constant of about 0.13 us,
* which the mean after the first fifth of the load did not leave out.
.param edge=1n
.param t_lead=0.2u
.param t_park=1u
.param t_seg=0.45u
.param t_swap=0.1u
.param t_tail=0.1u
.param t_drain=0.3u
.param t_release=0.3u
.param t_ramp=50n

.param t_byp={t_up}
.param t_pump={t_byp+t_lead}
.param t_a={t_pump+t_park}
.param t_a_end={t_a+2*t_seg}
.param t_b={t_a_end+t_swap}
.param t_b_end={t_b+2*t_seg}
.param t_exit={t_b_end+t_tail}
.param t_hv_off={t_exit+t_drain}
.param t_stop={t_hv_off+t_release}
.csparam t_stop={t_stop}

* ---------------------------------------------------------------- sequence
* Off in normal mode, the bypass opens, hv_en and pump_en rise with park1,
* phase A, park2, phase B, the last park1, and the exit: bridge off, pump off
* and bypass on together, hv_en off t_drain later.
Vp1    p1_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_a_end} {vddd} {t_a_end+edge} 0
+                {t_b_end} 0 {t_b_end+edge} {vddd} {t_exit} {vddd} {t_exit+edge} 0)
Vp2    p2_r   0  pwl(0 0 {t_a_end} 0 {t_a_end+edge} {vddd} {t_b_end} {vddd} {t_b_end+edge} 0)
Vn1    n1_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_a} {vddd} {t_a+edge} 0 {t_b} 0 {t_b+edge} {vddd})
Vn2    n2_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_pump} {vddd} {t_pump+edge} 0 {t_a} 0 {t_a+edge} {vddd}
+                {t_b} {vddd} {t_b+edge} 0 {t_exit} 0 {t_exit+edge} {vddd})
Vds    ds_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_pump} {vddd} {t_pump+edge} 0 {t_exit} 0 {t_exit+edge} {vddd})
Vse    se_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_exit} {vddd} {t_exit+edge} 0)
Vby    by_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_byp} {vddd} {t_byp+edge} 0 {t_exit} 0 {t_exit+edge} {vddd})
Vhe    he_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_hv_off} {vddd} {t_hv_off+edge} 0)
Vpe    pe_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_exit} {vddd} {t_exit+edge} 0)

* ---------------------------------------------------------------- electrode
* A bench resistor whose value follows v(rl), in Ohm: 3.5 kOhm in the second
* half of each phase, back to 100 Ohm in park2.
Vrl    rl     0  pwl(0 100 {t_a+t_seg-t_ramp/2} 100 {t_a+t_seg+t_ramp/2} 3500
+                {t_a_end+t_swap/2-t_ramp/2} 3500 {t_a_end+t_swap/2+t_ramp/2} 100
+                {t_b+t_seg-t_ramp/2} 100 {t_b+t_seg+t_ramp/2} 3500)
Vmeter e1     em  0
Bload  em     e2  i = v(em, e2)/v(rl)

.save i(vmeter) i(vdd) v(vhv) v(vsw) v(ph1) v(rl) v(pep) v(hep) v(p1p) v(p2p) v(n1p) v(n2p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Gear at reltol 1e-4 with a 2 ns maximum step. trtol 20, which the pump's
* own deck takes, stopped this deck at slow_cold and fast at xbridge.xisonc1.
option method=gear reltol=1e-4
tran 2n $&t_stop 0 2n
let iload = i(vmeter)
let isupply = -i(vdd)
let vhv = v(vhv)
let vsw = v(vsw)
let ph1 = v(ph1)
let rload = v(rl)
let sig_pump_en = v(pep)
let sig_hv_en = v(hep)
let sig_p1 = v(p1p)
let sig_p2 = v(p2p)
let sig_n1 = v(n1p)
let sig_n2 = v(n2p)
wrdata hv.txt iload isupply vhv vsw ph1 rload sig_pump_en sig_hv_en sig_p1 sig_p2 sig_n1 sig_n2
rusage all
.endc
.end
