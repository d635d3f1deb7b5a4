* lewstim hvpulse: power-up, calibration, one high-compliance full-scale pulse into 3.5 kOhm and 100 nF
* ------------------------------------------------------------------------------
* hvpulse.sp    Whole channel and controller through one HV pulse
* ------------------------------------------------------------------------------

.param ibias_scale=1
.param tramp=5u

* ---------------------------------------------------------------- supplies and references
* vdd rises first, then vddd; rst_n is released once both are valid. Each
* ramp is one straight line written in 100 ns segments. Every corner is a
* breakpoint, which keeps the time step near 50 ns while the level shifters
* flip as vddd comes up; one 150 ns step into that flip stopped the run.
Vdd    vdd    0  pwl(0 0 1u 0 1.1u {vdd*0.02} 1.2u {vdd*0.04} 1.3u {vdd*0.06}
+ 1.4u {vdd*0.08} 1.5u {vdd*0.1} 1.6u {vdd*0.12} 1.7u {vdd*0.14}
+ 1.8u {vdd*0.16} 1.9u {vdd*0.18} 2u {vdd*0.2} 2.1u {vdd*0.22}
+ 2.2u {vdd*0.24} 2.3u {vdd*0.26} 2.4u {vdd*0.28} 2.5u {vdd*0.3}
+ 2.6u {vdd*0.32} 2.7u {vdd*0.34} 2.8u {vdd*0.36} 2.9u {vdd*0.38}
+ 3u {vdd*0.4} 3.1u {vdd*0.42} 3.2u {vdd*0.44} 3.3u {vdd*0.46}
+ 3.4u {vdd*0.48} 3.5u {vdd*0.5} 3.6u {vdd*0.52} 3.7u {vdd*0.54}
+ 3.8u {vdd*0.56} 3.9u {vdd*0.58} 4u {vdd*0.6} 4.1u {vdd*0.62}
+ 4.2u {vdd*0.64} 4.3u {vdd*0.66} 4.4u {vdd*0.68} 4.5u {vdd*0.7}
+ 4.6u {vdd*0.72} 4.7u {vdd*0.74} 4.8u {vdd*0.76} 4.9u {vdd*0.78}
+ 5u {vdd*0.8} 5.1u {vdd*0.82} 5.2u {vdd*0.84} 5.3u {vdd*0.86}
+ 5.4u {vdd*0.88} 5.5u {vdd*0.9} 5.6u {vdd*0.92} 5.7u {vdd*0.94}
+ 5.8u {vdd*0.96} 5.9u {vdd*0.98} 6u {vdd})
Vddd   vddd   0  pwl(0 0 3u 0 3.1u {vddd*0.02} 3.2u {vddd*0.04} 3.3u {vddd*0.06}
+ 3.4u {vddd*0.08} 3.5u {vddd*0.1} 3.6u {vddd*0.12} 3.7u {vddd*0.14}
+ 3.8u {vddd*0.16} 3.9u {vddd*0.18} 4u {vddd*0.2} 4.1u {vddd*0.22}
+ 4.2u {vddd*0.24} 4.3u {vddd*0.26} 4.4u {vddd*0.28} 4.5u {vddd*0.3}
+ 4.6u {vddd*0.32} 4.7u {vddd*0.34} 4.8u {vddd*0.36} 4.9u {vddd*0.38}
+ 5u {vddd*0.4} 5.1u {vddd*0.42} 5.2u {vddd*0.44} 5.3u {vddd*0.46}
+ 5.4u {vddd*0.48} 5.5u {vddd*0.5} 5.6u {vddd*0.52} 5.7u {vddd*0.54}
+ 5.8u {vddd*0.56} 5.9u {vddd*0.58} 6u {vddd*0.6} 6.1u {vddd*0.62}
+ 6.2u {vddd*0.64} 6.3u {vddd*0.66} 6.4u {vddd*0.68} 6.5u {vddd*0.7}
+ 6.6u {vddd*0.72} 6.7u {vddd*0.74} 6.8u {vddd*0.76} 6.9u {vddd*0.78}
+ 7u {vddd*0.8} 7.1u {vddd*0.82} 7.2u {vddd*0.84} 7.3u {vddd*0.86}
+ 7.4u {vddd*0.88} 7.5u {vddd*0.9} 7.6u {vddd*0.92} 7.7u {vddd*0.94}
+ 7.8u {vddd*0.96} 7.9u {vddd*0.98} 8u {vddd})

* The bias and reference sources have about 0.2 V of compliance below vdd,
* with a smooth knee for the solver, and 2 pF of pad and cable, so they never
* force a node that cannot take the current.
Bibias vdd    ibias  i = {10u*ibias_scale} * max(0, min(1, (time - 1u)/{tramp})) * 0.5*(1 + tanh((v(vdd) - v(ibias) - 0.1)/0.025))
Cbias  ibias  0      2p

* The precision reference answers cal_active, the controller's request.
Biref  vdd    iref   i = {63u} * max(0, min(1, v(cal_raw)/{vddd})) * 0.5*(1 + tanh((v(vdd) - v(iref) - 0.1)/0.025))

* ---------------------------------------------------------------- clock and requests
Vclk   clk_a    0  pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)

