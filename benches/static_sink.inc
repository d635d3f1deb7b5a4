* ------------------------------------------------------------------------------
* static_sink.inc    Sink, OTA and bridge under static vdd-level inputs
* ------------------------------------------------------------------------------
* Every logic input comes from its own source through 1 kOhm, so a deck can
* alter one bit at a time. The electrode is a plain resistor in this fixture.

.param ibias_scale=1
.param rload=1k
.param vcell=0

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ibias {10u*ibias_scale}

* ---------------------------------------------------------------- logic inputs
Vt4    st4   0     {vdd}
Vt3    st3   0     0
Vt2    st2   0     0
Vt1    st1   0     0
Vt0    st0   0     0
Vhf    shf   0     0
Vc5    sc5   0     {vdd}
Vc4    sc4   0     {vdd}
Vc3    sc3   0     {vdd}
Vc2    sc2   0     {vdd}
Vc1    sc1   0     {vdd}
Vc0    sc0   0     {vdd}
Vse    sse   0     {vdd}
Vre    sre   0     0
Vp1    sp1   0     {vdd}
Vp2    sp2   0     0
Vn1    sn1   0     0
Vn2    sn2   0     {vdd}
Vds    sds   0     0
Rt4    st4   t4    1k
Rt3    st3   t3    1k
Rt2    st2   t2    1k
Rt1    st1   t1    1k
Rt0    st0   t0    1k
Rhf    shf   hf    1k
Rc5    sc5   c5    1k
Rc4    sc4   c4    1k
Rc3    sc3   c3    1k
Rc2    sc2   c2    1k
Rc1    sc1   c1    1k
Rc0    sc0   c0    1k
Rse    sse   se    1k
Rre    sre   re    1k
Rp1    sp1   p1    1k
Rp2    sp2   p2    1k
Rn1    sn1   n1    1k
Rn2    sn2   n2    1k
Rds    sds   ds    1k

* ---------------------------------------------------------------- channel
Xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 se re cg x sink rep vxref ib_ota ib_cmp lewstim_core
Xota   vdd 0 vxref x cg ib_ota se lewstim_ota
Xbridge vdd 0 e1 e2 sink p1 p2 n1 n2 ds lewstim_hbridge
Vrep   rep   0     {vdd/2}
Vicmp  vdd   ib_cmp 0

* ---------------------------------------------------------------- electrode
* vcell stands for charge left on the electrode's series capacitance.
Vmeter e1    em    0
Rload  em    ec    {rload}
Vcell  ec    e2    {vcell}
