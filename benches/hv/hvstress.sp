* lewstim hvstress: voltage stress and net charge through HV entry, a pulse, exit, a normal pulse and a reset
* ------------------------------------------------------------------------------
* hvstress.sp    Device voltages and net charge through every HV mode change
* ------------------------------------------------------------------------------

.include hv_fixture.inc

* ---------------------------------------------------------------- timing
* The controller's order from the off state after power-up, with each step
* cut to what it needs, since the stress depends on the order of the changes
* and on vhv, not on the length of a cycle. The warm-ups are long enough for
* vhv to reach its unloaded top. The pump runs 1.7 us in the HV pulse and
* 0.7 us in the pulse that the reset cuts.
.param edge=1n
.param t_lead=0.2u
.param t_warm=0.4u
.param t_park=0.1u
.param t_phase=0.5u
.param t_swap=0.1u
.param t_tail=0.1u
.param t_drain=0.3u
.param t_release=0.5u
.param t_nphase=0.3u
.param t_gap=0.3u
.param t_cut=0.2u
.param t_after=1u

* Electrode capacitance in series with 100 Ohm. The charge of one HV phase
* (t_phase at full scale) over it sets how far the floating electrode rises
* above vhv in park2. The deck must run at the datasheet's bound of charge
* over capacitance; 10 nF stands in until that bound is set.
.param cel=10n

.param t_byp={t_up}
.param t_pump={t_byp+t_lead}
.param t_hv_park={t_pump+t_warm}
.param t_hv_a={t_hv_park+t_park}
.param t_hv_swap={t_hv_a+t_phase}
.param t_hv_b={t_hv_swap+t_swap}
.param t_hv_tail={t_hv_b+t_phase}
.param t_hv_exit={t_hv_tail+t_tail}
.param t_hv_off={t_hv_exit+t_drain}
.param t_nm_park={t_hv_off+t_release}
.param t_nm_a={t_nm_park+t_park}
.param t_nm_swap={t_nm_a+t_nphase}
.param t_nm_b={t_nm_swap+t_swap}
.param t_nm_tail={t_nm_b+t_nphase}
.param t_nm_off={t_nm_tail+t_tail}
.param t_cut_byp={t_nm_off+t_gap}
.param t_cut_pump={t_cut_byp+t_lead}
.param t_cut_park={t_cut_pump+t_warm}
.param t_cut_a={t_cut_park+t_park}
.param t_reset={t_cut_a+t_cut}
.param t_stop={t_reset+t_after}
.csparam t_stop={t_stop}
.csparam t_nm_a={t_nm_a}
.csparam t_reset={t_reset}

