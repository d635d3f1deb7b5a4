* lewstim startup: power-up, calibration, one biphasic full-scale pulse, idle

.param ibias_scale=1
.param tramp=5u

* ---------------------------------------------------------------- supplies and references
* vdd rises first, then vddd; rst_n is released once both are valid.
Vdd    vdd    0  pwl(0 0 1u 0 {1u+tramp} {vdd})
Vddd   vddd   0  pwl(0 0 3u 0 {3u+tramp} {vddd})
* The bias and reference sources have 0.3 V of compliance below vdd and 2 pF
* of pad and cable, so they never force a node that cannot take the current.
Bibias vdd    ibias  i = {10u*ibias_scale} * max(0, min(1, (time - 1u)/{tramp})) * max(0, min(1, (v(vdd) - v(ibias))/0.3))
Cbias  ibias  0      2p

* The precision reference answers cal_active, the controller's request.
Biref  vdd    iref   i = {63u} * max(0, min(1, v(cal_raw)/{vddd})) * max(0, min(1, (v(vdd) - v(iref))/0.3))

* ---------------------------------------------------------------- clock and requests
Vclk   clk_a    0  pulse(0 {vddd} 0.5u 5n 5n 0.495u 1u)
Vrst   rst_a    0  pwl(0 0 12.2u 0 12.205u {vddd})
Vpulse pulse_a  0  pwl(0 0 62.3u 0 62.305u {vddd} 70.3u {vddd} 70.305u 0)
Vhi    hi_a     0  {vddd}
Vlo    lo_a     0  0

* ---------------------------------------------------------------- controller
ain [clk_a rst_a pulse_a hi_a lo_a cmp] [clk rst_n pulse hi lo cmp_d] to_digital
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* amp 63 and width 50 (00110010)
adut [cmp_d hi hi hi hi hi hi lo lo hi hi lo lo hi lo pulse rst_n clk]
+    [t4 t3 t2 t1 t0 half cal_active cmp_rst cmp_clk c5 c4 c3 c2 c1 c0
+     sink_en p1 p2 n1 n2 dis cal_done busy] ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/lewstim_ctrl_cosim.so" delay=2n

aout [t4 t3 t2 t1 t0 half cal_active cmp_rst cmp_clk c5 c4 c3 c2 c1 c0
+     sink_en p1 p2 n1 n2 dis cal_done busy]
+    [t4_r t3_r t2_r t1_r t0_r half_r cal_raw rst_r clk_r c5_r c4_r c3_r c2_r c1_r c0_r
+     sink_r p1_r p2_r n1_r n2_r dis_r done_r busy_r] to_analog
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
Rdone  done_r 0 1meg
Rbusy  busy_r 0 1meg

* ---------------------------------------------------------------- channel
Xafe   vdd vddd 0 ibias iref e1 e2
+      t4p t3p t2p t1p t0p halfp c5p c4p c3p c2p c1p c0p
+      sinkp calp rstp clkp p1p p2p n1p n2p disp cmp          lewstim_afe

* ---------------------------------------------------------------- electrode
Vmeter e1     em     0
Rtis   em     ec     1k
Ctis   ec     e2     1u

.include $ROOT/spice/lewstim_afe.spice

.save i(vmeter) i(vdd) i(vddd) v(clk_a) v(rst_a) v(done_r) v(busy_r) v(p1p) v(p2p) v(n1p) v(n2p)

.control
* The shifters resolve together while vddd ramps, and at the default reltol
* some corners then stop with "timestep too small". Gear at reltol 1e-4 holds
* there, at about twice the CPU time.
option method=gear reltol=1e-4
tran 20n 190u 0 50n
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
wrdata startup.txt iload isupply sig_clk sig_rst_n sig_cal_done sig_busy sig_p1 sig_p2 sig_n1 sig_n2
rusage time
.endc
