* ------------------------------------------------------------------------------
* hv_fixture.inc    Sink, bridge and pump under sequenced commands
* ------------------------------------------------------------------------------
* The deck drives the vddd-level commands p1_r p2_r n1_r n2_r ds_r se_r by_r
* he_r pe_r and the trim code vtrim, and adds the electrode between e1 and e2.

.param ibias_scale=1

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd    0  {vdd}
Vddd   vddd   0  {vddd}

* The bias source has about 0.2 V of compliance below vdd, as in startup.
Bibias vdd    ibias  i = {10u*ibias_scale} * 0.5*(1 + tanh((v(vdd) - v(ibias) - 0.1)/0.025))
Cbias  ibias  0      2p

* ---------------------------------------------------------------- static sink inputs
* Trim and code are static vdd-level inputs through 1 kOhm, code 63 and half
* off. Between integer trim codes each gate moves linearly, as in
* static_sink.inc, so a dc sweep of vtrim in sixteenths converges directly.
.func bit(value, index) {floor((value + 0.5)/2**index) - 2*floor((value + 0.5)/2**(index + 1))}
.func level(value, index) {bit(floor(value), index) + (value - floor(value))*(bit(floor(value) + 1, index) - bit(floor(value), index))}
Vtrim  trim   0  16
Bt4    st4    0  v = {vdd}*level(v(trim), 4)
Bt3    st3    0  v = {vdd}*level(v(trim), 3)
Bt2    st2    0  v = {vdd}*level(v(trim), 2)
Bt1    st1    0  v = {vdd}*level(v(trim), 1)
Bt0    st0    0  v = {vdd}*level(v(trim), 0)
Vcode  sc     0  {vdd}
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

* The core has no oscillator tap yet, so a mirror of 2.4 uA from the bench
* bias stands in for it.
Bitap  vdd    tapg   i = {2.4u*ibias_scale}
XMtd   tapg   tapg   0  0  sg13_hv_nmos w=2u l=2u ng=1
XMtap  ib_osc tapg   0  0  sg13_hv_nmos w=2u l=2u ng=1
Xota   vdd 0 vxref x cg ib_ota hse                                lewstim_ota
Xbridge vdd 0 vhv vsw e1 e2 sink hp1 hp2 hn1 hn2 hds              lewstim_hbridge
Xosc   vdd 0 ib_osc hpe ph1 ph2                                   lewstim_osc
Xpump  vdd 0 vhv vsw ph1 ph2 hhe hby                              lewstim_pump
Vrep   rep    0  {vdd/2}
Vicmp  vdd    ib_cmp 0
XCe1   e1     0  cparasitic c=0.3p
XCe2   e2     0  cparasitic c=0.3p
