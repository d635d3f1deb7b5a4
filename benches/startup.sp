* lewstim startup: power-up, calibration, one biphasic full-scale pulse, idle

.param ibias_scale=1
.param tramp=5u

* ---------------------------------------------------------------- supplies and references
* vdd rises first, then vddd; rst_n is released once both are valid.
Vdd    vdd    0  pwl(0 0 1u 0 6u {vdd})
Vddd   vddd   0  pwl(0 0 3u 0 8u {vddd})

* The bias and reference sources have about 0.2 V of compliance below vdd,
* with a smooth knee for the solver, and 2 pF of pad and cable, so they never
* force a node that cannot take the current.
Bibias vdd    ibias  i = {10u*ibias_scale} * max(0, min(1, (time - 1u)/{tramp})) * 0.5*(1 + tanh((v(vdd) - v(ibias) - 0.1)/0.025))
Cbias  ibias  0      2p

* The precision reference answers cal_active, the controller's request.
Biref  vdd    iref   i = {63u} * max(0, min(1, v(cal_raw)/{vddd})) * 0.5*(1 + tanh((v(vdd) - v(iref) - 0.1)/0.025))

* ---------------------------------------------------------------- clock and requests
* The clock has no analog edges: it rises at 0.5 us into every cycle, and a
* triangle wave with a corner at each rising edge puts a solver breakpoint
* there. Every controller output change then lands a few nanoseconds after
* its edge, and the cycles in which nothing changes cost a few time points
* instead of the two edges of an analog clock. A pwl source with r= repeat
* lost most of its breakpoints, so the corners are written out.
Bclk   clk_a    0  v = {vddd}*(time*1e6 - floor(time*1e6) >= 0.4999 && time*1e6 - floor(time*1e6) < 0.9999 ? 1 : 0)
Vtick  tick     0  pwl(0 0 0.5u 0 1.5u 1 2.5u 0 3.5u 1 4.5u 0 5.5u 1 6.5u 0 7.5u 1 8.5u 0 
+ 9.5u 1 10.5u 0 11.5u 1 12.5u 0 13.5u 1 14.5u 0 15.5u 1 16.5u 0 17.5u 1 18.5u 0 19.5u 1 
+ 20.5u 0 21.5u 1 22.5u 0 23.5u 1 24.5u 0 25.5u 1 26.5u 0 27.5u 1 28.5u 0 29.5u 1 30.5u 0 
+ 31.5u 1 32.5u 0 33.5u 1 34.5u 0 35.5u 1 36.5u 0 37.5u 1 38.5u 0 39.5u 1 40.5u 0 41.5u 1 
+ 42.5u 0 43.5u 1 44.5u 0 45.5u 1 46.5u 0 47.5u 1 48.5u 0 49.5u 1 50.5u 0 51.5u 1 52.5u 0 
+ 53.5u 1 54.5u 0 55.5u 1 56.5u 0 57.5u 1 58.5u 0 59.5u 1 60.5u 0 61.5u 1 62.5u 0 63.5u 1 
+ 64.5u 0 65.5u 1 66.5u 0 67.5u 1 68.5u 0 69.5u 1 70.5u 0 71.5u 1 72.5u 0 73.5u 1 74.5u 0 
+ 75.5u 1 76.5u 0 77.5u 1 78.5u 0 79.5u 1 80.5u 0 81.5u 1 82.5u 0 83.5u 1 84.5u 0 85.5u 1 
+ 86.5u 0 87.5u 1 88.5u 0 89.5u 1 90.5u 0 91.5u 1 92.5u 0 93.5u 1 94.5u 0 95.5u 1 96.5u 0 
+ 97.5u 1 98.5u 0 99.5u 1 100.5u 0 101.5u 1 102.5u 0 103.5u 1 104.5u 0 105.5u 1 106.5u 0 
+ 107.5u 1 108.5u 0 109.5u 1 110.5u 0 111.5u 1 112.5u 0 113.5u 1 114.5u 0 115.5u 1 116.5u 0 
+ 117.5u 1 118.5u 0 119.5u 1 120.5u 0 121.5u 1 122.5u 0 123.5u 1 124.5u 0 125.5u 1 126.5u 0 
+ 127.5u 1 128.5u 0 129.5u 1 130.5u 0 131.5u 1 132.5u 0 133.5u 1 134.5u 0 135.5u 1 136.5u 0 
+ 137.5u 1 138.5u 0 139.5u 1 140.5u 0 141.5u 1 142.5u 0 143.5u 1 144.5u 0 145.5u 1 146.5u 0 
+ 147.5u 1 148.5u 0 149.5u 1 150.5u 0 151.5u 1 152.5u 0 153.5u 1 154.5u 0 155.5u 1 156.5u 0 
+ 157.5u 1 158.5u 0 159.5u 1 160.5u 0 161.5u 1 162.5u 0 163.5u 1 164.5u 0 165.5u 1 166.5u 0 
+ 167.5u 1 168.5u 0 169.5u 1)
Rtick  tick     0  1meg
Vrst   rst_a    0  pwl(0 0 12.2u 0 12.205u {vddd})
Vpulse pulse_a  0  pwl(0 0 50.3u 0 50.305u {vddd} 58.3u {vddd} 58.305u 0)
Vhi    hi_a     0  {vddd}
Vlo    lo_a     0  0

* ---------------------------------------------------------------- controller
ain [clk_a rst_a pulse_a hi_a lo_a cmp] [clk rst_n pulse hi lo cmp_d] to_digital
.model to_digital adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n

* normal mode (hv low), amp 63 and width 50 (00110010)
adut [lo cmp_d hi hi hi hi hi hi lo lo hi hi lo lo hi lo pulse rst_n clk]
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
Rdone  done_r 0 1meg
Rbusy  busy_r 0 1meg

* The channel has no pump yet, so the three mode outputs see only a load.
Rhv    hv_r   0 1meg
Rbyp   byp_r  0 1meg
Rpump  pump_r 0 1meg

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
* XSPICE lowers trtol to 1 for the whole circuit, which took half again as
* many time points here, so xtrtol restores the default of 7. The
* trapezoidal rule at reltol 1e-4 takes about 30 % fewer Newton iterations
* than Gear. Undamped (xmu 0.5) it stopped at the ibias node in two of
* twelve runs, and at reltol 1e-3 during calibration at fast, so it runs
* with xmu 0.4. KLU saves about a tenth.
set xtrtol=7
option reltol=1e-4 xmu=0.4 klu
tran 100n 170u 0 250n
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
rusage all
.endc
