* ------------------------------------------------------------------------------
* static_sink.inc    Sink and bridge under static vdd-level inputs
* ------------------------------------------------------------------------------
* The electrode is a plain resistor in this fixture, since it stands for tissue.

.param ibias_scale=1
.param rload=1k
.param vcell=0

* ---------------------------------------------------------------- supplies and bias
Vdd    vdd   0     {vdd}
Ibias  vdd   ibias {10u*ibias_scale}

* ---------------------------------------------------------------- logic inputs
* vcode and vtrim select the DAC and trim codes, so a dc sweep of either
* steps through the codes with each point starting from the last. Every
* logic input reaches the channel through 1 kOhm.
*
* Between two integer codes each gate moves linearly from its level at the
* lower code to its level at the upper one, so a sweep in sixteenths of a
* code turns a unit off in small steps. Turned off in one step, the unit's
* drain node has only its saturated output conductance, and Newton's first
* step sends it far below vss: every such code fell back to gmin stepping,
* about 2 s a point, and a sweep in eighths still did so at some trim codes.
.func bit(value, index) {floor((value + 0.5)/2**index) - 2*floor((value + 0.5)/2**(index + 1))}
.func level(value, index) {bit(floor(value), index) + (value - floor(value))*(bit(floor(value) + 1, index) - bit(floor(value), index))}
Vcode  code  0     63
Vtrim  trim  0     16
Bt4    st4   0     v = {vdd}*level(v(trim), 4)
Bt3    st3   0     v = {vdd}*level(v(trim), 3)
Bt2    st2   0     v = {vdd}*level(v(trim), 2)
Bt1    st1   0     v = {vdd}*level(v(trim), 1)
Bt0    st0   0     v = {vdd}*level(v(trim), 0)
Bc5    sc5   0     v = {vdd}*level(v(code), 5)
Bc4    sc4   0     v = {vdd}*level(v(code), 4)
Bc3    sc3   0     v = {vdd}*level(v(code), 3)
Bc2    sc2   0     v = {vdd}*level(v(code), 2)
Bc1    sc1   0     v = {vdd}*level(v(code), 1)
Bc0    sc0   0     v = {vdd}*level(v(code), 0)
Vhf    shf   0     0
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
* The deck adds the OTA, whose output joins cg directly or through a probe.
Xcore  vdd 0 ibias t4 t3 t2 t1 t0 hf c5 c4 c3 c2 c1 c0 se re cg x sink rep vxref ib_ota ib_cmp lewstim_core
Xbridge vdd 0 e1 e2 sink p1 p2 n1 n2 ds lewstim_hbridge
XCe1   e1    0     cparasitic c=0.3p
XCe2   e2    0     cparasitic c=0.3p
Vrep   rep   0     {vdd/2}
Vicmp  vdd   ib_cmp 0

* ---------------------------------------------------------------- electrode
* vcell stands for charge left on the electrode's series capacitance.
Vmeter e1    em    0
Rload  em    ec    {rload}
Vcell  ec    e2    {vcell}
