* ------------------------------------------------------------------------------
* hv_fixture.inc    Sink, bridge and pump under sequenced commands
* ------------------------------------------------------------------------------
* The deck drives the vddd-level commands p1_r p2_r n1_r n2_r ds_r se_r by_r
* he_r pe_r and adds the electrode between e1 and e2. Every command is low
* while the supplies rise, the shifters' own power-up state, and steps to the
* off state in normal mode at t_on. The sequence starts at t_up.

.param ibias_scale=1
.param trim_code=16
.param t_on=1.6u
.param t_up=2u

* ---------------------------------------------------------------- supplies and bias
* Both supplies rise from 0, vdd first, so the transient starts from an
* operating point at rest: at full supply the stacked bridge and the pump
* find no operating point by gmin or source stepping. The commands stay low
* until both supplies are up, because shifters that flip on the vddd ramp
* stopped the run at an isolated well's inner diode. While vddd is absent
* every shifter output is low, so the channel powers up in normal mode with
* the bypass on.
Vdd    vdd    0  pwl(0 0 0.1u 0 0.2u {vdd*0.1} 0.3u {vdd*0.2} 0.4u {vdd*0.3} 0.5u {vdd*0.4} 0.6u {vdd*0.5}
+                0.7u {vdd*0.6} 0.8u {vdd*0.7} 0.9u {vdd*0.8} 1u {vdd*0.9} 1.1u {vdd})
Vddd   vddd   0  pwl(0 0 0.9u 0 1u {vddd*0.2} 1.1u {vddd*0.4} 1.2u {vddd*0.6} 1.3u {vddd*0.8} 1.4u {vddd})

* The bias source has about 0.2 V of compliance below vdd, as in startup.
Bibias vdd    ibias  i = {10u*ibias_scale} * 0.5*(1 + tanh((v(vdd) - v(ibias) - 0.1)/0.025))
Cbias  ibias  0      2p

* ---------------------------------------------------------------- static sink inputs
* Trim and code are static vdd-level inputs through 1 kOhm that follow vdd,
* code 63, half off and the trim at trim_code (the reset code by default).
.func bit(value, index) {floor((value + 0.5)/2**index) - 2*floor((value + 0.5)/2**(index + 1))}
Bt4    st4    0  v = v(vdd)*{bit(trim_code, 4)}
Bt3    st3    0  v = v(vdd)*{bit(trim_code, 3)}
Bt2    st2    0  v = v(vdd)*{bit(trim_code, 2)}
Bt1    st1    0  v = v(vdd)*{bit(trim_code, 1)}
Bt0    st0    0  v = v(vdd)*{bit(trim_code, 0)}
Bcode  sc     0  v = v(vdd)
Vlow   sl     0  0
Rt4    st4    t4  1k
Rt3    st3    t3  1k
Rt2    st2    t2  1k
Rt1    st1    t1  1k
Rt0    st0    t0  1k
Rhf    sl     hf  1k
Rc5    sc     c5  1k
Rc4    sc     c4  1k
Rc3    sc     c3  1k
Rc2    sc     c2  1k
Rc1    sc     c1  1k
Rc0    sc     c0  1k
Rre    sl     re  1k

* ---------------------------------------------------------------- controller output cells and shifters
XBp1   p1p    p1_r   vddd 0 sg13g2_buf_1
XBp2   p2p    p2_r   vddd 0 sg13g2_buf_1
XBn1   n1p    n1_r   vddd 0 sg13g2_buf_1
XBn2   n2p    n2_r   vddd 0 sg13g2_buf_1
XBds   dsp    ds_r   vddd 0 sg13g2_buf_1
XBse   sep    se_r   vddd 0 sg13g2_buf_1
XBby   byp    by_r   vddd 0 sg13g2_buf_1
XBhe   hep    he_r   vddd 0 sg13g2_buf_1
XBpe   pep    pe_r   vddd 0 sg13g2_buf_1
XLp1   vdd vddd 0 p1p  hp1  lewstim_levelup
XLp2   vdd vddd 0 p2p  hp2  lewstim_levelup
XLn1   vdd vddd 0 n1p  hn1  lewstim_levelup
XLn2   vdd vddd 0 n2p  hn2  lewstim_levelup
XLds   vdd vddd 0 dsp  hds  lewstim_levelup
XLse   vdd vddd 0 sep  hse  lewstim_levelup
XLby   vdd vddd 0 byp  hby  lewstim_levelup
XLhe   vdd vddd 0 hep  hhe  lewstim_levelup
XLpe   vdd vddd 0 pep  hpe  lewstim_levelup

* ---------------------------------------------------------------- channel
* The replica is disabled, so its drain and the comparator tap go to rails.
Xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 hse re cg x sink rep vxref ib_ota ib_cmp lewstim_core
Xota   vdd 0 vxref x cg ib_ota hse                                lewstim_ota
Xbridge vdd 0 vhv vsw e1 e2 sink hp1 hp2 hn1 hn2 hds              lewstim_hbridge_hv
Xosc   vdd 0 hpe ph1 ph2                                          lewstim_osc
Xpump  vdd 0 vhv vsw ph1 ph2 hhe hby                              lewstim_pump
Brep   rep    0  v = v(vdd)/2
Vicmp  vdd    ib_cmp 0
XCe1   e1     0  cparasitic c=0.3p
XCe2   e2     0  cparasitic c=0.3p