* ---------------------------------------------------------------- sequence
* HV pulse: bypass off, hv_en and pump_en with the bridge off, warm-up, park1,
* A, park2, B, park1, then bridge off, pump off and bypass on together, and
* hv_en off t_drain later. A normal pulse follows the release at once. The
* last HV pulse is cut in phase A by a reset, which turns the bridge off and
* every mode control to normal at once while vhv is up.
Vp1    p1_r   0  pwl(0 0 {t_hv_park} 0 {t_hv_park+edge} {vddd} {t_hv_swap} {vddd} {t_hv_swap+edge} 0
+                {t_hv_tail} 0 {t_hv_tail+edge} {vddd} {t_hv_exit} {vddd} {t_hv_exit+edge} 0
+                {t_nm_park} 0 {t_nm_park+edge} {vddd} {t_nm_swap} {vddd} {t_nm_swap+edge} 0
+                {t_nm_tail} 0 {t_nm_tail+edge} {vddd} {t_nm_off} {vddd} {t_nm_off+edge} 0
+                {t_cut_park} 0 {t_cut_park+edge} {vddd} {t_reset} {vddd} {t_reset+edge} 0)
Vp2    p2_r   0  pwl(0 0 {t_hv_swap} 0 {t_hv_swap+edge} {vddd} {t_hv_tail} {vddd} {t_hv_tail+edge} 0
+                {t_nm_swap} 0 {t_nm_swap+edge} {vddd} {t_nm_tail} {vddd} {t_nm_tail+edge} 0)
Vn1    n1_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_hv_a} {vddd} {t_hv_a+edge} 0 {t_hv_b} 0 {t_hv_b+edge} {vddd}
+                {t_nm_a} {vddd} {t_nm_a+edge} 0 {t_nm_b} 0 {t_nm_b+edge} {vddd}
+                {t_cut_a} {vddd} {t_cut_a+edge} 0 {t_reset} 0 {t_reset+edge} {vddd})
Vn2    n2_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_hv_park} {vddd} {t_hv_park+edge} 0
+                {t_hv_a} 0 {t_hv_a+edge} {vddd}
+                {t_hv_b} {vddd} {t_hv_b+edge} 0 {t_hv_exit} 0 {t_hv_exit+edge} {vddd}
+                {t_nm_park} {vddd} {t_nm_park+edge} 0 {t_nm_a} 0 {t_nm_a+edge} {vddd}
+                {t_nm_b} {vddd} {t_nm_b+edge} 0 {t_nm_off} 0 {t_nm_off+edge} {vddd}
+                {t_cut_park} {vddd} {t_cut_park+edge} 0 {t_cut_a} 0 {t_cut_a+edge} {vddd})
Vds    ds_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_hv_park} {vddd} {t_hv_park+edge} 0
+                {t_hv_exit} 0 {t_hv_exit+edge} {vddd}
+                {t_nm_park} {vddd} {t_nm_park+edge} 0 {t_nm_off} 0 {t_nm_off+edge} {vddd}
+                {t_cut_park} {vddd} {t_cut_park+edge} 0 {t_reset} 0 {t_reset+edge} {vddd})
Vse    se_r   0  pwl(0 0 {t_hv_park} 0 {t_hv_park+edge} {vddd} {t_hv_exit} {vddd} {t_hv_exit+edge} 0
+                {t_nm_park} 0 {t_nm_park+edge} {vddd} {t_nm_off} {vddd} {t_nm_off+edge} 0
+                {t_cut_park} 0 {t_cut_park+edge} {vddd} {t_reset} {vddd} {t_reset+edge} 0)
Vby    by_r   0  pwl(0 0 {t_on} 0 {t_on+edge} {vddd} {t_byp} {vddd} {t_byp+edge} 0
+                {t_hv_exit} 0 {t_hv_exit+edge} {vddd}
+                {t_cut_byp} {vddd} {t_cut_byp+edge} 0 {t_reset} 0 {t_reset+edge} {vddd})
Vhe    he_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_hv_off} {vddd} {t_hv_off+edge} 0
+                {t_cut_pump} 0 {t_cut_pump+edge} {vddd} {t_reset} {vddd} {t_reset+edge} 0)
Vpe    pe_r   0  pwl(0 0 {t_pump} 0 {t_pump+edge} {vddd} {t_hv_exit} {vddd} {t_hv_exit+edge} 0
+                {t_cut_pump} 0 {t_cut_pump+edge} {vddd} {t_reset} {vddd} {t_reset+edge} 0)
Vrst   rst_r  0  pwl(0 {vddd} {t_reset} {vddd} {t_reset+edge} 0)
Rrst   rst_r  0  1meg

* ---------------------------------------------------------------- electrode
Vmeter e1     em  0
Rtis   em     ec  100
Ctis   ec     e2  {cel}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Gear at reltol 1e-4 with a 2 ns maximum step. trtol 20, which the pump's
* own deck takes, stopped this deck at slow_cold and fast at xbridge.xisonc1.
option method=gear reltol=1e-4
tran 2n $&t_stop 0 2n
write hvstress.raw

* vsw as the normal pulse's phase A begins, and vhv when the reset cuts the
* last pulse
meas tran vsw_normal_phase_a_v find v(vsw) at=$&t_nm_a
meas tran vhv_at_reset_v find v(vhv) at=$&t_reset

let iload = i(vmeter)
let sig_p1 = v(p1p)
let sig_p2 = v(p2p)
let sig_n1 = v(n1p)
let sig_n2 = v(n2p)
let sig_hv_en = v(hep)
let sig_rst_n = v(rst_r)
wrdata hvstress.txt iload sig_p1 sig_p2 sig_n1 sig_n2 sig_hv_en sig_rst_n
rusage all
.endc
.end