* The controller's outputs leave the cosim 5.5 ns after each rising clock
* edge (half the clock's rise, the input bridge and the cosim delay) and reach
* the analog side only at its next time point. This source puts a breakpoint
* at that instant and one at the end of the output edge, so no bridge command
* lands late by a long time step.
Vbrk   brk      0  pulse(0 1 {0.5u+5.5n} 1n 1n 10n 1u)
Rbrk   brk      0  1meg
Vrst   rst_a    0  pwl(0 0 12.2u 0 12.205u {vddd})
Vpulse pulse_a  0  pwl(0 0 50.3u 0 50.305u {vddd} 58.3u {vddd} 58.305u 0)
Vhi    hi_a     0  {vddd}
Vlo    lo_a     0  0

* ---------------------------------------------------------------- controller
ain [clk_a rst_a pulse_a hi_a lo_a cmp] [clk rst_n pulse hi lo cmp_d] to_digital
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* HV mode (hv high), amp 63 and width 1 (00000001). The request is accepted
* on the edge at 52.5 us: bypass off, warm-up, park1 from 54.5 us, A, park2,
* B, the last park1 to 64.5 us, drain and release to 66.5 us.
adut [hi cmp_d hi hi hi hi hi hi lo lo lo lo lo lo lo hi pulse rst_n clk]
+    [t4 t3 t2 t1 t0 half cal_active cmp_rst cmp_clk c5 c4 c3 c2 c1 c0
+     sink_en p1 p2 n1 n2 dis cal_done busy hv_en byp pump_en] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/lewstim_ctrl_cosim.so" delay=2n

aout [t4 t3 t2 t1 t0 half cal_active cmp_rst cmp_clk c5 c4 c3 c2 c1 c0
+     sink_en p1 p2 n1 n2 dis cal_done busy hv_en byp pump_en]
+    [t4_r t3_r t2_r t1_r t0_r half_r cal_raw rst_r clk_r c5_r c4_r c3_r c2_r c1_r c0_r
+     sink_r p1_r p2_r n1_r n2_r dis_r done_r busy_r hv_r byp_r pump_r] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n

* ---------------------------------------------------------------- controller output cells
* The controller's own output buffers drive the shifters, so the channel sees
* real vddd-level edges and source impedance.
XBt4   t4p    t4_r    vddd 0 sg13g2_buf_1
XBt3   t3p    t3_r    vddd 0 sg13g2_buf_1
XBt2   t2p    t2_r    vddd 0 sg13g2_buf_1
XBt1   t1p    t1_r    vddd 0 sg13g2_buf_1
XBt0   t0p    t0_r    vddd 0 sg13g2_buf_1
XBhf   halfp  half_r  vddd 0 sg13g2_buf_1
XBc5   c5p    c5_r    vddd 0 sg13g2_buf_1
XBc4   c4p    c4_r    vddd 0 sg13g2_buf_1
XBc3   c3p    c3_r    vddd 0 sg13g2_buf_1
XBc2   c2p    c2_r    vddd 0 sg13g2_buf_1
XBc1   c1p    c1_r    vddd 0 sg13g2_buf_1
XBc0   c0p    c0_r    vddd 0 sg13g2_buf_1
XBse   sinkp  sink_r  vddd 0 sg13g2_buf_1
XBca   calp   cal_raw vddd 0 sg13g2_buf_1
XBcr   rstp   rst_r   vddd 0 sg13g2_buf_1
XBck   clkp   clk_r   vddd 0 sg13g2_buf_1
XBp1   p1p    p1_r    vddd 0 sg13g2_buf_1
XBp2   p2p    p2_r    vddd 0 sg13g2_buf_1
XBn1   n1p    n1_r    vddd 0 sg13g2_buf_1
XBn2   n2p    n2_r    vddd 0 sg13g2_buf_1
XBds   disp   dis_r   vddd 0 sg13g2_buf_1
XBhv   hvp    hv_r    vddd 0 sg13g2_buf_1
XBby   bypp   byp_r   vddd 0 sg13g2_buf_1
XBpe   pumpp  pump_r  vddd 0 sg13g2_buf_1
Rdone  done_r 0 1meg
Rbusy  busy_r 0 1meg

* ---------------------------------------------------------------- channel
Xafe   vdd vddd 0 ibias iref e1 e2
+      t4p t3p t2p t1p t0p halfp c5p c4p c3p c2p c1p c0p
+      sinkp calp rstp clkp p1p p2p n1p n2p disp cmp hvp bypp pumpp lewstim_afe

* ---------------------------------------------------------------- electrode
Vmeter e1     em     0
Rtis   em     ec     3.5k
Ctis   ec     e2     100n

.include $ROOT/spice/lewstim_afe.spice

.save i(vmeter) i(vdd) i(vddd) v(clk_a) v(rst_a) v(done_r) v(busy_r) v(p1p) v(p2p) v(n1p) v(n2p) v(xafe.vhv)

.control
* XSPICE lowers trtol to 1 for the whole circuit, which took half again as
* many time points here, so xtrtol restores the default of 7. Gear at reltol
* 1e-4 stays: Gear at 1e-3 stopped in the supply ramp at fast, and the
* trapezoidal rule at 1e-3 during calibration. KLU saves about a tenth.
set xtrtol=7
option method=gear reltol=1e-4 klu
tran 100n 67u 0 250n
set wr_singlescale
set wr_vecnames
let iload = i(vmeter)
let isupply = -i(vdd) - i(vddd)
let sig_clk = v(clk_a)
let sig_rst_n = v(rst_a)
let sig_cal_done = v(done_r)
let sig_busy = v(busy_r)
let sig_p1 = v(p1p)
let sig_p2 = v(p2p)
let sig_n1 = v(n1p)
let sig_n2 = v(n2p)
let vhv = v(xafe.vhv)
wrdata hvpulse.txt iload isupply sig_clk sig_rst_n sig_cal_done sig_busy sig_p1 sig_p2 sig_n1 sig_n2 vhv
rusage all
.endc
